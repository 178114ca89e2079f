# Ligduo

Ligduo is a 76 to 81 GHz LO frequency doubler hard macro on IHP SG13G2 for a
77 GHz FMCW radar transceiver. A 38 to 40.5 GHz differential drive from the
VCO enters a 2 x 50 ohm termination to VCC. Two emitter followers with
resistive level shifts drive the LO and RF ports of a Gilbert cell with the
same signal, so the cell's differential current follows tanh(v/2VT) squared.
The core runs 8 mA into an undamped tank that picks out 2f0, and a tuned
npn13G2 pair of 10 mA, whose tail cascode follows the input common mode,
drives 100 ohm differential. The pair is neutralised and its coil feet are
joined by one MIM, so the macro is stable into any passive load in both
modes, the output open included. A sign-and-5-bit current DAC moves the vertex
of the DC transfer parabola, so a tester nulls the fundamental with DC
readings only. The macro contains no logic. The trim code arrives on static
pins and the search runs in the tester. A Verilog-A model (model/ligduo.va)
with a tanh-squared core, its offset and trim shift, the core tank with the
buffer input that switches away under swing, and the buffer as a limiter
ahead of a second pole stands in for the macro in transceiver simulations.
Its parameters are fitted on block simulations of the macro with every
block extracted, and the datasheet gives them with the
model's accuracy from -15 to 0 dBm.

```
 INP,INN ──► term ──► followers ──► level shifts ──┬──► quad (LO port) ───┐
 100 ohm     to VCC    8 units a    R1, quad tap,  └──► lower pair (RF) ──┴──► core tank ──► output buffer ──► OUTP,OUTN
                       phase        R2, lower tap       ▲                      48 pH, Q 15    10 mA pair,      100 ohm
                                                        │ DAC sinks at the quad tap           neutralised,
 TRIM_SIGN, TRIM4..TRIM0, IPTAT ──► trim DAC ───────────┘                                     95 pH, Q 15
 IREF ──► bias line ──► string sinks, core tail, buffer tail
```

## 1 Results

The figures below come from the sign-off run `signoff run signoff/ligduo.toml`
that .ci/run made on a clean clone of the circuits and layout in this commit
(build/signoff/ligduo/report.json and spec/table.md). The whole of .ci/run
took 7 minutes (416 s, make 56 s and make test 358 s) on 8 cores, and all
five configurations in signoff/ ended SIGNOFF PASS. Every row is simulated with the four drawn
blocks (core, output buffer, bias line and trim DAC) from the extractions
of their layouts. Estimated wire loads stay only on the top-level nets
between blocks, and the coils are lumped Q 15 models. Each limit is the
specification's, or the project's own where the row says so.

The following table gives each row at typical and its worst case over the
five corners (tt, slow_cold, fast_hot, slow_hot, slow_hot_fastpassives) and
the mismatch samples that the row holds.

| Row | Limit | Typical | Worst | Where worst | Source |
|---|---|---|---|---|---|
| Conversion gain, 76 GHz | at least -3 dB | 7.17 dB | 2.65 dB | slow_hot_fastpassives | four blocks extracted |
| Conversion gain, 81 GHz | at least -3 dB | 7.30 dB | 1.10 dB | slow_hot_fastpassives | four blocks extracted |
| Fundamental suppression after trim, 76 GHz | at least 30 dBc | 48.80 dBc (worst of 10 seeds) | 44.73 dBc | slow_hot, seed 9 | four blocks extracted |
| Fundamental suppression after trim, 81 GHz | at least 30 dBc | 50.39 dBc (worst of 10 seeds) | 38.43 dBc | slow_hot, seed 9 | four blocks extracted |
| Residual offset after trim, 27 C, 3.3 V | at most 0.4 mV | 0.22 mV (worst of 10 seeds) | 0.22 mV | tt, seed 6 | four blocks extracted |
| Trim range, smaller sign | at least 6 mV | 14.7 mV | 11.9 mV | slow_cold | four blocks extracted |
| Peak npn13G2 Vce with signal, 3.465 V | at most 1.5 V | 1.332 V (tt, -40 C, 3.465 V) | 1.421 V | fast_hot, 105 C, 3.465 V | four blocks extracted |
| DC power, 3.3 V | at most 150 mW | 89.5 mW | | tt only | four blocks extracted |
| 2f0 above every other tone | at least 0 dB | 25.5 dB | 25.3 dB | fast_hot | four blocks extracted |
| Output ringing with no drive | at most 1 mV | 0.10 mV | 0.13 mV | slow_cold | four blocks extracted |
| Model gain error, 76 GHz | at most 1 dB | 0.10 dB | | tt only | model against four blocks extracted |
| Model gain error, 81 GHz | at most 1 dB | 0.05 dB | | tt only | model against four blocks extracted |
| Peak npn13G2 Vce, trim codes 0, 1, 31 (own row) | at most 1.5 V | 1.340 V (tt, -40 C, 3.465 V) | 1.421 V | fast_hot, 105 C, 3.465 V | four blocks extracted |
| Peak sg13_lv voltage, also IREF absent (own row) | at most 1.32 V | 1.212 V (tt, -40 C, 3.465 V) | 1.212 V | tt, -40 C, 3.465 V | four blocks extracted |
| Kit resistor current against its rating (own row) | at most 1 | 0.59 (tt, 105 C, 3.465 V) | 0.65 | fast_hot, 105 C, 3.465 V | four blocks extracted |
| Output step per LSB, 27 C, 3.3 V (own row) | at least 100 uV | 284 uV | 141 uV | slow_hot_fastpassives | four blocks extracted |
| Output step per LSB with a coil-loaded driver (own row) | at least 100 uV | 284 uV | 141 uV | slow_hot_fastpassives | four blocks extracted |
| Resonance of the model's tuned load (own row) | 76 to 81 GHz | 78.5 GHz | | tt only | model |
| Least model gain over 11 inputs (own row) | at least -3 dB | 7.26 dB | | tt only | model |
| Least Edwards-Sinsky mu, 1 to 300 GHz (own row) | at least 1 | 1.027 | 1.025 | slow_hot, 15 GHz | four blocks extracted |
| Least common-mode output conductance a side, 1 to 300 GHz (own row) | at least 0 mS | 7.29 mS | 6.58 mS | slow_hot | four blocks extracted |
| Ringing after output kicks, open, 30 fF, 110 pH common mode (own row) | at most 1 mV | 0.032 mV | 0.033 mV | slow_hot, 30 fF | four blocks extracted |
| 2f0 above tones off the harmonics, driven, open or 30 fF (own row) | at least 40 dB | 59.4 dB | 51.1 dB | slow_cold, 30 fF | four blocks extracted |

The trim runs at 27 C and 3.3 V on every process, so the step rows are
judged at the process of each of the five corners: 284 uV on the typical,
227 uV on the slow and 343 uV on the fast process, and 141 uV on the slow
process with fast passives. The driven open-load row runs at tt, slow_cold
and fast_hot, the other stability rows at all five corners.

The stretch goals read as follows. Gain of +3 dB is met at typical (7.17
and 7.30 dB) and missed at the slow hot corners (2.65 and 1.10 dB at
slow_hot_fastpassives). Suppression of 40 dBc is met in all 50 runs at 76
GHz and missed in 2 of the 50 at 81 GHz (38.43 dBc, slow_hot, seed 9, and
39.18 dBc, slow_hot_fastpassives, seed 9). The offset before trim is 4.58
mV sigma over the 10 CI seeds, against a budget of 3 mV, and Offset before
trim gives the 50-seed runs of `make offset-mc`.

The macro is stable into any passive load. The output buffer's pair is
neutralised by a 5.7 fF MIM from each base to the opposite collector, and
its two coil feet are held at RF by one MIM between them instead of one to
ground each, so the output's common mode sees the coils through their DC
returns and has no tank. The stability rows hold at every locked corner
and at the four crossings of HBTs against passives (`make crossings`).
Driven into an open output or a small capacitive load, the pair swings past
1.5 V Vce (2.17 V open at slow_cold), and the peak Vce holds 1.5 V at every
corner for a resistive load of at most 160 ohm differential (`make
load-line`). The datasheet, section 4.4, gives the reflections over the
band, the kicks into other loads and the load line.

What is not met is listed in signoff/pending, which CI prints: the offset
budget before trim, and the output buffer's base wiring with the wiring
that its neutralising routes add, each with its three recorded attempts, and the on-chip fundamental
detector, which is not built yet. The datasheet gives the rest: pins and
operating conditions, stability and loads, the production trim with the offset before and after it and
the codes found, the typical curves, the layout with the areas, and the
behavioural model with its parameters and accuracy.

The macro holds no logic, so the specification's checks on logic (a
self-checking bench, a reset test in Icarus and the kit's OpenROAD flow) do
not apply. The trim code arrives on six static pins, and the search that
sets it runs in the tester.

The two curves below are generated by `make plots` (ligduo/plots.py) from
tt runs of the tran and trim_range benches with the four blocks extracted.
The first shows the output tones into 100 ohm at both band edges, the
second the DC transfer at trim codes -31, 0 and +31, whose vertex the trim
moves.

![Output spectrum at typical](doc/img/spectrum_tt.png)

![DC transfer at three trim codes](doc/img/trim_transfer_tt.png)

## 2 Drawn blocks

Each of the four blocks is drawn by its own script in layout/ from the
kit's PCells, with one shared module of kit layers, via stacks and PCell
calls (layout/kit.py). Each has its configuration in signoff/, which judges
DRC, LVS, the C-only extraction and the block's own row at tt, slow_cold and
fast_hot in the whole circuit. The same CI run gave the following figures;
the wiring is the extraction's capacitance on the block's nets
(`<block>.wiring_fF`).

| Block | DRC, LVS, extraction | Own row, tt / slow_cold / fast_hot | Area | Wiring |
|---|---|---|---|---|
| ligduo_core | pass | core_doubles, 2f0 above every other tone: 20.2 / 20.9 / 20.2 dB | 59063 um2 | 1347 fF |
| ligduo_outbuf | pass | outbuf_gain, gain at 81 GHz: 6.75 / 7.24 / 5.64 dB | 6687 um2 | 265 fF |
| ligduo_bias | pass | bias_gain, gain at 76 GHz: 4.29 / 5.12 / 2.77 dB | 690 um2 | 19 fF |
| ligduo_trimdac | pass | dac_range, trim range: 14.70 / 11.87 / 17.54 mV | 23562 um2 | 1331 fF |

Each block's own row runs with only that block extracted and the others
as schematics with estimated loads, so its gain differs from the macro's.
The macro area from `make area` is 112650 um2: the four drawn blocks and
22648 um2 estimated for the four coils (48, 48, 95 and 95 pH, one-turn
loops of 5 um trace with 15 um clearance). Two planted faults run in the
block configurations, a quad collector moved to the other coil foot (caught
by LVS) and the DAC's sign switches swapped (caught by dac_range), and
three in the macro's (the DAC swap, caught by trim_range, core coils a
decade too large, caught by model_tune, and the buffer's neutralising
capacitors left out, caught by stable_mu).

The nets that carry the signal have the following wiring, read from the
same extractions with `python3 -m ligduo.wiring`. The last column is the
share of the buffer's neutralising routes, from an extraction of the same
drawing without the two MIMs.

| Net | Budget | p side | n side | Of it, neutralising route |
|---|---|---|---|---|
| Buffer collectors (outp, outn) | at most 10 fF a side | 10.36 fF | 10.52 fF | 0.75 fF a side |
| Buffer bases (inp, inn) | at most 5 fF a side | 7.22 fF | 7.44 fF | 1.49 fF a side |
| DAC wiring at the quad taps (qp, qn) | at most 10 fF a side | 1.19 fF | 1.20 fF | |
| Core collectors (colp, coln) | | 14.69 fF | 14.38 fF | |

The buffer's own wiring meets the collector budget (9.61 and 9.77 fF) and
misses the base budget (5.73 and 5.95 fF) after three recorded attempts
(Design failures, section 24). With the routes both budgets are missed,
after three placements of the neutralising MIMs (section 30), and the
figures stand in signoff/pending. The buffer sits on the core with
its input pins over the core's collector risers, so the path from the
core's collectors to the buffer's bases is the abutment itself, under the
20 um that a C-only extraction may leave uncounted. At
slow_hot_fastpassives, with the earlier 50 pH core coils in both runs, the
drawn buffer, bias line and DAC took the gain from 2.22 and 0.56 dB to 1.53
and -0.41 dB, a cost of 0.69 dB at 76 GHz and 0.97 dB at 81 GHz against the
1.4 dB allowed. The core coils were then retuned to 45 pH on the
extraction (Design failures, section 26), which gave 0.11 dB at 81 GHz.
The neutralisation took the pair's Miller capacitance off the core tank,
and 48 pH core coils with 95 pH buffer coils now give 1.10 dB there
(Design failures, section 29).

The core's follower pair, quad, lower pair and string sinks are
common-centroid rows with diode-connected dummies at their ends, fed from
VCC through 260 kohm so that every device has a DC path at zero bias. The
two phases mirror each other about the vertical axis, and R1 and R2 are
drawn as halves interleaved with the other phase's. The quad's collector
risers to the coil ports are 10.7 and 7.8 um of TopMetal1, because the coln
riser crosses the colp rail. The buffer pair is one row P N N P N P P N of
5.8 um pitch with diode dummies and mirrored collector risers on TopMetal2.
The DAC's 31 unit sinks sit in one row about bit 0, each bit spread about
the centre, with a dummy at each end. The pictures below are drawn from the
GDS by `make layout-png` (layout/picture.py).

![Drawn core](doc/img/ligduo_core_layout.png)

![Drawn output buffer](doc/img/ligduo_outbuf_layout.png)

![Drawn bias line](doc/img/ligduo_bias_layout.png)

![Drawn trim DAC](doc/img/ligduo_trimdac_layout.png)

## 3 Device margins

Every peak below comes from the tran and stress runs of the same sign-off
run, 38 and 40.5 GHz at -5 dBm, over the five corners and their 3.465 V
points at -40 and 105 C, with trim codes 0, 1 and 31 of each sign in the
stress runs. A forward Vbc stands where it stays well below the bias at
which an npn13G2's base current starts to rise at that temperature: 0.75 V
at -40 C, 0.65 V at 27 C and 0.55 V at 105 C. These knees come from DC
sweeps of one unit outside CI, with Vbe held at 0.93, 0.86 and 0.78 V and
the wcs HBT models at -40 C and the typical ones at 27 and 105 C. Below
those points the collector current falls only as it would from the Early
effect, and the base current does not grow.

| Device | Peak Vce | Largest forward Vbc, -40 / 27 / 105 C | Why it stands |
|---|---|---|---|
| followers | 1.030 V (slow_hot_fastpassives, -40 C, 3.465 V) | +0.14 / +0.14 / +0.14 V | Vbc at least 0.41 V below the knee, Vce 0.47 V below 1.5 V |
| string sinks | 1.366 V (fast_hot) | +0.14 / -0.25 / -0.07 V | Vbc at least 0.61 V below the knee, Vce 0.13 V below 1.5 V |
| quad | 1.401 V (fast_hot, -40 C, 3.465 V) | +0.32 / +0.27 / +0.24 V | Vbc at least 0.31 V below the knee, Vce 0.10 V below 1.5 V |
| lower pair | 0.786 V (slow_cold, 105 C, 3.465 V) | +0.52 / +0.39 / +0.37 V | Vbc at least 0.18 V below the knee, Vce 0.71 V below 1.5 V |
| core tail | 1.307 V (fast_hot) | +0.41 / -0.01 / +0.06 V | Vbc at least 0.34 V below the knee, Vce 0.19 V below 1.5 V |
| buffer pair | 1.367 V (slow_cold, -40 C, 3.465 V) | +0.62 / +0.45 / +0.46 V | Vbc at least 0.09 V below the knee, Vce 0.13 V below 1.5 V |
| buffer cascode | 1.103 V (fast_hot, -40 C, 3.465 V) | +0.27 / +0.12 / +0.09 V | Vbc at least 0.46 V below the knee, Vce 0.40 V below 1.5 V |
| buffer tail | 1.088 V (fast_hot) | +0.48 / +0.12 / +0.23 V | Vbc at least 0.27 V below the knee, Vce 0.41 V below 1.5 V |
| bias helper | 1.421 V (fast_hot) | +0.30 / -0.14 / +0.00 V | Vbc at least 0.45 V below the knee, Vce 0.08 V below 1.5 V |
| bias reference | 1.331 V (slow_hot_fastpassives, -40 C, 3.465 V) | -0.37 / -0.35 / -0.24 V | Vbc reverse, Vce 0.17 V below 1.5 V |
| DAC output cascodes | 1.040 V (fast_hot, -40 C, 3.465 V) | +0.07 / +0.08 / +0.11 V | Vbc at least 0.44 V below the knee, Vce 0.46 V below 1.5 V |
| other DAC devices | 1.000 V (slow_hot_fastpassives, -40 C, 3.465 V) | +0.07 / -0.02 / -0.02 V | Vbc at least 0.57 V below the knee, Vce 0.50 V below 1.5 V |

The fast_hot corner is itself at 105 C and 3.465 V. The table was read from
the CI run's raw files by a scratch script outside the repository, which
groups the npn13G2 devices of the extracted netlist by their nets and skips
the diode-connected dummies, whose Vbc is zero and whose Vce is one Vbe.

The buffer pair has the least margin. Its forward Vbc peaks at 0.46 V at
fast_hot, 105 C, 40.5 GHz in, 0.09 V under that temperature's knee, where
the drawing before the neutralisation gave 0.37 V. Without the pair's
Miller capacitance the core tank swings further, and the switched pair's
base rises while its collector falls. The gain and Vce rows hold at that
corner.

The neutralising MIMs carry AC only. From the CI run's raw files, read by
the same scratch script, each carries 0.39 mA rms (0.77 mA peak) at tt into
100 ohm and 1.94 mA rms (2.98 mA peak) with the output open at slow_cold.
Their routes share the 0.2 um Metal3 of the base tracks, which also carry
the pair's input current, about three times larger at tt (an estimate from
the model card's cin of 20 fF and the 446 mV collector swing at 76 GHz).
The wire ratings of the SG13G2 Process Specification, Rev. 1.2, section
3.1, are DC ratings for electromigration, which a current with no average
does not drive, and no RMS rating was checked, so these routes stand on
the same footing as the base tracks.

## 4 Use

Two commands cover normal work.

| Command | Does |
|---|---|
| `make` | builds the project venv and the four blocks' GDS on first use, then runs the whole-circuit transient at typical and prints its tones |
| `make test` | runs pytest, then `signoff run` on every configuration in signoff/ |

Other targets are `make sim BENCH=trim CORNER=slow_cold` for one bench at one
corner, `make layout` and `make layout-png` for the four drawn blocks and
their pictures, `make crossings` for the runs at the crossings of the ranges
(Crossings of the ranges), `make offset-mc CORNER=tt` for the 50-seed offset Monte
Carlo at 27 C and 3.3 V on one process (Offset before trim), and `make plots` for
the datasheet curves in doc/img. `make model` compiles the Verilog-A model,
`make model-sweep` fits it at tt and runs it over 11 inputs and every trim
code (doc/model_sweep.csv), `make pin-sweep` runs the whole circuit and the
model from -15 to 0 dBm (doc/pin_sweep.csv), `make kick-loads` kicks the
output with 10 and 50 fF and 60 and 220 pH a side at the five locked
corners, `make load-line` drives loads of 100 ohm to 1 kohm and gives the
largest that holds 1.5 V Vce, and `make area` gives the macro
area from the drawn blocks' areas of the last `make test` and the coils'
estimate.

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45 (with libngspice), OpenVAF, KLayout and the IHP
SG13G2 PDK under PDK_ROOT. The last line of `signoff run` decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, and the design is not signed off. The Python
packages are listed in requirements.txt, and the Makefile installs them in
build/venv.

## 5 Pins

The macro has the following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.135 to 3.465 V | only supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | common mode VCC | 38 to 40.5 GHz, 2 x 50 ohm rppd to VCC, DC-coupled to the follower bases |
| OUTP, OUTN | output | common mode about VCC - 0.7 V | 76 to 81 GHz into 100 ohm differential, DC-coupled, stable into any passive load |
| IREF | input | about 1.8 V | 100 uA bias reference, sunk from a source at VCC |
| IPTAT | input | about 0.4 V | 10 uA at 27 C, proportional to absolute temperature, trim step |
| TRIM_SIGN | input | 0 or 1.2 V | 1 sinks the DAC current from the INP phase and moves the vertex toward positive input |
| TRIM4..TRIM0 | input | 0 or 1.2 V | magnitude, binary weighted, TRIM4 the MSB |

Every driver must couple to INP and INN through series capacitors, also one
whose common mode is VCC. During the production trim only the termination
and the tester may conduct DC at these pins, because a coil-loaded driver
returned to VCC would short the tester's forcing.

## 6 Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level ligduo.sp |
| model/ | the Verilog-A behavioural model |
| layout/ | one KLayout script a drawn block, the shared module of kit layers, via stacks and PCell calls (kit.py), and the picture script |
| tb/ | ngspice testbench decks |
| ligduo/ | Python measurement, trim search, model fit, sweeps and bench post-processing |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | the crossings configuration, run outside CI |
| tests/ | pytest, with cases/ (inputs written here), fixtures/ and faults/ (planted bugs) |
| doc/ | datasheet, design review, failure notes, crossings, offset Monte Carlo, recorded sweeps and plots |
