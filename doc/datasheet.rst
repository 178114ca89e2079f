.. ==========================================================================
.. datasheet.rst   Ligduo datasheet
.. ==========================================================================

Ligduo 76 to 81 GHz LO frequency doubler
========================================

1. Description
--------------

Ligduo is a hard macro on IHP SG13G2 that doubles the 38 to 40.5 GHz
differential LO of a 77 GHz FMCW radar transceiver to 76 to 81 GHz. The
drive enters a 2 x 50 ohm termination to VCC. Emitter followers with
resistive level shifts feed the LO and RF ports of a Gilbert cell with the
same signal, so the cell's differential current follows tanh(v/2VT) squared.
The core's tank picks out 2f0, and a neutralised, tuned npn13G2 pair
drives 100 ohm differential and stays stable into any passive load. A current DAC with sign and 5 bits moves the vertex of the DC
transfer parabola, so the fundamental that an offset leaks is nulled in
production with DC readings only.

.. code-block:: text

    INP,INN ──► term ──► followers ──► level shifts ──┬──► quad (LO port) ───┐
    100 ohm     to VCC   8 units a     R1, quad tap,  └──► lower pair (RF) ──┴──► core tank ──► output buffer ──► OUTP,OUTN
                         phase         R2, lower tap       ▲                      48 pH, Q 15    10 mA pair,      100 ohm
                                                           │ DAC sinks at the quad tap           neutralised,
    TRIM_SIGN, TRIM4..TRIM0, IPTAT ──► trim DAC ───────────┘                                     95 pH, Q 15
    IREF ──► bias line ──► string sinks, core tail, buffer tail

Each figure below names its source and the run that made it. The sources
are the following.

==========  ==========================================================================
Source      Meaning
==========  ==========================================================================
extracted   the four drawn blocks (core, output buffer, bias line, trim DAC) from
            the C-only extractions of their layouts, estimated wire loads on the
            nets between blocks, coils as lumped Q 15 models
schematic   every block as a schematic
model       the Verilog-A model of section 8 with the card fitted at tt
estimate    a calculation, not a simulation, whose basis is given
==========  ==========================================================================

The runs are named as follows.

===========  ===================================================================================
Run          Made by
===========  ===================================================================================
CI           ``.ci/run`` on a clean clone of this commit: ``signoff run`` on
             signoff/ligduo.toml and the four blocks' configurations
             (build/signoff/\*/report.json)
model-sweep  ``make model-sweep``: the model bench at tt (doc/model_fit.txt, doc/model_card.inc)
             and the model over the band and every code (doc/model_sweep.csv)
pin-sweep    ``make pin-sweep``: the whole circuit and the model from -15 to 0 dBm
             (doc/pin_sweep.csv, doc/code_points.csv)
offset-mc    ``make offset-mc`` at three processes, 50 seeds each (Offset before trim)
crossings    ``make crossings``, six crossings of the ranges (Crossings of the ranges)
kick-loads   ``make kick-loads``: the kick bench with 10 and 50 fF and 60 and 220 pH a side,
             at the five locked corners
load-line    ``make load-line``: the tran bench into 100 ohm to 1 kohm differential at
             3.465 V, -40 and 105 C, at the five locked corners
plots        ``make plots``: the curves of section 6
area         ``make area``: the macro area of section 7
===========  ===================================================================================

2. Pins
-------

The macro has the following pins.

============  =========  ==================  ===================================================================
Pin           Direction  Level               Function
============  =========  ==================  ===================================================================
VCC           supply     3.135 to 3.465 V    only supply
VSS           ground     0 V                 ground and substrate
INP, INN      input      common mode VCC     38 to 40.5 GHz, 2 x 50 ohm rppd to VCC, DC-coupled to the followers
OUTP, OUTN    output     VCC - 0.62 V        76 to 81 GHz into 100 ohm differential, DC-coupled
IREF          input      about 1.8 V         100 uA bias reference, sunk from a source at VCC
IPTAT         input      about 0.4 V         10 uA at 27 C, proportional to absolute temperature
TRIM_SIGN     input      0 or 1.2 V          1 sinks the DAC current from the INP phase, so the vertex moves
                                             toward positive input
TRIM4..0      input      0 or 1.2 V          magnitude, binary weighted, TRIM4 the MSB
============  =========  ==================  ===================================================================

The output common mode is the tt operating point with no drive (model-sweep,
parameter vout_drop). The trim pins are compared with 0.6 V inside the
macro. Every driver must couple to INP and INN through series capacitors,
because a coil returned to VCC would short the tester's forcing during the
production trim.

3. Operating conditions
-----------------------

The rows of section 4 hold over the following conditions.

===========================  ==============================================
Condition                    Range
===========================  ==============================================
Supply VCC                   3.135 to 3.465 V
Temperature                  -40 to 105 C
Input                        38 to 40.5 GHz, -5 dBm available into 100 ohm
                             differential, from a 100 ohm source, 50 ohm a
                             side (section 4.4)
Load                         100 ohm differential, DC-coupled; stable into
                             any passive load (section 4.4)
Bias                         IREF 100 uA, IPTAT 10 uA at 27 C (PTAT)
Process corners              tt, slow_cold, fast_hot, slow_hot,
                             slow_hot_fastpassives (locked), six crossings
===========================  ==============================================

4. Electrical characteristics
-----------------------------

4.1 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives every row of the specification with its limit, its figure
at tt and its worst case over the five locked corners and the mismatch
seeds that the row holds. The source is extracted and the run is CI, except
the model rows, whose run is CI as well but whose figures compare the model
with the transistors.

===================================================  ===============  ==================  ==================  ==========================================
Row                                                  Limit            Typical             Worst               Where worst
===================================================  ===============  ==================  ==================  ==========================================
Conversion gain, Pin -5 dBm, fout 76 GHz             at least -3 dB   7.17 dB             2.65 dB             slow_hot_fastpassives
Conversion gain, Pin -5 dBm, fout 81 GHz             at least -3 dB   7.30 dB             1.10 dB             slow_hot_fastpassives
Fundamental suppression after trim, 76 GHz           at least 30 dBc  48.80 dBc (seed 7)  44.73 dBc           slow_hot, seed 9
Fundamental suppression after trim, 81 GHz           at least 30 dBc  50.39 dBc (seed 3)  38.43 dBc           slow_hot, seed 9
Residual offset after trim, 27 C, 3.3 V              at most 0.4 mV   0.22 mV (seed 6)    0.22 mV             tt, seed 6
Trim range, smaller sign                             at least 6 mV    14.7 mV             11.9 mV             slow_cold
Peak npn13G2 Vce with signal, 3.465 V                at most 1.5 V    1.332 V (-40 C)     1.421 V             fast_hot, 105 C, 3.465 V
DC power, 3.3 V                                      at most 150 mW   89.5 mW                                 tt only
2f0 above every other tone, typical                  at least 0 dB    25.5 dB                                 tt only
2f0 above every other tone, every corner             at least 0 dB    25.5 dB             25.3 dB             fast_hot
Output ringing with no drive                         at most 1 mV     0.10 mV             0.13 mV             slow_cold
Model conversion gain error, fout 76 GHz             at most 1 dB     0.10 dB                                 tt only
Model conversion gain error, fout 81 GHz             at most 1 dB     0.05 dB                                 tt only
===================================================  ===============  ==================  ==================  ==========================================

The typical suppression and residual are the worst of the ten tt seeds.
The worst suppression is the least over ten seeds at each of the five
corners, 50 runs a band edge.

4.2 Rows of the project
~~~~~~~~~~~~~~~~~~~~~~~

The project adds the following rows, from the same CI run. The model rows
are judged at tt, where the model is fitted. The trim runs at 27 C and 3.3
V on every process, so the step rows are judged at the process of each of
the five corners: 284 uV on the typical, 227 uV on the slow and 343 uV on
the fast process, and 141 uV on the slow process with fast passives. The
stability rows hold the output passive into any load, and section 4.4
gives their figures at every corner.

===================================================  ===============  ==================  ==================  ==========================================
Row                                                  Limit            Typical             Worst               Where worst
===================================================  ===============  ==================  ==================  ==========================================
Peak npn13G2 Vce at trim codes 0, 1 and 31           at most 1.5 V    1.340 V (-40 C)     1.421 V             fast_hot, 105 C, 3.465 V
Peak sg13_lv voltage, also IREF absent               at most 1.32 V   1.212 V (-40 C)     1.212 V             tt, -40 C, 3.465 V
Kit resistor current against its rating              at most 1        0.59 (105 C)        0.65                fast_hot, 105 C, 3.465 V
Output step per LSB, 27 C, 3.3 V                     at least 100 uV  284 uV              141 uV              slow_hot_fastpassives
Output step per LSB, coil-loaded driver              at least 100 uV  284 uV              141 uV              slow_hot_fastpassives
Resonance of the model's tuned load (source model)   76 to 81 GHz     78.5 GHz                                tt only
Least model gain, 11 inputs (source model)           at least -3 dB   7.26 dB                                 tt only
Least Edwards-Sinsky mu, 1 to 300 GHz                at least 1       1.027               1.025               slow_hot
Least common-mode output conductance a side          at least 0 mS    7.29 mS             6.58 mS             slow_hot
Ringing after output kicks, three loads              at most 1 mV     0.032 mV            0.033 mV            slow_hot
2f0 above tones off the harmonics, open or 30 fF     at least 40 dB   59.4 dB             51.1 dB             slow_cold, 30 fF a side
===================================================  ===============  ==================  ==================  ==========================================

4.3 Goals
~~~~~~~~~

The stretch goals are printed by the CI run and gate nothing. Gain of +3 dB
is met at tt (7.17 and 7.30 dB) and missed at the slow, hot corners (2.65
and 1.10 dB at slow_hot_fastpassives, 3.95 and 2.15 dB at slow_hot).
Suppression of 40 dBc is met in all 50 runs at 76 GHz (44.73 dBc at worst)
and missed in 2 of the 50 runs at 81 GHz (38.43 dBc, slow_hot, seed 9, and
39.18 dBc, slow_hot_fastpassives, seed 9). The offset sigma before trim is
4.58 mV over the ten CI seeds against a budget of 3 mV (section 5.2).

4.4 Stability into any passive load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input driven from the 100 ohm source of section 3, 50 ohm a
side, any passive load at the output, open, capacitive, inductive or a
line, leaves the macro stable in both modes at every locked corner and at
the four crossings of HBTs against passives (CI and crossings runs, every
block extracted). The input's common mode is not stable with every passive
source: with fast HBTs and slow passives at -40 C (fast_cold_slowpassives),
a low-loss inductive common-mode source at the inputs fails, and the macro
oscillates in the input common mode (Design failures, section 32).
The buffer pair is neutralised by a MIM from each base to the opposite
collector, and its coil feet are joined by one MIM, which leaves the output
tank without Q in common mode.

The stability bench drives 1 A of AC into each pin in turn at the bias
point, with no load and code 0, and forms the differential two-port and
the output's common mode from the four runs. The table gives, from the CI
run, the least Edwards-Sinsky mu from 1 to 300 GHz (both ports 100 ohm
differential), the least common-mode output conductance a side with each
input pin closed by 50 ohm, and the reflections against 100 ohm with the
other port closed by 100 ohm, over their own bands (38 to 40.5 GHz in, 76
to 81 GHz out). The reflections are printed without a row.

======================  ===================  ==================  ===================  ===================
Corner                  Least mu             Common mode, least  Input, 38-40.5 GHz   Output, 76-81 GHz
======================  ===================  ==================  ===================  ===================
tt                      1.027 at 16 GHz      +7.29 mS            -6.9 dB              -6.1 dB
slow_cold               1.025 at 15 GHz      +6.70 mS            -6.2 dB              -5.8 dB
fast_hot                1.029 at 18 GHz      +7.77 mS            -7.8 dB              -4.9 dB
slow_hot                1.025 at 15 GHz      +6.58 mS            -5.4 dB              -5.3 dB
slow_hot_fastpassives   1.029 at 17 GHz      +7.97 mS            -6.5 dB              -6.9 dB
======================  ===================  ==================  ===================  ===================

The least mu lies near 15 to 18 GHz, where the output looks into the
nearly lossless coil. The differential output conductance with the input
closed by 100 ohm stays at +0.79 mS or more at every corner (fast_hot, 62
GHz), and the least common-mode conductance falls at 1 GHz, or at 230 GHz
at fast_hot.

The kick bench shows the same in time. With no drive and the input closed
by 50 ohm a side to VCC, a 1 mA, 3 ps current kick at 50 ps is put into
the output differentially with the output open and with 30 fF a side to
VCC, and in common mode with 110 pH a side to VCC through 10 pF, which
keeps the operating point. The ringing is the peak to peak of the
differential output, or of the mean of both outputs, over the last 0.5 ns
of 2 ns. ``make kick-loads`` runs the same deck outside CI with 10 and 50
fF and 60 and 220 pH a side.

======================  ===========  ===========  ===========  ====================  ====================
Corner                  Open         30 fF        110 pH       10 and 50 fF          60 and 220 pH
======================  ===========  ===========  ===========  ====================  ====================
tt                      0.015 mV     0.016 mV     0.032 mV     0.016, 0.017 mV       0.032, 0.032 mV
slow_cold               0.030 mV     0.031 mV     0.032 mV     0.030, 0.032 mV       0.032, 0.032 mV
fast_hot                0.010 mV     0.010 mV     0.031 mV     0.010, 0.011 mV       0.031, 0.031 mV
slow_hot                0.032 mV     0.033 mV     0.032 mV     0.032, 0.034 mV       0.032, 0.032 mV
slow_hot_fastpassives   0.007 mV     0.007 mV     0.031 mV     0.007, 0.008 mV       0.031, 0.031 mV
======================  ===========  ===========  ===========  ====================  ====================

The first three columns are the CI run, and the last two kick-loads. What
remains after 1.5 ns is a slow drift of the bias. With a straight line
taken out of the last 0.5 ns, the open and 110 pH runs at tt keep 0.004
and 0.002 mV peak to peak, against 28 and 0.8 mV in the first 0.3 ns.

Driven at -5 dBm and 40.5 GHz into an open output or 30 fF a side, the
output holds no tone off the harmonics of f0 within 51 dB of 2f0 (CI,
open_load_tones at tt, slow_cold and fast_hot). The pair then swings past
its rating, because each side of the open tank is several hundred ohm.

======================  ========================  ========================  ========================  ========================
Corner                  2f0 over others, open     2f0 over others, 30 fF    Peak Vce, open            Peak Vce, 30 fF
======================  ========================  ========================  ========================  ========================
tt                      60.0 dB                   59.4 dB                   2.08 V                    1.46 V
slow_cold               56.0 dB                   51.1 dB                   2.17 V                    1.55 V
fast_hot                64.8 dB                   66.5 dB                   1.91 V                    1.42 V
======================  ========================  ========================  ========================  ========================

The peak Vce holds 1.5 V at 3.465 V and both temperature ends, at every
locked corner, for a resistive load of at most 160 ohm differential. The
table gives the peak over -40 and 105 C against the load (``make
load-line``, the tran bench at 38 and 40.5 GHz, Pin -5 dBm).

======================  ========  ========  ========  ========  ========  ========  ========
Corner                  100 ohm   120 ohm   140 ohm   160 ohm   200 ohm   300 ohm   1 kohm
======================  ========  ========  ========  ========  ========  ========  ========
tt                      1.332 V   1.376 V   1.419 V   1.460 V   1.542 V   1.754 V   2.194 V
slow_cold, slow_hot     1.361 V   1.404 V   1.448 V   1.491 V   1.574 V   1.768 V   2.128 V
fast_hot                1.421 V   1.421 V   1.421 V   1.426 V   1.506 V   1.720 V   2.244 V
slow_hot_fastpassives   1.379 V   1.376 V   1.377 V   1.417 V   1.494 V   1.655 V   1.953 V
======================  ========  ========  ========  ========  ========  ========  ========

slow_cold and slow_hot share a process, so at 3.465 V and the same
temperatures their runs are the same. An output that a probe or a mixer's
LO port leaves lightly loaded must therefore be driven at a lower level,
or the die must see a termination of at most 160 ohm differential
whenever the input is driven.

4.5 Checks that do not apply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's checks on logic (a self-checking bench around the
model, a reset test in Icarus and the kit's OpenROAD flow) do not apply,
because the macro holds no logic. The trim code arrives on six static pins,
and the search that sets it runs in the tester.

5. Production trim
------------------

5.1 Procedure
~~~~~~~~~~~~~

The tester holds 27 C and 3.3 V and forces VCC plus and minus 26 mV on INP
and INN through 50 ohm a side, which gives plus and minus 26 mV at the
follower bases. It reads the DC differential output at both and decides the
sign at code 0. It then sets the five magnitude bits from the MSB down,
keeping a bit while the difference of the two readings keeps its sign, and
finally keeps the better of that code and the next. The code is held at
every supply and temperature. One LSB moves the output difference by 284 uV
at tt, 227 uV on the slow process, 343 uV on the fast process and 141 uV on
the slow process with fast passives (CI, trim_reading), and the vertex by
0.47 mV at tt (model-sweep, parameter dv).

5.2 Offset before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset before trim is the input-referred vertex of the DC transfer at
code 0. The 50-seed runs at 27 C and 3.3 V give the following distribution
(offset-mc, extracted).

=====================================  ===============  ===============  ===============
Figure                                 tt               slow_cold        fast_hot
=====================================  ===============  ===============  ===============
Seeds that converged                   50 of 50         50 of 50         50 of 50
Mean                                   0.60 mV          0.69 mV          0.52 mV
Sigma                                  3.70 mV          4.11 mV          3.34 mV
Largest (seed 9)                       8.03 mV          8.69 mV          7.39 mV
Trim range, smaller sign               14.5 to 15.0 mV  15.7 to 16.2 mV  13.3 to 13.8 mV
=====================================  ===============  ===============  ===============

The sigma misses the 3 mV budget of the Ligduo architecture, section 4.4,
at each process, and section 5.3 gives the attempts. The trim range covers
every seed, the worst with 80% to spare at each process.

The ten tt seeds of the CI run give the offset, the code found and the
residual after trim below (CI, extracted). The residual is the input shift
at which the two readings match at the final code.

======  ================  ==========  ===============  ====================  ====================
Seed    Offset, code 0    Code        Residual         Suppression, 76 GHz   Suppression, 81 GHz
======  ================  ==========  ===============  ====================  ====================
1       -1.46 mV          +3          0.058 mV         52.56 dBc             52.09 dBc
2       +1.59 mV          -3          0.060 mV         51.00 dBc             52.01 dBc
3       +5.87 mV          -12         0.048 mV         49.93 dBc             50.39 dBc
4       +3.06 mV          -6          0.167 mV         51.87 dBc             52.37 dBc
5       +2.14 mV          -4          0.125 mV         52.45 dBc             51.98 dBc
6       -3.12 mV          +7          0.220 mV         51.93 dBc             53.83 dBc
7       +3.70 mV          -8          0.140 mV         48.80 dBc             50.49 dBc
8       -6.59 mV          +14         0.166 mV         51.48 dBc             54.42 dBc
9       +8.03 mV          -17         0.008 mV         57.78 dBc             52.13 dBc
10      -3.67 mV          +8          0.115 mV         54.52 dBc             52.02 dBc
======  ================  ==========  ===============  ====================  ====================

The residual over these seeds has a mean of 0.11 mV and a largest value of
0.22 mV, against the 0.4 mV limit. Each code is close to minus the offset
over 0.47 mV, as the shift per code predicts.

5.3 Offset budget
~~~~~~~~~~~~~~~~~

The Ligduo architecture, section 4.4, budgets 3 mV of offset sigma before
trim, which sets how much of the trim range a seed may use. Three attempts are recorded against it.

==  =====================================================  ==============================  ==============
#   Core                                                   Run                             Sigma
==  =====================================================  ==============================  ==============
1   string-sink emitter resistor 206 um2, R2 133 um2       50 seeds, earlier core          4.30 mV
2   present core: followers 8 units a phase, quad and      offset-mc, 50 seeds, tt,        3.70 mV
    lower pair 4 a device, string sinks 16 a phase         every block extracted
3   every one of those groups doubled, same currents       20 seeds, tt, schematic         1.93 mV
==  =====================================================  ==============================  ==============

The third attempt was run outside CI on a scratch copy of the core, with the
trim_range bench at 27 C and 3.3 V. The present core on the same 20 seeds,
also as a schematic, gave 3.26 mV, so doubling the units cut the sigma by a
factor of 0.59. With the coils as tuned for the extracted present core, the
doubled schematic gave 6.66 and 6.82 dB of gain at tt against 5.52 and 6.28
dB for the present schematic, because its added collector capacitance takes
the place of the wiring that only the extraction has. The budget is
therefore within reach of a core drawn again with twice the units and its
coils tuned on that extraction, which has not been done. The product keeps
3.70 mV at tt, and the trim range still covers every seed (section 5.2).

6. Typical curves
-----------------

Every curve below is drawn by ``make plots`` (ligduo/plots.py). The first
two come from tt runs of the tran and trim_range benches that the target
makes, with every drawn block extracted. The others are drawn from the recorded
sweeps in doc/.

The output tones into 100 ohm at both band edges, Pin -5 dBm (extracted):

.. image:: img/spectrum_tt.png

Conversion gain against output frequency at code 0, the model over 11
inputs (model-sweep) with the transistor points at the band edges
(pin-sweep, extracted):

.. image:: img/gain_band_tt.png

Fundamental suppression against trim code at three inputs, at tt with no
mismatch (model-sweep), with transistor points at codes 1, 5 and 31 and 38
GHz in (pin-sweep, extracted):

.. image:: img/suppression_code_tt.png

2f0 output power against available input power at both band edges, the
transistors (pin-sweep, extracted) and the model:

.. image:: img/output_power_tt.png

DC transfer at trim codes -31, 0 and +31 (extracted), whose vertex the trim
moves:

.. image:: img/trim_transfer_tt.png

7. Layout
---------

Four blocks are drawn from the kit's PCells, each by a script of its own in
layout/ that shares one module of the kit's layers, via stacks and PCell
calls (layout/kit.py). The coils and the input termination stay in the top
level, the coils as lumped Q 15 models. Each block's configuration of kind
analog judges DRC, LVS, its C-only extraction and one row at tt, slow_cold
and fast_hot, and signoff/ligduo.toml simulates every row with all four
blocks extracted. The CI run gave the following figures.

=================  ===================================================  ============  ============  ====================================
Block              Matching and wiring                                  Area          Wiring        Own row, tt / slow_cold / fast_hot
=================  ===================================================  ============  ============  ====================================
ligduo_core        common-centroid rows of followers, quad, lower pair  59063 um2     1347 fF       20.2 / 20.9 / 20.2
                   and sinks, diode dummies at every row end
ligduo_outbuf      pair P N N P N P P N with diode dummies, mirrored    6687 um2      265 fF        6.75 / 7.24 / 5.64
                   collector risers on TopMetal2, a neutralising MIM
                   between each side's far units, the foot MIM on
                   the centre line above the vss band
ligduo_bias        reference, helper and pull-down together, vbn one    690 um2       19 fF         4.29 / 5.12 / 2.77
                   2 um line with a pin at each end
ligduo_trimdac     31 unit sinks in one row about bit 0, a dummy at     23562 um2     1331 fF       14.70 / 11.87 / 17.54
                   each end, steering beside its bits, cascodes at the
                   quad-tap side
=================  ===================================================  ============  ============  ====================================

The rows are core_doubles (2f0 above every other tone, dB), outbuf_gain
(gain at 81 GHz, dB), bias_gain (gain at 76 GHz, dB) and dac_range (trim
range, mV). Each block's row runs with that block alone extracted and the
others as schematics with estimated loads, so its gain is not the macro's.
The nets that carry the signal were held to the budgets below, read from
the CI run's extractions with ``python3 -m ligduo.wiring``. The buffer's
figures are split into its own wiring and the neutralising routes, whose
share an extraction of the same drawing without the two MIMs gives.

=================================  ==============  ==================  ==================  ==========================
Net                                Budget          p side              n side              Of it, neutralising route
=================================  ==============  ==================  ==================  ==========================
Buffer collectors (outp, outn)     10 fF a side    10.36 fF            10.52 fF            0.75 fF a side
Buffer bases (inp, inn)            5 fF a side     7.22 fF             7.44 fF             1.49 fF a side
DAC wiring at the quad taps        10 fF a side    1.19 fF             1.20 fF
Core collectors (colp, coln)                       14.69 fF            14.38 fF
Core quad taps (qp, qn)                            39.39 fF            39.23 fF
=================================  ==============  ==================  ==================  ==========================

The buffer's own wiring meets the collector budget (9.61 and 9.77 fF) and
misses the base budget (5.73 and 5.95 fF) after three recorded attempts
(Design failures, section 24). Three placements of the neutralising MIMs
were extracted (section 30), and the routes' 0.52 fF from each base to the
collector it neutralises acts in parallel with the MIM. Both figures stand
in signoff/pending. In the
macro the buffer sits on the core, its input pins over the core's collector
risers at 3.3 um either side of the centre line, so the path from the
core's collectors to the buffer's bases is the abutment itself, well under
the 20 um that a C-only extraction may leave uncounted. Its outputs rise at
11.6 um either side, outp on the right and outn on the left, each beside
its own coil foot, under the strip that holds the foot MIM and the two
bypass halves.

The macro area is the sum of the drawn blocks and an estimate for the
coils by ``make area`` (ligduo/area.py) on the CI run's reports, each coil
a one-turn loop of 5 um trace with 15 um of clearance.

=========================================  ===================
Part                                       Area
=========================================  ===================
Core, drawn                                59063 um2
Output buffer, drawn                       6687 um2
Bias line, drawn                           690 um2
Trim DAC, drawn                            23562 um2
Four coils (2 x 48 pH, 2 x 95 pH)          22648 um2  (estimate)
Macro                                      112650 um2
=========================================  ===================

The drawn blocks follow, each with its scale bar.

.. image:: img/ligduo_core_layout.png

.. image:: img/ligduo_outbuf_layout.png

.. image:: img/ligduo_bias_layout.png

.. image:: img/ligduo_trimdac_layout.png

8. Behavioural model
--------------------

8.1 Equations
~~~~~~~~~~~~~

model/ligduo.va is a continuous-time Verilog-A model for OpenVAF with the
macro's pins less IREF and IPTAT. Each input is rin to VCC and each output
a 50 ohm Norton source from VCC - vout_drop, and the supply draws idd. The
trim pins are read against 0.6 V with a smooth step, and the code is the
signed magnitude. The differential input vd passes a shelf to the taps,

    vtap = vd (1 + drive s / ws) / (1 + s / ws),    ws = 2 pi 1 GHz

which passes DC whole and drive from a few GHz up, so the DC transfer that
the production trim reads keeps its own scale. The core current is

    i = ifs tanh((vtap - v0 - dv code) / vs)^2 + i0

It drives the core tank, a parallel R (rpeak), C and a coil with series rdc,
resonant at fc with quality factor q, loaded by the buffer's input

    iin = gin vsw tanh(vt / vsw) + cin vsw d/dt tanh(vt / vsw)

whose conductance and capacitance follow the pair's transconductance and
fall away as the tank voltage vt switches the pair. The pair passes vlim
tanh(vt / vlim) into the output tank, normalised to a gain at resonance
(gain at fc_out, quality factor q_out) and at DC (gain_dc), and the output
stage limits its voltage vo to vlim_out tanh(vo / vlim_out), the
differential voltage into a 100 ohm load.

8.2 Parameters at tt
~~~~~~~~~~~~~~~~~~~~

``make model-sweep`` runs the model bench (``python3 -m ligduo.model``) at tt
and keeps its card in doc/model_card.inc and its log in doc/model_fit.txt.
The bench simulates blocks of the macro through the sign-off netlist, with
every drawn block extracted.

- The core with its collectors held at the coil feet: DC sweeps at codes 0,
  +31 and -31 give vs, v0, dv and i0 by a fit of the tanh-squared shape.
  Transients at -15, -10, -5 and 0 dBm, 38 and 40.5 GHz in, give the core's
  2f0 current, from which drive and ifs are fitted (the two upper levels,
  where the buffer limits, count half), and the pin amplitudes give rin.
- The tank and buffer at rest: a 2f0 current into the collectors, at DC and
  from 64 to 92 GHz, gives rdc, gain_dc and the small-signal impedance and
  transfer.
- The tank and buffer under drive: the core's 2f0 current of each level is
  injected at 76 and 81 GHz with the core held at that level's pin
  amplitude. The tank is fitted first as one R, C and coil at rest, then
  with the switched shares of its conductance and capacitance, then with
  all six values free, its Q held to the coils' 15. The buffer is fitted to
  its transfer at rest and its output at each swing.
- The whole circuit at -5 dBm, 38 and 40.5 GHz in, against which the model
  is then run.

The fitted parameters are the following (model-sweep).

=========  ==============  ==============================================================
Name       Value           Meaning and source
=========  ==============  ==============================================================
rin        53.8 ohm        input resistance a side, from the pin amplitudes
drive      0.463           taps' RF drive over DC, from the 2f0 currents
ifs        10.78 mA        full scale, from the 2f0 currents; the DC fit gives 7.48 mA
vs         97.1 mV         tanh scale at the pins, DC fit
v0         +0.004 mV       vertex at code 0, DC fit (no mismatch at tt)
dv         0.474 mV        vertex shift per code, from codes -31, 0 and +31
i0         -0.256 mA       differential current at the vertex, DC fit
rdc        3.93 ohm        DC transresistance at the collectors
rpeak      510 ohm         core tank resistance at resonance, pair switched
fc         83.4 GHz        core tank resonance, pair switched
q          15.0            core tank Q, pair switched, at the coils' own Q
gin        4.24 mS         buffer input conductance at balance
cin        20.0 fF         buffer input capacitance at balance
vsw        157 mV          tank swing that switches the buffer input away
vlim       175 mV          input limit of the buffer pair
gain       8.39            buffer voltage gain at the output resonance
gain_dc    2.17            buffer voltage gain at DC
fc_out     83.7 GHz        output resonance
q_out      3.06            output quality factor
vlim_out   6.09 V          output limit
vout_drop  0.618 V         output common mode below VCC, no drive
idd        27.1 mA         supply current under drive
=========  ==============  ==============================================================

At rest the core tank resonates near 74 GHz with the buffer input's 20 fF
and 4.2 mS across it, where the neutralisation has removed the pair's
Miller capacitance. As the swing switches the pair, both fall away and the
tank tunes up toward 83 GHz, which the block runs show as a collector swing
at 81 GHz that grows from 57 to 616 mV between -15 and 0 dBm. The core
tank fit misses the swings by 0.15 dB at worst, the buffer fit its outputs
by 0.17 dB, and the core fit the 2f0 currents by 0.64 dB (at -5 dBm, where
the buffer limits). The output limit lies at its bound of ten times the
largest output, so the pair's input limit alone holds the output.

8.3 Accuracy
~~~~~~~~~~~~

The model bench runs the whole circuit and the model at -5 dBm with the
same source and load. The model reads 7.27 dB at 76 GHz against 7.17 dB on
the transistors (+0.10 dB) and 7.26 dB at 81 GHz against 7.30 dB (-0.05
dB), within the specification's 1 dB (model-sweep; CI gives its own fit
and figures in section 4).

Against drive, the model holds the transistors within 1 dB from -15 to 0
dBm at both band edges, with its largest error -0.86 dB at 76 GHz and -12
dBm, between the fitted levels (pin-sweep, every block extracted). The
following table gives the gain at the fitted levels.

============  =====================  =====================  =====================  =====================
Drive         Transistors, 76 GHz    Model, 76 GHz          Transistors, 81 GHz    Model, 81 GHz
============  =====================  =====================  =====================  =====================
-15 dBm       8.00 dB                7.40 dB                5.95 dB                6.02 dB
-10 dBm       10.51 dB               9.94 dB                9.30 dB                9.00 dB
-5 dBm        7.17 dB                7.27 dB                7.30 dB                7.26 dB
0 dBm         2.49 dB                2.45 dB                2.78 dB                2.45 dB
============  =====================  =====================  =====================  =====================

The one-pole model that this one replaced read 5.8 and 8.1 dB high at -15
dBm (Design failures, section 22).

Over the band and every trim code at tt with no mismatch, the model sweep
gives the following (model-sweep, 693 points).

============================================  ==========================================
Figure                                        Value
============================================  ==========================================
Gain at code 0, 76 to 81 GHz                  7.26 to 7.33 dB
Least gain at any code                        7.16 dB
Suppression at code 0                         91.7 dBc or more
Suppression at code +31 or -31                27.0 to 27.3 dBc
Points under the -3 dB gain limit             none
Points under the 30 dBc suppression limit     188, all at codes of 23 or more
============================================  ==========================================

The suppression at each code measures the fundamental that a vertex
displaced by that code leaks, with no mismatch to cancel it. The
transistors give 53.3, 51.9 and 36.4 dBc at codes 1, 5 and 31 with 38 GHz
in, where the model gives 57.1, 43.1 and 27.0 dBc (pin-sweep), so at large
codes the model leaks about 9 dB more than the transistors (section 8.4).
The model's points under 30 dBc are of that kind, at codes that no seed
needs (the worst seed of the offset runs needs about 17).

8.4 Limits of the model
~~~~~~~~~~~~~~~~~~~~~~~

The model is fitted at four drive levels and one corner, and the following
departures are known.

- The tanh-squared core takes vs from the DC sweep and its RF drive from
  the 2f0 currents, whose shape it follows within 0.64 dB, so its gain
  errors between the fitted levels follow that shape.
- The code's offset enters the core after the taps' shelf, against a
  drive of 0.46 of the pins, where the transistors' taps carry 0.78 of it,
  so the model leaks more fundamental for a given code than the
  transistors (section 8.3). The DC transfer, and with it the code that a
  trim search ends on, keeps the transistors' scale.
- ifs is 44% above the DC fit, so the model's DC curvature and its output
  step per LSB are too.
- One card holds one corner. Temperature, supply and process enter only
  through the fit, and ``make model-sweep`` fits tt alone.
