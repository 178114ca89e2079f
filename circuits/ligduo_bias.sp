* ==========================================================================
* ligduo_bias.sp   npn13G2 bias line from IREF
* ==========================================================================

* Every current sink of the macro is an npn13G2 unit whose base sits on
* vbn and whose emitter resistor sets its current against the reference
* below. With IREF absent the pull-down takes vbn to ground, so every sink
* turns off.

.subckt ligduo_bias vcc vss iref vbn

* --------------------------------------------------------------------------
* Reference
* --------------------------------------------------------------------------

* 0.2 V across the emitter resistor, as much as the core tail can stand at slow cold
xqref   cref  vbn   eref  vss  npn13G2  Nx=1
* 0.5 V drop holds the reference below 1.5 V Vce, with IREF two Vbe up
xrcref  iref  cref  vss   rppd          w=1u    l=19.1u
xrref   eref  vss   vss   rppd          w=1u    l=7.56u

* --------------------------------------------------------------------------
* Beta helper
* --------------------------------------------------------------------------

* supplies the base current of about 20 mA of sinks, so IREF sets the line alone
xqhelp  chelp iref  vbn   vss  npn13G2  Nx=1
* 1.5 V drop holds the helper below 1.5 V Vce at 3.465 V and out of saturation at 3.135 V
xrhelp  vcc   chelp vss   rppd          w=1u    l=10.63u
* 0.5 mA keeps the helper fast and pulls vbn down without IREF
xrpull  vbn   vss   vss   rppd          w=1u    l=8.4u
.ends ligduo_bias
