# ==========================================================================
# trim.py   production trim, then the held code at the corner
# ==========================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

from ligduo import search, spectrum, vertex
from ligduo.ngspice import NgspiceError, Session

ROOT = pathlib.Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------
# Production conditions
# --------------------------------------------------------------------------

TRIM_VDD         = 3.3
TRIM_TEMP        = 27.0
FORCE_V          = 0.026
PIN_HIGH_V       = 1.2
PIN_DBM          = -5.0
INPUTS_HZ        = {"76": 38e9, "81": 40.5e9}
PERIODS          = 16
SETTLE_S         = 0.6e-9
STEP_S           = 0.25e-12
DRAW_TOL_V       = 1e-6
RESIDUAL_SPANS_V = (1e-3, 20e-3)
RESIDUAL_STEPS   = 2

# A positive code pulls the INP phase down and moves the vertex toward
# positive input. The output parabola opens upward, so a positive code
# makes Vout(+26 mV) - Vout(-26 mV) smaller.
POLARITY     = -1

DECK = """Ligduo production trim and held-code transient
.include {header}
.include {netlist}
.include {root}/tb/macro.inc

* forced DC and ramped sine, 50 ohm a side
vforcep fp     vcc    0
vforcen fn     vcc    0
vamp    amp    0      0
vfreq   freq   0      38
bsrcp   srcp   fp     v = v(amp)*sin(2*pi*v(freq)*1e9*time)*min(time/100p, 1)
bsrcn   srcn   fn     v = -v(amp)*sin(2*pi*v(freq)*1e9*time)*min(time/100p, 1)
rsrcp   srcp   inp    50
rsrcn   srcn   inn    50
{driver}.end
"""

# A VCO buffer with its coil returned to VCC, 0.5 ohm a side at DC, on the
# pins as the application connects it: through series capacitors, or
# directly, which shorts the tester's forcing.
DRIVERS = {
    "none": "",
    "series": """
rdrvp   vcc    dcoilp 0.5
rdrvn   vcc    dcoiln 0.5
ldrvp   dcoilp drvp   100p
ldrvn   dcoiln drvn   100p
cserp   drvp   inp    1p
csern   drvn   inn    1p
""",
    "direct": """
rdrvp   vcc    dcoilp 0.5
rdrvn   vcc    dcoiln 0.5
ldrvp   dcoilp inp    100p
ldrvn   dcoiln inn    100p
""",
}


class TrimBench:
    def __init__(self, session):
        self.session = session
        self.code = None

    def conditions(self, vdd, temp_c):
        self.session.command(f"alter vvcc dc={vdd}")
        self.session.command(f"option temp={temp_c}")

    def set_code(self, code):
        pins = search.trim_pins(code)
        self.session.command(f"alter vsign dc={PIN_HIGH_V * pins['TRIM_SIGN']}")
        for position in range(5):
            self.session.command(f"alter vbit{position} dc={PIN_HIGH_V * pins[f'TRIM{position}']}")
        self.code = code

    def reading(self, force_v):
        self.session.command(f"alter vforcep dc={force_v}")
        self.session.command(f"alter vforcen dc={-force_v}")
        self.session.command("op")
        return self.session.scalar("v(outp)") - self.session.scalar("v(outn)")

    def difference(self, code, shift_v=0.0):
        if code != self.code:
            self.set_code(code)
        return self.reading(FORCE_V + shift_v) - self.reading(-FORCE_V + shift_v)

    def residual(self, code):
        """Input shift at which the readings at +26 and -26 mV match."""
        # The difference is linear in the shift for a parabolic transfer, so
        # three readings bracket the match and each interpolated reading
        # joins the set for the next interpolation.
        for span in RESIDUAL_SPANS_V:
            readings = {shift: self.difference(code, shift) for shift in (-span, 0.0, span)}
            try:
                estimate = vertex.zero_crossing(list(readings), list(readings.values()))
            except ValueError:
                continue
            for _ in range(RESIDUAL_STEPS):
                if estimate in readings:
                    break
                readings[estimate] = self.difference(code, estimate)
                estimate = vertex.zero_crossing(list(readings), list(readings.values()))
            return estimate
        raise RuntimeError("the readings never match within 20 mV of shift")

    def transient(self, input_hz):
        self.session.command("alter vforcep dc=0")
        self.session.command("alter vforcen dc=0")
        self.session.command(f"alter vfreq dc={input_hz / 1e9}")
        side = np.sqrt(8 * 100 * 1e-3 * 10 ** (PIN_DBM / 10)) / 2
        self.session.command(f"alter vamp dc={side}")
        stop = SETTLE_S + PERIODS / input_hz
        self.session.tran(STEP_S, stop, SETTLE_S - 50e-12, STEP_S)
        time = self.session.vector("time")
        vout = self.session.vector("v(outp)") - self.session.vector("v(outn)")
        self.session.command("alter vamp dc=0")
        return spectrum.doubler_figures(time, vout, input_hz, PIN_DBM, PERIODS)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ligduo.trim")
    parser.add_argument("--driver", choices=sorted(DRIVERS), default="none",
                        help="application driver on the input pins")
    parser.add_argument("--reading", action="store_true",
                        help="the production trim's readings alone, with no held-code transient")
    options = parser.parse_args()
    hold = options.driver == "none" and not options.reading

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    deck = folder / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, driver=DRIVERS[options.driver]))
    session = Session(folder / "trim.log")
    session.load(deck)
    bench = TrimBench(session)

    # production trim at 27 C, 3.3 V
    session.note(f"production trim at {TRIM_TEMP} C, {TRIM_VDD} V, seed {os.environ.get('SIGNOFF_SEED') or 'nominal'}")
    bench.conditions(TRIM_VDD, TRIM_TEMP)
    result = search.search(bench.difference, POLARITY)
    for code, value in result.reads:
        print(f"trim read code {code:+3d}: difference {value * 1e3:+.4f} mV")
    reads = dict(result.reads)
    code = result.code
    adjacent = [c for c in (code - 1, code + 1) if c in reads]
    if not adjacent:
        adjacent = [code - 1 if code > 0 else code + 1]
        reads[adjacent[0]] = bench.difference(adjacent[0])
    step_v = abs(reads[adjacent[0]] - reads[code])
    residual_v = bench.residual(code)
    print(f"residual shift at code {code:+d}: {residual_v * 1e3:+.4f} mV")
    fingerprint = bench.difference(code)

    if hold:
        # held code at the corner
        session.note(f"held code {code:+d} at {temp_c} C, {vdd} V")
        bench.set_code(code)
        bench.conditions(vdd, temp_c)
        figures = {band: bench.transient(hz) for band, hz in INPUTS_HZ.items()}

        # same mismatch draw
        # The readings at the final code are taken again after the transients.
        # Within one ngspice session the draw is kept, so they must agree.
        bench.conditions(TRIM_VDD, TRIM_TEMP)
        again = bench.difference(code)
        print(f"draw check: difference at code {code:+d} was {fingerprint * 1e3:+.6f} mV "
              f"in the trim and is {again * 1e3:+.6f} mV after the transients")
        if abs(again - fingerprint) > DRAW_TOL_V:
            raise RuntimeError("the transient did not run on the trim's mismatch draw")

    print(f"code = {code}")
    print(f"residual_mv = {abs(residual_v) * 1e3:.4f}")
    print(f"step_uv = {step_v * 1e6:.2f}")
    if hold:
        for band in INPUTS_HZ:
            print(f"suppression_{band}_dbc = {figures[band]['suppression_dbc']:.2f}")
    session.close()


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, RuntimeError, ValueError, KeyError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
