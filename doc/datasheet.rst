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
The core's tank picks out 2f0, and a tuned npn13G2 pair drives 100 ohm
differential. A current DAC with sign and 5 bits moves the vertex of the DC
transfer parabola, so the fundamental that an offset leaks is nulled in
production with DC readings only.

.. code-block:: text

    INP,INN ──► term ──► followers ──► level shifts ──┬──► quad (LO port) ───┐
    100 ohm     to VCC   8 units a     R1, quad tap,  └──► lower pair (RF) ──┴──► core tank ──► output buffer ──► OUTP,OUTN
                         phase         R2, lower tap       ▲                      50 pH, Q 15    10 mA pair,      100 ohm
                                                           │ DAC sinks at the quad tap           115 pH, Q 15
    TRIM_SIGN, TRIM4..TRIM0, IPTAT ──► trim DAC ───────────┘
    IREF ──► bias line ──► string sinks, core tail, buffer tail

Each figure below names its source and the run that made it. The sources
are the following.

==========  ==========================================================================
Source      Meaning
==========  ==========================================================================
extracted   core (followers, level shifts, quad, lower pair, tail, loads) from the
            C-only extraction of its layout, other blocks as schematics with
            estimated wire loads, coils as lumped Q 15 models
schematic   every block as a schematic
model       the Verilog-A model of section 8 with the card fitted at tt
estimate    a calculation, not a simulation, whose basis is given
==========  ==========================================================================

The runs are named as follows.

===========  ===================================================================================
Run          Made by
===========  ===================================================================================
CI           ``.ci/run`` on a clean clone of this commit: ``signoff run`` on
             signoff/ligduo.toml and signoff/ligduo_core.toml (build/signoff/\*/report.json)
model-sweep  ``make model-sweep``: the model bench at tt (doc/model_fit.txt, doc/model_card.inc)
             and the model over the band and every code (doc/model_sweep.csv)
pin-sweep    ``make pin-sweep``: the whole circuit and the model from -15 to 0 dBm
             (doc/pin_sweep.csv, doc/code_points.csv)
offset-mc    ``make offset-mc`` at three processes, 50 seeds each (Offset before trim)
crossings    ``make crossings``, six crossings of the ranges (Crossings of the ranges)
plots        ``make plots``: the curves of section 6
area         ``make area``: the macro area estimate of section 7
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
                             differential, from a 100 ohm source
Load                         100 ohm differential, DC-coupled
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

===================================================  ===============  ==================  ==================  ==================================
Row                                                  Limit            Typical             Worst               Where worst
===================================================  ===============  ==================  ==================  ==================================
Conversion gain, Pin -5 dBm, fout 76 GHz             at least -3 dB   6.61 dB             2.14 dB             slow_hot_fastpassives
Conversion gain, Pin -5 dBm, fout 81 GHz             at least -3 dB   7.07 dB             0.49 dB             slow_hot_fastpassives
Fundamental suppression after trim, 76 GHz           at least 30 dBc  50.55 dBc (seed 1)  44.2 dBc            slow_hot_fastpassives, seed 10
Fundamental suppression after trim, 81 GHz           at least 30 dBc  53.10 dBc (seed 4)  39.5 dBc            slow_hot, seed 10
Residual offset after trim, 27 C, 3.3 V              at most 0.4 mV   0.19 mV (seed 1)    0.19 mV             tt, seed 1
Trim range, smaller sign                             at least 6 mV    14.7 mV             11.9 mV             slow_cold
Peak npn13G2 Vce with signal, 3.465 V                at most 1.5 V    1.396 V (-40 C)     1.423 V             slow_cold, -40 C
DC power, 3.3 V                                      at most 150 mW   89.5 mW                                 tt only
2f0 above every other tone, typical                  at least 0 dB    18.9 dB                                 tt only
2f0 above every other tone, every corner             at least 0 dB    18.9 dB             18.9 dB             tt
Output ringing with no drive                         at most 1 mV     0.02 mV             0.11 mV             slow_hot
Model conversion gain error, fout 76 GHz             at most 1 dB     0.21 dB                                 tt only
Model conversion gain error, fout 81 GHz             at most 1 dB     0.45 dB                                 tt only
===================================================  ===============  ==================  ==================  ==================================

The typical suppression and residual are the worst of the ten tt seeds.
The worst suppression is the least over ten seeds at each of the five
corners, 50 runs a band edge.

4.2 Rows of the project
~~~~~~~~~~~~~~~~~~~~~~~

The project adds the following rows, from the same CI run. The model rows
are judged at tt, where the model is fitted.

===================================================  ===============  ==================  ==================  ==================================
Row                                                  Limit            Typical             Worst               Where worst
===================================================  ===============  ==================  ==================  ==================================
Peak npn13G2 Vce at trim codes 0, 1 and 31           at most 1.5 V    1.399 V (-40 C)     1.427 V             slow_cold, -40 C, 3.465 V
Peak sg13_lv voltage, also IREF absent               at most 1.32 V   1.212 V             1.212 V             tt, -40 C, 3.465 V
Kit resistor current against its rating              at most 1        0.59                0.65                fast_hot, 105 C, 3.465 V
Output step per LSB, 27 C                            at least 100 uV  221 uV                                  tt only
Output step per LSB, coil-loaded driver              at least 100 uV  221 uV                                  tt only
Resonance of the model's tuned load (source model)   76 to 81 GHz     77.6 GHz                                tt only
Least model gain, 11 inputs (source model)           at least -3 dB   6.62 dB                                 tt only
===================================================  ===============  ==================  ==================  ==================================

4.3 Goals
~~~~~~~~~

The stretch goals are printed by the CI run and gate nothing. Gain of +3 dB
is met at tt (6.61 and 7.07 dB) and missed at the slow, hot corners (0.49 dB
at slow_hot_fastpassives, 81 GHz). Suppression of 40 dBc is met in all 50
runs at 76 GHz (44.16 dBc at worst) and missed in 2 of the 50 runs at 81 GHz
(39.55 dBc at worst, slow_hot, seed 10). The offset sigma before
trim is 4.55 mV over the ten CI seeds against a budget of 3 mV (section 5.2).

4.4 Checks that do not apply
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
every supply and temperature. One LSB moves the output difference by 221 uV
and the vertex by 0.47 mV at tt (CI; model-sweep, parameter dv).

5.2 Offset before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset before trim is the input-referred vertex of the DC transfer at
code 0. The 50-seed runs at 27 C and 3.3 V give the following distribution
(offset-mc, extracted).

=====================================  ===============  ===============  ===============
Figure                                 tt               slow_cold        fast_hot
=====================================  ===============  ===============  ===============
Seeds that converged                   50 of 50         50 of 50         48 of 50
Mean                                   -0.16 mV         -0.29 mV         0.08 mV
Sigma                                  4.16 mV          4.73 mV          3.66 mV
Largest (seed 22)                      8.36 mV          10.07 mV         6.92 mV
Trim range, smaller sign               14.5 to 15.0 mV  15.6 to 16.2 mV  13.3 to 13.8 mV
=====================================  ===============  ===============  ===============

The sigma misses the 3 mV budget of the Ligduo architecture, section 4.4,
at each process, and section 5.3 gives the attempts. The trim range covers every seed that
converged, the worst with 59% to spare on the slow process.

The ten tt seeds of the CI run give the offset, the code found and the
residual after trim below (CI, extracted). The residual is the input shift
at which the two readings match at the final code.

======  ================  ==========  ===============  ====================  ====================
Seed    Offset, code 0    Code        Residual         Suppression, 76 GHz   Suppression, 81 GHz
======  ================  ==========  ===============  ====================  ====================
1       -0.75 mV          +2          0.194 mV         50.55 dBc             54.05 dBc
2       +1.79 mV          -4          0.153 mV         52.18 dBc             53.73 dBc
3       -0.51 mV          +1          0.002 mV         55.89 dBc             55.24 dBc
4       -7.75 mV          +16         0.045 mV         50.76 dBc             53.10 dBc
5       +5.30 mV          -11         0.140 mV         56.48 dBc             56.39 dBc
6       -6.00 mV          +12         0.180 mV         54.27 dBc             54.79 dBc
7       +2.96 mV          -6          0.058 mV         55.94 dBc             55.71 dBc
8       -4.64 mV          +10         0.145 mV         53.37 dBc             55.50 dBc
9       +5.13 mV          -11         0.128 mV         53.13 dBc             56.24 dBc
10      +1.52 mV          -3          0.081 mV         54.74 dBc             53.85 dBc
======  ================  ==========  ===============  ====================  ====================

The residual over these seeds has a mean of 0.11 mV and a largest value of
0.19 mV, against the 0.4 mV limit. Each code is close to minus the offset
over 0.47 mV, as the shift per code predicts.

5.3 Offset budget
~~~~~~~~~~~~~~~~~

The Ligduo architecture, section 4.4, budgets 3 mV of offset sigma before
trim, which sets how much of the trim range a seed may use. Three attempts are recorded against it.

==  =====================================================  ==============================  ==============
#   Core                                                   Run                             Sigma
==  =====================================================  ==============================  ==============
1   string-sink emitter resistor 206 um2, R2 133 um2       50 seeds, earlier core          4.30 mV
2   present core: followers 8 units a phase, quad and      offset-mc, 50 seeds, tt,        4.16 mV
    lower pair 4 a device, string sinks 16 a phase         extracted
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
4.16 mV, and the trim range still covers every seed (section 5.2).

6. Typical curves
-----------------

Every curve below is drawn by ``make plots`` (ligduo/plots.py). The first
two come from tt runs of the tran and trim_range benches that the target
makes, with the core extracted. The others are drawn from the recorded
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

The core (followers, level shifts, quad, lower pair, tail and load
resistors) is drawn by layout/ligduo_core.py from the kit's PCells. DRC, LVS
and the C-only extraction pass in the CI run, whose figures are the
following.

============================================  ===================
Figure                                        Value
============================================  ===================
Core area (ligduo_core.area_um2)              58,116 um2
Wiring capacitance (ligduo_core.wiring_fF)    1,121 fF
Core's own offset, code 0, no mismatch        0.021 mV
2f0 above every other tone                    18.9 dB at tt
============================================  ===================

The output buffer, bias, DAC and coils are not drawn. The macro area is an
estimate by ``make area`` (ligduo/area.py). Each undrawn block's device area
(HBT units at the core's 6.6 um pitch, resistor and capacitor bodies, MOS
gate areas) is scaled by the core's ratio of drawn area to device area
(5.86), and each coil is a one-turn loop of 5 um trace with 15 um of
clearance.

=========================================  ===================
Part                                       Area (estimate)
=========================================  ===================
Core, drawn                                58,116 um2
Output buffer                              26,130 um2
Bias                                       778 um2
Trim DAC                                   37,049 um2
Four coils                                 25,596 um2
Macro                                      147,669 um2
=========================================  ===================

The core as drawn:

.. image:: img/ligduo_core_layout.png

8. Behavioural model
--------------------

8.1 Equations
~~~~~~~~~~~~~

model/ligduo.va is a continuous-time Verilog-A model for OpenVAF with the
macro's pins less IREF and IPTAT. Each input is 50 ohm to VCC and each
output a 50 ohm Norton source from VCC - vout_drop, and the supply draws
idd. The trim pins are read against 0.6 V with a smooth step, and the code
is the signed magnitude. The core current is

    i = ifs tanh((drive vd - v0 - dv code) / vs)^2 + i0

where vd is the differential input. It drives a parallel R, C and a coil
with series rdc, resonant at fc with quality factor q and rpeak at
resonance. The tank voltage vt passes the buffer as vlim tanh(vt / vlim),
which is the differential voltage into a 100 ohm load.

8.2 Parameters at tt
~~~~~~~~~~~~~~~~~~~~

``make model-sweep`` runs the model bench (``python3 -m ligduo.model``) at tt
and keeps its card in doc/model_card.inc. The bench simulates three blocks
of the macro through the sign-off netlist, with the core extracted.

- The core with its collectors held at the coil feet: a DC sweep at codes 0,
  +31 and -31 gives ifs, vs, v0, dv and i0 by a fit of the tanh-squared
  shape, an AC run gives the quad and lower taps' transfer at each input
  over DC, and a transient at -5 dBm gives the core's 2f0 current.
- The tank and buffer, with the core held at the top of the drive's swing:
  a 2f0 current into the collectors at 70, 76, 81 and 87 GHz at the core's
  2f0 current, and at 76 GHz at half of it.
- The whole circuit at -5 dBm, 38 and 40.5 GHz in, against which the model
  is then run.

The fitted parameters are the following (model-sweep).

=========  ==============  ==============================================================
Name       Value           Meaning and source
=========  ==============  ==============================================================
drive      0.783           taps' transfer at fin over DC, geometric mean of both taps and
                           both inputs (0.790 at 38 GHz, 0.776 at 40.5 GHz)
ifs        8.58 mA         full scale, set by the core's 2f0 current at -5 dBm
                           (3.48 mA); the DC fit gives 7.48 mA
vs         97.1 mV         tanh scale at the pins, DC fit
v0         +0.004 mV       vertex at code 0, DC fit (no mismatch at tt)
dv         0.473 mV        vertex shift per code, from codes -31, 0 and +31
i0         -0.256 mA       differential current at the vertex, DC fit
rpeak      1356 ohm        transresistance at resonance before the limit
fc         77.6 GHz        resonance of the tuned load
q          27.0            quality factor of the fitted pole
rdc        6.69 ohm        coil series resistance, so that DC reads 6.66 ohm
vlim       489 mV          buffer limit into 100 ohm
vout_drop  0.618 V         output common mode below VCC, no drive
idd        27.1 mA         supply current under drive
=========  ==============  ==============================================================

The DC fit of the core has an rms error of 2.2% of its span, and the load
fit misses its five points by 0.32 dB at worst. The large q and rpeak
belong to the fitted pole and the limit together, and are not the Q and
resistance of either coil.

8.3 Accuracy
~~~~~~~~~~~~

The model bench runs the whole circuit and the model at -5 dBm with the
same source and load. The model reads 6.82 dB at 76 GHz against 6.61 dB on
the transistors (+0.21 dB) and 6.62 dB at 81 GHz against 7.07 dB (-0.45 dB),
within the specification's 1 dB (CI and model-sweep).

Over the band and every trim code at tt with no mismatch, the model sweep
gives the following (model-sweep, 693 points).

============================================  ==========================================
Figure                                        Value
============================================  ==========================================
Gain at code 0, 76 to 81 GHz                  6.62 to 6.89 dB
Least gain at any code                        6.58 dB
Suppression at code 0                         87.9 dBc or more
Suppression at code +31 or -31                32.4 to 33.7 dBc
Points under the -3 dB gain limit             none
Points under the 30 dBc suppression limit     none
============================================  ==========================================

The suppression at each code measures the fundamental that a vertex
displaced by that code leaks, with no mismatch to cancel it. The
transistors give 54.0, 49.6 and 36.0 dBc at codes 1, 5 and 31 with 38 GHz in,
where the model gives 62.0, 48.3 and 32.4 dBc (pin-sweep). Near the null,
the transistors' own feed-through of the fundamental sets a floor that the
model does not hold.

Against drive, the model holds the transistors within 1 dB from -9 to 0 dBm
at 38 GHz in and from -7 to -3 dBm at 40.5 GHz in (pin-sweep). The
following table gives the gain at both ends of the sweep.

============  =====================  =====================  =====================  =====================
Drive         Transistors, 76 GHz    Model, 76 GHz          Transistors, 81 GHz    Model, 81 GHz
============  =====================  =====================  =====================  =====================
-15 dBm       6.88 dB                12.70 dB               4.16 dB                12.22 dB
-10 dBm       10.21 dB               11.21 dB               7.92 dB                10.95 dB
-5 dBm        6.61 dB                6.82 dB                7.07 dB                6.62 dB
0 dBm         1.78 dB                1.05 dB                2.43 dB                0.73 dB
============  =====================  =====================  =====================  =====================

8.4 Limits of the model
~~~~~~~~~~~~~~~~~~~~~~~

The model is fitted at one drive level and one corner, and the following
departures are known.

- At low drive it reads high, by up to 5.8 dB at 76 GHz and 8.1 dB at 81
  GHz at -15 dBm. The core tank tunes lower as the swing falls (Design
  failures, section 16), which the fitted pole does not follow, and
  the core's shape is fitted to its DC sweep and its 2f0 current at -5 dBm
  alone.
- ifs is 15% above the DC fit, so the model's DC curvature is too. Its
  vertex at the pins sits at (v0 + dv code) / drive, 28% further out than on
  the transistors, because the offset is referred to the core, where the RF
  drive is 0.78 of the DC drive. The fundamental leaked by a given code
  follows the transistors (section 8.3), and the code at which the DC
  readings of a trim match is the same, so a trim search on the model ends
  on the transistors' code. By the same equations, the model's output step
  per LSB is 0.90 of the transistors'.
- One card holds one corner. Temperature, supply and process enter only
  through the fit, and ``make model-sweep`` fits tt alone.
- The buffer limit acts on the tank voltage with no filter after it, so the
  tones above 2f0 at the model's output are not fitted.
