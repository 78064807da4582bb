v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver} 0 -270 0 0 0.4 0.4 {}
T {169 fF, X1 of the kept set} 40 -30 0 0 0.2 0.2 {}
T {500 fF, DC block of X3} 240 -30 0 0 0.2 0.2 {}
T {7.2 mA, 0.9 mA a unit} 600 -40 0 0 0.2 0.2 {}
T {27.8 ohm, 25 mV as the reference} 640 95 0 0 0.2 0.2 {}
T {scale 1.2, 0.9 mA reference} 140 430 0 0 0.2 0.2 {}
T {12.5 ohm, base source under 150 ohm} 480 335 0 0 0.2 0.2 {}
T {DV reaches DB through a choke outside the core,} 300 450 0 0 0.2 0.2 {}
T {because 12.5 ohm on the base would cost 4 dB of U.} 300 465 0 0 0.2 0.2 {}
T {power stage} 900 -270 0 0 0.4 0.4 {}
T {280 fF, X1 of the kept set} 940 -30 0 0 0.2 0.2 {}
T {500 fF, DC block of X3} 1140 -30 0 0 0.2 0.2 {}
T {24 mA, 1.5 mA a unit} 1620 -40 0 0 0.2 0.2 {}
T {16.7 ohm, 25 mV as the reference} 1660 95 0 0 0.2 0.2 {}
T {scale 2, 1.5 mA reference} 1040 430 0 0 0.2 0.2 {}
T {40 ohm, base source under 150 ohm} 1370 190 0 0 0.2 0.2 {}
T {Each array netlists one instance a unit, so every unit keeps its own mismatch draw.} 0 520 0 0 0.2 0.2 {}
T {Copies made with m would share one.} 0 535 0 0 0.2 0.2 {}
N 0 -180 60 -180 {}
N 60 -180 260 -180 {}
N 60 -180 60 -160 {}
N 60 -100 60 -60 {}
N 60 -60 100 -60 {}
N 260 -180 260 -160 {}
N 260 -100 260 -60 {}
N 260 -60 300 -60 {}
N 420 0 500 0 {}
N 520 -80 520 -30 {}
N 520 -80 560 -80 {}
N 520 0 580 0 {}
N 520 30 520 70 {}
N 520 130 520 160 {}
N 520 160 560 160 {}
N 40 300 120 300 {}
N 40 320 120 320 {}
N 40 340 120 340 {}
N 40 360 120 360 {}
N 40 380 120 380 {}
N 40 400 120 400 {}
N 280 300 360 300 {}
N 360 300 360 320 {}
N 360 380 360 410 {}
N 360 410 400 410 {}
N 900 -180 960 -180 {}
N 960 -180 1160 -180 {}
N 960 -180 960 -160 {}
N 960 -100 960 -60 {}
N 960 -60 1000 -60 {}
N 1160 -180 1160 -160 {}
N 1160 -100 1160 -60 {}
N 1160 -60 1200 -60 {}
N 1320 0 1360 0 {}
N 1360 0 1500 0 {}
N 1540 -80 1540 -30 {}
N 1540 -80 1580 -80 {}
N 1540 0 1600 0 {}
N 1540 30 1540 70 {}
N 1540 130 1540 160 {}
N 1540 160 1580 160 {}
N 980 300 1020 300 {}
N 980 320 1020 320 {}
N 940 340 1020 340 {}
N 980 360 1020 360 {}
N 980 380 1020 380 {}
N 980 400 1020 400 {}
N 1180 300 1360 300 {}
N 1360 130 1360 300 {}
N 1360 0 1360 70 {}
C {iopin.sym} 40 300 0 1 {name=p1 lab=VCC}
C {iopin.sym} 40 320 0 1 {name=p2 lab=GND}
C {ipin.sym} 40 340 0 0 {name=p3 lab=IREF1}
C {ipin.sym} 940 340 0 0 {name=p4 lab=IREF2}
C {ipin.sym} 40 360 0 0 {name=p5 lab=PD}
C {ipin.sym} 40 380 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} 40 400 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} 0 -180 0 1 {name=p8 lab=DIN}
C {iopin.sym} 300 -60 0 0 {name=p9 lab=DX3}
C {iopin.sym} 100 -60 0 0 {name=p10 lab=DX1}
C {iopin.sym} 420 0 0 1 {name=p11 lab=DB}
C {iopin.sym} 560 -80 0 0 {name=p12 lab=DC}
C {iopin.sym} 560 160 0 0 {name=p13 lab=DE}
C {iopin.sym} 900 -180 0 1 {name=p14 lab=PIN}
C {iopin.sym} 1200 -60 0 0 {name=p15 lab=PX3}
C {iopin.sym} 1000 -60 0 0 {name=p16 lab=PX1}
C {iopin.sym} 1320 0 0 1 {name=p17 lab=PB}
C {iopin.sym} 1580 -80 0 0 {name=p18 lab=PC}
C {iopin.sym} 1580 160 0 0 {name=p19 lab=PE}
C {iopin.sym} 400 410 0 0 {name=p20 lab=DV}
C {sg13g2_pr/cap_cmim.sym} 60 -130 0 0 {name=C_X1D
model=cap_cmim
w=10.55u
l=10.55u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 -130 0 0 {name=C_X3D
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QD[7:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 580 0 0 1 {name=l1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520 50 0 0 {name=l2 sig_type=std_logic lab=ED[7:0]}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=RED[7:0]
w=7.2u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {cravel_bias.sym} 200 300 0 0 {name=XBD
scale=1.2}
C {lab_wire.sym} 300 300 0 1 {name=l3 sig_type=std_logic lab=VBD}
C {sg13g2_pr/rppd.sym} 360 350 0 0 {name=RBD
w=16u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 960 -130 0 0 {name=C_X1P
model=cap_cmim
w=13.61u
l=13.61u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -130 0 0 {name=C_X3P
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1520 0 0 0 {name=QP[15:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1600 0 0 1 {name=l4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1540 50 0 0 {name=l5 sig_type=std_logic lab=EP[15:0]}
C {sg13g2_pr/rppd.sym} 1540 100 0 0 {name=REP[15:0]
w=12u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {cravel_bias.sym} 1100 300 0 0 {name=XBP
scale=2}
C {lab_pin.sym} 980 300 0 0 {name=l6 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 320 0 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 980 360 0 0 {name=l8 sig_type=std_logic lab=PD}
C {lab_pin.sym} 980 380 0 0 {name=l9 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 980 400 0 0 {name=l10 sig_type=std_logic lab=TRIM0}
C {lab_wire.sym} 1200 300 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {sg13g2_pr/rppd.sym} 1360 100 2 1 {name=RBP
w=5u
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
