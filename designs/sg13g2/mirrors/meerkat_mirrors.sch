v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {meerkat_mirrors    amplifier bias mirror bank, SG13G2} 0 -520 0 0 0.6 0.6 {}
T {Typed out by meerkat_bias.bank_schematic from sizing.toml; change the sizing and rerun.} 0 -470 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=iin}
C {opin.sym} 0 -210 0 0 {name=p4 lab=tail}
C {opin.sym} 0 -180 0 0 {name=p5 lab=load_a}
C {opin.sym} 0 -150 0 0 {name=p6 lab=load_b}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RU[2:0]
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=iin,ru[1:2]}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=ru[1:2],cg}
C {sg13g2_pr/rppd.sym} 100 -50 0 0 {name=RL[9:0]
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 -80 0 0 {name=l3 lab=cg,rl[1:9]}
C {lab_pin.sym} 100 -20 0 0 {name=l4 lab=rl[1:9],ng}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RD[1:0]
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 70 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 100 130 0 0 {name=l6 lab=vss}
T {Input and copy} 500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MI[1:0]
w=3u
l=14.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l7 lab=ni}
C {lab_pin.sym} 580 -250 0 0 {name=l8 lab=ng}
C {lab_pin.sym} 620 -220 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -70 0 0 {name=MCI[1:0]
w=3u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -100 0 1 {name=l11 lab=ng}
C {lab_pin.sym} 580 -70 0 0 {name=l12 lab=cg}
C {lab_pin.sym} 620 -40 0 1 {name=l13 lab=ni}
C {lab_pin.sym} 620 -70 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 110 0 0 {name=MT[3:0]
w=3u
l=14.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 80 0 1 {name=l15 lab=nt}
C {lab_pin.sym} 580 110 0 0 {name=l16 lab=ng}
C {lab_pin.sym} 620 140 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 290 0 0 {name=MCT[3:0]
w=3u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 260 0 1 {name=l19 lab=pg}
C {lab_pin.sym} 580 290 0 0 {name=l20 lab=gc}
C {lab_pin.sym} 620 320 0 1 {name=l21 lab=nt}
C {lab_pin.sym} 620 290 0 1 {name=l22 lab=vss}
T {Loads} 1000 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MA[3:0]
w=3u
l=14.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -280 0 1 {name=l23 lab=na}
C {lab_pin.sym} 1080 -250 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 1120 -220 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1120 -250 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -70 0 0 {name=MCA[3:0]
w=3u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -100 0 1 {name=l27 lab=load_a}
C {lab_pin.sym} 1080 -70 0 0 {name=l28 lab=ga}
C {lab_pin.sym} 1120 -40 0 1 {name=l29 lab=na}
C {lab_pin.sym} 1120 -70 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 110 0 0 {name=MB[3:0]
w=3u
l=14.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 80 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 1080 110 0 0 {name=l32 lab=ng}
C {lab_pin.sym} 1120 140 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 110 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 290 0 0 {name=MCB[3:0]
w=3u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 260 0 1 {name=l35 lab=load_b}
C {lab_pin.sym} 1080 290 0 0 {name=l36 lab=gb}
C {lab_pin.sym} 1120 320 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 1120 290 0 1 {name=l38 lab=vss}
T {pMOS tail mirror} 1500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=MPD[1:0]
w=7u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -220 0 1 {name=l39 lab=pd}
C {lab_pin.sym} 1580 -250 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1620 -280 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 -250 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -70 0 0 {name=MPCD[1:0]
w=30u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -40 0 1 {name=l43 lab=pg}
C {lab_pin.sym} 1580 -70 0 0 {name=l44 lab=gd}
C {lab_pin.sym} 1620 -100 0 1 {name=l45 lab=pd}
C {lab_pin.sym} 1620 -70 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 110 0 0 {name=MPO[3:0]
w=7u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 140 0 1 {name=l47 lab=po}
C {lab_pin.sym} 1580 110 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 1620 80 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 110 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 290 0 0 {name=MPCO[3:0]
w=30u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 320 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1580 290 0 0 {name=l52 lab=gt}
C {lab_pin.sym} 1620 260 0 1 {name=l53 lab=po}
C {lab_pin.sym} 1620 290 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 470 0 0 {name=MXD[3:0]
w=40u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 500 0 1 {name=l55 lab=gd}
C {lab_pin.sym} 1580 470 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 1620 440 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1620 470 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 650 0 0 {name=MKD
w=0.15u
l=14.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 620 0 1 {name=l59 lab=gd}
C {lab_pin.sym} 1580 650 0 0 {name=l60 lab=ng}
C {lab_pin.sym} 1620 680 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1620 650 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 830 0 0 {name=MXT[3:0]
w=40u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 860 0 1 {name=l63 lab=gt}
C {lab_pin.sym} 1580 830 0 0 {name=l64 lab=po}
C {lab_pin.sym} 1620 800 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 830 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1010 0 0 {name=MKT
w=0.15u
l=14.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 980 0 1 {name=l67 lab=gt}
C {lab_pin.sym} 1580 1010 0 0 {name=l68 lab=ng}
C {lab_pin.sym} 1620 1040 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1620 1010 0 1 {name=l70 lab=vss}
T {Regulators} 2000 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=MIC
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -220 0 1 {name=l71 lab=xc}
C {lab_pin.sym} 2080 -250 0 0 {name=l72 lab=ni}
C {lab_pin.sym} 2120 -280 0 1 {name=l73 lab=sc}
C {lab_pin.sym} 2120 -250 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -70 0 0 {name=MFC
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -40 0 1 {name=l75 lab=gc}
C {lab_pin.sym} 2080 -70 0 0 {name=l76 lab=nt}
C {lab_pin.sym} 2120 -100 0 1 {name=l77 lab=sc}
C {lab_pin.sym} 2120 -70 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=MLC
w=1u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 80 0 1 {name=l79 lab=xc}
C {lab_pin.sym} 2080 110 0 0 {name=l80 lab=xc}
C {lab_pin.sym} 2120 140 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2120 110 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 290 0 0 {name=MOC
w=1u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 260 0 1 {name=l83 lab=gc}
C {lab_pin.sym} 2080 290 0 0 {name=l84 lab=xc}
C {lab_pin.sym} 2120 320 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2120 290 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 470 0 0 {name=MSC
w=7u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 500 0 1 {name=l87 lab=sc}
C {lab_pin.sym} 2080 470 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 2120 440 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2120 470 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 650 0 0 {name=MQC
w=8u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 680 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2080 650 0 0 {name=l92 lab=gc}
C {lab_pin.sym} 2120 620 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2120 650 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 830 0 0 {name=MIA
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 860 0 1 {name=l95 lab=xa}
C {lab_pin.sym} 2080 830 0 0 {name=l96 lab=ni}
C {lab_pin.sym} 2120 800 0 1 {name=l97 lab=sa}
C {lab_pin.sym} 2120 830 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1010 0 0 {name=MFA
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1040 0 1 {name=l99 lab=ga}
C {lab_pin.sym} 2080 1010 0 0 {name=l100 lab=na}
C {lab_pin.sym} 2120 980 0 1 {name=l101 lab=sa}
C {lab_pin.sym} 2120 1010 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1190 0 0 {name=MLA
w=1u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1160 0 1 {name=l103 lab=xa}
C {lab_pin.sym} 2080 1190 0 0 {name=l104 lab=xa}
C {lab_pin.sym} 2120 1220 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2120 1190 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1370 0 0 {name=MOA
w=1u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1340 0 1 {name=l107 lab=ga}
C {lab_pin.sym} 2080 1370 0 0 {name=l108 lab=xa}
C {lab_pin.sym} 2120 1400 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2120 1370 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1550 0 0 {name=MSA
w=7u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1580 0 1 {name=l111 lab=sa}
C {lab_pin.sym} 2080 1550 0 0 {name=l112 lab=pg}
C {lab_pin.sym} 2120 1520 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2120 1550 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1730 0 0 {name=MQA
w=8u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1760 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2080 1730 0 0 {name=l116 lab=ga}
C {lab_pin.sym} 2120 1700 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 1730 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1910 0 0 {name=MIB
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1940 0 1 {name=l119 lab=xb}
C {lab_pin.sym} 2080 1910 0 0 {name=l120 lab=ni}
C {lab_pin.sym} 2120 1880 0 1 {name=l121 lab=sb}
C {lab_pin.sym} 2120 1910 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2090 0 0 {name=MFB
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2120 0 1 {name=l123 lab=gb}
C {lab_pin.sym} 2080 2090 0 0 {name=l124 lab=nb}
C {lab_pin.sym} 2120 2060 0 1 {name=l125 lab=sb}
C {lab_pin.sym} 2120 2090 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2270 0 0 {name=MLB
w=1u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2240 0 1 {name=l127 lab=xb}
C {lab_pin.sym} 2080 2270 0 0 {name=l128 lab=xb}
C {lab_pin.sym} 2120 2300 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2120 2270 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2450 0 0 {name=MOB
w=1u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2420 0 1 {name=l131 lab=gb}
C {lab_pin.sym} 2080 2450 0 0 {name=l132 lab=xb}
C {lab_pin.sym} 2120 2480 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2120 2450 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2630 0 0 {name=MSB
w=7u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2660 0 1 {name=l135 lab=sb}
C {lab_pin.sym} 2080 2630 0 0 {name=l136 lab=pg}
C {lab_pin.sym} 2120 2600 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2120 2630 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2810 0 0 {name=MQB
w=8u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2840 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2080 2810 0 0 {name=l140 lab=gb}
C {lab_pin.sym} 2120 2780 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2120 2810 0 1 {name=l142 lab=vdd}
T {Dummies} 2500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -250 0 0 {name=MDN[1:0]
w=3u
l=14.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -280 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2580 -250 0 0 {name=l144 lab=ng}
C {lab_pin.sym} 2620 -220 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2620 -250 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -70 0 0 {name=MDC[1:0]
w=3u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -100 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2580 -70 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 2620 -40 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2620 -70 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 110 0 0 {name=MDP[1:0]
w=7u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 140 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2580 110 0 0 {name=l152 lab=pg}
C {lab_pin.sym} 2620 80 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2620 110 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 290 0 0 {name=MDPC[1:0]
w=30u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 320 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2580 290 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 2620 260 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2620 290 0 1 {name=l158 lab=vdd}
