* ==========================================================================
* ligduo.sp   Ligduo 76 to 81 GHz doubler, top level
* ==========================================================================

.include ligduo_core.sp
.include ligduo_coil.sp
.include ligduo_outbuf.sp
.include ligduo_bias.sp
.include ligduo_trimdac.sp

.subckt ligduo vcc vss inp inn outp outn iref iptat trim_sign trim4 trim3 trim2 trim1 trim0

* --------------------------------------------------------------------------
* Input termination, 2 x 50 ohm to VCC
* --------------------------------------------------------------------------

xrtp    vcc    inp    vss    rppd          w=10u   l=1.8u
xrtn    vcc    inn    vss    rppd          w=10u   l=1.8u

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------

xcore   vcc vss inp inn colp coln cfootp cfootn vbn qp qn  ligduo_core
xbuf    vcc vss colp coln outp outn bfootp bfootn vbn      ligduo_outbuf
xbias   vcc vss iref vbn                                   ligduo_bias
xdac    vcc vss iptat trim_sign trim4 trim3 trim2 trim1 trim0 qp qn  ligduo_trimdac

* --------------------------------------------------------------------------
* Coils
* --------------------------------------------------------------------------

* Both coils were set by the large-signal transient with every block
* extracted. The neutralised buffer no longer loads the core tank with its
* Miller capacitance, so the core coils went from 45 to 48 pH, which holds
* both band edges at 7.2 to 7.3 dB at tt and gives 1.1 dB at 81 GHz at the
* slow hot corner with fast passives. The buffer's own tank peaks in drive
* at 95 pH.
xlcp    colp   cfootp  ligduo_coil  l=48p
xlcn    coln   cfootn  ligduo_coil  l=48p
xlbp    outp   bfootp  ligduo_coil  l=95p
xlbn    outn   bfootn  ligduo_coil  l=95p

* --------------------------------------------------------------------------
* Estimated wire loads between blocks
* --------------------------------------------------------------------------

* 8 fF: 60 um of Metal2 from each pin to its follower bases
cwinp   inp    vss    8f
cwinn   inn    vss    8f
* 4 fF: core collectors to the buffer bases, abutted blocks
cwcp    colp   vss    4f
cwcn    coln   vss    4f
* 12 fF: buffer collectors to the output pins
cwop    outp   vss    12f
cwon    outn   vss    12f
* 10 fF: 100 um bias line to the blocks
cwvbn   vbn    vss    10f
* 3 fF: DAC outputs to the quad taps
cwqp    qp     vss    3f
cwqn    qn     vss    3f
.ends ligduo
