Ligduo output kicks with no drive, open, capacitive and inductive loads
* ==========================================================================
* kick.sp   ringing after 1 mA, 3 ps kicks into the output
* ==========================================================================

.include bench.inc

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* The capacitive load and the common-mode inductance are parameters, so
* runs outside CI can move them with --at. capon and lon connect them.
.param ckick  = 30f
.param lkick  = 110p
.param capon  = 0
.param lon    = 0

* VCO source, 50 ohm a side at VCC, no drive
rsrcp   vcc    inp    50
rsrcn   vcc    inn    50

* 30 fF a side
ccapp   outp   vcc    {max(capon*ckick, 1e-21)}
ccapn   outn   vcc    {max(capon*ckick, 1e-21)}

* 110 pH a side, as a transformer's centre tap at VCC. 10 pF in series keeps
* the output's operating point and resonates with the coil near 5 GHz, far
* below any band where the macro has gain.
lcmp    outp   cmp    {lkick}
lcmn    outn   cmn    {lkick}
ccmp    cmp    vcc    {max(lon*10p, 1e-21)}
ccmn    cmn    vcc    {max(lon*10p, 1e-21)}

* --------------------------------------------------------------------------
* Kicks at 50 ps
* --------------------------------------------------------------------------

ikick   outn   outp   pwl(0 0 50p 0 50.5p 1m 53p 1m 53.5p 0)
ikickp  vcc    outp   pwl(0 0 1 0)
ikickn  vcc    outn   pwl(0 0 1 0)

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------

.control
set filetype = binary
* Sparse 1.3, as by default, because a deck cannot repeat a run whose
* transient operating point KLU loses
let kicked = 1m

* differential, load removed
tran 0.5p 2n 0 0.5p
write kick_open.raw v(outp) v(outn)

* differential, 30 fF a side
alterparam capon = 1
reset
tran 0.5p 2n 0 0.5p
write kick_cap.raw v(outp) v(outn)

* common mode, 110 pH a side
alterparam capon = 0
alterparam lon = 1
reset
alter @ikick[pwl] = [ 0 0 1 0 ]
alter @ikickp[pwl] = [ 0 0 50p 0 50.5p $&kicked 53p $&kicked 53.5p 0 ]
alter @ikickn[pwl] = [ 0 0 50p 0 50.5p $&kicked 53p $&kicked 53.5p 0 ]
tran 0.5p 2n 0 0.5p
write kick_common.raw v(outp) v(outn)
.endc
.end
