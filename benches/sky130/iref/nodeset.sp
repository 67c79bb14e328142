* nodeset.sp    meerkat_iref on-state node voltages, SKY130
* ------------------------------------------------------------------------------
* The bench decks take this line, so that every operating point starts near
* the on state and not at the zero-current state of the self-biased loops.

.nodeset v(x1.bma)=0.7 v(x1.bmb)=0.82 v(x1.la)=0.54 v(x1.lb)=0.1 v(x1.lc)=0.51
