.. ==========================================================================
.. design_review.rst   review of the Ligduo plan, faults and fixes
.. ==========================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had not written
it. They worked concrete cases through it by hand and reported only faults
that they could show. A second reading of the plan and the specification
added three cases (D1 to D3). Every fault below has its fix or the reason
for none, and the last column names the test or run that covers it.

1. Faults and fixes
-------------------

The table lists each failing case, its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim that keeps the better of the last two codes tried misses the
       null by up to one LSB when the floor code ends in binary 00 or 11,
       for example 0.43 mV residual at 4.04 LSB.
     - high
     - After the five bits the search reads the floor code k and k + 1 and
       keeps the one nearer zero.
     - Search tests at 0.04, 4.05, 11.95, 15.95 and 30.9 LSB of each sign
       (tests/test_search.py), residual_offset row.
   * - R2
     - One DAC cascode cannot hold the npn13G2 Vce and the sg13_lv drain
       limits at once, an unselected branch floats, npn13G2 steering pairs
       cannot turn off against 0.6 V.
     - high
     - Two stacked npn13G2 cascodes per phase with the lower base on a
       divider from VCC, an equal bleed on both phases, sg13_lv steering
       pairs and degenerated sg13_lv unit sinks.
     - stress bench (stress_vce, stress_lv rows), trim_range and
       residual_offset rows.
   * - R3
     - An sg13_lv tail under the lower pair floats toward 2.3 V with IREF
       absent.
     - medium
     - The core tail is an npn13G2 with an emitter resistor. No sg13_lv
       device sits under a node that floats toward VCC.
     - stress bench, DC with IREF = 0 (stress_lv row).
   * - R4
     - The output reading moves 15 to 60 uV per LSB, below what a tester
       resolves, because the buffer coils short its DC gain.
     - medium
     - The buffer coils return through about 120 ohm a side (118 ohm
       now) with a cap_cmim at each coil foot, which gives the buffer a DC
       gain of a few.
     - trim bench, trim_step row (at least 100 uV per LSB at 27 C).
   * - R5
     - The offset budget took Vbe mismatch as VT times the area draw. The
       emitter resistance adds to it, and four follower units a side give
       3.2 to 4.8 mV sigma.
     - medium
     - Eight follower units a side and four units a quad and lower-pair
       device. The sigma is measured over 50 seeds before the LSB and the
       unit current are fixed.
     - make offset-mc (doc/offset.rst), offset_sigma goal, residual_offset
       and trim_range rows.
   * - R6
     - A 12 mA buffer swings 0.31 V a side and reaches 1.45 V Vce at slow
       cold and 3.465 V.
     - medium
     - The buffer tail was cut to 8 mA and the headroom budget counts the
       switched swing. V2 later raised it to 10 mA, with both load drops
       moved down and a tail cascode, and the vce_peak row holds the
       swing at every corner.
     - vce_peak row, stress_vce row.
   * - R7
     - The core tank cannot be 150 ohm a side at a loaded Q of 2 to 3 with
       70 fF of device capacitance.
     - medium
     - The gain budget starts from the device capacitance and the buffer
       is sized to switch at 0.13 V.
     - gain_76 and gain_81 rows at slow_cold.
   * - D1
     - The core coil was the only DC load of the trim reading. Its model
       carried the full RF loss as DC resistance, so every simulation
       showed a step per LSB that a real coil of about 0.2 ohm would not
       give.
     - medium
     - A 3 ohm rsil resistor, bypassed by 2 pF of cap_cmim, sits at each
       core coil foot. The coil model has 3.4 ohm/nH of DC resistance and
       the rest of its loss as a shunt across the inductance.
     - trim_step row, on the coil model with its realistic DC resistance.
   * - D2
     - A driver at VCC common mode with its coil returned to VCC, DC-coupled
       to the pins, shunts the tester's forcing with 0.5 ohm a side. A
       typical trim run outside CI with such a driver gave 4.5 uV of output
       step per LSB, against 233 uV with series capacitors.
     - medium
     - Every driver couples through series capacitors. During the trim
       only the termination and the tester conduct DC at INP and INN.
     - trim_driver bench, trim_step_driver row (coil-loaded driver through
       1 pF a side).
   * - D3
     - A ringing common mode leaves the differential output quiet, so a
       differential step alone cannot show it.
     - medium
     - The quiet bench adds a common-mode input step and a 10 mV supply
       step, and reads OUTP, OUTN and their difference.
     - stable row.

2. Review of the first cut
--------------------------

The landed first cut was then read as netlists, operating points and
waveforms, and its transient was run at the hot, slow crossings of the
supply and temperature ranges. The table lists its three findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The follower sinks (rppd, w = 2 um) carried 3.9 mA at tt, 1.95 mA
       per um against the rppd rating of 1.2 mA/um, and 9.5 mW each in
       9 um2. Their comments claimed 2 mA a phase and 0.375 mA a follower
       unit. The string-sink collector resistors and the buffer coil
       returns sat near the rating too.
     - high
     - The follower sinks are 6 um wide (0.65 of rating at fast hot), the
       string-sink collector resistors 2 um, the coil-foot rsil 20 um and
       the buffer coil returns 10 um. Every sizing comment was rewritten to
       the operating point.
     - Own row res_density (at most 1), the largest current per um of
       width against the rating over every kit resistor, from the stress
       bench's biased DC runs at 3.465 V, -40 and 105 C.
   * - V2
     - At ss, 105 C, 3.135 V the gain was -2.84 dB at 81 GHz with wcs
       passives and -5.08 dB with bcs passives, and the buffer tail
       reached 1.53 V Vce at 3.465 V. The first three corners never
       reached ss hot.
     - high
     - Corners slow_hot and slow_hot_fastpassives join the locked
       corners. The core tank loses its damping resistor and the core runs
       8 mA, the buffer 10 mA with a tail cascode that follows the input
       common mode, the load drops grow (core 0.81 V, buffer 0.69 V), and
       C1 grows to 1.35 pF. The coils were retuned on the extracted core.
     - gain_76, gain_81 and vce_peak at the five corners.
   * - V3
     - On a fresh clone with an empty HOME, ``make`` and ``make test``
       stopped because nothing installed scipy outside the CI script.
     - medium
     - The Makefile builds its own venv from requirements.txt on first use
       and puts its bin first on PATH for every Python step and every
       signoff post.
     - .ci/run runs ``make`` once before ``make test`` on its clean clone.

3. Review of the second landing
-------------------------------

The drawn core, the five-corner run, the model and the datasheet were read
as netlists and waveforms and run from a clean clone with seeds and
crossings that the project's runs never use. The table lists the four
findings. W1 to W3 are fixed in this drawing of the macro; W4 is the next
work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The extracted core's dummy units had all four terminals on vss. Two
       of ten unseen draws at fast_hot failed their operating point at a
       dummy, and the 50-seed offset run lost two seeds the same way.
     - high
     - Every HBT dummy is a diode at about 1 uA, fed from VCC through one
       rhigh a side, in the core and in the drawn buffer. The rshunt and
       gmin options are gone (Design failures, section 20).
     - make offset-mc at tt, slow_cold and fast_hot, 50 seeds each, every
       seed converging (doc/offset.rst); the suppression rows.
   * - W2
     - The trim reading's step per LSB was 99.5 uV on the slow process with
       fast passives, under the 100 uV row, which judged tt alone.
     - medium
     - The coil-foot rsil resistors grew from 3 to 4 ohm (section 21), and
       trim_step and trim_step_driver are judged at every corner's process.
     - trim_step and trim_step_driver at the five corners.
   * - W3
     - The model was one pole of Q 27 behind a limiter, fitted in
       compression, and read 5.8 and 8.1 dB high at -15 dBm.
     - medium
     - The core's RF drive, the core tank with the buffer input that
       switches away under swing, and the buffer as a limiter ahead of a
       second pole are fitted from block runs at -15, -10, -5 and 0 dBm
       and from small-signal runs at rest, with the tank's Q held to the
       coils' 15 (section 22).
     - model_gain rows; make pin-sweep, -15 to 0 dBm at both band edges
       (doc/pin_sweep.csv).
   * - W4
     - At slow_hot, 81 GHz, a held-out draw keeps 4.2 mV of f0 against 280
       mV of 2f0 at the very code of least fundamental. The output's f0
       phasor is a line in the code, and its part at right angles to the
       DAC's direction is beyond any code and any DC reading.
     - high
     - Open. The device group and path that set it are to be found by
       mismatch on one group at a time and cut by design.
     - the suppression stretch rows (40 dBc) at every corner; a 50-seed
       suppression run at slow_hot.

4. Review of the third landing
------------------------------

The drawn macro was read as netlists and waveforms and run from a clean
clone with loads, seeds and crossings that the project's runs never use.
The table lists the three findings on the output's stability, all fixed in
this drawing of the output buffer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - With the 100 ohm load removed and no drive, the macro oscillated at
       65 to 67 GHz with about 4 V peak to peak differential at tt, and the
       buffer pair reached 2.37 V Vce. The output reflection against 100
       ohm exceeded 0 dB from 47 to 75 GHz (+3.4 dB at fast_hot), because
       the core tank and the output tank, both inductive below the band,
       closed a loop through the pair's base-collector capacitance.
     - high
     - A 5.7 fF cap_cmim from each buffer base to the opposite collector
       cancels that feedback, sized mid-window over the locked corners and
       the crossings of HBTs against passives. The coils were retuned in
       drive, 48 pH in the core and 95 pH in the buffer (Design failures,
       sections 28 and 29).
     - stable_mu row (mu at least 1 from 1 to 300 GHz); kick_ring row,
       open output and 30 fF a side; make crossings; the
       outbuf_neutralisation_removed fault.
   * - O2
     - The output's common mode had negative conductance from about 104 to
       130 GHz (-3.87 mS a side at tt), because the pair's common emitter
       sees only the tail cascode's capacitance, and the coils against two
       foot MIMs to ground made a common-mode tank near 120 GHz. A
       transformer's centre tap of about 110 pH a side would oscillate.
     - high
     - One MIM between the two coil feet replaces the two MIMs to ground.
       It holds the feet in differential mode only, so the common mode sees
       the coils through the 137 ohm returns, and its conductance stays
       positive to 300 GHz.
     - stable_common_mode row; kick_ring row, 110 pH a side in common mode.
   * - O3
     - Small capacitive loads were the dangerous ones (30 and 50 fF a side
       put the resonance inside the band of negative conductance), and a
       stable buffer driven into an open output still swings past 1.5 V
       Vce.
     - medium
     - The kicks run with 30 fF a side in CI, and with 10 and 50 fF and 60
       and 220 pH outside it (make kick-loads). The datasheet states the
       load range over which the peak Vce holds 1.5 V (make load-line).
     - open_load_tones row (no tone off the harmonics within 40 dB of 2f0,
       open and 30 fF); make crossings with the stability benches.

5. Review of the stable macro
-----------------------------

The neutralised macro was run with reactive sources at the input.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - At fast_cold_slowpassives the inputs driven together show -0.46 ohm
       at 114 GHz; a low-loss inductive common-mode source oscillates.
     - medium
     - None in the circuit; the datasheet states 50 ohm a side.
     - Scratch runs outside CI (Design failures, section 32).

6. Checked and found sound
--------------------------

The reviewers also worked through the sign of the trim and its injection
at the quad tap, the forcing of plus and minus 26 mV through 50 ohm
against the termination to VCC, the phase of the two taps with their MIM
bypass, the fundamental rejection of two tanks with 2 mV of drift, the
power, the trim range at slow_cold and fast_hot, and the simulation time.
Oscillation of the tuned buffer did not hold once its input loading was
counted into 100 ohm, which is the load that the stable row used. It did
hold with the output open (O1).
