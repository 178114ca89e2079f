# ==========================================================================
# spectrum.py   harmonic tones over whole input periods
# ==========================================================================

import math

import numpy
from scipy.interpolate import CubicSpline

POINTS_PER_PERIOD = 64
LOAD_OHM          = 100.0
OTHER_TONES       = (1, 3, 4, 5, 6)


def _resampled(time, signal, f0, periods, t_end, count):
    """Samples of the last whole periods on a uniform grid of count harmonics."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)

    # arguments
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError("time and signal must be 1-D arrays of equal length, at least 2")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ValueError("time and signal must be finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError("f0 must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number, at least 1")
    if int(count) != count or count < 1:
        raise ValueError("count must be a whole number, at least 1")
    periods = int(periods)
    count = int(count)

    # window
    period = 1.0 / f0
    if t_end is None:
        t_end = time[-1]
    t_start = t_end - periods * period
    slack = 1e-6 * period
    if t_start < time[0] - slack or t_end > time[-1] + slack:
        raise ValueError(
            f"window {t_start:.6g} s to {t_end:.6g} s is not inside the data "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    # uniform grid
    # The spline is built on the samples around the window only, with two
    # extra samples each side, to keep long transients cheap.
    first = max(numpy.searchsorted(time, t_start, side="right") - 3, 0)
    last = min(numpy.searchsorted(time, t_end, side="left") + 3, len(time))
    spline = CubicSpline(time[first:last], signal[first:last])
    points = periods * count * POINTS_PER_PERIOD
    grid = t_start + (t_end - t_start) * numpy.arange(points) / points
    grid = numpy.clip(grid, time[0], time[-1])
    return grid, spline(grid)


def harmonics(time, signal, f0, periods, t_end=None, count=6) -> numpy.ndarray:
    grid, samples = _resampled(time, signal, f0, periods, t_end, count)

    # DFT at each harmonic
    # Phase is referred to t = 0, so that a tone cos(2 pi k f0 t + phi)
    # returns its peak amplitude times exp(j phi).
    tones = numpy.empty(int(count), dtype=complex)
    for index in range(int(count)):
        k = index + 1
        tones[index] = 2.0 / len(grid) * numpy.sum(samples * numpy.exp(-2j * math.pi * k * f0 * grid))
    return tones


def off_harmonic(time, signal, f0, periods, t_end=None, count=6) -> tuple[float, float]:
    """Largest tone up to count f0 on a bin that is no harmonic of f0, and its frequency.

    The window holds whole periods of f0, so the bins lie f0 / periods apart
    and every harmonic falls on a bin of its own. Any other bin holds a tone
    that is not locked to the input, such as an oscillation.
    """
    grid, samples = _resampled(time, signal, f0, periods, t_end, count)
    periods = int(periods)
    amplitude = 2.0 / len(grid) * numpy.abs(numpy.fft.rfft(samples))
    bins = numpy.arange(1, periods * int(count) + 1)
    others = bins[bins % periods != 0]
    if len(others) == 0:
        raise ValueError("a window of one period has no bins between the harmonics")
    index = others[int(numpy.argmax(amplitude[others]))]
    return float(amplitude[index]), float(index * f0 / periods)


def dbm(vpeak_diff, load_ohm=LOAD_OHM):
    power_w = numpy.abs(vpeak_diff) ** 2 / (2.0 * load_ohm)
    with numpy.errstate(divide="ignore"):
        result = 10.0 * numpy.log10(power_w / 1e-3)
    if numpy.ndim(result) == 0:
        return float(result)
    return result


def doubler_figures(time, vout_diff, f0, pin_dbm, periods, t_end=None) -> dict[str, float]:
    tones = harmonics(time, vout_diff, f0, periods, t_end=t_end, count=6)
    power = {k: dbm(tones[k - 1]) for k in range(1, 7)}

    # figures
    figures = {
        "gain_db":         power[2] - pin_dbm,
        "suppression_dbc": power[2] - power[1],
        "tone_margin_db":  power[2] - max(power[k] for k in OTHER_TONES),
    }
    for k in range(1, 7):
        figures[f"h{k}_dbm"] = power[k]
    return figures
