v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCC}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -210 0 0 {name=p4 lab=VB}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=TRIM0}
T {scale 1.2 is the driver (0.9 mA reference), scale 2 the power stage (1.5 mA)} -420 -380 0 0 0.25 0.25 {}
T {Each reference must copy the degeneration of its own stage's unit, so the} -420 -355 0 0 0.2 0.2 {}
T {one cell takes scale as a parameter. Every width follows it.} -420 -340 0 0 0.2 0.2 {}
T {reference} -40 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QREF
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -130 2 0 {name=l8 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 -100 0 0 {name=l9 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 20 -70 2 0 {name=l10 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 -100 2 0 {name=l11 sig_type=std_logic lab=GND}
T {unit device at the output density} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=RE
w='6u*scale'
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l12 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=GND}
T {27.8 / 16.7 ohm, same Ie Re as the units} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=RBASE
w=1u
l='1.8u*scale'
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} -100 -70 0 0 {name=l15 sig_type=std_logic lab=BASE}
T {640 ohm / 1 kohm, base current correction} -330 -185 0 0 0.2 0.2 {}
T {The reference base current through it lifts VB by} -330 -170 0 0 0.2 0.2 {}
T {about what the units' base current costs.} -330 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -250 0 0 {name=RIN
w='12u*scale'
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -200 -280 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -200 -220 0 0 {name=l17 sig_type=std_logic lab=VB}
T {13.9 / 8.3 ohm, parts the pin from VB} -180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CVB
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} 300 -70 0 0 {name=l19 sig_type=std_logic lab=GND}
T {2 pF, RF ground at VB, settles in about 1 ns} 320 -140 0 0 0.2 0.2 {}
T {trim down, TRIM0 low} -440 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MDOWN
l=0.13u
w='8u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as='2.72p*scale'
ad='2.72p*scale'
ps='16.68u*scale'
pd='16.68u*scale'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 170 2 0 {name=l20 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -420 200 0 0 {name=l21 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -380 230 2 0 {name=l22 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} -380 200 2 0 {name=l23 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} -380 300 0 0 {name=RDOWN
w='1u*scale'
l=30u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -380 270 0 0 {name=l24 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} -380 330 0 0 {name=l25 sig_type=std_logic lab=GND}
T {6.5 / 3.9 kohm, diverts about 14 % of IREF} -360 260 0 0 0.2 0.2 {}
T {wide, so RDOWN sets the current} -340 175 0 0 0.2 0.2 {}
T {trim up, TRIM1 high} -40 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=MUPOFF
l=0.13u
w='20u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as='6.8p*scale'
ad='6.8p*scale'
ps='40.7u*scale'
pd='40.7u*scale'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 140 2 0 {name=l26 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 170 0 0 {name=l27 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 200 2 0 {name=l28 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 20 170 2 0 {name=l29 sig_type=std_logic lab=VCC}
T {PD also cuts the lift current, wide for a Ron small against RUP} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=RUP
w='1u*scale'
l='7.8u-2u*scale'
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 230 0 0 {name=l30 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=UP}
T {1.2 kohm / 530 ohm, lifts the reference emitter for +30 %} 60 225 0 0 0.2 0.2 {}
T {A denser stage needs more lift because the intrinsic re} 60 240 0 0 0.2 0.2 {}
T {is a larger part of its units' emitter resistance.} 60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MUP
l=0.13u
w='10u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as='3.4p*scale'
ad='3.4p*scale'
ps='20.7u*scale'
pd='20.7u*scale'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 2 0 {name=l32 sig_type=std_logic lab=UP}
C {lab_pin.sym} -20 360 0 0 {name=l33 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 20 390 2 0 {name=l34 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 360 2 0 {name=l35 sig_type=std_logic lab=GND}
T {Ron small against RUP} 60 390 0 0 0.2 0.2 {}
T {power down} 360 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MPD
l=0.13u
w='4u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8.68u*scale'
pd='8.68u*scale'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 170 2 0 {name=l36 sig_type=std_logic lab=VB}
C {lab_pin.sym} 380 200 0 0 {name=l37 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 230 2 0 {name=l38 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 200 2 0 {name=l39 sig_type=std_logic lab=GND}
T {holds VB near 0.15 V with IREF flowing} 460 230 0 0 0.2 0.2 {}
