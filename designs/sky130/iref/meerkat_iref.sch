v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {meerkat_iref    1 uA translinear current reference, SKY130} 0 -520 0 0 0.6 0.6 {}
T {Sizes come from sizing.toml through the Tcl array ::sz.} 0 -470 0 0 0.3 0.3 {}
T {I1 generator} 0 -380 0 0 0.4 0.4 {}
T {I2 generator} 700 -380 0 0 0.4 0.4 {}
T {Translinear loop} 1600 -380 0 0 0.4 0.4 {}
T {Output and start-up} 2400 -380 0 0 0.4 0.4 {}
T {Resistor and trim} 700 520 0 0 0.4 0.4 {}
N 820 40 820 70 {lab=bmb,m15s[1:3]}
N 820 130 820 160 {lab=m15s[1:3],vss}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=iout}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=trim[4:0]}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP1
W="tcleval($::sz(mp1.w))"
L="tcleval($::sz(mp1.l))"
nf=1
mult="tcleval($::sz(mp1.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=i1d}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=i1d}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP6
W="tcleval($::sz(mp6.w))"
L="tcleval($::sz(mp6.l))"
nf=1
mult="tcleval($::sz(mp6.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=i1d}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=la}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MSP
W="tcleval($::sz(msp.w))"
L="tcleval($::sz(msp.l))"
nf=1
mult="tcleval($::sz(msp.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=i1d}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=su}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MI1[16:0]
W="tcleval($::sz(mi1.w))"
L="tcleval($::sz(mi1.l))"
nf=1
mult="tcleval($::sz(mi1.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l13 lab=i1d,i1s[1:16]}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=i1s[1:16],vss}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPB1
W="tcleval($::sz(mpb1.w))"
L="tcleval($::sz(mpb1.l))"
nf=1
mult="tcleval($::sz(mpb1.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=bma}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=bma}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPB2
W="tcleval($::sz(mpb2.w))"
L="tcleval($::sz(mpb2.l))"
nf=1
mult="tcleval($::sz(mpb2.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l22 lab=bma}
C {lab_pin.sym} 1020 -70 0 1 {name=l23 lab=bmb}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP10
W="tcleval($::sz(mp10.w))"
L="tcleval($::sz(mp10.l))"
nf=1
mult="tcleval($::sz(mp10.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=bma}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=lc}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MP2D
W="tcleval($::sz(mp2d.w))"
L="tcleval($::sz(mp2d.l))"
nf=1
mult="tcleval($::sz(mp2d.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l30 lab=bma}
C {lab_pin.sym} 1420 -70 0 1 {name=l31 lab=d2}
C {lab_pin.sym} 1420 -100 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M15[3:0]
W="tcleval($::sz(m15.w))"
L="tcleval($::sz(m15.l))"
nf=1
mult="tcleval($::sz(m15.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 40 0 1 {name=l33 lab=bmb,m15s[1:3]}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=bmb}
C {lab_pin.sym} 820 160 0 1 {name=l35 lab=m15s[1:3],vss}
C {lab_pin.sym} 820 100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M13A[3:0]
W="tcleval($::sz(m13.w))"
L="tcleval($::sz(m13.l))"
nf=1
mult="tcleval($::sz(m13.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=l37 lab=bma}
C {lab_pin.sym} 980 100 0 0 {name=l38 lab=bmb}
C {lab_pin.sym} 1020 130 0 1 {name=l39 lab=m13s[3:0]}
C {lab_pin.sym} 1020 100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=M13B[3:0]
W="tcleval($::sz(m13.w))"
L="tcleval($::sz(m13.l))"
nf=1
mult="tcleval($::sz(m13.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 190 0 1 {name=l41 lab=m13s[3:0]}
C {lab_pin.sym} 980 220 0 0 {name=l42 lab=bmb}
C {lab_pin.sym} 1020 250 0 1 {name=l43 lab=m13t[3:0]}
C {lab_pin.sym} 1020 220 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=M13C[3:0]
W="tcleval($::sz(m13.w))"
L="tcleval($::sz(m13.l))"
nf=1
mult="tcleval($::sz(m13.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 310 0 1 {name=l142 lab=m13t[3:0]}
C {lab_pin.sym} 980 340 0 0 {name=l143 lab=bmb}
C {lab_pin.sym} 1020 370 0 1 {name=l144 lab=m13u[3:0]}
C {lab_pin.sym} 1020 340 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=M13D[3:0]
W="tcleval($::sz(m13.w))"
L="tcleval($::sz(m13.l))"
nf=1
mult="tcleval($::sz(m13.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 1 {name=l146 lab=m13u[3:0]}
C {lab_pin.sym} 980 460 0 0 {name=l147 lab=bmb}
C {lab_pin.sym} 1020 490 0 1 {name=l148 lab=bms}
C {lab_pin.sym} 1020 460 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN2D
W="tcleval($::sz(mn2d.w))"
L="tcleval($::sz(mn2d.l))"
nf=1
mult="tcleval($::sz(mn2d.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MN2S
W="tcleval($::sz(mn2s.w))"
L="tcleval($::sz(mn2s.l))"
nf=1
mult="tcleval($::sz(mn2s.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 70 0 1 {name=l49 lab=lb}
C {lab_pin.sym} 1380 100 0 0 {name=l50 lab=d2}
C {lab_pin.sym} 1420 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M6
W="tcleval($::sz(m6.w))"
L="tcleval($::sz(m6.l))"
nf=1
mult="tcleval($::sz(m6.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 70 0 1 {name=l53 lab=la}
C {lab_pin.sym} 1680 100 0 0 {name=l54 lab=la}
C {lab_pin.sym} 1720 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M17
W="tcleval($::sz(m17.w))"
L="tcleval($::sz(m17.l))"
nf=1
mult="tcleval($::sz(m17.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 0 1 {name=l57 lab=ld}
C {lab_pin.sym} 1880 -100 0 0 {name=l58 lab=la}
C {lab_pin.sym} 1920 -70 0 1 {name=l59 lab=lb}
C {lab_pin.sym} 1920 -100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M10
W="tcleval($::sz(m10.w))"
L="tcleval($::sz(m10.l))"
nf=1
mult="tcleval($::sz(m10.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -130 0 1 {name=l61 lab=lc}
C {lab_pin.sym} 2080 -100 0 0 {name=l62 lab=lc}
C {lab_pin.sym} 2120 -70 0 1 {name=l63 lab=lb}
C {lab_pin.sym} 2120 -100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M18
W="tcleval($::sz(m18.w))"
L="tcleval($::sz(m18.l))"
nf=1
mult="tcleval($::sz(m18.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 70 0 1 {name=l65 lab=lb}
C {lab_pin.sym} 2080 100 0 0 {name=l66 lab=lc}
C {lab_pin.sym} 2120 130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MDG[3:0]
W="tcleval($::sz(mdum.w))"
L="tcleval($::sz(mdum.l))"
nf=1
mult="tcleval($::sz(mdum.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1680 300 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1720 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MDH[7:0]
W="tcleval($::sz(mdum.w))"
L="tcleval($::sz(mdum.l))"
nf=1
mult="tcleval($::sz(mdum.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 270 0 1 {name=l73 lab=lb}
C {lab_pin.sym} 1880 300 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1920 330 0 1 {name=l75 lab=lb}
C {lab_pin.sym} 1920 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=MPO
W="tcleval($::sz(mpo.w))"
L="tcleval($::sz(mpo.l))"
nf=1
mult="tcleval($::sz(mpo.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -130 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2480 -100 0 0 {name=l78 lab=ld}
C {lab_pin.sym} 2520 -70 0 1 {name=l79 lab=ld}
C {lab_pin.sym} 2520 -100 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=MPOUT
W="tcleval($::sz(mpout.w))"
L="tcleval($::sz(mpout.l))"
nf=1
mult="tcleval($::sz(mpout.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -130 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2680 -100 0 0 {name=l82 lab=ld}
C {lab_pin.sym} 2720 -70 0 1 {name=l83 lab=iout}
C {lab_pin.sym} 2720 -100 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MSD
W="tcleval($::sz(msd.w))"
L="tcleval($::sz(msd.l))"
nf=1
mult="tcleval($::sz(msd.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 70 0 1 {name=l85 lab=su}
C {lab_pin.sym} 2480 100 0 0 {name=l86 lab=d2}
C {lab_pin.sym} 2520 130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MSU
W="tcleval($::sz(msu.w))"
L="tcleval($::sz(msu.l))"
nf=1
mult="tcleval($::sz(msu.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 70 0 1 {name=l89 lab=bma}
C {lab_pin.sym} 2680 100 0 0 {name=l90 lab=su}
C {lab_pin.sym} 2720 130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 700 0 0 {name=XR0[35:0]
L="tcleval($::sz(resistor.unit_l))"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 670 0 0 {name=l93 lab=bms,r0n[1:35]}
C {lab_pin.sym} 800 730 0 0 {name=l94 lab=r0n[1:35],t5}
C {lab_pin.sym} 780 700 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 700 0 0 {name=XRS4[15:0]
L="tcleval($::sz(resistor.unit_l))"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 670 0 0 {name=l96 lab=t5,r4n[1:15]}
C {lab_pin.sym} 1000 730 0 0 {name=l97 lab=r4n[1:15],t4}
C {lab_pin.sym} 980 700 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 700 0 0 {name=XRS3[7:0]
L="tcleval($::sz(resistor.unit_l))"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l99 lab=t4,r3n[1:7]}
C {lab_pin.sym} 1200 730 0 0 {name=l100 lab=r3n[1:7],t3}
C {lab_pin.sym} 1180 700 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 700 0 0 {name=XRS2[3:0]
L="tcleval($::sz(resistor.unit_l))"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 670 0 0 {name=l102 lab=t3,r2n[1:3]}
C {lab_pin.sym} 1400 730 0 0 {name=l103 lab=r2n[1:3],t2}
C {lab_pin.sym} 1380 700 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 700 0 0 {name=XRS1[1:0]
L="tcleval($::sz(resistor.unit_l))"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 670 0 0 {name=l105 lab=t2,r1n}
C {lab_pin.sym} 1600 730 0 0 {name=l106 lab=r1n,t1}
C {lab_pin.sym} 1580 700 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 700 0 0 {name=XRS0
L="tcleval($::sz(resistor.unit_l))"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l108 lab=t1}
C {lab_pin.sym} 1800 730 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1780 700 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 700 0 0 {name=XRD[1:0]
L="tcleval($::sz(resistor.unit_l))"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 670 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2000 730 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MSW4
W="tcleval($::sz(msw4.w))"
L="tcleval($::sz(msw4.l))"
nf=1
mult="tcleval($::sz(msw4.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 1 {name=l114 lab=t5}
C {lab_pin.sym} 780 900 0 0 {name=l115 lab=tg[4]}
C {lab_pin.sym} 820 930 0 1 {name=l116 lab=t4}
C {lab_pin.sym} 820 900 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MSW3
W="tcleval($::sz(msw3.w))"
L="tcleval($::sz(msw3.l))"
nf=1
mult="tcleval($::sz(msw3.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 1 {name=l118 lab=t4}
C {lab_pin.sym} 980 900 0 0 {name=l119 lab=tg[3]}
C {lab_pin.sym} 1020 930 0 1 {name=l120 lab=t3}
C {lab_pin.sym} 1020 900 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSW2
W="tcleval($::sz(msw2.w))"
L="tcleval($::sz(msw2.l))"
nf=1
mult="tcleval($::sz(msw2.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 1 {name=l122 lab=t3}
C {lab_pin.sym} 1180 900 0 0 {name=l123 lab=tg[2]}
C {lab_pin.sym} 1220 930 0 1 {name=l124 lab=t2}
C {lab_pin.sym} 1220 900 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MSW1
W="tcleval($::sz(msw1.w))"
L="tcleval($::sz(msw1.l))"
nf=1
mult="tcleval($::sz(msw1.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 870 0 1 {name=l126 lab=t2}
C {lab_pin.sym} 1380 900 0 0 {name=l127 lab=tg[1]}
C {lab_pin.sym} 1420 930 0 1 {name=l128 lab=t1}
C {lab_pin.sym} 1420 900 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSW0
W="tcleval($::sz(msw0.w))"
L="tcleval($::sz(msw0.l))"
nf=1
mult="tcleval($::sz(msw0.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 1 {name=l130 lab=t1}
C {lab_pin.sym} 1580 900 0 0 {name=l131 lab=tg[0]}
C {lab_pin.sym} 1620 930 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MIP[4:0]
W="tcleval($::sz(mip.w))"
L="tcleval($::sz(mip.l))"
nf=1
mult="tcleval($::sz(mip.fingers))"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 870 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l135 lab=trim[4:0]}
C {lab_pin.sym} 2020 930 0 1 {name=l136 lab=tg[4:0]}
C {lab_pin.sym} 2020 900 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1060 0 0 {name=MIN[4:0]
W="tcleval($::sz(min.w))"
L="tcleval($::sz(min.l))"
nf=1
mult="tcleval($::sz(min.fingers))"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1030 0 1 {name=l138 lab=tg[4:0]}
C {lab_pin.sym} 1980 1060 0 0 {name=l139 lab=trim[4:0]}
C {lab_pin.sym} 2020 1090 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2020 1060 0 1 {name=l141 lab=vss}
