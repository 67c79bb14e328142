v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {meerkat_mirrors    amplifier bias mirror bank, SKY130} 0 -520 0 0 0.6 0.6 {}
T {Typed out by write_schematic.py from sizing.toml; change the sizing and rerun.} 0 -470 0 0 0.3 0.3 {}
T {Input} 0 -380 0 0 0.4 0.4 {}
T {Tail copy} 500 -380 0 0 0.4 0.4 {}
T {Loads} 900 -380 0 0 0.4 0.4 {}
T {pMOS tail mirror} 1700 -380 0 0 0.4 0.4 {}
T {Dummies} 2500 -380 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=iin}
C {opin.sym} 0 -210 0 0 {name=p4 lab=tail}
C {opin.sym} 0 -180 0 0 {name=p5 lab=load_a}
C {opin.sym} 0 -150 0 0 {name=p6 lab=load_b}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -200 0 0 {name=RU
L=18.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=iin}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=cg}
C {lab_pin.sym} 80 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -50 0 0 {name=RL[6:0]
L=18.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -80 0 0 {name=l4 lab=cg,rl[1:6]}
C {lab_pin.sym} 100 -20 0 0 {name=l5 lab=rl[1:6],ng}
C {lab_pin.sym} 80 -50 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MCI[1:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l7 lab=ng}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=cg}
C {lab_pin.sym} 320 130 0 1 {name=l9 lab=ni}
C {lab_pin.sym} 320 100 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MI[1:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=ni}
C {lab_pin.sym} 280 260 0 0 {name=l12 lab=ng}
C {lab_pin.sym} 320 290 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MCT[3:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 580 100 0 0 {name=l16 lab=cg}
C {lab_pin.sym} 620 130 0 1 {name=l17 lab=nt}
C {lab_pin.sym} 620 100 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MT[3:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=nt}
C {lab_pin.sym} 580 260 0 0 {name=l20 lab=ng}
C {lab_pin.sym} 620 290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MCA[3:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=l23 lab=load_a}
C {lab_pin.sym} 980 100 0 0 {name=l24 lab=cg}
C {lab_pin.sym} 1020 130 0 1 {name=l25 lab=na}
C {lab_pin.sym} 1020 100 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MA[3:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=na}
C {lab_pin.sym} 980 260 0 0 {name=l28 lab=ng}
C {lab_pin.sym} 1020 290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1020 260 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MCB[3:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 70 0 1 {name=l31 lab=load_b}
C {lab_pin.sym} 1280 100 0 0 {name=l32 lab=cg}
C {lab_pin.sym} 1320 130 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1320 100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MB[3:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 230 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 1280 260 0 0 {name=l36 lab=ng}
C {lab_pin.sym} 1320 290 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPD[1:0]
W=9.5
L=13
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1820 -170 0 1 {name=l41 lab=pd}
C {lab_pin.sym} 1820 -200 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -40 0 0 {name=MPCD[1:0]
W=21
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -70 0 1 {name=l43 lab=pd}
C {lab_pin.sym} 1780 -40 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 1820 -10 0 1 {name=l45 lab=pg}
C {lab_pin.sym} 1820 -40 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPO[3:0]
W=9.5
L=13
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 2120 -170 0 1 {name=l49 lab=po}
C {lab_pin.sym} 2120 -200 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -40 0 0 {name=MPCO[3:0]
W=21
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -70 0 1 {name=l51 lab=po}
C {lab_pin.sym} 2080 -40 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 2120 -10 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 2120 -40 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MDC[1:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2580 100 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2620 130 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2620 100 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=MDN[1:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2580 260 0 0 {name=l60 lab=ng}
C {lab_pin.sym} 2620 290 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MDP[1:0]
W=9.5
L=13
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 2620 -170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2620 -200 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -40 0 0 {name=MDPC[1:0]
W=21
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -70 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2580 -40 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 2620 -10 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2620 -40 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -200 0 0 {name=RD[1:0]
L=18.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2900 -230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2900 -170 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2880 -200 0 0 {name=l73 lab=vss}
