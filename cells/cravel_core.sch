v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VCC}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=GND}
C {ipin.sym} -700 -340 0 0 {name=p3 lab=IREF1}
C {ipin.sym} -700 -310 0 0 {name=p4 lab=IREF2}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=PD}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -700 -220 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} -700 -190 0 0 {name=p8 lab=DIN}
C {iopin.sym} -700 -160 0 0 {name=p9 lab=DX3}
C {iopin.sym} -700 -130 0 0 {name=p10 lab=DX1}
C {iopin.sym} -700 -100 0 0 {name=p11 lab=DB}
C {iopin.sym} -700 -70 0 0 {name=p12 lab=DC}
C {iopin.sym} -700 -40 0 0 {name=p13 lab=DE}
C {iopin.sym} -700 -10 0 0 {name=p14 lab=PIN}
C {iopin.sym} -700 20 0 0 {name=p15 lab=PX3}
C {iopin.sym} -700 50 0 0 {name=p16 lab=PX1}
C {iopin.sym} -700 80 0 0 {name=p17 lab=PB}
C {iopin.sym} -700 110 0 0 {name=p18 lab=PC}
C {iopin.sym} -700 140 0 0 {name=p19 lab=PE}
C {iopin.sym} -700 170 0 0 {name=p20 lab=DV}
T {bias} -500 -480 0 0 0.25 0.25 {}
C {cravel_bias.sym} -400 -400 0 0 {name=XBD
scale=1.2}
C {lab_pin.sym} -480 -400 0 0 {name=l20 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -480 -380 0 0 {name=l21 sig_type=std_logic lab=GND}
C {lab_pin.sym} -480 -360 0 0 {name=l22 sig_type=std_logic lab=IREF1}
C {lab_pin.sym} -480 -340 0 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} -480 -320 0 0 {name=l24 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -480 -300 0 0 {name=l25 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -320 -400 2 0 {name=l26 sig_type=std_logic lab=VBD}
C {cravel_bias.sym} -400 -150 0 0 {name=XBP
scale=2}
C {lab_pin.sym} -480 -150 0 0 {name=l27 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -480 -130 0 0 {name=l28 sig_type=std_logic lab=GND}
C {lab_pin.sym} -480 -110 0 0 {name=l29 sig_type=std_logic lab=IREF2}
C {lab_pin.sym} -480 -90 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} -480 -70 0 0 {name=l31 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -480 -50 0 0 {name=l32 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -320 -150 2 0 {name=l33 sig_type=std_logic lab=VBP}
T {driver reference, 0.9 mA} -330 -440 0 0 0.2 0.2 {}
T {power stage reference, 1.5 mA} -330 -190 0 0 0.2 0.2 {}
T {ballast, one per stage as the bases are joined} -500 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=RBD
w=16u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -400 170 0 0 {name=l34 sig_type=std_logic lab=VBD}
C {lab_pin.sym} -400 230 0 0 {name=l35 sig_type=std_logic lab=DV}
T {12.5 ohm, driver base source under} -380 250 0 0 0.2 0.2 {}
T {150 ohm at DC at every corner} -380 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=RBP
w=5u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -200 170 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -200 230 0 0 {name=l37 sig_type=std_logic lab=PB}
T {40 ohm, same limit for the power stage} -180 250 0 0 0.2 0.2 {}
T {VB is an RF ground. The driver ballast reaches DB through a choke outside the core (from DV),} -500 290 0 0 0.2 0.2 {}
T {because 12.5 ohm on the base would cost 4 dB of U. The power ballast loads PB directly.} -500 305 0 0 0.2 0.2 {}
T {embedding capacitors, sizes set by the stage solution} -500 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 450 0 0 {name=C_X1D
model=cap_cmim
w=10.55u
l=10.55u
m=1
spiceprefix=X}
C {lab_pin.sym} -400 420 0 0 {name=l38 sig_type=std_logic lab=DIN}
C {lab_pin.sym} -400 480 0 0 {name=l39 sig_type=std_logic lab=DX1}
C {sg13g2_pr/cap_cmim.sym} -250 450 0 0 {name=C_X3D
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} -250 420 0 0 {name=l40 sig_type=std_logic lab=DIN}
C {lab_pin.sym} -250 480 0 0 {name=l41 sig_type=std_logic lab=DX3}
C {sg13g2_pr/cap_cmim.sym} -100 450 0 0 {name=C_X1P
model=cap_cmim
w=13.61u
l=13.61u
m=1
spiceprefix=X}
C {lab_pin.sym} -100 420 0 0 {name=l42 sig_type=std_logic lab=PIN}
C {lab_pin.sym} -100 480 0 0 {name=l43 sig_type=std_logic lab=PX1}
C {sg13g2_pr/cap_cmim.sym} 50 450 0 0 {name=C_X3P
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 50 420 0 0 {name=l44 sig_type=std_logic lab=PIN}
C {lab_pin.sym} 50 480 0 0 {name=l45 sig_type=std_logic lab=PX3}
T {X1D 169 fF, X1 of the driver set X2 = 6.0 ohm; X1P 280 fF, X1 of the power set X2 = 8.5 ohm} -400 510 0 0 0.2 0.2 {}
T {X3D and X3P 500 fF, the DC blocks of X3, whose inductors lie outside} -400 525 0 0 0.2 0.2 {}
T {driver, 8 units at 0.9 mA, one instance each for its own mismatch draw} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -430 2 0 {name=l46 sig_type=std_logic lab=DC}
C {lab_pin.sym} -20 -400 0 0 {name=l47 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 -370 2 0 {name=l48 sig_type=std_logic lab=ED1}
C {lab_pin.sym} 20 -400 2 0 {name=l49 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=RED1
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 -330 0 0 {name=l50 sig_type=std_logic lab=ED1}
C {lab_pin.sym} 20 -270 0 0 {name=l51 sig_type=std_logic lab=DE}
C {sg13g2_pr/npn13G2.sym} 120 -400 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 -430 2 0 {name=l52 sig_type=std_logic lab=DC}
C {lab_pin.sym} 100 -400 0 0 {name=l53 sig_type=std_logic lab=DB}
C {lab_pin.sym} 140 -370 2 0 {name=l54 sig_type=std_logic lab=ED2}
C {lab_pin.sym} 140 -400 2 0 {name=l55 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 140 -300 0 0 {name=RED2
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 140 -330 0 0 {name=l56 sig_type=std_logic lab=ED2}
C {lab_pin.sym} 140 -270 0 0 {name=l57 sig_type=std_logic lab=DE}
C {sg13g2_pr/npn13G2.sym} 240 -400 0 0 {name=QD3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 -430 2 0 {name=l58 sig_type=std_logic lab=DC}
C {lab_pin.sym} 220 -400 0 0 {name=l59 sig_type=std_logic lab=DB}
C {lab_pin.sym} 260 -370 2 0 {name=l60 sig_type=std_logic lab=ED3}
C {lab_pin.sym} 260 -400 2 0 {name=l61 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 260 -300 0 0 {name=RED3
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 -330 0 0 {name=l62 sig_type=std_logic lab=ED3}
C {lab_pin.sym} 260 -270 0 0 {name=l63 sig_type=std_logic lab=DE}
C {sg13g2_pr/npn13G2.sym} 360 -400 0 0 {name=QD4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 380 -430 2 0 {name=l64 sig_type=std_logic lab=DC}
C {lab_pin.sym} 340 -400 0 0 {name=l65 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 -370 2 0 {name=l66 sig_type=std_logic lab=ED4}
C {lab_pin.sym} 380 -400 2 0 {name=l67 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 380 -300 0 0 {name=RED4
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 -330 0 0 {name=l68 sig_type=std_logic lab=ED4}
C {lab_pin.sym} 380 -270 0 0 {name=l69 sig_type=std_logic lab=DE}
C {sg13g2_pr/npn13G2.sym} 480 -400 0 0 {name=QD5
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 -430 2 0 {name=l70 sig_type=std_logic lab=DC}
C {lab_pin.sym} 460 -400 0 0 {name=l71 sig_type=std_logic lab=DB}
C {lab_pin.sym} 500 -370 2 0 {name=l72 sig_type=std_logic lab=ED5}
C {lab_pin.sym} 500 -400 2 0 {name=l73 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RED5
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l74 sig_type=std_logic lab=ED5}
C {lab_pin.sym} 500 -270 0 0 {name=l75 sig_type=std_logic lab=DE}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=QD6
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 -430 2 0 {name=l76 sig_type=std_logic lab=DC}
C {lab_pin.sym} 580 -400 0 0 {name=l77 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 -370 2 0 {name=l78 sig_type=std_logic lab=ED6}
C {lab_pin.sym} 620 -400 2 0 {name=l79 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 620 -300 0 0 {name=RED6
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 620 -330 0 0 {name=l80 sig_type=std_logic lab=ED6}
C {lab_pin.sym} 620 -270 0 0 {name=l81 sig_type=std_logic lab=DE}
C {sg13g2_pr/npn13G2.sym} 720 -400 0 0 {name=QD7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -430 2 0 {name=l82 sig_type=std_logic lab=DC}
C {lab_pin.sym} 700 -400 0 0 {name=l83 sig_type=std_logic lab=DB}
C {lab_pin.sym} 740 -370 2 0 {name=l84 sig_type=std_logic lab=ED7}
C {lab_pin.sym} 740 -400 2 0 {name=l85 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 740 -300 0 0 {name=RED7
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 740 -330 0 0 {name=l86 sig_type=std_logic lab=ED7}
C {lab_pin.sym} 740 -270 0 0 {name=l87 sig_type=std_logic lab=DE}
C {sg13g2_pr/npn13G2.sym} 840 -400 0 0 {name=QD8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 860 -430 2 0 {name=l88 sig_type=std_logic lab=DC}
C {lab_pin.sym} 820 -400 0 0 {name=l89 sig_type=std_logic lab=DB}
C {lab_pin.sym} 860 -370 2 0 {name=l90 sig_type=std_logic lab=ED8}
C {lab_pin.sym} 860 -400 2 0 {name=l91 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 860 -300 0 0 {name=RED8
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 860 -330 0 0 {name=l92 sig_type=std_logic lab=ED8}
C {lab_pin.sym} 860 -270 0 0 {name=l93 sig_type=std_logic lab=DE}
T {27.8 ohm per unit, 25 mV at 0.9 mA as in the reference} 0 -240 0 0 0.2 0.2 {}
T {power stage, 16 units at 1.5 mA} 0 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -130 2 0 {name=l94 sig_type=std_logic lab=PC}
C {lab_pin.sym} -20 -100 0 0 {name=l95 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -70 2 0 {name=l96 sig_type=std_logic lab=EP1}
C {lab_pin.sym} 20 -100 2 0 {name=l97 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=REP1
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l98 sig_type=std_logic lab=EP1}
C {lab_pin.sym} 20 30 0 0 {name=l99 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 120 -100 0 0 {name=QP2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 -130 2 0 {name=l100 sig_type=std_logic lab=PC}
C {lab_pin.sym} 100 -100 0 0 {name=l101 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 -70 2 0 {name=l102 sig_type=std_logic lab=EP2}
C {lab_pin.sym} 140 -100 2 0 {name=l103 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=REP2
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l104 sig_type=std_logic lab=EP2}
C {lab_pin.sym} 140 30 0 0 {name=l105 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 240 -100 0 0 {name=QP3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 -130 2 0 {name=l106 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 -100 0 0 {name=l107 sig_type=std_logic lab=PB}
C {lab_pin.sym} 260 -70 2 0 {name=l108 sig_type=std_logic lab=EP3}
C {lab_pin.sym} 260 -100 2 0 {name=l109 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=REP3
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l110 sig_type=std_logic lab=EP3}
C {lab_pin.sym} 260 30 0 0 {name=l111 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 360 -100 0 0 {name=QP4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 380 -130 2 0 {name=l112 sig_type=std_logic lab=PC}
C {lab_pin.sym} 340 -100 0 0 {name=l113 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 -70 2 0 {name=l114 sig_type=std_logic lab=EP4}
C {lab_pin.sym} 380 -100 2 0 {name=l115 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 380 0 0 0 {name=REP4
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l116 sig_type=std_logic lab=EP4}
C {lab_pin.sym} 380 30 0 0 {name=l117 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 480 -100 0 0 {name=QP5
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 -130 2 0 {name=l118 sig_type=std_logic lab=PC}
C {lab_pin.sym} 460 -100 0 0 {name=l119 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -70 2 0 {name=l120 sig_type=std_logic lab=EP5}
C {lab_pin.sym} 500 -100 2 0 {name=l121 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=REP5
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l122 sig_type=std_logic lab=EP5}
C {lab_pin.sym} 500 30 0 0 {name=l123 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=QP6
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 -130 2 0 {name=l124 sig_type=std_logic lab=PC}
C {lab_pin.sym} 580 -100 0 0 {name=l125 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 -70 2 0 {name=l126 sig_type=std_logic lab=EP6}
C {lab_pin.sym} 620 -100 2 0 {name=l127 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=REP6
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l128 sig_type=std_logic lab=EP6}
C {lab_pin.sym} 620 30 0 0 {name=l129 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 720 -100 0 0 {name=QP7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -130 2 0 {name=l130 sig_type=std_logic lab=PC}
C {lab_pin.sym} 700 -100 0 0 {name=l131 sig_type=std_logic lab=PB}
C {lab_pin.sym} 740 -70 2 0 {name=l132 sig_type=std_logic lab=EP7}
C {lab_pin.sym} 740 -100 2 0 {name=l133 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 740 0 0 0 {name=REP7
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l134 sig_type=std_logic lab=EP7}
C {lab_pin.sym} 740 30 0 0 {name=l135 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 840 -100 0 0 {name=QP8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 860 -130 2 0 {name=l136 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 -100 0 0 {name=l137 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 -70 2 0 {name=l138 sig_type=std_logic lab=EP8}
C {lab_pin.sym} 860 -100 2 0 {name=l139 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 860 0 0 0 {name=REP8
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 860 -30 0 0 {name=l140 sig_type=std_logic lab=EP8}
C {lab_pin.sym} 860 30 0 0 {name=l141 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QP9
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 90 2 0 {name=l142 sig_type=std_logic lab=PC}
C {lab_pin.sym} -20 120 0 0 {name=l143 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 150 2 0 {name=l144 sig_type=std_logic lab=EP9}
C {lab_pin.sym} 20 120 2 0 {name=l145 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 20 220 0 0 {name=REP9
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 190 0 0 {name=l146 sig_type=std_logic lab=EP9}
C {lab_pin.sym} 20 250 0 0 {name=l147 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 120 120 0 0 {name=QP10
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 90 2 0 {name=l148 sig_type=std_logic lab=PC}
C {lab_pin.sym} 100 120 0 0 {name=l149 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 150 2 0 {name=l150 sig_type=std_logic lab=EP10}
C {lab_pin.sym} 140 120 2 0 {name=l151 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 140 220 0 0 {name=REP10
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 140 190 0 0 {name=l152 sig_type=std_logic lab=EP10}
C {lab_pin.sym} 140 250 0 0 {name=l153 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 240 120 0 0 {name=QP11
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 90 2 0 {name=l154 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 120 0 0 {name=l155 sig_type=std_logic lab=PB}
C {lab_pin.sym} 260 150 2 0 {name=l156 sig_type=std_logic lab=EP11}
C {lab_pin.sym} 260 120 2 0 {name=l157 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=REP11
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 190 0 0 {name=l158 sig_type=std_logic lab=EP11}
C {lab_pin.sym} 260 250 0 0 {name=l159 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 360 120 0 0 {name=QP12
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 380 90 2 0 {name=l160 sig_type=std_logic lab=PC}
C {lab_pin.sym} 340 120 0 0 {name=l161 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 150 2 0 {name=l162 sig_type=std_logic lab=EP12}
C {lab_pin.sym} 380 120 2 0 {name=l163 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 380 220 0 0 {name=REP12
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 190 0 0 {name=l164 sig_type=std_logic lab=EP12}
C {lab_pin.sym} 380 250 0 0 {name=l165 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 480 120 0 0 {name=QP13
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 90 2 0 {name=l166 sig_type=std_logic lab=PC}
C {lab_pin.sym} 460 120 0 0 {name=l167 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 150 2 0 {name=l168 sig_type=std_logic lab=EP13}
C {lab_pin.sym} 500 120 2 0 {name=l169 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 500 220 0 0 {name=REP13
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 190 0 0 {name=l170 sig_type=std_logic lab=EP13}
C {lab_pin.sym} 500 250 0 0 {name=l171 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 600 120 0 0 {name=QP14
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 90 2 0 {name=l172 sig_type=std_logic lab=PC}
C {lab_pin.sym} 580 120 0 0 {name=l173 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 150 2 0 {name=l174 sig_type=std_logic lab=EP14}
C {lab_pin.sym} 620 120 2 0 {name=l175 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 620 220 0 0 {name=REP14
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 620 190 0 0 {name=l176 sig_type=std_logic lab=EP14}
C {lab_pin.sym} 620 250 0 0 {name=l177 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 720 120 0 0 {name=QP15
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 90 2 0 {name=l178 sig_type=std_logic lab=PC}
C {lab_pin.sym} 700 120 0 0 {name=l179 sig_type=std_logic lab=PB}
C {lab_pin.sym} 740 150 2 0 {name=l180 sig_type=std_logic lab=EP15}
C {lab_pin.sym} 740 120 2 0 {name=l181 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 740 220 0 0 {name=REP15
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 740 190 0 0 {name=l182 sig_type=std_logic lab=EP15}
C {lab_pin.sym} 740 250 0 0 {name=l183 sig_type=std_logic lab=PE}
C {sg13g2_pr/npn13G2.sym} 840 120 0 0 {name=QP16
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 860 90 2 0 {name=l184 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 120 0 0 {name=l185 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 150 2 0 {name=l186 sig_type=std_logic lab=EP16}
C {lab_pin.sym} 860 120 2 0 {name=l187 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 860 220 0 0 {name=REP16
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 860 190 0 0 {name=l188 sig_type=std_logic lab=EP16}
C {lab_pin.sym} 860 250 0 0 {name=l189 sig_type=std_logic lab=PE}
T {16.7 ohm per unit, 25 mV at 1.5 mA as in the reference} 0 360 0 0 0.2 0.2 {}
