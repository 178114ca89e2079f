# ==========================================================================
# post.py   figures from the raw files of the bench decks
# ==========================================================================

import os
import pathlib
import sys

import numpy as np

from ligduo import netlist, spectrum, stability, vertex
from ligduo.raw import RawFileError, read_raw

PIN_DBM      = -5.0
PERIODS      = 16
TRAN_RUNS    = {"76": ("tran_38.raw", 38e9), "81": ("tran_40.raw", 40.5e9)}
RANGE_RUNS   = ("range_0.raw", "range_plus.raw", "range_minus.raw")
QUIET_RUNS   = ("quiet_diff.raw", "quiet_common.raw", "quiet_supply.raw")
QUIET_WINDOW = 0.5e-9
DC_RUNS      = {"0": "stress_bias_dc_0.raw", "+1": "stress_bias_dc_plus1.raw",
                "-1": "stress_bias_dc_minus1.raw", "+31": "stress_bias_dc_plus31.raw",
                "-31": "stress_bias_dc_minus31.raw"}
NEAR_RATING  = 0.8
KICK_RUNS    = {"open": "kick_open.raw", "cap": "kick_cap.raw", "common": "kick_common.raw"}
OPEN_RUNS    = {"open": "openload_open.raw", "cap": "openload_cap.raw"}
OPEN_F0      = 40.5e9


def _folder():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def _devices(folder):
    return netlist.devices(folder / "run.sp")


def _real(waves, name):
    if name not in waves:
        raise RawFileError(f"no trace {name}")
    return np.real(waves[name])


def _window(time, seconds):
    return time >= time[-1] - seconds


# --------------------------------------------------------------------------
# Whole-circuit transient
# --------------------------------------------------------------------------

def worst(pairs):
    """Largest (value, where) pair, so the figure and its device stay together."""
    return max(pairs, key=lambda item: item[0])


def combine(runs):
    """One set of figures from the runs at both band edges, worst of each."""
    figures = {f"gain_{band}_db": run["gain_db"] for band, run in runs.items()}
    figures["tone_margin_db"] = min(run["tone_margin_db"] for run in runs.values())
    figures["power_mw"] = max(run["power_w"] for run in runs.values()) * 1e3
    worst_vce = worst(run["vce"] for run in runs.values())
    worst_lv = worst(run["lv"] for run in runs.values())
    print(f"worst Vce at {worst_vce[1]}, worst sg13_lv voltage at {worst_lv[1]}")
    figures["vce_peak_v"] = worst_vce[0]
    figures["lv_peak_v"] = worst_lv[0]
    return figures


def tran(folder):
    devices = _devices(folder)
    runs = {}
    for band, (name, f0) in TRAN_RUNS.items():
        waves = read_raw(folder / name)
        time = _real(waves, "time")
        vout = _real(waves, "v(outp)") - _real(waves, "v(outn)")
        tones = spectrum.doubler_figures(time, vout, f0, PIN_DBM, PERIODS)
        levels = ", ".join(f"{k} f0 {tones[f'h{k}_dbm']:.1f}" for k in range(1, 7))
        print(f"output tones at fin {f0 / 1e9:g} GHz (dBm into 100 ohm): {levels}")

        inside = _window(time, PERIODS / f0)
        supply = _real(waves, "v(vcc)") * -_real(waves, "i(vvcc)")
        span = time[inside][-1] - time[inside][0]
        runs[band] = dict(tones,
                          power_w=np.trapezoid(supply[inside], time[inside]) / span,
                          vce=netlist.vce_peak(devices, waves),
                          lv=netlist.lv_peak(devices, waves))
    return combine(runs)


# --------------------------------------------------------------------------
# Trim range from the vertex of the DC transfer
# --------------------------------------------------------------------------

def range_mv(zero, plus, minus):
    """Smaller of the two trim spans, signed, so a swapped sign reads negative."""
    return min(plus - zero, zero - minus) * 1e3


def trim_range(folder):
    vertices = []
    for name in RANGE_RUNS:
        waves = read_raw(folder / name)
        vin = _real(waves, "v(inp)") - _real(waves, "v(inn)")
        vout = _real(waves, "v(outp)") - _real(waves, "v(outn)")
        vertices.append(vertex.vertex(vin, vout))
    zero, plus, minus = vertices
    print(f"vertex at code 0 {zero * 1e3:+.3f} mV, +31 {plus * 1e3:+.3f} mV, -31 {minus * 1e3:+.3f} mV")
    return {"range_mv": range_mv(zero, plus, minus), "offset_mv": zero * 1e3}


# --------------------------------------------------------------------------
# Ringing with no drive
# --------------------------------------------------------------------------

def ring(time, outp, outn, seconds=QUIET_WINDOW):
    """Largest peak to peak of either output or their difference at the end."""
    inside = _window(time, seconds)
    return max(float(np.ptp(trace[inside])) for trace in (outp, outn, outp - outn))


def quiet(folder):
    worst = 0.0
    for name in QUIET_RUNS:
        waves = read_raw(folder / name)
        worst = max(worst, ring(_real(waves, "time"), _real(waves, "v(outp)"), _real(waves, "v(outn)")))
    return {"ring_mvpp": worst * 1e3}


# --------------------------------------------------------------------------
# Stability into any passive load
# --------------------------------------------------------------------------

def kick_ring(time, outp, outn, mode, seconds=QUIET_WINDOW):
    """Peak to peak at the end of the differential output, or of the mean of both outputs."""
    inside = _window(time, seconds)
    trace = outp - outn if mode == "differential" else (outp + outn) / 2
    return float(np.ptp(trace[inside]))


def kick(folder):
    figures = {}
    for name, path in KICK_RUNS.items():
        waves = read_raw(folder / path)
        mode = "common" if name == "common" else "differential"
        figures[f"ring_{name}_mvpp"] = 1e3 * kick_ring(_real(waves, "time"), _real(waves, "v(outp)"),
                                                       _real(waves, "v(outn)"), mode)
    figures["ring_mvpp"] = max(figures.values())
    return figures


def spur_margin(time, outp, outn, f0=OPEN_F0, periods=PERIODS):
    """2f0 of the differential output over the largest tone off the harmonics, in either mode."""
    differential = outp - outn
    wanted = abs(spectrum.harmonics(time, differential, f0, periods, count=2)[1])
    spurs = [spectrum.off_harmonic(time, trace, f0, periods) for trace in (differential, (outp + outn) / 2)]
    largest, where = max(spurs)
    if not (wanted > 0 and largest > 0):
        raise ValueError("no 2f0 tone or no floor to compare it with")
    return 20 * np.log10(wanted / largest), where


def openload(folder):
    devices = _devices(folder)
    figures = {}
    for name, path in OPEN_RUNS.items():
        waves = read_raw(folder / path)
        margin, where = spur_margin(_real(waves, "time"), _real(waves, "v(outp)"), _real(waves, "v(outn)"))
        vce, device = netlist.vce_peak(devices, waves)
        print(f"{name} output: 2f0 {margin:.1f} dB above the largest other tone ({where / 1e9:.1f} GHz), "
              f"peak Vce {vce:.3f} V at {device}")
        figures[f"spur_margin_{name}_db"] = margin
        figures[f"vce_{name}_v"] = vce
    figures["spur_margin_db"] = min(figures["spur_margin_open_db"], figures["spur_margin_cap_db"])
    return figures


def small_signal(folder):
    frequency, z4 = stability.impedances(folder)
    return stability.figures(frequency, z4)


# --------------------------------------------------------------------------
# Device limits at trim codes and with IREF absent
# --------------------------------------------------------------------------

def density(runs):
    """Worst load over the trim codes, and each resistor's worst above NEAR_RATING."""
    per_device = {}
    for code, loads in runs.items():
        for load in loads:
            if load.path not in per_device or load.ratio > per_device[load.path][0].ratio:
                per_device[load.path] = (load, code)
    if not per_device:
        raise ValueError("no resistor loads")
    ranked = sorted(per_device.values(), key=lambda item: item[0].ratio, reverse=True)
    return ranked[0], [item for item in ranked if item[0].ratio > NEAR_RATING]


def stress(folder):
    devices = _devices(folder)
    biased = sorted(folder.glob("stress_bias_*.raw"))
    unbiased = sorted(folder.glob("stress_noiref_*.raw"))
    if len(biased) != 10 or len(unbiased) != 5:
        raise RawFileError(f"expected 10 biased and 5 unbiased runs, found {len(biased)} and {len(unbiased)}")
    worst_vce = worst(netlist.vce_peak(devices, read_raw(path)) for path in biased)
    worst_lv = worst(netlist.lv_peak(devices, read_raw(path)) for path in biased + unbiased)
    runs = {code: netlist.resistor_loads(devices, read_raw(folder / name)) for code, name in DC_RUNS.items()}
    (top, top_code), watched = density(runs)
    print(f"worst Vce at {worst_vce[1]}, worst sg13_lv voltage at {worst_lv[1]}, "
          f"worst resistor current against rating at {top.path} (trim code {top_code})")

    # resistors near their rating
    print(f"kit resistors above {NEAR_RATING:g} of their rating, each at its worst trim code:")
    for load, code in watched:
        print(f"  {load.path:<24} {load.kind:<6} w {load.width * 1e6:6.2f} um  "
              f"{load.current * 1e3:7.3f} mA  {load.ratio:5.2f} of rating  code {code}")
    if not watched:
        print("  none")
    return {"vce_peak_v": worst_vce[0], "lv_peak_v": worst_lv[0], "res_density": top.ratio}


BENCHES = {"tran": tran, "trim_range": trim_range, "quiet": quiet, "stress": stress,
           "stability": small_signal, "kick": kick, "openload": openload}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m ligduo.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](_folder())
    except (RawFileError, netlist.NetlistError, ValueError, KeyError) as error:
        print(f"{argv[1]} post failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
