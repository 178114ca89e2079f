* ==========================================================================
* ligduo_trimdac.sp   signed 5-bit PTAT offset-trim current DAC
* ==========================================================================

.subckt ligduo_trimdac vcc vss iptat trim_sign trim4 trim3 trim2 trim1 trim0 qp qn

* --------------------------------------------------------------------------
* Bias divider
* --------------------------------------------------------------------------

* taps at 0.94, 0.68, 0.35 and 0.18 of VCC, about 2 uA
* Every rhigh of the block and the bleed rppd are drawn bent. Their l is one
* stripe of the PCell, and the kit model's leff = (b + 1) l + (2 weff / 1.85
* + ps) b keeps the straight lengths of the first cut (33.5, 145.1, 184.1,
* 93.7 and 101.6 um in the divider).
xrdivider1      vcc            tap_upper      vss                         rhigh         w=0.5u   l=16.41u  b=1
xrdivider2      tap_upper      tap_lower      vss                         rhigh         w=0.5u   l=35.77u  b=3
xrdivider3      tap_lower      logic_rail     vss                         rhigh         w=0.5u   l=45.52u  b=3
xrdivider4      logic_rail     threshold      vss                         rhigh         w=0.5u   l=46.51u  b=1
xrdivider5      threshold      vss            vss                         rhigh         w=0.5u   l=24.89u  b=3

* --------------------------------------------------------------------------
* Cascode base followers
* --------------------------------------------------------------------------

* The cascode bases draw up to 1.8 uA each at the hot slow corner, which pulled
* a bare 6 uA divider down by 0.4 V. Two stacked followers buffer the taps.
xqfollower_up   vcc            tap_upper      base_upper      vss         npn13G2       Nx=1
xqfollower_low  base_upper     tap_lower      base_lower      vss         npn13G2       Nx=1

* 3 uA, well above the largest base load, 180 um long
xrfollower      base_lower     vss            vss                         rhigh         w=0.5u   l=44.49u  b=3

* 0.6 pF each holds the bases against the 40 GHz swing at Q
xcbase_upper    base_upper     vss                                        cap_cmim      w=20u    l=20u
xcbase_lower    base_lower     vss                                        cap_cmim      w=20u    l=20u

* --------------------------------------------------------------------------
* PTAT reference
* --------------------------------------------------------------------------

* Geometry gives 1.12 against a unit. A conducting unit sits at a higher drain
* voltage than the diode, which brings the unit to 1.2 x IPTAT.
xmref           iptat          iptat          source_ref      vss         sg13_lv_nmos  w=10u    l=2u    ng=1   as=2.9p     ad=2.9p     ps=20.58u    pd=20.58u
xrref           source_ref     vss            vss                         rppd          w=1u     l=37.2u

* --------------------------------------------------------------------------
* Unit sinks
* --------------------------------------------------------------------------

* One instance per unit, so that each unit draws its own mismatch. About 0.1 V
* across the rppd and 22 um2 of gate hold a unit near 0.5 % (1 sigma). The
* device runs near weak inversion so that it stays saturated on the 0.24 V
* left by an off bit at 3.135 V, -40 C, slow corner. The drawn array adds one
* dummy unit at each end of the units with every terminal on vss, which LVS
* drops.

* bit 4
xmunit4_1       tail4          iptat          source4_1       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_1       source4_1      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_2       tail4          iptat          source4_2       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_2       source4_2      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_3       tail4          iptat          source4_3       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_3       source4_3      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_4       tail4          iptat          source4_4       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_4       source4_4      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_5       tail4          iptat          source4_5       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_5       source4_5      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_6       tail4          iptat          source4_6       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_6       source4_6      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_7       tail4          iptat          source4_7       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_7       source4_7      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_8       tail4          iptat          source4_8       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_8       source4_8      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_9       tail4          iptat          source4_9       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_9       source4_9      vss            vss                         rppd          w=1u     l=33.2u
xmunit4_10      tail4          iptat          source4_10      vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_10      source4_10     vss            vss                         rppd          w=1u     l=33.2u
xmunit4_11      tail4          iptat          source4_11      vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_11      source4_11     vss            vss                         rppd          w=1u     l=33.2u
xmunit4_12      tail4          iptat          source4_12      vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_12      source4_12     vss            vss                         rppd          w=1u     l=33.2u
xmunit4_13      tail4          iptat          source4_13      vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_13      source4_13     vss            vss                         rppd          w=1u     l=33.2u
xmunit4_14      tail4          iptat          source4_14      vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_14      source4_14     vss            vss                         rppd          w=1u     l=33.2u
xmunit4_15      tail4          iptat          source4_15      vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_15      source4_15     vss            vss                         rppd          w=1u     l=33.2u
xmunit4_16      tail4          iptat          source4_16      vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit4_16      source4_16     vss            vss                         rppd          w=1u     l=33.2u

* bit 3
xmunit3_1       tail3          iptat          source3_1       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_1       source3_1      vss            vss                         rppd          w=1u     l=33.2u
xmunit3_2       tail3          iptat          source3_2       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_2       source3_2      vss            vss                         rppd          w=1u     l=33.2u
xmunit3_3       tail3          iptat          source3_3       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_3       source3_3      vss            vss                         rppd          w=1u     l=33.2u
xmunit3_4       tail3          iptat          source3_4       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_4       source3_4      vss            vss                         rppd          w=1u     l=33.2u
xmunit3_5       tail3          iptat          source3_5       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_5       source3_5      vss            vss                         rppd          w=1u     l=33.2u
xmunit3_6       tail3          iptat          source3_6       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_6       source3_6      vss            vss                         rppd          w=1u     l=33.2u
xmunit3_7       tail3          iptat          source3_7       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_7       source3_7      vss            vss                         rppd          w=1u     l=33.2u
xmunit3_8       tail3          iptat          source3_8       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit3_8       source3_8      vss            vss                         rppd          w=1u     l=33.2u

* bit 2
xmunit2_1       tail2          iptat          source2_1       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit2_1       source2_1      vss            vss                         rppd          w=1u     l=33.2u
xmunit2_2       tail2          iptat          source2_2       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit2_2       source2_2      vss            vss                         rppd          w=1u     l=33.2u
xmunit2_3       tail2          iptat          source2_3       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit2_3       source2_3      vss            vss                         rppd          w=1u     l=33.2u
xmunit2_4       tail2          iptat          source2_4       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit2_4       source2_4      vss            vss                         rppd          w=1u     l=33.2u

* bit 1
xmunit1_1       tail1          iptat          source1_1       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit1_1       source1_1      vss            vss                         rppd          w=1u     l=33.2u
xmunit1_2       tail1          iptat          source1_2       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit1_2       source1_2      vss            vss                         rppd          w=1u     l=33.2u

* bit 0
xmunit0_1       tail0          iptat          source0_1       vss         sg13_lv_nmos  w=11.2u  l=2u    ng=1   as=3.248p   ad=3.248p   ps=22.98u    pd=22.98u
xrunit0_1       source0_1      vss            vss                         rppd          w=1u     l=33.2u

* --------------------------------------------------------------------------
* Bit steering
* --------------------------------------------------------------------------

* pin against the 0.6 V threshold
* The on side (20 um a unit) drops about 10 mV. The off side is twice as wide
* for a lower gate-source drop, which leaves the sinks 50 mV above saturation
* at the slow cold corner.
xmbit4_on       bus            trim4          tail4           vss         sg13_lv_nmos  w=320u   l=1u    ng=2   as=92.8p    ad=92.8p    ps=640.58u   pd=640.58u
xmbit4_off      dump           threshold      tail4           vss         sg13_lv_nmos  w=640u   l=1u    ng=4   as=185.6p   ad=185.6p   ps=1280.58u  pd=1280.58u
xmbit3_on       bus            trim3          tail3           vss         sg13_lv_nmos  w=160u   l=1u    ng=1   as=46.4p    ad=46.4p    ps=320.58u   pd=320.58u
xmbit3_off      dump           threshold      tail3           vss         sg13_lv_nmos  w=320u   l=1u    ng=2   as=92.8p    ad=92.8p    ps=640.58u   pd=640.58u
xmbit2_on       bus            trim2          tail2           vss         sg13_lv_nmos  w=80u    l=1u    ng=1   as=23.2p    ad=23.2p    ps=160.58u   pd=160.58u
xmbit2_off      dump           threshold      tail2           vss         sg13_lv_nmos  w=160u   l=1u    ng=1   as=46.4p    ad=46.4p    ps=320.58u   pd=320.58u
xmbit1_on       bus            trim1          tail1           vss         sg13_lv_nmos  w=40u    l=1u    ng=1   as=11.6p    ad=11.6p    ps=80.58u    pd=80.58u
xmbit1_off      dump           threshold      tail1           vss         sg13_lv_nmos  w=80u    l=1u    ng=1   as=23.2p    ad=23.2p    ps=160.58u   pd=160.58u
xmbit0_on       bus            trim0          tail0           vss         sg13_lv_nmos  w=20u    l=1u    ng=1   as=5.8p     ad=5.8p     ps=40.58u    pd=40.58u
xmbit0_off      dump           threshold      tail0           vss         sg13_lv_nmos  w=40u    l=1u    ng=1   as=11.6p    ad=11.6p    ps=80.58u    pd=80.58u

* --------------------------------------------------------------------------
* Sign select
* --------------------------------------------------------------------------

* An nmos pair against 0.6 V would leave the bus 0.4 V lower for one sign than
* for the other, and the unit output conductance would then make the two LSBs
* differ by 7 %. Two CMOS inverters on logic_rail (1.15 V) drive both sign
* switches to the same level and draw no static current. The long nmos and
* wide pmos put the trip between 0.49 and 0.71 V over corners.
xminv1n         select_n       trim_sign      vss             vss         sg13_lv_nmos  w=0.15u  l=8u    ng=1   as=0.0435p  ad=0.0435p  ps=0.88u     pd=0.88u
xminv1p         select_n       trim_sign      logic_rail      logic_rail  sg13_lv_pmos  w=4u     l=0.5u  ng=1   as=1.16p    ad=1.16p    ps=8.58u     pd=8.58u
xminv2n         select_p       select_n       vss             vss         sg13_lv_nmos  w=0.15u  l=8u    ng=1   as=0.0435p  ad=0.0435p  ps=0.88u     pd=0.88u
xminv2p         select_p       select_n       logic_rail      logic_rail  sg13_lv_pmos  w=4u     l=0.5u  ng=1   as=1.16p    ad=1.16p    ps=8.58u     pd=8.58u

* --------------------------------------------------------------------------
* Sign steering
* --------------------------------------------------------------------------

* wide, because the gate sits only 0.3 to 0.45 V above the bus
xmsign_p        emitter_p      select_p       bus             vss         sg13_lv_nmos  w=640u   l=0.5u  ng=4   as=185.6p   ad=185.6p   ps=1280.58u  pd=1280.58u
xmsign_n        emitter_n      select_n       bus             vss         sg13_lv_nmos  w=640u   l=0.5u  ng=4   as=185.6p   ad=185.6p   ps=1280.58u  pd=1280.58u

* --------------------------------------------------------------------------
* Bleed
* --------------------------------------------------------------------------

* 0.25 unit on each phase, inside the 0.4 mA budget, each rppd 66.4 um long
xmbleed_p       emitter_p      iptat          source_bleed_p  vss         sg13_lv_nmos  w=2.8u   l=2u    ng=1   as=0.812p   ad=0.812p   ps=6.18u     pd=6.18u
xrbleed_p       source_bleed_p vss            vss                         rppd          w=0.5u   l=32.84u  b=1
xmbleed_n       emitter_n      iptat          source_bleed_n  vss         sg13_lv_nmos  w=2.8u   l=2u    ng=1   as=0.812p   ad=0.812p   ps=6.18u     pd=6.18u
xrbleed_n       source_bleed_n vss            vss                         rppd          w=0.5u   l=32.84u  b=1

* About 1 uA each holds both emitters and the dump below 1.2 V when IPTAT is
* absent, because the cascodes would otherwise float up on leakage. The dump
* resistor also keeps its stack conducting at code 31. The leaks are 300 um
* long and the dump resistor 200 um.
xrleak_p        emitter_p      vss            vss                         rhigh         w=0.5u   l=36.91u  b=7
xrleak_n        emitter_n      vss            vss                         rhigh         w=0.5u   l=36.91u  b=7
xrdump_keep     dump           vss            vss                         rhigh         w=0.5u   l=32.77u  b=5

* --------------------------------------------------------------------------
* Output cascodes
* --------------------------------------------------------------------------

* upper takes the Q swing, lower holds the lv drains
xqupper_p       qp             base_upper     mid_p           vss         npn13G2       Nx=1
xqlower_p       mid_p          base_lower     emitter_p       vss         npn13G2       Nx=1
xqupper_n       qn             base_upper     mid_n           vss         npn13G2       Nx=1
xqlower_n       mid_n          base_lower     emitter_n       vss         npn13G2       Nx=1

* --------------------------------------------------------------------------
* Dump
* --------------------------------------------------------------------------

* diode keeps the upper Vce under 1.5 V
xqdump_diode    vcc            vcc            dump_top        vss         npn13G2       Nx=1
xqdump_upper    dump_top       base_upper     dump_mid        vss         npn13G2       Nx=1
xqdump_lower    dump_mid       base_lower     dump            vss         npn13G2       Nx=1

.ends
