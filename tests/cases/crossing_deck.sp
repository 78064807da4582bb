* crossing case: a deck that carries its own models and a copy of a cell
.lib /somewhere/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include ../../benches/fixture.spice
.subckt cravel_bias VCC GND IREF VB PD TRIM1 TRIM0 scale=1
rcopy VCC GND 1k
.ends
.param iref_scale = 1
vsupply vcc 0 {vdd}
xref1 vcc iref1 iref_source iref=0.75m
.control
op
print v(iref1)
.endc
.end
