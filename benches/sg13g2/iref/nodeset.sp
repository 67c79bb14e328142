* nodeset.sp    meerkat_iref on-state node voltages, SG13G2
* ------------------------------------------------------------------------------
* The bench decks take this line, so that every operating point starts near
* the on state and not at the zero-current state of the self-biased loops.
* The voltages are those of an operating point of the schematic netlist at
* tt, 27 C and the nominal code 12, rounded to 10 mV.

.nodeset v(x1.bma)=0.78 v(x1.bmb)=0.42 v(x1.la)=0.21 v(x1.lb)=0.05 v(x1.lc)=0.22
