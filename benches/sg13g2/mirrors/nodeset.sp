* nodeset.sp    meerkat_mirrors starting node voltages, SG13G2
* ------------------------------------------------------------------------------
* From an ngspice operating point at tt and 27 C. Without them the dc bench's
* operating points, which go straight to gmin stepping, can settle with the
* regulators off their loop and read errors of up to 3.8%.
.nodeset v(iin)=0.42 v(x1.cg)=0.36 v(x1.ng)=0.28 v(x1.pg)=0.75
.nodeset v(x1.ni)=0.16 v(x1.nt)=0.16 v(x1.na)=0.16 v(x1.nb)=0.16
.nodeset v(x1.gc)=0.32 v(x1.ga)=0.32 v(x1.gb)=0.32
.nodeset v(x1.pd)=0.95 v(x1.po)=0.95 v(x1.gd)=0.6 v(x1.gt)=0.6
