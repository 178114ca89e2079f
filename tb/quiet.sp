Ligduo stability, output ringing after input and supply steps with no drive
* ==========================================================================
* quiet.sp   ringing after differential, common-mode and supply steps
* ==========================================================================

.include macro.inc

* --------------------------------------------------------------------------
* Step sources, 50 ohm a side, 5 ps edges at 50 ps
* --------------------------------------------------------------------------

* +-10 mV a side is a 10 mV differential step at the pins
vstepp  srcp   vcc    pwl(0 0 50p 0 55p 10m)
vstepn  srcn   vcc    pwl(0 0 50p 0 55p -10m)
rsrcp   srcp   inp    50
rsrcn   srcn   inn    50

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------

* A common-mode ring leaves the differential output quiet, so the common-mode
* and supply steps are run too and each output is read on its own.
.control
set filetype = binary
* Sparse 1.3, as by default: under KLU the supply-step run lost its
* operating point at fast_hot
tran 0.5p 2n 0 0.5p
write quiet_diff.raw v(outp) v(outn)

alter @vstepn[pwl] = [ 0 0 50p 0 55p 10m ]
tran 0.5p 2n 0 0.5p
write quiet_common.raw v(outp) v(outn)

alter @vstepp[pwl] = [ 0 0 1 0 ]
alter @vstepn[pwl] = [ 0 0 1 0 ]
let supply = @vvcc[dc]
let stepped = supply + 0.01
alter @vvcc[pwl] = [ 0 $&supply 50p $&supply 55p $&stepped ]
tran 0.5p 2n 0 0.5p
write quiet_supply.raw v(outp) v(outn)
.endc
.end
