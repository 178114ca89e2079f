* ==========================================================================
* bench.inc   Ligduo with bench bias and trim pins
* ==========================================================================

.include ../circuits/ligduo.sp

* Direct Newton never reaches the extracted macro's operating point (the
* HICUM self-heating limiter sees NaN in its first steps) and spent 0.6 s an
* op before gmin stepping found it, so every op starts with gmin stepping.
.options noopiter

vvcc    vcc    0      {vdd}

* --------------------------------------------------------------------------
* Bias from bench sources at VCC
* --------------------------------------------------------------------------

iiref   vcc    iref   100u
biptat  vcc    iptat  i = 10u*(temper + 273.15)/300.15

* --------------------------------------------------------------------------
* Trim pins through 1 kohm, code 0
* --------------------------------------------------------------------------

vsign   dsign  0      0
vbit4   dbit4  0      0
vbit3   dbit3  0      0
vbit2   dbit2  0      0
vbit1   dbit1  0      0
vbit0   dbit0  0      0
rsign   dsign  tsign  1k
rbit4   dbit4  t4     1k
rbit3   dbit3  t3     1k
rbit2   dbit2  t2     1k
rbit1   dbit1  t1     1k
rbit0   dbit0  t0     1k

* --------------------------------------------------------------------------
* Macro
* --------------------------------------------------------------------------

xdut    vcc 0 inp inn outp outn iref iptat tsign t4 t3 t2 t1 t0  ligduo
