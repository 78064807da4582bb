* lumped inductor and line models, Q = 15 at 60 GHz

* series inductor
* Part of the inductance is shunted by rx, so the loss rises with frequency
* (about f^2 up to w = rx/lx) while rdc alone carries the DC current. rx is
* solved so that Re(Z) = w0 l / 15 at 60 GHz, and l0 so that Im(Z) = w0 l there.
.subckt ind_q15 a b l=100p
.param w0 = {2*3.14159265358979*60e9}
.param xl = {w0*l}
.param rdc = {2e9*l}
.param lx = {0.2*l}
.param xx = {w0*lx}
.param rp = {xl/15 - rdc}
.param rx = {(xx*xx + sqrt(xx**4 - 4*rp*rp*xx*xx))/(2*rp)}
.param ximag = {rx*rx*xx/(rx*rx + xx*xx)}
.param l0 = {l - ximag/w0}
.param cend = {l*5e-5}
rdc a n1 {rdc}
l0 n1 n2 {l0}
lx n2 b {lx}
rx n2 b {rx}
* top-metal end capacitance, about 5 fF per 100 pH
ca a 0 {cend}
cb b 0 {cend}
.ends ind_q15

* transmission line as one pi section
* v is the phase velocity in the back-end oxide (eps_eff about 4)
.subckt line_q15 a b z0=50 len=100u
.param v = 1.5e8
.param lline = {z0*len/v}
.param cline = {len/(z0*v)}
xl a b ind_q15 l={lline}
c1 a 0 {cline/2}
c2 b 0 {cline/2}
.ends line_q15
