* supply through the package and board feed
.subckt supply_feed out vdd_level=1.2
vsupply src 0 {vdd_level}
rfeed src mid 0.5
lfeed mid out 1n
.ends supply_feed

* reference current from a pmos mirror on vcc
* The devices are wide enough to run near weak inversion at 1.95 mA, where the
* output needs about four Vt across it. At ss_cold the IREF pins leave it 95 to
* 130 mV, so its current still falls by about 2 % as a pin rises with the trim
* code, which the trim bench sees.
.subckt iref_source vcc out iref=1.95m scale=1
iset gate 0 {iref*scale}
xmref gate gate vcc vcc sg13_lv_pmos w=16000u l=1u ng=1600 as=5440p ad=5440p ps=33088u pd=33088u
xmout out gate vcc vcc sg13_lv_pmos w=16000u l=1u ng=1600 as=5440p ad=5440p ps=33088u pd=33088u
.ends iref_source
