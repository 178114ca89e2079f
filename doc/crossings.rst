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

``make crossings`` runs ``signoff run -j 2 runs/crossings.toml`` and
builds the drawn core first. The run recorded here took 33 minutes on two
cores, while other runs shared the machine, and left report.json,
spec/table.md, spec/values.csv and a folder for each run in
build/signoff/crossings. It ended in SIGNOFF PASS. That pass signs nothing
off, because this is not the sign-off configuration. The configuration
includes no locked limits, which signoff's lock check passes with a note
that its limits are its own.

The figures below come from that run, on the circuits and core layout of
the commit that carries this document. runs/crossings.toml does not set the
rshunt option of signoff/ligduo.toml, and every run converged without it.
The core is simulated from its extraction, the other blocks from their
schematics with estimated wire loads.

4. Results
----------

The rows at each crossing's own supply and temperature gave the following
figures, and every one meets its limit.

========================  ============  ============  ==========  ==========  =========  ==============
Crossing                  gain_76       gain_81       doubles     trim_range  stable     Source
========================  ============  ============  ==========  ==========  =========  ==============
Limit                     at least -3   at least -3   at least 0  at least 6  at most 1
Unit                      dB            dB            dB          mV          mV
slow_cold                 7.22          6.81          19.91       11.86       0.106      extracted core
fast_hot_lowsupply        5.34          6.04          19.22       17.49       0.019      extracted core
fast_cold_slowpassives    7.62          8.39          16.82       11.46       0.070      extracted core
fast_hot_slowpassives     6.59          7.21          18.62       20.03       0.077      extracted core
slow_cold_fastpassives    6.19          5.97          20.19       10.45       0.014      extracted core
slow_hot_fastpassives     2.14          0.49          31.94       17.96       0.011      extracted core
========================  ============  ============  ==========  ==========  =========  ==============

The breakdown rows run at 3.465 V and at both temperature ends with each
crossing's process, and gave the figures below. Two crossings that differ
only in temperature therefore repeat the same runs.

========================  ======  ============  ============  ============  ==============
Crossing                  Temp    vce_peak      stress_vce    stress_lv     Source
========================  ======  ============  ============  ============  ==============
Limit                             at most 1.5   at most 1.5   at most 1.32
Unit                              V             V             V
slow_cold                 -40 C   1.423         1.427         1.212         extracted core
slow_cold                 105 C   1.177         1.184         1.208         extracted core
fast_hot_lowsupply        -40 C   1.396         1.346         1.212         extracted core
fast_hot_lowsupply        105 C   1.421         1.421         1.210         extracted core
fast_cold_slowpassives    -40 C   1.433         1.433         1.211         extracted core
fast_cold_slowpassives    105 C   1.310         1.309         1.209         extracted core
fast_hot_slowpassives     -40 C   1.433         1.433         1.211         extracted core
fast_hot_slowpassives     105 C   1.310         1.309         1.209         extracted core
slow_cold_fastpassives    -40 C   1.394         1.402         1.212         extracted core
slow_cold_fastpassives    105 C   1.351         1.349         1.209         extracted core
slow_hot_fastpassives     -40 C   1.394         1.402         1.212         extracted core
slow_hot_fastpassives     105 C   1.351         1.349         1.209         extracted core
========================  ======  ============  ============  ============  ==============

5. Thin margins
---------------

No block stops working and no row is missed at the crossings. The highest
peak Vce is that of the output buffer pair (xdut.xbuf.xqbn1), 1.433 V with
signal, with ff MOS, bcs HBTs and wcs passives at -40 C and 3.465 V, which
no locked corner holds. An earlier run of the same configuration, on the
circuit before the load drops moved down and with the core as a
schematic, gave 1.495 V there. The gain at slow_hot_fastpassives (2.14 dB at
76 GHz, 0.49 dB at 81 GHz) is the lowest, and that crossing is also a
locked corner. The tone margin is least at fast_cold_slowpassives (16.82
dB) and the trim range at slow_cold_fastpassives (10.45 mV).
