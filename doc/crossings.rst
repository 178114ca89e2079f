.. ==========================================================================
.. crossings.rst   shortest benches at the crossings of the ranges
.. ==========================================================================

Crossings of the ranges
=======================

Most locked corners of Ligduo put slow devices with slow passives and fast
devices with fast passives. The crossings below pair the other ends of the
specification's ranges (3.135 to 3.465 V, -40 to 105 C, ss and ff MOS, wcs
and bcs HBTs, resistors and capacitors), and the shortest bench of each
block is run once at each of them, outside CI.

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

``make crossings`` runs ``signoff run -j 2 runs/crossings.toml``. Until the
core is drawn the target stops at its layout prerequisite, so the command is
given directly. The run takes about 26 minutes on two cores and leaves
report.json, spec/table.md, spec/values.csv and a folder for each run in
build/signoff/crossings. Its last line is SIGNOFF FAIL while any row is
missed, and the run recorded here ended in SIGNOFF PASS. That pass signs
nothing off, because this is not the sign-off configuration and every
figure is from the schematic. The configuration includes no locked limits,
which signoff's lock check passes with a note that its limits are its own.

The circuit is still being changed at the hot slow corners, so the tables
in section 4 are to be filled again from a fresh run of the same command.

4. Results
----------

The rows at each crossing's own supply and temperature gave the following
figures. Every figure comes from the schematic with estimated wire loads,
and every one meets its limit.

========================  ============  ============  ==========  ==========  =========  =========
Crossing                  gain_76       gain_81       doubles     trim_range  stable     Source
========================  ============  ============  ==========  ==========  =========  =========
Limit                     at least -3   at least -3   at least 0  at least 6  at most 1
Unit                      dB            dB            dB          mV          mV
slow_cold                 6.20          6.64          20.83       11.87       0.030      schematic
fast_hot_lowsupply        4.11          5.00          20.70       17.50       0.005      schematic
fast_cold_slowpassives    6.77          7.48          17.34       11.46       0.051      schematic
fast_hot_slowpassives     5.49          6.30          19.63       20.04       0.046      schematic
slow_cold_fastpassives    5.05          5.45          21.88       10.45       0.011      schematic
slow_hot_fastpassives     0.47          -0.36         33.83       17.97       0.006      schematic
========================  ============  ============  ==========  ==========  =========  =========

The breakdown rows run at 3.465 V and at both temperature ends with each
crossing's process, and gave the figures below. Two crossings that differ
only in temperature therefore repeat the same runs.

========================  ======  ============  ============  ============  =========
Crossing                  Temp    vce_peak      stress_vce    stress_lv     Source
========================  ======  ============  ============  ============  =========
Limit                             at most 1.5   at most 1.5   at most 1.32
Unit                              V             V             V
slow_cold                 -40 C   1.431         1.420         1.212         schematic
slow_cold                 105 C   1.207         1.207         1.208         schematic
fast_hot_lowsupply        -40 C   1.397         1.387         1.212         schematic
fast_hot_lowsupply        105 C   1.419         1.419         1.210         schematic
fast_cold_slowpassives    -40 C   1.495         1.481         1.211         schematic
fast_cold_slowpassives    105 C   1.306         1.307         1.209         schematic
fast_hot_slowpassives     -40 C   1.495         1.481         1.211         schematic
fast_hot_slowpassives     105 C   1.306         1.307         1.209         schematic
slow_cold_fastpassives    -40 C   1.423         1.411         1.212         schematic
slow_cold_fastpassives    105 C   1.349         1.349         1.209         schematic
slow_hot_fastpassives     -40 C   1.423         1.411         1.212         schematic
slow_hot_fastpassives     105 C   1.349         1.349         1.209         schematic
========================  ======  ============  ============  ============  =========

5. Thin margins
---------------

No block stops working and no row is missed at the crossings. The thinnest
margin is the peak Vce of the output buffer pair (xdut.xbuf.xqbn1), 1.495 V
with signal against 1.5 V, with ff MOS, bcs HBTs and wcs passives at -40 C
and 3.465 V. No locked corner holds that combination. The gain at
slow_hot_fastpassives (0.47 dB at 76 GHz, -0.36 dB at 81 GHz) is the lowest,
and that crossing is also a locked corner. The tone margin is least at
fast_cold_slowpassives (17.34 dB) and the trim range at
slow_cold_fastpassives (10.45 mV).
