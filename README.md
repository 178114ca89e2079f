# Ligduo

Ligduo is a 76 to 81 GHz LO frequency doubler hard macro on IHP SG13G2 for a
77 GHz FMCW radar transceiver. A 38 to 40.5 GHz differential drive from the
VCO enters a 2 x 50 ohm termination to VCC. Two emitter followers with
resistive level shifts drive the LO and RF ports of a Gilbert cell with the
same signal, so the cell's differential current follows tanh(v/2VT) squared.
The core runs 8 mA into an undamped tank that picks out 2f0, and a tuned
npn13G2 pair of 10 mA, whose tail cascode follows the input common mode,
drives 100 ohm differential. A sign-and-5-bit current DAC moves the vertex
of the DC transfer parabola, so a tester nulls the fundamental with DC
readings only. The macro contains no logic. The trim code arrives on static
pins and the search runs in the tester. A Verilog-A model (model/ligduo.va)
with a tanh-squared core, its offset and trim shift, a limiting gain and one
resonant pole stands in for the macro in transceiver simulations. Its
parameters are fitted on block simulations of the macro, and the datasheet
(doc/datasheet.rst) gives them with the model's accuracy.

```
 INP,INN ──► term ──► followers ──► level shifts ──┬──► quad (LO port) ───┐
 100 ohm     to VCC    8 units a    R1, quad tap,  └──► lower pair (RF) ──┴──► core tank ──► output buffer ──► OUTP,OUTN
                       phase        R2, lower tap       ▲                      50 pH, Q 15    10 mA pair,      100 ohm
                                                        │ DAC sinks at the quad tap           115 pH, Q 15
 TRIM_SIGN, TRIM4..TRIM0, IPTAT ──► trim DAC ───────────┘
 IREF ──► bias line ──► string sinks, core tail, buffer tail
```

## 1 Results

The figures below come from the sign-off run `signoff run signoff/ligduo.toml`
that .ci/run made on a clean clone of the circuits and layout in this commit
(build/signoff/ligduo/report.json and spec/table.md). The whole of .ci/run
took 24 minutes (1429 s) on 8 cores, and both configurations ended SIGNOFF
PASS. The core (followers, level shifts, quad, lower pair, tail
and loads) is simulated from the extraction of its layout, and the other
blocks from their schematics with estimated wire loads. Each limit is the
specification's, or the project's own where the row says so.

The following table gives each row at typical and its worst case over the
five corners (tt, slow_cold, fast_hot, slow_hot, slow_hot_fastpassives) and
the mismatch samples that the row holds.

| Row | Limit | Typical | Worst | Where worst | Source |
|---|---|---|---|---|---|
| Conversion gain, 76 GHz | at least -3 dB | 6.61 dB | 2.14 dB | slow_hot_fastpassives | core extracted |
| Conversion gain, 81 GHz | at least -3 dB | 7.07 dB | 0.49 dB | slow_hot_fastpassives | core extracted |
| Fundamental suppression after trim, 76 GHz | at least 30 dBc | 50.5 dBc (worst of 10 seeds) | 44.2 dBc | slow_hot_fastpassives, seed 10 | core extracted |
| Fundamental suppression after trim, 81 GHz | at least 30 dBc | 53.1 dBc (worst of 10 seeds) | 39.5 dBc | slow_hot, seed 10 | core extracted |
| Residual offset after trim, 27 C, 3.3 V | at most 0.4 mV | 0.19 mV (worst of 10 seeds) | 0.19 mV | tt, seed 1 | core extracted |
| Trim range, smaller sign | at least 6 mV | 14.7 mV | 11.9 mV | slow_cold | core extracted |
| Peak npn13G2 Vce with signal, 3.465 V | at most 1.5 V | 1.396 V (tt, -40 C, 3.465 V) | 1.423 V | slow_cold, -40 C, 3.465 V | core extracted |
| DC power, 3.3 V | at most 150 mW | 89.5 mW | | tt only | core extracted |
| 2f0 above every other tone | at least 0 dB | 18.9 dB | 18.9 dB | tt | core extracted |
| Output ringing with no drive | at most 1 mV | 0.02 mV | 0.11 mV | slow_hot | core extracted |
| Model gain error, 76 GHz | at most 1 dB | 0.21 dB | | tt only | model against core extracted |
| Model gain error, 81 GHz | at most 1 dB | 0.45 dB | | tt only | model against core extracted |
| Peak npn13G2 Vce, trim codes 0, 1, 31 (own row) | at most 1.5 V | 1.399 V (tt, -40 C, 3.465 V) | 1.427 V | slow_cold, -40 C, 3.465 V | core extracted |
| Peak sg13_lv voltage, also IREF absent (own row) | at most 1.32 V | 1.212 V (tt, -40 C, 3.465 V) | 1.212 V | tt, -40 C, 3.465 V | core extracted |
| Kit resistor current against its rating (own row) | at most 1 | 0.59 (tt, 105 C, 3.465 V) | 0.65 | fast_hot, 105 C, 3.465 V | core extracted |
| Output step per LSB, 27 C (own row) | at least 100 uV | 221 uV | | tt only | core extracted |
| Output step per LSB with a coil-loaded driver (own row) | at least 100 uV | 221 uV | | tt only | core extracted |
| Resonance of the model's tuned load (own row) | 76 to 81 GHz | 77.6 GHz | | tt only | model |
| Least model gain over 11 inputs (own row) | at least -3 dB | 6.62 dB | | tt only | model |

The stretch goals read as follows. Gain of +3 dB is met at typical (6.6 and
7.1 dB) and missed at the slow hot corners (0.49 dB at
slow_hot_fastpassives). Suppression of 40 dBc is missed in 2 of the 100 runs,
both at 81 GHz (39.55 dBc at worst, slow_hot, seed 10). The offset before
trim is 4.55 mV sigma over the 10 CI seeds, against a budget of 3 mV, and
doc/offset.rst gives the 50-seed runs of `make offset-mc`.

What is not met is listed in signoff/pending, which CI prints: the offset
budget before trim, with its three recorded attempts, and two mismatch seeds
of the offset run that do not converge. The datasheet (doc/datasheet.rst)
gives the rest: pins and operating conditions, the production trim with the
offset before and after it and the codes found, the typical curves, the
areas, and the behavioural model with its parameters and accuracy.

The macro holds no logic, so the specification's checks on logic (a
self-checking bench, a reset test in Icarus and the kit's OpenROAD flow) do
not apply. The trim code arrives on six static pins, and the search that
sets it runs in the tester.

The two curves below are generated by `make plots` (ligduo/plots.py) from the
typical tran and trim_range runs, with the core extracted. The first shows
the output tones into 100 ohm at both band edges, the second the DC transfer
at trim codes -31, 0 and +31, whose vertex the trim moves.

![Output spectrum at typical](doc/img/spectrum_tt.png)

![DC transfer at three trim codes](doc/img/trim_transfer_tt.png)

## 2 Drawn core

The core is drawn by layout/ligduo_core.py from the kit's PCells, and
`signoff run signoff/ligduo_core.toml` judges it. The same CI run gave the
following figures.

| Figure | Value |
|---|---|
| DRC, LVS, extraction | pass, pass, pass |
| core_doubles, 2f0 above every other tone, whole circuit | 18.9 dB at tt, 19.9 dB at slow_cold, 19.0 dB at fast_hot |
| Area (ligduo_core.area_um2) | 58116 um2 |
| Wiring capacitance (ligduo_core.wiring_fF) | 1121 fF |
| Own offset, vertex at code 0 with no mismatch, tt | 0.0214 mV |
| Planted fault (a quad collector on the other coil foot) | caught by LVS |

The follower pair, the quad, the lower pair and the string sinks are
common-centroid rows with shorted dummies at their ends, the two phases
mirror each other about the vertical axis, and R1 and R2 are drawn as halves
interleaved with the other phase's. The quad sits over the lower pair, so
its emitters drop straight onto the lower-pair collectors, and its
collector rails rise on TopMetal1 to the coil ports. The two risers are not
of equal length (10.7 and 7.8 um of TopMetal1), because the coln riser
crosses the colp rail, so the rule of equal rails to both coil feet is met
by the Metal5 rails but not by the risers. The difference is about 0.3 fF,
and the extraction gives 14.7 fF of wiring on colp and 14.4 fF on coln.
The picture below is drawn from the GDS by `make layout-png`
(layout/picture.py).

![Drawn core](doc/img/ligduo_core_layout.png)

## 3 Device margins

Every peak below comes from the tran runs of the same sign-off run, 38 and
40.5 GHz at -5 dBm, over the five corners and their 3.465 V points at -40
and 105 C. A forward Vbc stands where it stays well below the bias at which
an npn13G2's base current starts to rise at that temperature: 0.75 V at -40
C, 0.65 V at 27 C and 0.55 V at 105 C. These knees come from DC sweeps of
one unit outside CI, with Vbe held at 0.93, 0.86 and 0.78 V and the wcs
HBT models at -40 C and the typical ones at 27 and 105 C. Below those points the collector current
falls only as it would from the Early effect, and the base current does not
grow.

| Device | Peak Vce | Largest forward Vbc, -40 / 27 / 105 C | Why it stands |
|---|---|---|---|
| followers | 1.027 V (slow_hot_fastpassives, -40 C, 3.465 V) | +0.14 / +0.13 / +0.13 V | Vbc at least 0.42 V below the knee, Vce 0.47 V below 1.5 V |
| string sinks | 1.366 V (fast_hot) | +0.14 / -0.25 / -0.07 V | Vbc at least 0.61 V below the knee, Vce 0.13 V below 1.5 V |
| quad | 1.393 V (fast_hot, -40 C, 3.465 V) | +0.32 / +0.24 / +0.22 V | Vbc at least 0.33 V below the knee, Vce 0.11 V below 1.5 V |
| lower pair | 0.768 V (slow_cold, 105 C, 3.465 V) | +0.51 / +0.39 / +0.36 V | Vbc at least 0.19 V below the knee, Vce 0.73 V below 1.5 V |
| core tail | 1.307 V (fast_hot) | +0.41 / -0.01 / +0.06 V | Vbc at least 0.34 V below the knee, Vce 0.19 V below 1.5 V |
| buffer pair | 1.423 V (slow_cold, -40 C, 3.465 V) | +0.57 / +0.46 / +0.42 V | Vbc at least 0.13 V below the knee, Vce 0.08 V below 1.5 V |
| buffer cascode | 1.084 V (fast_hot, -40 C, 3.465 V) | +0.29 / +0.15 / +0.09 V | Vbc at least 0.46 V below the knee, Vce 0.42 V below 1.5 V |
| buffer tail | 1.089 V (fast_hot) | +0.47 / +0.11 / +0.23 V | Vbc at least 0.28 V below the knee, Vce 0.41 V below 1.5 V |
| bias helper | 1.421 V (fast_hot) | +0.30 / -0.15 / +0.00 V | Vbc at least 0.45 V below the knee, Vce 0.08 V below 1.5 V |

## 4 Use

Two commands cover normal work.

| Command | Does |
|---|---|
| `make` | builds the project venv and the core GDS on first use, then runs the whole-circuit transient at typical and prints its tones |
| `make test` | runs pytest, then `signoff run` on signoff/ligduo.toml and signoff/ligduo_core.toml |

Other targets are `make sim BENCH=trim CORNER=slow_cold` for one bench at one
corner, `make layout` and `make layout-png` for the drawn core and its
picture, `make crossings` for the runs at the crossings of the ranges
(doc/crossings.rst), `make offset-mc CORNER=tt` for the 50-seed offset Monte
Carlo at 27 C and 3.3 V on one process (doc/offset.rst), and `make plots` for
the datasheet curves in doc/img. `make model` compiles the Verilog-A model,
`make model-sweep` fits it at tt and runs it over 11 inputs and every trim
code (doc/model_sweep.csv), `make pin-sweep` runs the whole circuit and the
model from -15 to 0 dBm (doc/pin_sweep.csv), and `make area` gives the macro
area estimate from the core area of the last `make test`.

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
| OUTP, OUTN | output | common mode about VCC - 0.7 V | 76 to 81 GHz into 100 ohm differential, DC-coupled |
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
| layout/ | the KLayout script of the drawn core and its picture |
| tb/ | ngspice testbench decks |
| ligduo/ | Python measurement, trim search, model fit, sweeps and bench post-processing |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | the crossings configuration, run outside CI |
| tests/ | pytest, with cases/ (inputs written here), fixtures/ and faults/ (planted bugs) |
| doc/ | datasheet, design review, failure notes, crossings, offset Monte Carlo, recorded sweeps and plots |
