Ligduo small-signal stability, pin impedances at the bias point, 1 to 300 GHz
* ==========================================================================
* stability.sp   pin impedance matrix at code 0, no load
* ==========================================================================

.include bench.inc

* --------------------------------------------------------------------------
* Test currents, one pin a run
* --------------------------------------------------------------------------

* Each run drives 1 A of AC into one pin with every other pin open, so the
* four runs give the single-ended impedance matrix of the macro alone. The
* post script forms the differential two-port and the output common mode
* from it, and closes the ports there.
iinp    0      inp    dc 0 ac 1
iinn    0      inn    dc 0 ac 0
ioutp   0      outp   dc 0 ac 0
ioutn   0      outn   dc 0 ac 0

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------

.control
set filetype = binary
ac lin 300 1g 300g
write stability_inp.raw v(inp) v(inn) v(outp) v(outn)

alter @iinp[acmag] = 0
alter @iinn[acmag] = 1
ac lin 300 1g 300g
write stability_inn.raw v(inp) v(inn) v(outp) v(outn)

alter @iinn[acmag] = 0
alter @ioutp[acmag] = 1
ac lin 300 1g 300g
write stability_outp.raw v(inp) v(inn) v(outp) v(outn)

alter @ioutp[acmag] = 0
alter @ioutn[acmag] = 1
ac lin 300 1g 300g
write stability_outn.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
