Ligduo device limits at trim codes 0, 1 and 31 of each sign, and without IREF
* ==========================================================================
* stress.sp   device voltages and resistor currents across trim codes
* ==========================================================================

.include macro.inc

* --------------------------------------------------------------------------
* Drive, 100 ohm differential, -5 dBm at 38 GHz
* --------------------------------------------------------------------------

.param fin    = 38e9
.param vside  = {sqrt(8*100*1e-3*10**(-5/10))/2}

bsrcp   srcp   vcc    v = vside*sin(2*pi*fin*time)*min(time/100p, 1)
bsrcn   srcn   vcc    v = -vside*sin(2*pi*fin*time)*min(time/100p, 1)
rsrcp   srcp   inp    50
rsrcn   srcn   inn    50

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------

.control
set filetype = binary

* Add no save line, because the op runs must keep every vector. The
* resistor current-density figure reads each kit resistor's branch currents
* from them.

* Each transient factors its matrix with KLU, 2.4 times faster than Sparse
* 1.3 on the extracted macro; the operating points and DC sweeps stay on
* Sparse, on which they converge at every corner.

* biased, DC and with drive
alter vsign dc=0
alter vbit4 dc=0
alter vbit3 dc=0
alter vbit2 dc=0
alter vbit1 dc=0
alter vbit0 dc=0
op
write stress_bias_dc_0.raw
option klu
tran 0.25p 0.8n 0.55n 0.25p
option sparse
write stress_bias_tran_0.raw

alter vsign dc=1.2
alter vbit4 dc=0
alter vbit3 dc=0
alter vbit2 dc=0
alter vbit1 dc=0
alter vbit0 dc=1.2
op
write stress_bias_dc_plus1.raw
option klu
tran 0.25p 0.8n 0.55n 0.25p
option sparse
write stress_bias_tran_plus1.raw

alter vsign dc=0
alter vbit4 dc=0
alter vbit3 dc=0
alter vbit2 dc=0
alter vbit1 dc=0
alter vbit0 dc=1.2
op
write stress_bias_dc_minus1.raw
option klu
tran 0.25p 0.8n 0.55n 0.25p
option sparse
write stress_bias_tran_minus1.raw

alter vsign dc=1.2
alter vbit4 dc=1.2
alter vbit3 dc=1.2
alter vbit2 dc=1.2
alter vbit1 dc=1.2
alter vbit0 dc=1.2
op
write stress_bias_dc_plus31.raw
option klu
tran 0.25p 0.8n 0.55n 0.25p
option sparse
write stress_bias_tran_plus31.raw

alter vsign dc=0
alter vbit4 dc=1.2
alter vbit3 dc=1.2
alter vbit2 dc=1.2
alter vbit1 dc=1.2
alter vbit0 dc=1.2
op
write stress_bias_dc_minus31.raw
option klu
tran 0.25p 0.8n 0.55n 0.25p
option sparse
write stress_bias_tran_minus31.raw

* IREF absent, DC
* A sweep of IREF down to zero, because an operating point with every HBT
* off fails to converge when cold. Every step of it is judged.
alter vsign dc=0
alter vbit4 dc=0
alter vbit3 dc=0
alter vbit2 dc=0
alter vbit1 dc=0
alter vbit0 dc=0
dc iiref 100u 0 -5u
write stress_noiref_0.raw

alter vsign dc=1.2
alter vbit4 dc=0
alter vbit3 dc=0
alter vbit2 dc=0
alter vbit1 dc=0
alter vbit0 dc=1.2
dc iiref 100u 0 -5u
write stress_noiref_plus1.raw

alter vsign dc=0
alter vbit4 dc=0
alter vbit3 dc=0
alter vbit2 dc=0
alter vbit1 dc=0
alter vbit0 dc=1.2
dc iiref 100u 0 -5u
write stress_noiref_minus1.raw

alter vsign dc=1.2
alter vbit4 dc=1.2
alter vbit3 dc=1.2
alter vbit2 dc=1.2
alter vbit1 dc=1.2
alter vbit0 dc=1.2
dc iiref 100u 0 -5u
write stress_noiref_plus31.raw

alter vsign dc=0
alter vbit4 dc=1.2
alter vbit3 dc=1.2
alter vbit2 dc=1.2
alter vbit1 dc=1.2
alter vbit0 dc=1.2
dc iiref 100u 0 -5u
write stress_noiref_minus31.raw
.endc
.end
