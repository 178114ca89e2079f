* ==========================================================================
* ligduo_outbuf.sp   tuned npn13G2 pair into 100 ohm
* ==========================================================================

.subckt ligduo_outbuf vcc vss inp inn outp outn footp footn vbn

* --------------------------------------------------------------------------
* Pair
* --------------------------------------------------------------------------

* four units a side, 2.5 mA a unit when switched, below the 3.5 mA ICMAX
xqbp1    outp   inp    eb     vss  npn13G2  Nx=1
xqbp2    outp   inp    eb     vss  npn13G2  Nx=1
xqbp3    outp   inp    eb     vss  npn13G2  Nx=1
xqbp4    outp   inp    eb     vss  npn13G2  Nx=1
xqbn1    outn   inn    eb     vss  npn13G2  Nx=1
xqbn2    outn   inn    eb     vss  npn13G2  Nx=1
xqbn3    outn   inn    eb     vss  npn13G2  Nx=1
xqbn4    outn   inn    eb     vss  npn13G2  Nx=1

* --------------------------------------------------------------------------
* Neutralisation
* --------------------------------------------------------------------------

* Each base drives the opposite collector through about the pair's own
* base-collector capacitance, so the core tank and the output tank, both
* inductive below the band, no longer close a loop through Cbc. 1.9 um
* (5.7 fF) sits mid-window, because over the locked corners and the
* crossings of HBTs against passives the output stayed passive from 1.7 to
* 2.1 um. The drawn route adds about 0.5 fF in parallel.
xcnp    inp    outn   cap_cmim             w=1.9u  l=1.9u
xcnn    inn    outp   cap_cmim             w=1.9u  l=1.9u

* --------------------------------------------------------------------------
* Tail, 10 mA
* --------------------------------------------------------------------------

* sinks under a cascode
xqbt1    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt2    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt3    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt4    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt5    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt6    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt7    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt8    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt9    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt10   ct     vbn    etl    vss  npn13G2  Nx=1
xrte    etl    vss    vss    rppd          w=25u   l=0.97u

* The pair's emitters move with the input common mode, which spans 0.8 V over
* supply, process and temperature, more than a collector resistor can absorb
* between saturation at slow cold and 1.5 V Vce at fast hot. The cascode base
* sits at 0.72 of the input common mode, so each device keeps 0.5 to 1.12 V.
xqbc1    eb     cascode ct     vss  npn13G2  Nx=1
xqbc2    eb     cascode ct     vss  npn13G2  Nx=1
xqbc3    eb     cascode ct     vss  npn13G2  Nx=1
xqbc4    eb     cascode ct     vss  npn13G2  Nx=1
xqbc5    eb     cascode ct     vss  npn13G2  Nx=1

* 2.7 kohm from the pair's bases over 6.9 kohm, 0.3 mA; 10.7 kohm across the
* core tank costs it under 2 %
xrcsp   inp    cascode vss    rppd          w=1u    l=20.5u
xrcsn   inn    cascode vss    rppd          w=1u    l=20.5u
xrcsb   cascode vss    vss    rppd          w=1u    l=26.4u
* 1 pF holds the base at 2f0, drawn as two halves beside the foot MIM
xccs1   cascode vss    cap_cmim             w=26u   l=13u
xccs2   cascode vss    cap_cmim             w=26u   l=13u

* --------------------------------------------------------------------------
* Coil returns
* --------------------------------------------------------------------------

* 137 ohm a side: 0.69 V load drop, 0.12 V under the core's load drop, which
* trades 0.05 V of the pair's Vbc margin for Vce at cold, and a DC gain of a
* few for the trim reading. 10 um keeps 5 mA, and more under drive, well
* inside the rppd rating.
xrdcp   vcc    footp  vss    rppd          w=10u   l=5.0u
xrdcn   vcc    footn  vss    rppd          w=10u   l=5.0u
* 1 pF from foot to foot holds both feet at RF in differential mode, as 2 pF
* a foot to ground would. The common mode sees the coils through the 137 ohm
* returns instead of a tank, which keeps its output conductance positive up
* to 300 GHz.
xcft    footp  footn  cap_cmim             w=26u   l=26u

* --------------------------------------------------------------------------
* Row-end dummies
* --------------------------------------------------------------------------

* The pair, cascode and tail rows each end in two diode-connected dummies.
* An npn13G2 at zero current can leave its self-heating node at NaN and fail
* the operating point, so one rhigh of 445 kohm feeds all six from vcc,
* about 1 uA each.
xqbd1    dmy    dmy    vss    vss  npn13G2  Nx=1
xqbd2    dmy    dmy    vss    vss  npn13G2  Nx=1
xqbd3    dmy    dmy    vss    vss  npn13G2  Nx=1
xqbd4    dmy    dmy    vss    vss  npn13G2  Nx=1
xqbd5    dmy    dmy    vss    vss  npn13G2  Nx=1
xqbd6    dmy    dmy    vss    vss  npn13G2  Nx=1
xrdmy   vcc    dmy    vss    rhigh         w=0.5u  l=24.5u b=5
.ends ligduo_outbuf
