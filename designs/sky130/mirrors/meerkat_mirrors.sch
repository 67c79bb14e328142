v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {meerkat_mirrors    amplifier bias mirror bank, SKY130} 0 -520 0 0 0.6 0.6 {}
T {Typed out by meerkat_bias.bank_schematic from sizing.toml; change the sizing and rerun.} 0 -470 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=RD[1:0]
L=18.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 100 130 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l9 lab=vss}
T {Input and copy} 500 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MI[1:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l10 lab=ni}
C {lab_pin.sym} 580 -250 0 0 {name=l11 lab=ng}
C {lab_pin.sym} 620 -220 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -70 0 0 {name=MCI[1:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -100 0 1 {name=l14 lab=ng}
C {lab_pin.sym} 580 -70 0 0 {name=l15 lab=cg}
C {lab_pin.sym} 620 -40 0 1 {name=l16 lab=ni}
C {lab_pin.sym} 620 -70 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 110 0 0 {name=MT[3:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 80 0 1 {name=l18 lab=nt}
C {lab_pin.sym} 580 110 0 0 {name=l19 lab=ng}
C {lab_pin.sym} 620 140 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 290 0 0 {name=MCT[3:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 260 0 1 {name=l22 lab=pg}
C {lab_pin.sym} 580 290 0 0 {name=l23 lab=cg}
C {lab_pin.sym} 620 320 0 1 {name=l24 lab=nt}
C {lab_pin.sym} 620 290 0 1 {name=l25 lab=vss}
T {Loads} 1000 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MA[3:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -280 0 1 {name=l26 lab=na}
C {lab_pin.sym} 1080 -250 0 0 {name=l27 lab=ng}
C {lab_pin.sym} 1120 -220 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1120 -250 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -70 0 0 {name=MCA[3:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -100 0 1 {name=l30 lab=load_a}
C {lab_pin.sym} 1080 -70 0 0 {name=l31 lab=cg}
C {lab_pin.sym} 1120 -40 0 1 {name=l32 lab=na}
C {lab_pin.sym} 1120 -70 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 110 0 0 {name=MB[3:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 80 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 1080 110 0 0 {name=l35 lab=ng}
C {lab_pin.sym} 1120 140 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1120 110 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 290 0 0 {name=MCB[3:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 260 0 1 {name=l38 lab=load_b}
C {lab_pin.sym} 1080 290 0 0 {name=l39 lab=cg}
C {lab_pin.sym} 1120 320 0 1 {name=l40 lab=nb}
C {lab_pin.sym} 1120 290 0 1 {name=l41 lab=vss}
T {pMOS tail mirror} 1500 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPD[1:0]
W=9.5
L=13
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -220 0 1 {name=l42 lab=pd}
C {lab_pin.sym} 1580 -250 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 1620 -280 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1620 -250 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -70 0 0 {name=MPCD[1:0]
W=21
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -40 0 1 {name=l46 lab=pg}
C {lab_pin.sym} 1580 -70 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 1620 -100 0 1 {name=l48 lab=pd}
C {lab_pin.sym} 1620 -70 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 110 0 0 {name=MPO[3:0]
W=9.5
L=13
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 140 0 1 {name=l50 lab=po}
C {lab_pin.sym} 1580 110 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 1620 80 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1620 110 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 290 0 0 {name=MPCO[3:0]
W=21
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 320 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 1580 290 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 1620 260 0 1 {name=l56 lab=po}
C {lab_pin.sym} 1620 290 0 1 {name=l57 lab=vdd}
T {Regulators} 2000 -380 0 0 0.4 0.4 {}
T {Dummies} 2500 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -250 0 0 {name=MDN[1:0]
W=12.5
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -280 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2580 -250 0 0 {name=l59 lab=ng}
C {lab_pin.sym} 2620 -220 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2620 -250 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -70 0 0 {name=MDC[1:0]
W=12.5
L=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -100 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2580 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2620 -40 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2620 -70 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 110 0 0 {name=MDP[1:0]
W=9.5
L=13
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 140 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2580 110 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 2620 80 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2620 110 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 290 0 0 {name=MDPC[1:0]
W=21
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 320 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2580 290 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2620 260 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2620 290 0 1 {name=l73 lab=vdd}
