.. ==========================================================================
.. crossings.rst   shortest benches at the crossings of the ranges
.. ==========================================================================

Crossings of the ranges
=======================

Most locked corners of Ligduo put slow devices with slow passives and fast
devices with fast passives. The crossings below pair the other ends of the
specification's ranges (3.135 to 3.465 V, -40 to 105 C, ss and ff MOS, wcs
and bcs HBTs, resistors and capacitors), and the shortest bench of each
block is run once at each of them, outside CI. The crossings of HBTs
against passives matter most for the neutralised output buffer, whose MIMs
do not track the pair's base-collector capacitance, so the stability
benches run there too.

1. Crossings
------------

The configuration runs/crossings.toml holds six crossings. Each runs at
3.135 V, the supply that costs the most gain. The breakdown rows set 3.465 V
and both temperature ends themselves, as the locked rows do.

========================  ====  ====  =======  ========  ======  ================================================
Crossing                  MOS   HBT   R and C  Supply    Temp    Reason
========================  ====  ====  =======  ========  ======  ================================================
slow_cold                 ss    wcs   wcs      3.135 V   -40 C   least headroom with the slowest devices
fast_hot_lowsupply        ff    bcs   bcs      3.135 V   105 C   most tail current at the least supply
fast_cold_slowpassives    ff    bcs   wcs      3.135 V   -40 C   fast transistors into slow tanks and shifts, cold
fast_hot_slowpassives     ff    bcs   wcs      3.135 V   105 C   fast transistors into slow tanks and shifts, hot
slow_cold_fastpassives    ss    wcs   bcs      3.135 V   -40 C   slow transistors into fast tanks and shifts, cold
slow_hot_fastpassives     ss    wcs   bcs      3.135 V   105 C   slow transistors into fast tanks and shifts, hot
========================  ====  ====  =======  ========  ======  ================================================

slow_cold and slow_hot_fastpassives are also locked corners, so CI runs
them as well with every row.

2. Benches and rows
-------------------

Each block is judged by its shortest bench, listed below. Every one of these
benches runs the whole macro, so a block's row is measured with the other
blocks in place. The limits are the specification's, and stress_vce and
stress_lv are the project's own rows.

============================  ==========  ==================================================  ======================================
Block                         Bench       Analysis                                            Rows
============================  ==========  ==================================================  ======================================
Core and trim DAC             trim_range  DC sweeps at codes 0, +31 and -31                   trim_range
Output buffer and coils       tran        transients at 38 and 40.5 GHz, Pin -5 dBm           gain_76, gain_81, doubles, vce_peak
Bias line and DAC limits      stress      transients at codes 0, 1 and 31, IREF swept to 0    stress_vce, stress_lv
Whole macro, stability        quiet       differential, common-mode and supply steps          stable
Output stability, any load    stability   AC pin impedances at the bias point, 1 to 300 GHz   stable_mu, stable_common_mode
Output stability, any load    kick        output kicks, open, 30 fF and 110 pH common mode    kick_ring
============================  ==========  ==================================================  ======================================

The trim search bench is not run at the crossings, because its suppression
and residual rows need ten mismatch samples a corner.

3. Running
----------

``make crossings`` runs ``signoff run -j 2 runs/crossings.toml`` and
builds the drawn blocks first. The run recorded here was the same command
with three workers, ``signoff run -j 3 runs/crossings.toml``, on the
circuits and layouts of the commit that carries this document. It took
7.3 minutes and left report.json, spec/table.md, spec/values.csv and a
folder for each run in build/signoff/crossings. It ended in SIGNOFF PASS.
That pass signs nothing off, because this is not the sign-off
configuration. The configuration includes no locked limits, which
signoff's lock check passes with a note that its limits are its own.

All four drawn blocks (core, output buffer, bias line and trim DAC) are
simulated from their extractions, the coils as lumped Q 15 models, and no
simulation option aids convergence. signoff labels each row "met on the
schematic" because the coils, which have no layout, are listed cells
simulated from their netlist.

4. Results
----------

The rows at each crossing's own supply and temperature gave the following
figures, and every one meets its limit.

========================  ============  ============  ==========  ==========  =========
Crossing                  gain_76       gain_81       doubles     trim_range  stable
========================  ============  ============  ==========  ==========  =========
Limit                     at least -3   at least -3   at least 0  at least 6  at most 1
Unit                      dB            dB            dB          mV          mV
slow_cold                 7.60          7.13          26.01       11.86       0.125
fast_hot_lowsupply        5.95          6.56          25.47       17.50       0.045
fast_cold_slowpassives    8.50          9.18          22.68       11.40       0.106
fast_hot_slowpassives     7.25          7.60          25.41       20.05       0.137
slow_cold_fastpassives    6.57          6.20          26.16       10.44       0.057
slow_hot_fastpassives     2.65          1.10          35.74       17.99       0.041
========================  ============  ============  ==========  ==========  =========

The stability rows gave the figures below. The least differential output
conductance is printed by the stability bench and has no row of its own,
because mu covers it. The least mu lies between 15 and 18 GHz at every
crossing, where the output looks into the nearly lossless coil, and the
least common-mode conductance at 1 to 2 GHz.

========================  ==========  ====================  ======================================  ==========
Crossing                  stable_mu   stable_common_mode    Least differential output conductance   kick_ring
========================  ==========  ====================  ======================================  ==========
Limit                     at least 1  at least 0                                                    at most 1
Unit                                  mS a side             mS                                      mV
slow_cold                 1.0251      6.70                  +1.03 at 54 GHz                         0.032
fast_hot_lowsupply        1.0288      7.87                  +0.79 at 62 GHz                         0.031
fast_cold_slowpassives    1.0250      6.70                  +1.12 at 103 GHz                        0.032
fast_hot_slowpassives     1.0249      6.58                  +1.13 at 51 GHz                         0.033
slow_cold_fastpassives    1.0290      8.10                  +0.74 at 59 GHz                         0.031
slow_hot_fastpassives     1.0289      7.97                  +1.06 at 54 GHz                         0.031
========================  ==========  ====================  ======================================  ==========

The breakdown rows run at 3.465 V and at both temperature ends with each
crossing's process, and gave the figures below. Two crossings that differ
only in temperature therefore repeat the same runs.

========================  ======  ============  ============  ============
Crossing                  Temp    vce_peak      stress_vce    stress_lv
========================  ======  ============  ============  ============
Limit                             at most 1.5   at most 1.5   at most 1.32
Unit                              V             V             V
slow_cold                 -40 C   1.362         1.367         1.212
slow_cold                 105 C   1.178         1.189         1.208
fast_hot_lowsupply        -40 C   1.401         1.305         1.212
fast_hot_lowsupply        105 C   1.421         1.421         1.210
fast_cold_slowpassives    -40 C   1.357         1.368         1.211
fast_cold_slowpassives    105 C   1.309         1.310         1.209
fast_hot_slowpassives     -40 C   1.357         1.368         1.211
fast_hot_slowpassives     105 C   1.309         1.310         1.209
slow_cold_fastpassives    -40 C   1.379         1.384         1.212
slow_cold_fastpassives    105 C   1.351         1.349         1.209
slow_hot_fastpassives     -40 C   1.379         1.384         1.212
slow_hot_fastpassives     105 C   1.351         1.349         1.209
========================  ======  ============  ============  ============
