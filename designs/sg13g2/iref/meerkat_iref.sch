v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {meerkat_iref    1 uA translinear current reference, SG13G2} 0 -520 0 0 0.6 0.6 {}
T {Written by designs/sg13g2/iref/draw.py from meerkat_bias.schematic. Do not edit, run draw.py again.} 0 -470 0 0 0.3 0.3 {}
T {Sizes come from sizing.toml through the Tcl array ::sz.} 0 -440 0 0 0.3 0.3 {}
C {iopin.sym} 0 -370 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -340 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -310 0 0 {name=p3 lab=iout}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=trim[4:0]}
T {I1 generator} 0 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MP1
w="tcleval($::sz(mp1.w)u)"
l="tcleval($::sz(mp1.l)u)"
ng=1
m="tcleval($::sz(mp1.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -120 0 1 {name=l1 lab=i1d}
C {lab_pin.sym} 80 -150 0 0 {name=l2 lab=i1d}
C {lab_pin.sym} 120 -180 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -150 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -150 0 0 {name=MP6
w="tcleval($::sz(mp6.w)u)"
l="tcleval($::sz(mp6.l)u)"
ng=1
m="tcleval($::sz(mp6.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -120 0 1 {name=l5 lab=la}
C {lab_pin.sym} 330 -150 0 0 {name=l6 lab=i1d}
C {lab_pin.sym} 370 -180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 370 -150 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MSP
w="tcleval($::sz(msp.w)u)"
l="tcleval($::sz(msp.l)u)"
ng=1
m="tcleval($::sz(msp.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -120 0 1 {name=l9 lab=su}
C {lab_pin.sym} 580 -150 0 0 {name=l10 lab=i1d}
C {lab_pin.sym} 620 -180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -150 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -150 0 0 {name=MI1[19:0]
w="tcleval($::sz(mi1.w)u)"
l="tcleval($::sz(mi1.l)u)"
ng=1
m="tcleval($::sz(mi1.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -180 0 1 {name=l13 lab=i1d,i1s[1:19]}
C {lab_pin.sym} 830 -150 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 870 -120 0 1 {name=l15 lab=i1s[1:19],i1deg}
C {lab_pin.sym} 870 -150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=XRDEG[19:0]
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 -180 0 0 {name=l17 lab=i1deg,rdegn[1:19]}
C {lab_pin.sym} 1100 -120 0 0 {name=l18 lab=rdegn[1:19],vss}
T {I2 generator} 0 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 170 0 0 {name=MPB1
w="tcleval($::sz(mpb1.w)u)"
l="tcleval($::sz(mpb1.l)u)"
ng=1
m="tcleval($::sz(mpb1.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 200 0 1 {name=l19 lab=bma}
C {lab_pin.sym} 80 170 0 0 {name=l20 lab=bma}
C {lab_pin.sym} 120 140 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 170 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 170 0 0 {name=MPB2
w="tcleval($::sz(mpb2.w)u)"
l="tcleval($::sz(mpb2.l)u)"
ng=1
m="tcleval($::sz(mpb2.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 200 0 1 {name=l23 lab=bmb}
C {lab_pin.sym} 330 170 0 0 {name=l24 lab=bma}
C {lab_pin.sym} 370 140 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 370 170 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 170 0 0 {name=MP10
w="tcleval($::sz(mp10.w)u)"
l="tcleval($::sz(mp10.l)u)"
ng=1
m="tcleval($::sz(mp10.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=lc}
C {lab_pin.sym} 580 170 0 0 {name=l28 lab=bma}
C {lab_pin.sym} 620 140 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 170 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 170 0 0 {name=MP2D
w="tcleval($::sz(mp2d.w)u)"
l="tcleval($::sz(mp2d.l)u)"
ng=1
m="tcleval($::sz(mp2d.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 200 0 1 {name=l31 lab=d2}
C {lab_pin.sym} 830 170 0 0 {name=l32 lab=bma}
C {lab_pin.sym} 870 140 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 870 170 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 170 0 0 {name=M15[1:0]
w="tcleval($::sz(m15.w)u)"
l="tcleval($::sz(m15.l)u)"
ng=1
m="tcleval($::sz(m15.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 140 0 1 {name=l35 lab=bmb,m15s}
C {lab_pin.sym} 1080 170 0 0 {name=l36 lab=bmb}
C {lab_pin.sym} 1120 200 0 1 {name=l37 lab=m15s,vss}
C {lab_pin.sym} 1120 170 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 170 0 0 {name=M13A[3:0]
w="tcleval($::sz(m13.w)u)"
l="tcleval($::sz(m13.l)u)"
ng=1
m="tcleval($::sz(m13.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1370 140 0 1 {name=l39 lab=bma}
C {lab_pin.sym} 1330 170 0 0 {name=l40 lab=bmb}
C {lab_pin.sym} 1370 200 0 1 {name=l41 lab=m13s[3:0]}
C {lab_pin.sym} 1370 170 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 170 0 0 {name=M13B[3:0]
w="tcleval($::sz(m13.w)u)"
l="tcleval($::sz(m13.l)u)"
ng=1
m="tcleval($::sz(m13.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 140 0 1 {name=l43 lab=m13s[3:0]}
C {lab_pin.sym} 1580 170 0 0 {name=l44 lab=bmb}
C {lab_pin.sym} 1620 200 0 1 {name=l45 lab=bms}
C {lab_pin.sym} 1620 170 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 170 0 0 {name=MN2D
w="tcleval($::sz(mn2d.w)u)"
l="tcleval($::sz(mn2d.l)u)"
ng=1
m="tcleval($::sz(mn2d.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1870 140 0 1 {name=l47 lab=d2}
C {lab_pin.sym} 1830 170 0 0 {name=l48 lab=d2}
C {lab_pin.sym} 1870 200 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1870 170 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 370 0 0 {name=MN2S
w="tcleval($::sz(mn2s.w)u)"
l="tcleval($::sz(mn2s.l)u)"
ng=1
m="tcleval($::sz(mn2s.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 340 0 1 {name=l51 lab=lb}
C {lab_pin.sym} 80 370 0 0 {name=l52 lab=d2}
C {lab_pin.sym} 120 400 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 120 370 0 1 {name=l54 lab=vss}
T {Translinear loop} 0 600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 690 0 0 {name=M6
w="tcleval($::sz(m6.w)u)"
l="tcleval($::sz(m6.l)u)"
ng=1
m="tcleval($::sz(m6.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 660 0 1 {name=l55 lab=la}
C {lab_pin.sym} 80 690 0 0 {name=l56 lab=la}
C {lab_pin.sym} 120 720 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 120 690 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 690 0 0 {name=M17
w="tcleval($::sz(m17.w)u)"
l="tcleval($::sz(m17.l)u)"
ng=1
m="tcleval($::sz(m17.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 660 0 1 {name=l59 lab=ld}
C {lab_pin.sym} 330 690 0 0 {name=l60 lab=la}
C {lab_pin.sym} 370 720 0 1 {name=l61 lab=lb}
C {lab_pin.sym} 370 690 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 690 0 0 {name=M10
w="tcleval($::sz(m10.w)u)"
l="tcleval($::sz(m10.l)u)"
ng=1
m="tcleval($::sz(m10.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 660 0 1 {name=l63 lab=lc}
C {lab_pin.sym} 580 690 0 0 {name=l64 lab=lc}
C {lab_pin.sym} 620 720 0 1 {name=l65 lab=lb}
C {lab_pin.sym} 620 690 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 690 0 0 {name=M18
w="tcleval($::sz(m18.w)u)"
l="tcleval($::sz(m18.l)u)"
ng=1
m="tcleval($::sz(m18.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 660 0 1 {name=l67 lab=lb}
C {lab_pin.sym} 830 690 0 0 {name=l68 lab=lc}
C {lab_pin.sym} 870 720 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 870 690 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 690 0 0 {name=MDG[3:0]
w="tcleval($::sz(mdum.w)u)"
l="tcleval($::sz(mdum.l)u)"
ng=1
m="tcleval($::sz(mdum.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 660 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1080 690 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1120 720 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1120 690 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 690 0 0 {name=MDH[7:0]
w="tcleval($::sz(mdum.w)u)"
l="tcleval($::sz(mdum.l)u)"
ng=1
m="tcleval($::sz(mdum.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1370 660 0 1 {name=l75 lab=lb}
C {lab_pin.sym} 1330 690 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1370 720 0 1 {name=l77 lab=lb}
C {lab_pin.sym} 1370 690 0 1 {name=l78 lab=vss}
T {Output and start-up} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1010 0 0 {name=MPO
w="tcleval($::sz(mpo.w)u)"
l="tcleval($::sz(mpo.l)u)"
ng=1
m="tcleval($::sz(mpo.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1040 0 1 {name=l79 lab=ld}
C {lab_pin.sym} 80 1010 0 0 {name=l80 lab=ld}
C {lab_pin.sym} 120 980 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 120 1010 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1010 0 0 {name=MPOUT
w="tcleval($::sz(mpout.w)u)"
l="tcleval($::sz(mpout.l)u)"
ng=1
m="tcleval($::sz(mpout.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 1040 0 1 {name=l83 lab=iout}
C {lab_pin.sym} 330 1010 0 0 {name=l84 lab=ld}
C {lab_pin.sym} 370 980 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 370 1010 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1010 0 0 {name=MSD
w="tcleval($::sz(msd.w)u)"
l="tcleval($::sz(msd.l)u)"
ng=1
m="tcleval($::sz(msd.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 980 0 1 {name=l87 lab=su}
C {lab_pin.sym} 580 1010 0 0 {name=l88 lab=bmb}
C {lab_pin.sym} 620 1040 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 620 1010 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1010 0 0 {name=MSU
w="tcleval($::sz(msu.w)u)"
l="tcleval($::sz(msu.l)u)"
ng=1
m="tcleval($::sz(msu.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 980 0 1 {name=l91 lab=bma}
C {lab_pin.sym} 830 1010 0 0 {name=l92 lab=su}
C {lab_pin.sym} 870 1040 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 870 1010 0 1 {name=l94 lab=vss}
T {Resistor and trim} 0 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 1330 0 0 {name=XR0[23:0]
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 1300 0 0 {name=l95 lab=bms,r0n[1:23]}
C {lab_pin.sym} 100 1360 0 0 {name=l96 lab=r0n[1:23],t5}
C {sg13g2_pr/rppd.sym} 350 1330 0 0 {name=XRS4[15:0]
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 350 1300 0 0 {name=l97 lab=t5,r4n[1:15]}
C {lab_pin.sym} 350 1360 0 0 {name=l98 lab=r4n[1:15],t4}
C {sg13g2_pr/rppd.sym} 600 1330 0 0 {name=XRS3[7:0]
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1300 0 0 {name=l99 lab=t4,r3n[1:7]}
C {lab_pin.sym} 600 1360 0 0 {name=l100 lab=r3n[1:7],t3}
C {sg13g2_pr/rppd.sym} 850 1330 0 0 {name=XRS2[3:0]
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 1300 0 0 {name=l101 lab=t3,r2n[1:3]}
C {lab_pin.sym} 850 1360 0 0 {name=l102 lab=r2n[1:3],t2}
C {sg13g2_pr/rppd.sym} 1100 1330 0 0 {name=XRS1[1:0]
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 1300 0 0 {name=l103 lab=t2,r1n}
C {lab_pin.sym} 1100 1360 0 0 {name=l104 lab=r1n,t1}
C {sg13g2_pr/rppd.sym} 1350 1330 0 0 {name=XRS0
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1350 1300 0 0 {name=l105 lab=t1}
C {lab_pin.sym} 1350 1360 0 0 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1330 0 0 {name=XRD[1:0]
w="tcleval($::sz(resistor.unit_w)u)"
l="tcleval($::sz(resistor.unit_l)u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 1300 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1600 1360 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1330 0 0 {name=MSW4
w="tcleval($::sz(msw4.w)u)"
l="tcleval($::sz(msw4.l)u)"
ng=1
m="tcleval($::sz(msw4.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1870 1300 0 1 {name=l109 lab=t5}
C {lab_pin.sym} 1830 1330 0 0 {name=l110 lab=tg[4]}
C {lab_pin.sym} 1870 1360 0 1 {name=l111 lab=t4}
C {lab_pin.sym} 1870 1330 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1530 0 0 {name=MSW3
w="tcleval($::sz(msw3.w)u)"
l="tcleval($::sz(msw3.l)u)"
ng=1
m="tcleval($::sz(msw3.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1500 0 1 {name=l113 lab=t4}
C {lab_pin.sym} 80 1530 0 0 {name=l114 lab=tg[3]}
C {lab_pin.sym} 120 1560 0 1 {name=l115 lab=t3}
C {lab_pin.sym} 120 1530 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1530 0 0 {name=MSW2
w="tcleval($::sz(msw2.w)u)"
l="tcleval($::sz(msw2.l)u)"
ng=1
m="tcleval($::sz(msw2.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 1500 0 1 {name=l117 lab=t3}
C {lab_pin.sym} 330 1530 0 0 {name=l118 lab=tg[2]}
C {lab_pin.sym} 370 1560 0 1 {name=l119 lab=t2}
C {lab_pin.sym} 370 1530 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1530 0 0 {name=MSW1
w="tcleval($::sz(msw1.w)u)"
l="tcleval($::sz(msw1.l)u)"
ng=1
m="tcleval($::sz(msw1.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1500 0 1 {name=l121 lab=t2}
C {lab_pin.sym} 580 1530 0 0 {name=l122 lab=tg[1]}
C {lab_pin.sym} 620 1560 0 1 {name=l123 lab=t1}
C {lab_pin.sym} 620 1530 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1530 0 0 {name=MSW0
w="tcleval($::sz(msw0.w)u)"
l="tcleval($::sz(msw0.l)u)"
ng=1
m="tcleval($::sz(msw0.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 1500 0 1 {name=l125 lab=t1}
C {lab_pin.sym} 830 1530 0 0 {name=l126 lab=tg[0]}
C {lab_pin.sym} 870 1560 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 870 1530 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1530 0 0 {name=MIP[4:0]
w="tcleval($::sz(mip.w)u)"
l="tcleval($::sz(mip.l)u)"
ng=1
m="tcleval($::sz(mip.fingers))"
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1560 0 1 {name=l129 lab=tg[4:0]}
C {lab_pin.sym} 1080 1530 0 0 {name=l130 lab=trim[4:0]}
C {lab_pin.sym} 1120 1500 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1120 1530 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1530 0 0 {name=MIN[4:0]
w="tcleval($::sz(min.w)u)"
l="tcleval($::sz(min.l)u)"
ng=1
m="tcleval($::sz(min.fingers))"
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1370 1500 0 1 {name=l133 lab=tg[4:0]}
C {lab_pin.sym} 1330 1530 0 0 {name=l134 lab=trim[4:0]}
C {lab_pin.sym} 1370 1560 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1370 1530 0 1 {name=l136 lab=vss}
