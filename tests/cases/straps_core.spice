* a few capacitors of an extracted core, written for the strap lumping test
.subckt cravel_core VCC GND DB DC DE PB PC PE
Cw0 DB DC 1.5e-15
Cw1 DB emitter_ 2e-15
Cw2 PC emitter__ 3f
Cw3 PB GND 20.5f
Cw4 PB vbp 1e-15
Cw5 inner_net PB 7e-15
Cw6 DB DC 0.5e-15
.ends cravel_core
