* ==========================================================================
* ligduo_outbuf.sp   tuned npn13G2 pair into 100 ohm
* ==========================================================================

.subckt ligduo_outbuf vcc vss inp inn outp outn footp footn vbn

* --------------------------------------------------------------------------
* Pair
* --------------------------------------------------------------------------

* four units a side, 2 mA a unit when switched
xqbp1    outp   inp    eb     vss  npn13G2  Nx=1
xqbp2    outp   inp    eb     vss  npn13G2  Nx=1
xqbp3    outp   inp    eb     vss  npn13G2  Nx=1
xqbp4    outp   inp    eb     vss  npn13G2  Nx=1
xqbn1    outn   inn    eb     vss  npn13G2  Nx=1
xqbn2    outn   inn    eb     vss  npn13G2  Nx=1
xqbn3    outn   inn    eb     vss  npn13G2  Nx=1
xqbn4    outn   inn    eb     vss  npn13G2  Nx=1

* --------------------------------------------------------------------------
* Tail, 8 mA
* --------------------------------------------------------------------------

xqbt1    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt2    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt3    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt4    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt5    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt6    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt7    ct     vbn    etl    vss  npn13G2  Nx=1
xqbt8    ct     vbn    etl    vss  npn13G2  Nx=1
xrte    etl    vss    vss    rppd          w=20u   l=0.97u
* 100 ohm holds the tail below 1.5 V Vce at fast hot and 0.45 V Vbc at slow cold
xrtc    eb     ct     vss    rppd          w=10u   l=3.7u

* --------------------------------------------------------------------------
* Coil returns
* --------------------------------------------------------------------------

* 120 ohm a side: 0.48 V load drop, and a DC gain of a few for the trim reading
xrdcp   vcc    footp  vss    rppd          w=4u    l=1.7u
xrdcn   vcc    footn  vss    rppd          w=4u    l=1.7u
* 2 pF holds each coil foot at RF
xcftp   footp  vss    cap_cmim             w=36u   l=36u
xcftn   footn  vss    cap_cmim             w=36u   l=36u

* --------------------------------------------------------------------------
* Estimated wire loads until the buffer is drawn
* --------------------------------------------------------------------------

* 4 fF: pair emitters and tail
cweb    eb     vss    4f
.ends ligduo_outbuf
