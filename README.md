# Ligduo

Ligduo is a 76 to 81 GHz LO frequency doubler hard macro on IHP SG13G2 for a
77 GHz FMCW radar transceiver. A 38 to 40.5 GHz differential drive from the
VCO enters a 2 x 50 ohm termination to VCC. Two emitter followers with
resistive level shifts drive the LO and RF ports of a Gilbert cell with the
same signal, so the cell's differential current follows tanh(v/2VT) squared.
A tuned core load picks out 2f0, and a tuned npn13G2 pair drives 100 ohm
differential. A sign-and-5-bit current DAC moves the vertex of the DC
transfer parabola, so a tester nulls the fundamental with DC readings only.
The macro contains no logic. The trim code arrives on static pins and the
search runs in the tester.

```
 INP,INN ──► term ──► followers ──► level shifts ──┬──► quad (LO port) ───┐
 100 ohm     to VCC    8 units a    R1, quad tap,  └──► lower pair (RF) ──┴──► core tank ──► output buffer ──► OUTP,OUTN
                       phase        R2, lower tap       ▲                      55 pH, Q 15    8 mA pair,       100 ohm
                                                        │ DAC sinks at the quad tap           100 pH, Q 15
 TRIM_SIGN, TRIM4..TRIM0, IPTAT ──► trim DAC ───────────┘
 IREF ──► bias line ──► string sinks, core tail, buffer tail
```

## 1 Results

The figures below come from the CI sign-off run `signoff run
signoff/ligduo.toml` of this commit (build/signoff/ligduo/report.json). Every
figure comes from the schematic with estimated wire loads, because no block is
drawn yet. Each limit is the specification's, or the project's own where the
row says so.

RESULTS_TABLE

Rows not met and parts not built yet are listed in signoff/pending, which CI
prints.

## 2 Use

Two commands cover normal work.

| Command | Does |
|---|---|
| `make` | runs the whole-circuit transient at typical and prints its gain, tone margin, power and device peaks |
| `make test` | runs pytest and then `signoff run signoff/ligduo.toml` |

Other targets are `make sim BENCH=trim CORNER=slow_cold` for one bench at one
corner, `make offset-mc` for the 50-seed offset Monte Carlo at typical, and
`make plots` for the datasheet curves in doc/img.

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45 (with libngspice) and the IHP SG13G2 PDK
under PDK_ROOT. The last line of `signoff run` decides: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and the design is not signed off. The Python packages are listed in
requirements.txt, and .ci/run installs them in a venv.

## 3 Pins

The macro has the following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.135 to 3.465 V | only supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | common mode VCC | 38 to 40.5 GHz, 2 x 50 ohm rppd to VCC, DC-coupled to the follower bases |
| OUTP, OUTN | output | common mode about VCC - 0.45 V | 76 to 81 GHz into 100 ohm differential, DC-coupled |
| IREF | input | about 1.8 V | 100 uA bias reference, sunk from a source at VCC |
| IPTAT | input | about 0.4 V | 10 uA at 27 C, proportional to absolute temperature, trim step |
| TRIM_SIGN | input | 0 or 1.2 V | 1 sinks the DAC current from the INP phase and moves the vertex toward positive input |
| TRIM4..TRIM0 | input | 0 or 1.2 V | magnitude, binary weighted, TRIM4 the MSB |

Every driver must couple to INP and INN through series capacitors, also one
whose common mode is VCC. During the production trim only the termination
and the tester may conduct DC at these pins, because a coil-loaded driver
returned to VCC would short the tester's forcing.

## 4 Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level ligduo.sp |
| tb/ | ngspice testbench decks |
| ligduo/ | Python measurement, trim search and bench post-processing |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ (inputs written here), fixtures/ and faults/ (planted bugs) |
| doc/ | design review, failure notes, offset Monte Carlo and plots |
