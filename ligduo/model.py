# ==========================================================================
# model.py   model fit from block transfers, against transistors
# ==========================================================================

import math
import multiprocessing
import os
import pathlib
import sys

import numpy as np

from ligduo import fit, search, spectrum
from ligduo.ngspice import NgspiceError, Session

ROOT = pathlib.Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------
# Conditions
# --------------------------------------------------------------------------

PIN_DBM     = -5.0
PIN_HIGH_V  = 1.2
INPUTS_HZ   = {"76": 38e9, "81": 40.5e9}
BAND_HZ     = tuple(np.linspace(38e9, 40.5e9, 11))
DC_CODES    = (0, 31, -31)
DC_SWEEP_V  = 0.3
DC_STEP_V   = 0.005
LOW_HZ      = 1e6
# The drive levels of the core and load runs span the range that the model
# must follow, and the small-signal band brackets the output band.
LEVELS_DBM  = (-15, -10, -5, 0)
AC_HZ       = tuple(np.arange(64e9, 93e9, 4e9))
TUNE_HZ     = tuple(np.arange(60e9, 100.5e9, 0.5e9))
PERIODS     = 16
SETTLE_S    = 0.6e-9
STEP_S      = 0.25e-12
# The block runs of the fit hold the collectors or the core, so they settle
# in half the time; 0.3 ns and 8 periods moved their tones by under 0.1%.
FIT_PERIODS  = 8
FIT_SETTLE_S = 0.3e-9
# The block runs are independent transients, so they are shared out over
# this many ngspice processes of one thread each.
WORKERS      = 4


def side_v(pin_dbm):
    """Open-circuit peak a side for pin_dbm available into 100 ohm differential."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10)) / 2


SIDE_V = side_v(PIN_DBM)

# vdrive is the differential voltage that an ideal 100 ohm termination would
# see, so a tap transfer per volt of vdrive folds in the input match. With
# the shorts in, each coil is bypassed and the collectors sit at the coil
# feet, which the foot capacitors hold at RF, so the shorts carry the core's
# output current.
BLOCK_DECK = """Ligduo model fit, {title}
.include {header}
.include {netlist}
.include {root}/tb/macro.inc

* drive, 50 ohm a side from VCC
vdrive  dp     vcc    dc 0 ac 0
edriven dn     vcc    vcc    dp     1
vamp    amp    0      0
vfreq   freq   0      38
bsrcp   srcp   dp     v = v(amp)*sin(2*pi*v(freq)*1e9*time)*min(time/100p, 1)
bsrcn   srcn   dn     v = -v(amp)*sin(2*pi*v(freq)*1e9*time)*min(time/100p, 1)
rsrcp   srcp   inp    50
rsrcn   srcn   inn    50
{extra}.end
"""

CORE_SHORTS = """
* collectors held at the coil feet
vshortp xdut.cfootp xdut.colp 0
vshortn xdut.cfootn xdut.coln 0
"""

LOAD_SOURCE = """
* differential current into the core collectors at 2f0, half of it a side
iload   xdut.colp xdut.coln dc 0 ac 0
vinject inject 0      0
vinjf   injf   0      76
bload   xdut.colp xdut.coln i = 0.5*v(inject)*sin(2*pi*v(injf)*1e9*time)*min(time/100p, 1)
"""

MODEL_DECK = """Ligduo behavioural model, {title}
vvcc    vcc    0      {vdd}

* drive, 50 ohm a side from VCC
vamp    amp    0      {side}
vfreq   freq   0      38
bsrcp   srcp   vcc    v = v(amp)*sin(2*pi*v(freq)*1e9*time)*min(time/100p, 1)
bsrcn   srcn   vcc    v = -v(amp)*sin(2*pi*v(freq)*1e9*time)*min(time/100p, 1)
rsrcp   srcp   inp    50
rsrcn   srcn   inn    50

* trim pins
vsign   tsign  0      0
vbit4   t4     0      0
vbit3   t3     0      0
vbit2   t2     0      0
vbit1   t1     0      0
vbit0   t0     0      0

nmodel  vcc 0 inp inn outp outn tsign t4 t3 t2 t1 t0  ligduo_fit
rload   outp   outn   100

{card}
.end
"""

PARAMETERS = ("rin", "drive", "ifs", "vs", "v0", "dv", "i0", "rdc", "rpeak", "fc", "q", "gin", "cin", "vsw",
              "vlim", "gain", "gain_dc", "fc_out", "q_out", "vlim_out", "vout_drop", "idd")


def card(parameters) -> str:
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    lines = [".model ligduo_fit ligduo"]
    lines += [f"+ {name:<10} = {parameters[name]:.6e}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Shared steps
# --------------------------------------------------------------------------

def set_code(session, code):
    pins = search.trim_pins(code)
    session.command(f"alter vsign dc={PIN_HIGH_V * pins['TRIM_SIGN']}")
    for position in range(5):
        session.command(f"alter vbit{position} dc={PIN_HIGH_V * pins[f'TRIM{position}']}")


def transient(session, source, hz, periods=PERIODS, settle=SETTLE_S):
    session.command(f"alter {source} dc={hz / 1e9}")
    stop = settle + periods / hz
    session.tran(STEP_S, stop, settle - 50e-12, STEP_S)
    time = session.vector("time")
    return time, time >= time[-1] - periods / hz


def tone(time, wave, hz, periods=PERIODS):
    return abs(spectrum.harmonics(time, wave, hz, periods, count=1)[0])


def output(session):
    return session.vector("v(outp)") - session.vector("v(outn)")


# --------------------------------------------------------------------------
# Core, collectors held
# --------------------------------------------------------------------------

def core_transfer(session, code):
    set_code(session, code)
    session.command(f"dc vdrive {-DC_SWEEP_V} {DC_SWEEP_V} {DC_STEP_V}")
    vin = session.vector("v(inp)") - session.vector("v(inn)")
    current = session.vector("vshortp#branch") - session.vector("vshortn#branch")
    return fit.core(vin, current)


def in_workers(job, deck, items, name):
    """Runs job(session, item) for every item, spread over WORKERS processes, each with its own log."""
    shares = [items[k::WORKERS] for k in range(WORKERS) if items[k::WORKERS]]
    logs = [deck.parent / f"{name}_{k}.log" for k in range(len(shares))]
    with multiprocessing.get_context("spawn").Pool(len(shares)) as pool:
        results = pool.starmap(_worker, [(job, deck, log, share) for log, share in zip(logs, shares)])
    return [result for share in results for result in share]


def _worker(job, deck, log, items):
    session = Session(log)
    session.load(deck)
    set_code(session, 0)
    results = [job(session, item) for item in items]
    session.close()
    return results


def core_tone_run(session, point):
    """2f0 output current of the core and the pin amplitude at one drive level and input."""
    level, hz = point
    session.command(f"alter vamp dc={side_v(level)}")
    time, _ = transient(session, "vfreq", hz, FIT_PERIODS, FIT_SETTLE_S)
    current = session.vector("vshortp#branch") - session.vector("vshortn#branch")
    pins = session.vector("v(inp)") - session.vector("v(inn)")
    return point, (abs(spectrum.harmonics(time, current, hz, FIT_PERIODS, count=2)[1]), tone(time, pins, hz, FIT_PERIODS))


def core_tones(deck):
    points = [(level, hz) for level in LEVELS_DBM for hz in INPUTS_HZ.values()]
    return dict(in_workers(core_tone_run, deck, points, "core_tones"))


def fit_core(session, deck):
    cores = {code: core_transfer(session, code) for code in DC_CODES}
    for code, result in cores.items():
        print(f"core DC at code {code:+d}: ifs {result['ifs'] * 1e3:.3f} mA, vs {result['vs'] * 1e3:.2f} mV, "
              f"vertex {result['center'] * 1e3:+.4f} mV, i0 {result['i0'] * 1e6:+.2f} uA, "
              f"rms error {result['rms'] * 100:.2f} %")
    tones = core_tones(deck)

    # The DC sweep sets vs, which the production trim reads. The 2f0 currents
    # at four drives set the taps' drive at RF and the full scale.
    # The buffer limits from -5 dBm up, so those levels count half.
    vs = cores[0]["vs"]
    keys = sorted(tones)
    weight = [0.5 if level >= PIN_DBM else 1.0 for level, _ in keys]
    rf = fit.core_rf([hz for _, hz in keys], [tones[k][1] for k in keys], [tones[k][0] for k in keys], vs, weight)
    for level, hz in keys:
        current, pins = tones[level, hz]
        model = fit.core_tone(fit.tap_gain(hz, rf["drive"]), pins, rf["ifs"], vs)
        print(f"core at {level:+d} dBm, {hz / 1e9:g} GHz: pin amplitude {pins * 1e3:.1f} mV, "
              f"2f0 current {current * 1e3:.3f} mA, fitted {model * 1e3:.3f} mA")
    print(f"core RF fit: drive {rf['drive']:.4f}, ifs {rf['ifs'] * 1e3:.3f} mA, "
          f"worst error {rf['worst_db']:.2f} dB")
    # The pins see the source through the input's own impedance, which the
    # model's termination takes as a resistance from the pin amplitudes.
    rin = float(np.mean([50 * pins / (2 * side_v(level) - pins) for (level, _), (_, pins) in tones.items()]))
    centers = {code: result["center"] for code, result in cores.items()}
    parameters = {"rin": rin, "drive": rf["drive"], "ifs": rf["ifs"], "vs": vs, "v0": centers[0],
                  "dv": fit.shift_per_code(centers), "i0": cores[0]["i0"]}
    return parameters, tones


# --------------------------------------------------------------------------
# Tank and buffer, small signal at rest and the swings under drive
# --------------------------------------------------------------------------

def small_signal(session):
    """Collector impedance and buffer transfer of a 2f0 current at rest, at DC and across the band."""
    session.command("alter iload acmag=0.5")
    points = {}
    for hz in (LOW_HZ, *AC_HZ):
        session.command(f"ac lin 1 {hz} {hz}")
        # The source draws its current out of colp, so the impedance is
        # minus the collector voltage over it.
        collectors = session.complex_vector("v(xdut.colp)")[0] - session.complex_vector("v(xdut.coln)")[0]
        out = session.complex_vector("v(outp)")[0] - session.complex_vector("v(outn)")[0]
        points[hz] = (-collectors, out / collectors, out)
    session.command("alter iload acmag=0")
    return points


def swing_run(session, point):
    """Collector swing and output at 2f0 with one drive level's core current injected.

    The core is held at the pin amplitude of the level, the top of the
    drive's swing, so its collectors load the tank as under drive.
    """
    (level, hz), (current, pins) = point
    session.command(f"alter vdrive dc={pins}")
    session.command(f"alter vinject dc={current}")
    time, _ = transient(session, "vinjf", 2 * hz, 2 * FIT_PERIODS, FIT_SETTLE_S)
    collectors = session.vector("v(xdut.colp)") - session.vector("v(xdut.coln)")
    return level, (2 * hz, current, tone(time, collectors, 2 * hz, 2 * FIT_PERIODS),
                   tone(time, output(session), 2 * hz, 2 * FIT_PERIODS))


def swings(deck, tones):
    points = sorted(in_workers(swing_run, deck, sorted(tones.items()), "swings"), key=lambda p: (p[0], p[1][0]))
    for level, (hz, current, swing, out) in points:
        print(f"load at {level:+d} dBm, {hz / 1e9:g} GHz, {current * 1e3:.3f} mA: "
              f"collectors {swing * 1e3:.1f} mV, output {out * 1e3:.1f} mV")
    return [point for _, point in points]


def fit_load(session, deck, vdd, tones):
    set_code(session, 0)
    session.command("op")
    vout_drop = vdd - 0.5 * (session.scalar("v(outp)") + session.scalar("v(outn)"))

    rest = small_signal(session)
    impedance, transfer, out = rest[LOW_HZ]
    if np.real(out) <= 0 or np.real(impedance) <= 0:
        raise ValueError("the DC path inverts against the tuned path, which the model does not hold")
    rdc, gain_dc = float(abs(impedance)), float(abs(transfer))
    points = swings(deck, tones)

    freq, current, swing, vout = (np.array(column) for column in zip(*points))
    band = np.array(AC_HZ)
    tank = fit.tank(band, [rest[hz][0] for hz in AC_HZ], freq, current, swing, rdc)
    buffer = fit.buffer(band, [rest[hz][1] for hz in AC_HZ], freq, swing, vout, gain_dc)
    print(f"core tank: DC {rdc:.3f} ohm, rpeak {tank['rpeak']:.1f} ohm, fc {tank['fc'] / 1e9:.2f} GHz, "
          f"q {tank['q']:.2f}, gin {tank['gin'] * 1e3:.3f} mS, cin {tank['cin'] * 1e15:.2f} fF, "
          f"vsw {tank['vsw'] * 1e3:.1f} mV, worst error {tank['worst_db']:.2f} dB")
    print(f"buffer: DC gain {gain_dc:.3f}, gain {buffer['gain']:.3f}, fc_out {buffer['fc_out'] / 1e9:.2f} GHz, "
          f"q_out {buffer['q_out']:.2f}, vlim {buffer['vlim'] * 1e3:.1f} mV, "
          f"vlim_out {buffer['vlim_out'] * 1e3:.1f} mV, worst error {buffer['worst_db']:.2f} dB")
    names = fit.TANK_NAMES + fit.BUFFER_NAMES
    return {name: (tank | buffer)[name] for name in names} | {"rdc": rdc, "gain_dc": gain_dc,
                                                               "vout_drop": vout_drop}


def tune(parameters, current):
    """Frequency at which the fitted tank and buffer peak, at the swing that this 2f0 current gives."""
    tank = [parameters[name] for name in ("rpeak", "fc", "q")] + [parameters["rdc"]] + \
        [parameters[name] for name in ("gin", "cin", "vsw")]
    best = (-1.0, 0.0)
    for hz in TUNE_HZ:
        swing = fit.tank_swing(hz, current, *tank)
        gain = abs(fit.output_transfer(hz, parameters["gain"], parameters["gain_dc"], parameters["fc_out"],
                                       parameters["q_out"])) * fit.limited(swing, parameters["vlim"])
        best = max(best, (float(gain), hz))
    return best[1]


# --------------------------------------------------------------------------
# Whole circuit and model at -5 dBm
# --------------------------------------------------------------------------

def gain_run(session, band):
    """Gain and mean supply current of the whole circuit at -5 dBm, one band edge."""
    hz = INPUTS_HZ[band]
    session.command(f"alter vamp dc={SIDE_V}")
    time, inside = transient(session, "vfreq", hz)
    gain = spectrum.doubler_figures(time, output(session), hz, PIN_DBM, PERIODS)["gain_db"]
    current = -session.vector("vvcc#branch")
    return band, gain, np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def transistor_gains(deck):
    runs = in_workers(gain_run, deck, list(INPUTS_HZ), "gains")
    return {band: gain for band, gain, _ in runs}, float(np.mean([supply for _, _, supply in runs]))


def model_gains(session, parameters, vdd, folder, title):
    deck = folder / "model.sp"
    deck.write_text(MODEL_DECK.format(title=title, vdd=vdd, side=SIDE_V, card=card(parameters)))
    session.load(deck)
    figures = {}
    for hz in sorted(set(BAND_HZ) | set(INPUTS_HZ.values())):
        time, _ = transient(session, "vfreq", hz)
        figures[hz] = spectrum.doubler_figures(time, output(session), hz, PIN_DBM, PERIODS)
    return figures


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    session = Session(folder / "model.log")
    decks = {}
    for name, title, extra in (("core", "core with its collectors held", CORE_SHORTS),
                               ("macro", "tank, buffer and whole circuit", LOAD_SOURCE)):
        decks[name] = folder / f"{name}.sp"
        decks[name].write_text(BLOCK_DECK.format(title=title, header=header, netlist=netlist, root=ROOT, extra=extra))

    # block fits, then the whole circuit on transistors
    session.load(decks["core"])
    parameters, tones = fit_core(session, decks["core"])
    session.load(decks["macro"])
    parameters |= fit_load(session, decks["macro"], vdd, tones)
    gains, idd = transistor_gains(decks["macro"])
    parameters["idd"] = idd
    (folder / "ligduo_model.inc").write_text(
        f"* Ligduo model card fitted at {corner or 'this corner'} by python3 -m ligduo.model\n" + card(parameters))
    for name in PARAMETERS:
        print(f"model parameter {name:<10} {parameters[name]:.6g}")

    # model at the same drive
    figures = model_gains(session, parameters, vdd, folder, f"fitted at {corner}")
    for band, hz in INPUTS_HZ.items():
        error = figures[hz]["gain_db"] - gains[band]
        print(f"fout {2 * hz / 1e9:g} GHz: transistors {gains[band]:.3f} dB, model {figures[hz]['gain_db']:.3f} dB, "
              f"error {error:+.3f} dB")
    band = min(figures[hz]["gain_db"] for hz in BAND_HZ)
    session.close()

    for name, hz in INPUTS_HZ.items():
        print(f"gain_error_{name}_db = {abs(figures[hz]['gain_db'] - gains[name]):.4f}")
    print(f"band_gain_db = {band:.3f}")
    current = float(np.mean([tones[PIN_DBM, hz][0] for hz in INPUTS_HZ.values()]))
    print(f"tune_ghz = {tune(parameters, current) / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
