.. ==========================================================================
.. failures.rst   design failures met on Ligduo, with cause and fix
.. ==========================================================================

Design failures
===============

Each failure below was seen in a simulation of the first-cut circuit. The
figures come from scratch transients of the whole macro (38 GHz input,
-5 dBm, 100 ohm load) and operating points at the corners named, run
before the sign-off configuration was complete.

1. Bias reference above 1.5 V Vce
---------------------------------

The reference npn13G2 of the bias line had its collector on the IREF pin,
two Vbe above ground, and its emitter 0.3 V up. Its Vce was 1.63 V at
typical. A 5 kohm rppd between the pin and the collector now drops 0.5 V,
so the reference stays near 1.2 V Vce.

2. Core tail saturated at slow cold
-----------------------------------

With 0.3 V of emitter degeneration on the bias line and 0.65 V across R2,
the core tail had a forward Vbc of 0.62 V at ss, 3.135 V, -40 C, because
three Vbe, Is R2 and the tail base all stack under the supply. The line
now carries 0.2 V of degeneration and R2 drops 0.55 V. A transient at
slow_cold then gave 0.40 V Vbc on the core tail and 0.39 V on the lower
pair, and one at ff, 3.465 V, -40 C gave 0.46 V on the lower pair. These
stand as known margins in the README.

3. Follower sinks above 1.5 V Vce at fast hot
---------------------------------------------

An npn13G2 sink with a collector resistor under each follower emitter
reached 1.72 V Vce at ff, 3.465 V, 105 C. A resistor that holds that
corner leaves the sink saturated at 3.135 V, -40 C, because the emitter
node moves with the supply and with Vbe. The follower sinks are now plain
rppd resistors, which also match better than a transistor pair.

4. Bias helper and buffer tail at the 1.5 V limit
-------------------------------------------------

The beta helper of the bias line reached 1.75 V Vce and the buffer tail
1.61 V at ff, 3.465 V, 105 C. The helper collector resistor was raised to
2.8 kohm and the tail collector resistor to 100 ohm. The sign-off run then
gave 1.47 V as the largest Vce at fast_hot, 105 C, and a transient at
slow_cold gave 0.28 V Vbc on the helper and 0.44 V on the buffer tail.

5. Tanks tuned on the small-signal response
-------------------------------------------

Coils chosen for a small-signal peak at 78.5 GHz (50 pH core, 70 pH
buffer) gave 1 dB less gain at 76 GHz than at 81 GHz under drive, because
the switched devices show less capacitance than at rest. The coils were
set from the large-signal transient instead: 55 pH and 100 pH give equal
gain at both band edges.

6. Offset above the budget
--------------------------

The first 50-seed offset run gave 4.29 mV sigma against the 3 mV budget.
Runs with the mismatch of one device group at a time showed the shared
emitter resistor of each string sink (12 um2) worth 2.3 mV on its own,
because it sets Is and so Is R2. It was enlarged to 206 um2 and R2 to 133
um2. The 50-seed sigma stayed at 4.30 mV, because the npn13G2 area draw of
the followers and the lower pair dominates over those seeds. The trim range
still covers the worst seed, and the remaining fix is more units.

7. Sign pair with unequal LSBs
------------------------------

A sign pair of sg13_lv nmos devices against the 0.6 V reference left the
DAC bus about 0.4 V lower for one sign than for the other. The output
conductance of the unit sinks then made the two signs' LSBs differ by 7%
in the DAC's own testbench at tt. Two CMOS inverters on a 1.15 V rail now
drive both sign switches to the same gate level. They trip between 0.49
and 0.71 V over the corners and draw no static current. The magnitude bits
are still compared with the 0.6 V reference.

8. Cascode bases pulled down by base current
--------------------------------------------

With the DAC cascode bases taken straight from a 6 uA divider, their base
current pulled the lower base down by 0.4 V at ss, 105 C. Two stacked npn13G2
followers now buffer the divider taps.

9. DAC unit sinks out of saturation at slow cold
------------------------------------------------

An off bit leaves its unit sink only 0.24 V at ss, 3.135 V, -40 C. The unit
sinks therefore run near weak inversion with about 0.1 V of degeneration,
which puts the IPTAT pin at 0.40 V instead of the 0.7 V first planned, and
the DAC draws up to 0.50 mA at 105 C because every unit is PTAT.

10. Follower sinks past the rppd rating
---------------------------------------

The follower sinks were rppd 2 um wide and carried 3.9 mA at tt and 4.7 mA
at fast hot, 1.95 mA per um against the rating of 1.2 mA/um, while their
comments claimed 2 mA a phase. The string-sink collector resistors (1 um,
1 mA) and the buffer coil returns (4 um, 3.9 mA) sat at 0.8 to 0.85 of the
rating. The sinks are now 6 um wide, the string-sink collector resistors 2
um and the coil returns 10 um. The stress bench gave 0.65 of rating as the
worst resistor at fast_hot, 3.465 V, 105 C (the follower sink).

11. Gain lost at the slow, hot corner
-------------------------------------

At ss, 105 C, 3.135 V with bcs resistors and capacitors the gain was -4.43
dB at 76 GHz and -5.08 dB at 81 GHz. The core's 2f0 swing fell from 155 mV
at tt to 82 mV and the buffer's gain from 2.1 to 1.7. Single changes at that
corner gave +1.45 dB for a damping resistor twice as large, +1.0 dB for 8 mA
in the core, +0.5 dB for 10 mA in the buffer, and nothing for a smaller core
coil, so the tank was loaded rather than detuned. The damping resistor was
removed, the core runs 8 mA and the buffer 10 mA, which gave +0.6 and -0.6 dB
at that corner and 5.6 and 6.3 dB at tt. The figures come from scratch runs
of the tran bench, 38 and 40.5 GHz at -5 dBm, outside CI.

12. Quad Vce with the undamped tank
-----------------------------------

With the damping resistor gone the core's collectors swung 0.18 V a side
at -40 C, 3.465 V, and the quad reached 1.52 V Vce with bcs resistors,
because the 0.66 V load drop shrinks with them while two Vbe at -40 C set
the quad emitters. Both load drops moved down by 0.1 V (core 0.76 V, buffer
0.59 V), which keeps the buffer's Vbc and Vce where they were and brought
the quad to 1.43 V.

13. Buffer tail saturated at slow cold
--------------------------------------

At 10 mA the buffer tail's 100 ohm collector resistor dropped 1.1 V and left
the tail at 0.6 V forward Vbc at ss, 3.135 V, -40 C, while the same resistor
held it only just below 1.5 V Vce at fast hot. The pair's emitters follow
the core's common mode, which spans 0.8 V over the corners. The resistor
was replaced by an npn13G2 cascode whose base sits at 0.72 of the input
common mode. Over the five corners the tail then keeps 0.51 to 1.12 V
Vce and the cascode 0.71 to 0.96 V.

14. Gain lost to the first drawing of the core
----------------------------------------------

The first drawing of the core ran every net on full-height Metal4 columns
at the sides of the block. Its extraction put 25 fF a side on the quad
collectors, 67 fF on the quad taps and 50 fF on the quad emitters, and the
gain fell by 3.6 to 8.6 dB against the schematic, to -7.4 and -10.1 dB at
slow_hot_fastpassives. A smaller core coil won back only 1.6 dB, because the
extra collector capacitance lowers the tank's impedance and not only its
frequency. Three changes restored the gain. C1 grew from 150 fF to 1.35 pF,
because 150 fF against 27 ohm left the quad taps a third short of the
follower's drive at 40 GHz. The core was drawn again with the quad above
the lower pair and the level shifts under them, which brought the wiring to
15, 39 and 19 fF. The coils were retuned on the extraction to 50 and 115 pH.
The figures come from transients of the tran bench outside CI, with the
core extracted and the other blocks as schematics.

15. Operating point lost with the core extracted
------------------------------------------------

In the sign-off run with the second drawing of the core, the first
operating point of the trim search at slow_hot_fastpassives, seed 10 (27 C,
3.3 V, code 0) failed in gmin stepping, source stepping and the transient
ramp alike, with singular-matrix warnings at inner nodes of quad units. The
same seed had converged on the first drawing. One Tohm from every node to
ground (option rshunt) let it converge and moved the reading by 7 nV, and a
rerun of that corner's ten trim samples converged in each. The 50-seed
offset run at tt then lost seed 16 the same way, with singular-matrix
warnings at the inner nodes of a dummy unit, whose four terminals all sit on
vss, so rshunt cannot reach them. A gmin of 1e-10 S across every junction
let that seed converge too. Both options are set for every simulation of
signoff/ligduo.toml and signoff/ligduo_core.toml. Two seeds of the fast process
at 27 C (27 and 47 of the offset run) still fail at the dummy units, also
with a gmin of 1e-8 S. Three more sets of options were then tried on seed
27, each in a rerun of its trim_range deck outside CI: a pivot tolerance of
1e-16 with a relative pivot of 1e-6, the gear method, and 100 gmin and
source steps with 1000 operating-point iterations. Each failed the same way,
with singular-matrix warnings at the inner base or collector node of a
dummy unit. The two seeds stay listed in signoff/pending, because the
dummies need a tie that gives their inner nodes a DC path, which is a
change to the drawn core.

16. Model fitted on the small-signal load
-----------------------------------------

The first fit of the Verilog-A model took the tank and buffer from an AC run
with the core at rest and the drive from the taps' small-signal transfer.
Against the whole circuit at tt it read 1.64 dB high at 76 GHz and 1.20 dB
low at 81 GHz. Under drive the buffer is compressed, with 1.2 V/V from the
collectors to the load where the AC run gives 2.8 V/V, and the core tank
tunes higher as its swing grows, from 71 GHz at rest. The load is now fitted
on transients with a 2f0 current at the collectors and the core held at the
top of the drive's swing, the model's buffer limits at vlim, and ifs is set
by the core's own 2f0 current at -5 dBm. The error fell to 0.38 and 0.61 dB.
These runs were made with the model bench on the extracted core at tt.

17. Load points below the full swing
------------------------------------

With a half-current point at 81 GHz as well as at 76 GHz, the load fit
missed that point by 0.75 dB, because at half the current the load read 5.1
dB lower at 81 GHz and only 2.4 dB lower at 76 GHz. The tank's tuning moves
with the swing, which one pole cannot follow. The 81 GHz point at half
current was dropped, and the model now reads 0.21 dB high at 76 GHz and
0.45 dB low at 81 GHz (model-sweep). The pin-sweep shows the model against
the transistors below -5 dBm.

18. Planted coil fault above the band-gain limit
------------------------------------------------

With both core coils entered as 500 pH, the whole circuit at tt still gave
-1.1 and -1.6 dB at the band edges and the model -1.9 dB at worst over the
band, above the -3 dB limit, because the compressed buffer holds the output
up. The band-gain row therefore did not catch that fault. The model_tune row
holds the resonance of the fitted load inside the output band, and under the
fault it moved from 77.6 to 46.9 GHz. The model tracked the faulted circuit
within 0.3 dB at both band edges.

19. Offset above the budget, third attempt
------------------------------------------

The present core gives 4.16 mV of offset sigma over 50 seeds at tt,
extracted, against the 3 mV budget. A scratch copy of the core with every
matched group doubled (followers 16 units a phase, quad and lower pair 8 a
device, string sinks 32 a phase, the same currents) gave 1.93 mV over 20
seeds of the trim_range bench at 27 C and 3.3 V as a schematic, where the
present core gave 3.26 mV on the same seeds. Its gain at tt as a schematic
was 6.66 and 6.82 dB. The fix is that core, drawn again and with its coils
tuned on the extraction, and it has not been made.

20. Dummy units at zero current
-------------------------------

The extracted core's row-end dummies had all four terminals on vss. A unit
with no current leaves the self-heating network of the kit's VBIC model
without an operating point ("the temperature limiting function received
NaN"), and on two fast-process seeds of the offset run (27 and 47, 27 C, 3.3
V) every operating-point method then failed at a dummy. A bench of one
npn13G2 showed the same at zero bias and at reverse bias, and none at 9 nA
of forward current. Each dummy is now a diode, collector and base joined,
fed with the other dummies of its side from VCC through 260 kohm of rhigh,
about 1 uA a dummy. The rshunt and gmin options are gone from every
configuration. The first drawing of the tie strapped the left follower-row
dummy across the follower sink resistor's pad, which LVS found as ep shorted
to the dummy net, so that row now straps out beside its base.

21. Trim step per LSB at the slow process with fast passives
------------------------------------------------------------

With 3 ohm rsil coil feet the output step of the trim reading was 221 uV at
tt but 110 uV on the slow process with fast passives (27 C, 3.3 V, nominal),
because the fast rsil lowers the feet and the slow HBTs lower the core's DC
curvature and the buffer's DC gain. Scratch DC operating points outside CI,
at codes 0 and 1 on each process, put the reading at 4 ohm feet (l = 9.5 um)
at 284, 228, 344 and 141 uV on the typical, slow, fast and slow-with-fast-
passives processes. The wider rectified offset under drive cost no gain: the
tran bench at slow_hot_fastpassives (core extracted, other blocks as
schematics) gave 2.22 and 0.56 dB against 2.14 and 0.49 dB before.

22. Model drive and tank under swing
------------------------------------

Block runs at -15, -10, -5 and 0 dBm showed why the one-pole model read 5.8
to 8.1 dB high at -15 dBm. The tanh-squared core with the DC sweep's scale
and the taps' small-signal drive gave 1.47 mA of 2f0 current at -15 dBm
where the core gives 0.77 mA, and 2.6 mA at 0 dBm against 4.5 mA. The core
tank also retunes with its swing: at 81 GHz the collector impedance rises
from 62 to 149 ohm between -15 and 0 dBm, because the buffer pair's input
conductance and diffusion capacitance fall as it switches. The model now
takes the RF drive from the 2f0 currents at the four levels through a shelf
in the taps (DC whole, so the trim reading keeps its scale), models the
buffer input as an admittance that follows the pair's transconductance, and
fits the buffer as a limiter ahead of a second pole. A first fit of the tank
with all six of its values free ended in a different valley on each start.
The fit now takes the tank at rest from the small-signal run, finds the
switched shares of its conductance and capacitance from the swings, and then
frees all six, in units of the tank at rest, because least_squares treats
any value within 1e-10 of a bound as lying on it.

23. Trim DAC drawing
--------------------

LVS read an rhigh drawn with three bends and l = 75 um as 303.5 um against
300 um, because the PCell's l is one stripe, so the schematic now gives
each bent resistor the PCell's l and b, chosen so that the kit model's
effective length equals the first cut's straight one. The MOS PCells leave
their fingers uncontacted, and a poly strap drawn from the Activ edge came
0.035 um from the source and drain contacts, so multi-finger straps start
0.18 um above the Activ. DRC also found Via1 pairs at the cascode mid nodes
without Metal2 end enclosure, end pads of a once-bent rhigh 0.22 um apart,
a TopVia1 pad 0.08 um from a select track, and Via2 landings of base_upper
too close together, each mended in the drawing.

24. Output buffer drawing
-------------------------

The first drawing put 18.9 and 17.5 fF on the collectors and cost 0.85 to
0.95 dB at the slow hot corners. TopMetal1 lanes 1.64 um apart coupled 4.4
fF between outp and outn, the emitter bus ran under them, and every unit
had a full via stack, whose edge fringe the extraction counts on every
level. The pair was drawn again at 5.8 um pitch with near and far lanes on
Metal3 and Metal5, 2 um apart, collector vias lifted off the emitter and
shorter risers, which gave 9.6 and 9.7 fF. The coupling between the two
collectors then stayed at 2.5 to 3.4 fF until the two sides' metal was
kept about 2 um apart (1.35 fF). LVS found three shorts on the way (the
coil-return supply pads on the tail dummies' ground stacks, a coil-return
foot pad on the MIM bottom plate, and the emitter columns across the dummy
feed), and DRC found overlapping via arrays and pSD gaps under 0.31 um.
A last rating pass widened the pair's Metal1 collector skirt for 1.25 mA a
unit and moved the 5 mA emitter feed off Metal4 alone.

The bases missed their budget of 5 fF a side, with 6.21 and 6.45 fF on
inp and inn in that drawing. Two more attempts followed. Base stubs and
tracks of 0.2 um, widened only under vias and ending at their own units,
gave 5.78 and 5.99 fF. Moving both halves of the cascode divider to the
bottom edge beside the input pins, strapped to the pins' Metal5, gave 5.73
and 5.95 fF, which the drawing keeps. Scratch extractions put the floor at
about 2.6 fF before any track: 1.16 fF of the units' own base metal, 0.4 to
0.5 fF of pin riser, and 0.95 to 1.0 fF where the two nets must cross once
in a row that the mirror swaps (P N N P N P P N). The rest is about 36 um
of track a net, which that row order needs. The budget stays in
signoff/pending with its best figure.

25. Trim DAC extraction slowing every transient
-----------------------------------------------

The first drawing of the DAC split its steering devices and sign switches
into 10 um fingers, and the extraction writes one PSP instance a finger:
357 MOS instances against 47 in the schematic. A whole-circuit transient of
2808 time points then took 95 s against 28 s with the DAC's schematic, with
the same time points and iterations, so every one of the CI run's 130
transients would have run three times as long. The wide DC devices are now
drawn as few fingers of up to 160 um, which leaves 63 instances and 45.5 s
on the same scratch deck.

26. Core tank tuned down by the drawn buffer
--------------------------------------------

With every block extracted, the drawn buffer's bases and wiring tuned the
core tank down. The 50 pH core coils then gave 7.65 and 6.43 dB at tt, the
model's tuned load peaked at 75 GHz, below the 76 GHz limit of the
model_tune row, and 81 GHz gave -0.41 dB at slow_hot_fastpassives. Scratch
transients outside CI followed. At tt, 47 and 45 pH gave 7.38 and 6.97 dB,
and 7.13 and 7.12 dB. At slow_hot_fastpassives, 47, 45 and 44 pH gave 1.59
and -0.05 dB, 1.47 and 0.11 dB, and 1.34 and 0.16 dB. The core coils are
now 45 pH, and the model bench puts the fitted load's peak at 78 GHz.

27. Lost operating point of the stress bench at tt, 105 C
---------------------------------------------------------

The CI run of the drawn macro failed after 2846 s. A sign-off run of
signoff/ligduo.toml on its own (30 min on 7 workers) found the cause: at
tt, 105 C and 3.465 V the stress bench's operating point at code +31 was
lost, and the three rows that read that run (stress_vce, stress_lv,
res_density) had no value. Direct Newton iteration never reaches the
extracted macro's operating point: the HICUM self-heating limiter sees NaN
in its first steps, and here it ended on a singular matrix between the
internal emitters of two of the core sink's parallel units. The gmin and
source stepping that followed started from that diverged state and failed
too. Every operating point now starts with gmin stepping (.options noopiter
in the benches' common include), which reaches the same point to 1 nV on
the trim deck in a third of the time, and the same corner then gave 1.298 V
peak Vce, 1.210 V on the low-voltage devices and a resistor density of
0.585 (make sim, stress at tt, temp=105, vdd=3.465). The same run showed
the CI's length: 200 minutes of processor time in that configuration,
most of it the 100 trim transients. The transients of the trim and model
benches and of the tran and stress decks now factor their matrix with
KLU, 2.4 times faster than Sparse 1.3 with the same gain and suppression
to 1e-4 dB on a scratch transient at slow_hot_fastpassives, while the
stand-alone operating points and DC sweeps stay on Sparse, which differs
from KLU by 0.6 uV and which the trim's draw check compares.

The next CI run (1376 s) showed the limits of KLU. A transient starts
from an operating point of its own, found with the transient's solver,
and under KLU that point was lost in the quiet bench's supply-step run at
fast_hot, and in 2 of the 100 trim transients, which the trim bench
repeats on Sparse by itself. A deck cannot repeat a run, so the quiet
deck went back to Sparse (0.0112 mV of ringing at fast_hot, make sim,
quiet at fast_hot), and the tran and stress decks keep KLU, whose
operating points held at every point of that run. The same run lost the
core_coil_decade fault: with core coils of 450 pH the core tank resonates
far below the band where the model bench measures it, and the last stage
of the tank fit ran out of its default 600 evaluations, so the bench
failed instead of reporting a detuned load. That stage now has 3000 and
ends after 765, and the patched circuit gives model_tune 60 GHz (make
sim, model at tt, on a patched copy).

28. Oscillation with the output not loaded by 100 ohm
-----------------------------------------------------

Every bench loaded the output with 100 ohm differential, and every row
passed. The review of the third landing (Design review, section 4) found
that with the load removed and no drive the macro oscillated at 65 to 67
GHz, about 4 V peak to peak differential at tt, and that each output swung
from 1.6 to 4.0 V, which took the buffer pair to 2.37 V Vce. The stability
bench's arithmetic on the landed extraction (scratch decks outside the
repository, code 0, no load) gave the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least mu
     - Largest output reflection
     - Least differential output conductance
     - Least common-mode conductance a side
   * - tt
     - 0.711 at 67 GHz
     - +2.96 dB
     - -1.74 mS
     - -3.87 mS at 124 GHz
   * - slow_cold
     - 0.736 at 66 GHz
     - +2.66 dB
     - -1.56 mS
     - -3.05 mS at 121 GHz
   * - fast_hot
     - 0.677 at 70 GHz
     - +3.39 dB
     - -2.04 mS
     - -4.60 mS at 126 GHz
   * - slow_hot
     - 0.949 at 62 GHz
     - +0.45 dB
     - -0.27 mS
     - -2.27 mS at 117 GHz
   * - slow_hot_fastpassives
     - 0.973 at 62 GHz
     - +0.24 dB
     - -0.14 mS
     - -1.95 mS at 117 GHz

Both modes close their loop through the buffer pair's bases. A 10 pF
capacitor across the two bases removed the differential negative
conductance and left the common mode as it was. 10 pF from each base to
ground removed both. 10 pF from the pair's common emitter to ground removed
only the common-mode one (+1.61 mS at tt). The differential loop is the
tuned-base, tuned-collector oscillator: the core tank at the bases and the
output tank at the collectors, both inductive below their resonances, are
joined by the pair's base-collector capacitance. In common mode the pair's
emitter sees only the tail cascode's capacitance, so the bases show a
negative resistance, and the base-collector capacitance couples it to the
output's common-mode tank, the coils against the two foot MIMs to ground,
which resonates near 120 GHz.

29. Stability candidates
------------------------

Each candidate below was run on the landed extraction with scratch decks
outside the repository: the stability bench's arithmetic at tt and the
tran bench's gain at slow_hot_fastpassives, 81 GHz (0.11 dB before).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Differential output conductance, tt
     - Common mode
     - Gain at 81 GHz, slow_hot_fastpassives
   * - 20 ohm in series with each buffer base
     - +1.22 mS
     - -1.66 mS
     - -3.88 dB
   * - 40 ohm in series with each buffer base
     - +2.14 mS
     - -0.39 mS
     - not run
   * - 400 ohm across each buffer coil
     - -0.43 mS
     - -1.33 mS
     - -0.48 dB (with the foot MIM below)
   * - 235 ohm across each buffer coil
     - +0.49 mS
     - +0.45 mS
     - not run
   * - one foot MIM between the two coil feet, no other change
     - -1.76 mS
     - +7.05 mS
     - not run
   * - 5 fF crossed neutralisation and that foot MIM
     - +0.37 mS
     - +7.29 mS
     - 1.28 dB

A base resistor damps the core tank through the buffer's input capacitance
and costs 4 dB at the slow hot corner. A resistive shunt across the output
tank must exceed the pair's negative conductance at every corner (2.04 mS
at fast_hot), which 400 ohm a side does not and 235 ohm a side barely
does, at a gain cost estimated near 1.4 dB and not run. Crossed capacitors from each base to the opposite
collector cancel the base-collector feedback in differential mode and add
to it in common mode. A single MIM between the two coil feet holds both
feet at RF in differential mode only, so the common mode sees the coils in
series with the 137 ohm returns, and that mode's tank loses its Q. The two
together remove both loops and raise the gain, because the pair's Miller
capacitance no longer loads the core tank. A copy of the final drawing
without the neutralising MIMs (the outbuf_neutralisation_removed fault,
make sim at tt) gives mu 0.703 at 67 GHz, rings 3.47 V peak to peak after
the open kick and 4.21 V with 30 fF a side, and driven into an open output
carries a tone at 70.9 GHz 8.3 dB above 2f0.

The neutralising capacitance was swept with ideal capacitors and then with
cap_cmim over the five locked corners and the four crossings of HBTs
against passives, with 95 pH buffer coils. The least differential output
conductance over those nine corners was +0.10 mS at 1.7 um (4.6 fF),
+0.59 mS at 1.9 um (5.7 fF) and +0.02 mS at 2.1 um (7.0 fF). Toward the
bottom of that window the margin closes near 68 GHz, toward the top near
90 GHz, first at the fast HBTs with slow passives at -40 C. The drawing
uses 1.9 um.

The buffer coils were then set by the tran bench at tt and
slow_hot_fastpassives. 75, 85, 95, 105, 115 and 125 pH gave 6.17 and 6.99,
6.56 and 7.22, 6.75 and 7.30, 6.83 and 7.31, 6.84 and 7.27, and 6.81 and
7.20 dB at 76 and 81 GHz at tt, and 1.28, 1.40, 1.42, 1.39, 1.33 and 1.25
dB at 81 GHz at slow_hot_fastpassives. The driven tank is broad, because
100 ohm loads it, and 95 pH gives the most at the worst corner. At the
bias point the neutralised output then peaks at 71 GHz (tt).

Part of the landed gain rested on regeneration. At the bias point its
output conductance at 76 GHz was 0.88 mS at tt, against 2.73 mS with the
fix, so the output partly cancelled its own tank's loss, which is worth
1.4 dB of small-signal gain into 100 ohm there. At 81 GHz and at the slow
hot corners the landed output conductance was already the higher one. In
drive the buffer limits, and the tran bench's gain at 76 GHz at tt moved
from 7.12 to 6.75 dB with the core coils unchanged, while 81 GHz and the
slow hot corners gained.

Without the pair's Miller capacitance the core tank tuned up. With the 45
pH core coils the model bench, every block as a schematic, put the fitted
tuned load at 100 GHz, the top of its search, outside the 76 to 81 GHz of
the model_tune row (make sim, model at tt). On the new buffer's
extraction, 45, 48, 51 and 54 pH gave 6.74 and 7.31, 7.17 and 7.30, 7.45
and 6.97, and 7.49 and 6.51 dB at 76 and 81 GHz at tt, and 1.45, 1.10,
0.58 and 0.03 dB at 81 GHz at slow_hot_fastpassives (scratch transients).
48 pH levels the band at tt, keeps 2.1 dB over the -1 dB budget at the
worst corner, and the model bench then fits the load at 78.5 GHz.

30. Neutralising routes on the buffer's signal nets
---------------------------------------------------

Each neutralising MIM sits between its side's two far pair units, mirrored
about the centre line, with its bottom plate (Metal5) rising straight into
the collector lane and its top plate (TopMetal1) dropping through the row to
the base's near run, because the bottom plate holds most of a MIM's own
capacitance and the bases have the tighter budget. The extraction of that
drawing with the two MIMs left out gave 5.73 and 5.95 fF on inp and inn and
9.61 and 9.77 fF on outp and outn, so the rest of the redrawing (the foot
MIM and the bypass halves in a strip above the vss band) moved the signal
nets by at most 0.03 fF. The routes add 1.49 fF to each base (0.52 fF to
the collector it neutralises, which acts in parallel with the MIM, 0.37 fF
to the emitter bus and 0.54 fF to ground) and 0.75 fF to each collector.
Three placements were extracted. A MIM below the row with the collector
climbing down to it added 1.0 fF to the bases and 2.2 fF to the
collectors. A TopMetal1 route over the emitter bus to a landing on the
near run added about as much as the drawing kept. Moving the MIM up,
narrowing its tab or climbing on Metal2 moved each figure by less than 0.1
fF. With the routes the bases carry 7.22 and 7.44 fF and the collectors
10.36 and 10.52 fF, against budgets of 5 and 10 fF a side for the
buffer's own wiring. The single foot MIM puts its bottom plate on footn,
which carries 20 fF to ground against 12.5 fF on footp, where the 1 pF
between the feet holds both at RF.

31. Lost operating point of the tran deck at slow_cold
------------------------------------------------------

With the neutralised buffer and the new coils, the tran deck's first
operating point at slow_cold (3.135 V, -40 C) failed dynamic gmin, true
gmin and source stepping under KLU and fell back to a transient operating
point, which signoff reports as a node that may float. The same deck on
the landed circuit converged, and on Sparse 1.3 the new circuit converges
by dynamic gmin stepping at once. Solving the operating point on Sparse
first and then switching to KLU did not help, because the transient
solves its own point again. The tran deck now runs on Sparse, as the
quiet, kick and openload decks do, and gives the same gain to 0.001 dB
(make sim, tran at slow_cold).

32. Input common mode unstable with a low-loss inductive source
----------------------------------------------------------------

The stability bench closes each input pin by 50 ohm when it forms the
differential two-port and the output's common mode, so no project run
left the input's common mode to a reactive source, and the datasheet,
section 4.4, claimed stability with any passive source at the input. At
the fast_cold_slowpassives crossing (ff MOS, bcs HBTs, wcs resistors and
capacitors, 3.135 V, -40 C) that is false. The figures below come from
scratch decks outside the repository on the circuits and layouts that
this commit carries: the whole macro with all four drawn blocks extracted
and the coils and wire loads of the top level, code 0, IREF 100 uA and
IPTAT 10 uA at 27 C both drawn from VCC, no drive. They are not a CI run
and were not run again for this note.

.. list-table::
   :header-rows: 1

   * - Case
     - fast_cold_slowpassives
     - tt
   * - Impedance of INP and INN driven together, output open, AC at the
       bias point
     - real part -0.46 ohm with -10.8 ohm of reactance at 114 GHz,
       negative from about 110 to 118 GHz
     - +1.0 ohm or more, 40 to 200 GHz
   * - Common-mode two-port (both inputs, both outputs), least
       Edwards-Sinsky mu from 1 to 500 GHz, 25 ohm reference
     - -3.1
     - 1.06
   * - Each input through 30 pH and 0.2 ohm to one node held at VCC by
       10 pF, 100 ohm across the outputs, a 1 mA, 3 ps kick into both
       inputs
     - grows into a steady oscillation near 114 GHz, about 84 mV peak to
       peak on the input common mode after 3 ns
     - decays by 10^6

With the pins left open (the on-chip termination alone) the same kick
decays at that crossing. At ff with bcs HBTs and passives, 3.465 V and -40
C, the real part reaches -0.03 ohm and the common-mode mu -0.33. The five
locked corners give a common-mode mu of 1.05 or more, and the differential
two-port's mu is at least 1.02 at every corner and crossing. No row of the
specification is missed, because the rows are taken with a 100 ohm
differential source, and with 50 ohm a side, or with the pins open, the
macro is stable at that crossing. The loop inside the macro that makes the
negative resistance was not traced.

Fix: none in the circuit. The datasheet, sections 3 and 4.4, now states
the input source as 100 ohm, 50 ohm a side, and says that a low-loss
inductive common-mode source at fast_cold_slowpassives oscillates.

33. Lost PCell module when layouts are built side by side
---------------------------------------------------------

A clean-clone run of .ci/run ended in SIGNOFF FAIL on the ligduo
configuration, because the build of the outbuf_neutralisation_removed
fault failed: the kit's PCell library could not find
/tmp/bondpad_code_pre.py. The library writes each preprocessed PCell
module under one fixed name in the temporary folder, loads it and deletes
it, so klayout runs that start together, as the configurations' builds
do, can delete each other's file. Four layout scripts started together
lost it in 2 of 12 runs. Each klayout run of the Makefile now has a
temporary folder of its own under build/tmp, and the same test then lost
nothing in 24 runs.

34. Metal2 beside the buffer's cascode channel
----------------------------------------------

A DRC run outside signoff found one violation of the kit's rule M2.e in
the drawn buffer: the Metal2 riser from the dummy feed's vcc end stood
0.22 um from the left cascode channel over a run of 1.66 um, where both
are wider than 0.39 um and the rule asks 0.24 um. The sign-off DRC passed
that drawing: the kit's deck checks M2.e as a separation between the metal
and its own wide part, and KLayout reports no pair there. The riser now
starts 0.26 um from the channel and is 0.42 um wide, with 0.095 um of
Metal2 around its via. A space check of the wide-line rules of Metal1 to
Metal5 (M1.e, Mn.e), run on all four drawn blocks with a scratch script,
then found nothing.
