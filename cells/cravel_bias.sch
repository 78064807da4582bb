v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scale 1.2 is the driver (0.9 mA reference), scale 2 the power stage (1.5 mA)} -640 -700 0 0 0.25 0.25 {}
T {Every width follows scale, so each reference runs at its own stage's unit density.} -640 -675 0 0 0.2 0.2 {}
T {Codes 00, 01, 10 and 11 sink about 0.56, 0.32, 0.14 and 0 of the reference current from VB,} -640 -655 0 0 0.2 0.2 {}
T {a little over 0.53, 0.30 and 0.13, for the units' base current that VB also supplies.} -640 -640 0 0 0.2 0.2 {}
T {parts the pin from VB} -460 -445 0 0 0.2 0.2 {}
T {base current correction, lifts QRP} -420 -185 0 0 0.2 0.2 {}
T {unit density} -210 -235 0 0 0.2 0.2 {}
T {same Ie Re as a unit} -230 -100 0 0 0.2 0.2 {}
T {2 pF, RF ground at VB} -130 -165 0 0 0.2 0.2 {}
T {pulls VB low with PD high} -20 -165 0 0 0.2 0.2 {}
T {replica, base on VB} -10 -505 0 0 0.2 0.2 {}
T {equal to RE} 130 -360 0 0 0.2 0.2 {}
T {20 fingers, QRP above saturation} 150 -620 0 0 0.2 0.2 {}
T {a quarter, less 1 % in the driver} 330 -610 0 0 0.2 0.2 {}
T {and 1 % more in the power stage} 330 -590 0 0 0.2 0.2 {}
T {long, so legs match} 200 40 0 0 0.2 0.2 {}
T {9 fingers, 0.32 of the reference} 530 35 0 0 0.2 0.2 {}
T {gate on VB} 530 -65 0 0 0.2 0.2 {}
T {4 fingers, 0.14} 670 35 0 0 0.2 0.2 {}
T {gate on VB} 670 -65 0 0 0.2 0.2 {}
T {3 narrower fingers, 0.10} 810 35 0 0 0.2 0.2 {}
T {gate on VB} 810 -65 0 0 0.2 0.2 {}
T {on while its TRIM is low} 810 -260 0 0 0.2 0.2 {}
T {leg C needs both low} 810 -180 0 0 0.2 0.2 {}
N -620 -560 200 -560 {}
N 200 -560 320 -560 {}
N 320 -560 340 -560 {}
N -620 -300 -480 -300 {}
N -480 -300 -320 -300 {}
N -320 -300 -240 -300 {}
N -240 -300 -140 -300 {}
N -140 -300 -40 -300 {}
N -40 -300 60 -300 {}
N 60 -300 420 -300 {}
N 420 -300 500 -300 {}
N 500 -300 640 -300 {}
N 640 -300 780 -300 {}
N -620 120 -240 120 {}
N -240 120 -140 120 {}
N -140 120 -40 120 {}
N -40 120 120 120 {}
N 120 120 320 120 {}
N 320 120 500 120 {}
N 500 120 640 120 {}
N 640 120 780 120 {}
N -620 -460 -480 -460 {}
N -480 -400 -480 -300 {}
N -240 -230 -240 -300 {}
N -320 -260 -320 -300 {}
N -320 -200 -280 -200 {}
N -240 -170 -240 -140 {}
N -240 -80 -240 120 {}
N -140 -230 -140 -300 {}
N -140 -170 -140 120 {}
N -40 -230 -40 -300 {}
N -40 -170 -40 120 {}
N -620 60 -100 60 {}
N -100 60 -100 -200 {}
N -100 -200 -80 -200 {}
N 80 -460 60 -460 {}
N 60 -460 60 -300 {}
N 120 -430 120 -400 {}
N 120 -340 120 120 {}
N 120 -490 120 -500 {}
N 120 -500 200 -500 {}
N 240 -530 260 -530 {}
N 260 -530 280 -530 {}
N 200 -500 260 -500 {}
N 260 -500 260 -530 {}
N 320 -500 320 -30 {}
N 320 -30 360 -30 {}
N 360 -30 360 0 {}
N 320 30 320 120 {}
N 500 -70 500 -30 {}
N 500 30 500 120 {}
N 640 -70 640 -30 {}
N 640 30 640 120 {}
N 780 -70 780 -30 {}
N 780 30 780 120 {}
N 360 0 360 50 {}
N 360 50 460 50 {}
N 460 50 600 50 {}
N 600 50 740 50 {}
N 740 -100 740 -50 {}
N 740 -50 600 -50 {}
N 600 -50 460 -50 {}
N 460 -50 420 -50 {}
N 420 -50 420 -300 {}
N 460 0 460 50 {}
N 460 -100 460 -50 {}
N 600 0 600 50 {}
N 600 -100 600 -50 {}
N 740 0 740 50 {}
N 500 -240 500 -130 {}
N 640 -240 640 -130 {}
N 780 -160 780 -130 {}
N 780 -240 780 -220 {}
N 400 -340 440 -340 {}
N 440 -340 720 -340 {}
N 400 -370 580 -370 {}
N 580 -370 700 -370 {}
N 440 -340 440 -270 {}
N 440 -270 460 -270 {}
N 580 -370 580 -270 {}
N 580 -270 600 -270 {}
N 720 -340 720 -270 {}
N 720 -270 740 -270 {}
N 700 -370 700 -190 {}
N 700 -190 740 -190 {}
C {sg13g2_pr/rppd.sym} -480 -430 0 0 {name=RIN
w='12u*scale'
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} -260 -200 0 0 {name=QREF
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/rppd.sym} -320 -230 0 0 {name=RBASE
w=1u
l='3.6u*scale'
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -240 -110 0 0 {name=RE
w='6u*scale'
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} -140 -200 0 0 {name=CVB
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -200 0 0 {name=MPD
l=0.13u
w='8u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as='2.72p*scale'
ad='2.72p*scale'
ps='16u*scale+0.68u'
pd='16u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 100 -460 0 0 {name=QRP
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/rppd.sym} 120 -370 0 0 {name=RRP
w='6u*scale'
l=0.5u
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -530 0 1 {name=MPG
l=0.5u
w='5u*scale'
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
as='1.7p*scale'
ad='1.7p*scale'
ps='10u*scale+0.68u'
pd='10u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -530 0 0 {name=MPK
l=0.5u
w='5u*scale*(0.9585+0.02625*scale)'
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
as='1.7p*scale*(0.9585+0.02625*scale)'
ad='1.7p*scale*(0.9585+0.02625*scale)'
ps='10u*scale*(0.9585+0.02625*scale)+0.68u'
pd='10u*scale*(0.9585+0.02625*scale)+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=MNG
l=2u
w='4u*scale'
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNA
l=2u
w='4u*scale'
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MCA
l=0.5u
w='4u*scale'
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MNB
l=2u
w='4u*scale'
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MCB
l=0.5u
w='4u*scale'
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MNC
l=2u
w='3.6u*scale'
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
as='1.224p*scale'
ad='1.224p*scale'
ps='7.2u*scale+0.68u'
pd='7.2u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=MCC
l=0.5u
w='3.6u*scale'
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
as='1.224p*scale'
ad='1.224p*scale'
ps='7.2u*scale+0.68u'
pd='7.2u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -270 0 0 {name=MSA
l=0.13u
w='4u*scale'
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -270 0 0 {name=MSB
l=0.13u
w='4u*scale'
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -270 0 0 {name=MSC1
l=0.13u
w='4u*scale'
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -190 0 0 {name=MSC2
l=0.13u
w='4u*scale'
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
as='1.36p*scale'
ad='1.36p*scale'
ps='8u*scale+0.68u'
pd='8u*scale+0.68u'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -240 -200 2 0 {name=l1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -40 -200 2 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120 -460 2 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 200 -530 0 0 {name=l4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 320 -530 2 0 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 500 0 2 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 500 -100 2 0 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 640 0 2 0 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 640 -100 2 0 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 0 2 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 -100 2 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} 500 -270 2 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 640 -270 2 0 {name=l14 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 -270 2 0 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 -190 2 0 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 260 -500 2 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 360 -30 2 0 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} -320 -200 0 0 {name=l19 sig_type=std_logic lab=BASE}
C {devices/iopin.sym} -620 -560 2 0 {name=p1 lab=VCC}
C {devices/ipin.sym} -620 -460 0 0 {name=p2 lab=IREF}
C {devices/opin.sym} -620 -300 2 0 {name=p3 lab=VB}
C {devices/ipin.sym} -620 60 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} -620 120 2 0 {name=p5 lab=GND}
C {devices/ipin.sym} 400 -340 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} 400 -370 0 0 {name=p7 lab=TRIM0}
