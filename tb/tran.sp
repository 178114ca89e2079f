Ligduo whole-circuit transient, fin 38 and 40.5 GHz, Pin -5 dBm
* ==========================================================================
* tran.sp   gain, tones, power and device peaks at two inputs
* ==========================================================================

.include macro.inc

* --------------------------------------------------------------------------
* Drive, 100 ohm differential at VCC common mode
* --------------------------------------------------------------------------

* open-circuit peak per side for -5 dBm available into 100 ohm
.param fin    = 38e9
.param pin    = -5
.param vside  = {sqrt(8*100*1e-3*10**(pin/10))/2}
.param ramp   = 100p

bsrcp   srcp   vcc    v = vside*sin(2*pi*fin*time)*min(time/ramp, 1)
bsrcn   srcn   vcc    v = -vside*sin(2*pi*fin*time)*min(time/ramp, 1)
rsrcp   srcp   inp    50
rsrcn   srcn   inn    50

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------

* 0.6 ns to settle, then 16 periods of 38 GHz; 40.5 GHz fits in the same span
.control
set filetype = binary
* Sparse 1.3, as by default: under KLU the first operating point at
* slow_cold failed every stepping method and fell back to a transient one
tran 0.25p 1.0211n 0.55n 0.25p
write tran_38.raw
alterparam fin = 40.5e9
reset
tran 0.25p 1.0211n 0.55n 0.25p
write tran_40.raw
.endc
.end
