* ==========================================================================
* ligduo_coil.sp   lumped coil, Q 15 at 78.5 GHz
* ==========================================================================

* The PDK has no inductor model, so the coil is the one element of the
* macro that is not a kit device. Its DC resistance is that of about 100 um
* of thick top metal a 59 pH. The rest of the loss, mostly skin effect, is a
* shunt resistor across the inductance, so it acts at RF and not at DC.

.subckt ligduo_coil a b
.param l     = 59p
.param q     = 15
.param fq    = 78.5e9
.param rdc   = {l*3.4e9}
.param xl    = {2*3.14159265*fq*l}
.param rskin = {xl/(1/q - rdc/xl)}

lcoil   a  m  {l}
rcoil   m  b  {rdc}
rloss   a  m  {rskin}
.ends ligduo_coil
