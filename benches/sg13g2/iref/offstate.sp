* offstate.sp    meerkat_iref zero-current state, SG13G2
* ------------------------------------------------------------------------------
* The restart bench holds every net labelled in the layout's top cell here for
* its initial solution. Gates of pMOS devices sit at the supply, every other
* net at ground, so no branch of the block carries current.

.ic v(x1.i1d)={vdd} v(x1.la)=0 v(x1.lb)=0 v(x1.lc)=0 v(x1.ld)={vdd} v(x1.bma)={vdd} v(x1.bmb)=0 v(x1.bms)=0 v(x1.su)=0
