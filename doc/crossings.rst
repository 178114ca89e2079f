.. ==========================================================================
.. crossings.rst   shortest benches at the crossings of the ranges
.. ==========================================================================

Crossings of the ranges
=======================

Most locked corners of Ligduo put slow devices with slow passives and fast
devices with fast passives. The crossings below pair the other ends of the
specification's ranges (3.135 to 3.465 V, -40 to 105 C, ss and ff MOS, wcs
and bcs HBTs, resistors and capacitors), and the shortest bench of each
block is run once at each of them, outside CI. The run recorded here was
made before the solver change of Design failures, section 27 (operating
points from gmin stepping, KLU in the transients of the tran and stress
decks and of the trim and model benches), which gave the same gain and
suppression to 1e-4 dB on a scratch transient; the crossings were not run
again after it.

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
============================  ==========  ==================================================  ======================================

The trim search bench is not run at the crossings, because its suppression
and residual rows need ten mismatch samples a corner.

3. Running
----------

``make crossings`` runs ``signoff run -j 2 runs/crossings.toml`` and
builds the drawn blocks first. The run recorded here took 60 minutes on two
cores, while other runs shared the machine, and left report.json,
spec/table.md, spec/values.csv and a folder for each run in
build/signoff/crossings. It ended in SIGNOFF PASS. That pass signs nothing
off, because this is not the sign-off configuration. The configuration
includes no locked limits, which signoff's lock check passes with a note
that its limits are its own.

The figures below come from that run, on the circuits and layouts of the
commit that carries this document. All four drawn blocks (core, output
buffer, bias line and trim DAC) are simulated from their extractions, the
coils as lumped Q 15 models, and no simulation option aids convergence.
signoff labels each row "met on the schematic" because the coils, which
have no layout, are listed cells simulated from their netlist.

4. Results
----------

The rows at each crossing's own supply and temperature gave the following
figures, and every one meets its limit.

========================  ============  ============  ==========  ==========  =========
Crossing                  gain_76       gain_81       doubles     trim_range  stable
========================  ============  ============  ==========  ==========  =========
Limit                     at least -3   at least -3   at least 0  at least 6  at most 1
Unit                      dB            dB            dB          mV          mV
slow_cold                 7.43          6.52          26.73       11.86       0.125
fast_hot_lowsupply        5.87          6.40          25.60       17.50       0.013
fast_cold_slowpassives    8.49          9.18          21.63       11.40       0.072
fast_hot_slowpassives     7.23          7.60          24.60       20.05       0.105
slow_cold_fastpassives    6.35          5.67          27.45       10.44       0.015
slow_hot_fastpassives     1.47          0.11          33.36       17.99       0.026
========================  ============  ============  ==========  ==========  =========

The breakdown rows run at 3.465 V and at both temperature ends with each
crossing's process, and gave the figures below. Two crossings that differ
only in temperature therefore repeat the same runs.

========================  ======  ============  ============  ============
Crossing                  Temp    vce_peak      stress_vce    stress_lv
========================  ======  ============  ============  ============
Limit                             at most 1.5   at most 1.5   at most 1.32
Unit                              V             V             V
slow_cold                 -40 C   1.388         1.397         1.212
slow_cold                 105 C   1.166         1.174         1.208
fast_hot_lowsupply        -40 C   1.346         1.339         1.212
fast_hot_lowsupply        105 C   1.421         1.421         1.210
fast_cold_slowpassives    -40 C   1.422         1.427         1.211
fast_cold_slowpassives    105 C   1.309         1.310         1.209
fast_hot_slowpassives     -40 C   1.422         1.427         1.211
fast_hot_slowpassives     105 C   1.309         1.310         1.209
slow_cold_fastpassives    -40 C   1.341         1.350         1.212
slow_cold_fastpassives    105 C   1.351         1.350         1.209
slow_hot_fastpassives     -40 C   1.341         1.350         1.212
slow_hot_fastpassives     105 C   1.351         1.350         1.209
========================  ======  ============  ============  ============

5. Thin margins
---------------

No block stops working and no row is missed at the crossings. The highest
peak Vce with signal is 1.422 V, in the drawn output buffer's pair, with ff
MOS, bcs HBTs and wcs passives at -40 C and 3.465 V, which no locked corner
holds. The run on the core alone extracted gave 1.433 V there. The gain at
slow_hot_fastpassives (1.47 dB at 76 GHz, 0.11 dB at 81 GHz) is the lowest,
and that crossing is also a locked corner. With the earlier 50 pH core
coils, the drawn buffer, bias line and DAC took it from 2.22 and 0.56 dB to
1.53 and -0.41 dB (0.69 and 0.97 dB), and the 45 pH coils won back 0.52 dB
at 81 GHz (Design failures, section 26). The tone margin is least at fast_cold_slowpassives
(21.63 dB) and the trim range at slow_cold_fastpassives (10.44 mV).
