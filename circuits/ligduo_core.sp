* ==========================================================================
* ligduo_core.sp   followers, level shifts and tied-port Gilbert doubler
* ==========================================================================

.subckt ligduo_core vcc vss inp inn colp coln footp footn vbn qp qn

* --------------------------------------------------------------------------
* Followers
* --------------------------------------------------------------------------

* eight units a phase, 0.61 mA each at typical, so the follower Vbe match is 1/sqrt(8) of a unit
xqfp1    vcc    inp    ep     vss  npn13G2  Nx=1
xqfp2    vcc    inp    ep     vss  npn13G2  Nx=1
xqfp3    vcc    inp    ep     vss  npn13G2  Nx=1
xqfp4    vcc    inp    ep     vss  npn13G2  Nx=1
xqfp5    vcc    inp    ep     vss  npn13G2  Nx=1
xqfp6    vcc    inp    ep     vss  npn13G2  Nx=1
xqfp7    vcc    inp    ep     vss  npn13G2  Nx=1
xqfp8    vcc    inp    ep     vss  npn13G2  Nx=1

xqfn1    vcc    inn    en     vss  npn13G2  Nx=1
xqfn2    vcc    inn    en     vss  npn13G2  Nx=1
xqfn3    vcc    inn    en     vss  npn13G2  Nx=1
xqfn4    vcc    inn    en     vss  npn13G2  Nx=1
xqfn5    vcc    inn    en     vss  npn13G2  Nx=1
xqfn6    vcc    inn    en     vss  npn13G2  Nx=1
xqfn7    vcc    inn    en     vss  npn13G2  Nx=1
xqfn8    vcc    inn    en     vss  npn13G2  Nx=1

* follower sinks, 3.9 mA a phase at typical and 4.8 mA at fast hot
* Plain resistors, because an npn13G2 sink under E would pass 1.5 V Vce at
* fast hot and a resistor pair matches better than a transistor pair. 6 um
* keeps the hot, fast current at 0.8 mA/um against the 1.2 mA/um rating,
* and 86 um2 spreads 9.5 mW.
xrsfp   ep     vss    vss    rppd          w=6u    l=14.2u
xrsfn   en     vss    vss    rppd          w=6u    l=14.2u

* --------------------------------------------------------------------------
* Level shifts
* --------------------------------------------------------------------------

* R1 of 27 ohm keeps Is R1 near 27 mV and sets the trim LSB with the follower
xr1p    ep     qp     vss    rppd          w=10u   l=0.9u
xr1n    en     qn     vss    rppd          w=10u   l=0.9u
* R2 of 550 ohm puts the lower tap 0.55 V under the quad tap, the most that
* leaves the tail out of saturation at 3.135 V, -40 C. 133 um2 keeps its
* mismatch near 0.5 mV of offset.
xr2p    qp     lp     vss    rppd          w=8u    l=16.6u
xr2n    qn     ln     vss    rppd          w=8u    l=16.6u
* 1.35 pF across R1 (3 ohm at 40 GHz), because the quad bases and their wiring
* would otherwise take a third of the drive off the quad tap
xc1p    ep     qp     cap_cmim             w=30u   l=30u
xc1n    en     qn     cap_cmim             w=30u   l=30u
* 600 fF across R2, so the lower pair sees nearly the quad drive
xc2p    qp     lp     cap_cmim             w=20u   l=20u
xc2n    qn     ln     cap_cmim             w=20u   l=20u

* string sinks, 1 mA a phase in sixteen units, because their match sets Is R2.
* The emitter resistor is 206 um2, because at 12 um2 it alone gave 2.3 mV of offset.
* 630 ohm drops 0.6 V, so the sink stays below 1.5 V Vce at fast hot, and
* 2 um holds 1 mA to half the rppd rating
xqssp1    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp2    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp3    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp4    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp5    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp6    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp7    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp8    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp9    cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp10   cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp11   cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp12   cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp13   cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp14   cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp15   cssp   vbn    essp   vss  npn13G2  Nx=1
xqssp16   cssp   vbn    essp   vss  npn13G2  Nx=1
xrsspe  essp   vss    vss    rppd          w=16u   l=12.9u
xrsspc  lp     cssp   vss    rppd          w=2u    l=4.6u

xqssn1    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn2    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn3    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn4    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn5    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn6    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn7    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn8    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn9    cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn10   cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn11   cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn12   cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn13   cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn14   cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn15   cssn   vbn    essn   vss  npn13G2  Nx=1
xqssn16   cssn   vbn    essn   vss  npn13G2  Nx=1
xrssne  essn   vss    vss    rppd          w=16u   l=12.9u
xrssnc  ln     cssn   vss    rppd          w=2u    l=4.6u

* --------------------------------------------------------------------------
* Gilbert quad, LO port on the quad taps
* --------------------------------------------------------------------------

* four units a device at 0.5 mA mean
xq1u1    colp   qp     ea     vss  npn13G2  Nx=1
xq1u2    colp   qp     ea     vss  npn13G2  Nx=1
xq1u3    colp   qp     ea     vss  npn13G2  Nx=1
xq1u4    colp   qp     ea     vss  npn13G2  Nx=1
xq2u1    coln   qn     ea     vss  npn13G2  Nx=1
xq2u2    coln   qn     ea     vss  npn13G2  Nx=1
xq2u3    coln   qn     ea     vss  npn13G2  Nx=1
xq2u4    coln   qn     ea     vss  npn13G2  Nx=1
xq3u1    colp   qn     eb     vss  npn13G2  Nx=1
xq3u2    colp   qn     eb     vss  npn13G2  Nx=1
xq3u3    colp   qn     eb     vss  npn13G2  Nx=1
xq3u4    colp   qn     eb     vss  npn13G2  Nx=1
xq4u1    coln   qp     eb     vss  npn13G2  Nx=1
xq4u2    coln   qp     eb     vss  npn13G2  Nx=1
xq4u3    coln   qp     eb     vss  npn13G2  Nx=1
xq4u4    coln   qp     eb     vss  npn13G2  Nx=1

* --------------------------------------------------------------------------
* Lower pair, RF port on the lower taps
* --------------------------------------------------------------------------

* four units a device at 1 mA mean, 2 mA a unit at full swing, near the fT peak
xq5u1    ea     lp     et     vss  npn13G2  Nx=1
xq5u2    ea     lp     et     vss  npn13G2  Nx=1
xq5u3    ea     lp     et     vss  npn13G2  Nx=1
xq5u4    ea     lp     et     vss  npn13G2  Nx=1
xq6u1    eb     ln     et     vss  npn13G2  Nx=1
xq6u2    eb     ln     et     vss  npn13G2  Nx=1
xq6u3    eb     ln     et     vss  npn13G2  Nx=1
xq6u4    eb     ln     et     vss  npn13G2  Nx=1

* --------------------------------------------------------------------------
* Tail
* --------------------------------------------------------------------------

* npn13G2, not sg13_lv, because et rises toward 2.3 V with IREF absent
xqt1    et     vbn    etl    vss  npn13G2  Nx=1
xqt2    et     vbn    etl    vss  npn13G2  Nx=1
xqt3    et     vbn    etl    vss  npn13G2  Nx=1
xqt4    et     vbn    etl    vss  npn13G2  Nx=1
xqt5    et     vbn    etl    vss  npn13G2  Nx=1
xqt6    et     vbn    etl    vss  npn13G2  Nx=1
xqt7    et     vbn    etl    vss  npn13G2  Nx=1
xqt8    et     vbn    etl    vss  npn13G2  Nx=1
xrte    etl    vss    vss    rppd          w=13.3u l=0.6u

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* 8 mA x 101 ohm = 0.81 V keeps the quad below 1.45 V Vce at 3.465 V, -40 C,
* with the collector swing of an undamped tank
xrcm    vcc    cm     vss    rppd          w=14u   l=5.2u
* 4 ohm at each coil foot gives the trim a DC reading that does not hang on
* the coil metal. The step per LSB scales with it: 3 ohm gave 110 uV on the
* slow process with fast passives, 4 ohm gives 141 uV there. 20 um gives 58
* contacts an end, 6.4 mA even at the kit's 0.11 mA a contact.
xrftp   cm     footp  vss    rsil          w=20u   l=9.5u
xrftn   cm     footn  vss    rsil          w=20u   l=9.5u
* 2 pF holds the foot at RF, so the tank keeps its Q
xcftp   footp  cm     cap_cmim             w=36u   l=36u
xcftn   footn  cm     cap_cmim             w=36u   l=36u

* --------------------------------------------------------------------------
* Row-end dummies
* --------------------------------------------------------------------------

* Every HBT row ends in a dummy unit on each side, ten a side. A unit with
* no current leaves the kit's self-heating network without an operating
* point, so each dummy is a diode at about 1 uA. 86 um of rhigh, 250 kohm,
* feeds the ten of a side, 0.02 mA/um against the 0.6 mA/um rating.
xqdp1     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp2     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp3     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp4     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp5     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp6     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp7     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp8     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp9     dummyp dummyp vss  vss  npn13G2  Nx=1
xqdp10    dummyp dummyp vss  vss  npn13G2  Nx=1
xrdummyp vcc    dummyp vss   rhigh         w=0.5u  l=17u  b=4

xqdn1     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn2     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn3     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn4     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn5     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn6     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn7     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn8     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn9     dummyn dummyn vss  vss  npn13G2  Nx=1
xqdn10    dummyn dummyn vss  vss  npn13G2  Nx=1
xrdummyn vcc    dummyn vss   rhigh         w=0.5u  l=17u  b=4
.ends ligduo_core
