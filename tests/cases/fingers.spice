* three fingers of one device, one lone device and the rest of an extraction
.subckt block VCC GND A B G
X0 B G A GND sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X1 A G B GND sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X2 B G A GND sg13_lv_nmos ad=0.76p pd=4.38u
+ as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X3 A G VCC VCC sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X4 A B GND rppd l=0.5u w=12u
C0 A GND 1.5f
.ends
