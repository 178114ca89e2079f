Ligduo trim range, vertex of the DC transfer at codes 0, +31 and -31
* ==========================================================================
* trim_range.sp   DC transfer sweeps for the trim range
* ==========================================================================

.include macro.inc

* --------------------------------------------------------------------------
* DC drive, 50 ohm a side, each pin mirrored about VCC
* --------------------------------------------------------------------------

vforce  fp     vcc    0
eforce  fn     vcc    fp     vcc    -1
rsrcp   fp     inp    50
rsrcn   fn     inn    50

* --------------------------------------------------------------------------
* Sweeps
* --------------------------------------------------------------------------

* +-0.1 V a side at the sources spans +-100 mV at the pins
.control
set filetype = binary
dc vforce -0.1 0.1 0.5m
write range_0.raw v(inp) v(inn) v(outp) v(outn)

alter vsign dc=1.2
alter vbit4 dc=1.2
alter vbit3 dc=1.2
alter vbit2 dc=1.2
alter vbit1 dc=1.2
alter vbit0 dc=1.2
dc vforce -0.1 0.1 0.5m
write range_plus.raw v(inp) v(inn) v(outp) v(outn)

alter vsign dc=0
dc vforce -0.1 0.1 0.5m
write range_minus.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
