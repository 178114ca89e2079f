Ligduo driven into an open and a 30 fF output, fin 40.5 GHz, Pin -5 dBm
* ==========================================================================
* openload.sp   tones and device peaks with no resistive load
* ==========================================================================

.include bench.inc

* --------------------------------------------------------------------------
* Drive, 100 ohm differential at VCC common mode
* --------------------------------------------------------------------------

.param fin    = 40.5e9
.param pin    = -5
.param vside  = {sqrt(8*100*1e-3*10**(pin/10))/2}
.param ramp   = 100p

bsrcp   srcp   vcc    v = vside*sin(2*pi*fin*time)*min(time/ramp, 1)
bsrcn   srcn   vcc    v = -vside*sin(2*pi*fin*time)*min(time/ramp, 1)
rsrcp   srcp   inp    50
rsrcn   srcn   inn    50

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

.param capon  = 0
ccapp   outp   vcc    {max(capon*30f, 1e-21)}
ccapn   outn   vcc    {max(capon*30f, 1e-21)}

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------

* the tran bench's span: 0.6 ns to settle, then 16 periods of 38 GHz
.control
set filetype = binary
* Sparse 1.3, as by default, because a deck cannot repeat a run whose
* transient operating point KLU loses
tran 0.25p 1.0211n 0.55n 0.25p
write openload_open.raw
alterparam capon = 1
reset
tran 0.25p 1.0211n 0.55n 0.25p
write openload_cap.raw
.endc
.end
