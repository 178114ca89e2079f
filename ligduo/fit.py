# ==========================================================================
# fit.py   model parameters from block transfers
# ==========================================================================

import math

import numpy
from scipy.optimize import least_squares

from ligduo import vertex

THETA_POINTS = 512


def _finite_pair(x, y, least):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("inputs must be 1-D arrays of equal length")
    if len(x) < least:
        raise ValueError(f"at least {least} points are needed")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise ValueError("inputs must be finite")
    return x, y


# --------------------------------------------------------------------------
# Core DC transfer
# --------------------------------------------------------------------------

def tanh_squared(vin, ifs, vs, center, i0):
    return ifs * numpy.tanh((vin - center) / vs) ** 2 + i0


def core(vin, current) -> dict[str, float]:
    """ifs tanh((vin - center)/vs)^2 + i0 fitted to a DC sweep through the vertex."""
    vin, current = _finite_pair(vin, current, 9)

    # start from the parabola at the vertex
    center = vertex.vertex(vin, current)
    i0 = float(numpy.interp(center, vin, current))
    span = float(numpy.max(current) - numpy.min(current))
    if span <= 0:
        raise ValueError("the sweep is flat")
    edge = current[numpy.argmax(numpy.abs(vin - center))]
    ifs = float(edge - i0)
    near = numpy.abs(vin - center) < 0.25 * numpy.max(numpy.abs(vin - center))
    curvature = numpy.polyfit(vin[near] - center, current[near], 2)[0]
    if curvature * ifs <= 0:
        raise ValueError("the sweep does not saturate the way its vertex curves")
    vs = math.sqrt(ifs / curvature)

    # Fitted as curvature and inverse scale, so a sweep that never saturates
    # runs to the parabola at the bound instead of off to infinity.
    def shape(p):
        curvature, inverse, center, i0 = p
        return curvature * numpy.tanh(inverse * (vin - center)) ** 2 / inverse ** 2 + i0

    def error(p):
        return (shape(p) - current) / span

    start = [curvature, 1 / vs, center, i0]
    reach = float(numpy.max(numpy.abs(vin - center)))
    low = [-numpy.inf, 1e-3 / reach, vin.min(), -numpy.inf]
    high = [numpy.inf, 1e3 / reach, vin.max(), numpy.inf]
    start[1] = min(max(start[1], low[1] * 1.01), high[1] * 0.99)
    result = least_squares(error, start, x_scale=[abs(curvature), start[1], vs, span], bounds=(low, high))
    if not result.success:
        raise ValueError(f"core fit failed: {result.message}")
    curvature, inverse, center, i0 = (float(v) for v in result.x)
    ifs = curvature / inverse ** 2
    vs = 1 / inverse
    rms = float(numpy.sqrt(numpy.mean(result.fun ** 2)))
    return {"ifs": ifs, "vs": abs(vs), "center": center, "i0": i0, "rms": rms}


def shift_per_code(centers) -> float:
    """Vertex shift per code, the slope through the vertices at each code."""
    codes = numpy.array(sorted(centers), dtype=float)
    if len(codes) < 2:
        raise ValueError("at least two codes are needed")
    values = numpy.array([centers[int(c)] for c in codes])
    return float(numpy.polyfit(codes, values, 1)[0])


# --------------------------------------------------------------------------
# Tuned load
# --------------------------------------------------------------------------

def load_impedance(freq, rpeak, fc, q, rdc):
    """Transresistance of R, C and a coil with series rdc, resonant at fc."""
    freq = numpy.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    wc = 2 * math.pi * fc
    c = q / (wc * rpeak)
    l = 1 / (wc * wc * c)
    return 1 / (1 / rpeak + s * c + 1 / (rdc + s * l))


def limited(amplitude, vlim):
    """Fundamental of vlim tanh(a sin(theta) / vlim), the buffer's describing function."""
    theta = numpy.linspace(0, 2 * math.pi, THETA_POINTS, endpoint=False)
    amplitude = numpy.asarray(amplitude, dtype=float)
    wave = vlim * numpy.tanh(numpy.multiply.outer(amplitude, numpy.sin(theta)) / vlim)
    return 2 * numpy.mean(wave * numpy.sin(theta), axis=-1)


def load(freq, current, vout, dc) -> dict[str, float]:
    """rpeak, fc, q and vlim fitted to 2f0 output against injected current.

    dc is the DC transresistance, which the coil's series resistance holds.
    """
    freq, current = _finite_pair(freq, current, 4)
    _, vout = _finite_pair(freq, vout, 4)
    if not (math.isfinite(dc) and dc > 0):
        raise ValueError("the DC transresistance must be positive")
    if numpy.any(vout <= 0) or numpy.any(freq <= 0) or numpy.any(current <= 0):
        raise ValueError("frequencies, currents and outputs must be positive")
    if len(numpy.unique(freq)) < 3 or len(numpy.unique(current)) < 2:
        raise ValueError("at least three frequencies and two currents are needed")

    # start from the largest transresistance and the spread of the points
    ratio = vout / current
    peak = int(numpy.argmax(ratio))
    rpeak = float(ratio[peak])
    fc = float(freq[peak])
    q = 3.0
    vlim = float(numpy.max(vout))

    def series(rpeak):
        return dc * rpeak / (rpeak - dc)

    def predict(p):
        linear = numpy.abs(load_impedance(freq, p[0], p[1], p[2], series(p[0]))) * current
        return limited(linear, p[3])

    def error(p):
        return numpy.log(predict(p) / vout)

    low = [1.01 * dc, 0.5 * freq.min(), 0.3, 0.05 * vlim]
    high = [1e3 * rpeak, 2 * freq.max(), 100, 1e3 * vlim]
    result = least_squares(error, [max(3 * rpeak, 2 * dc), fc, q, 1.2 * vlim],
                           x_scale=[rpeak, 0.1 * fc, q, vlim], bounds=(low, high))
    if not result.success:
        raise ValueError(f"load fit failed: {result.message}")
    rpeak, fc, q, vlim = (float(v) for v in result.x)
    worst = float(numpy.max(numpy.abs(result.fun)) * 20 / math.log(10))
    return {"rpeak": rpeak, "fc": fc, "q": q, "vlim": vlim, "rdc": series(rpeak), "worst_db": worst}


# --------------------------------------------------------------------------
# Drive
# --------------------------------------------------------------------------

def tap_drive(rf_quad, rf_lower, dc_quad, dc_lower) -> float:
    """Small-signal tap drive at fin over tap drive at DC, geometric mean of both taps."""
    values = [abs(complex(v)) for v in (rf_quad, rf_lower, dc_quad, dc_lower)]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError("tap transfers must be finite and non-zero")
    rf_quad, rf_lower, dc_quad, dc_lower = values
    return math.sqrt(rf_quad * rf_lower / (dc_quad * dc_lower))


def core_tone(drive, amplitude, ifs, vs):
    """2f0 current of ifs tanh(drive a sin(theta) / vs)^2."""
    theta = numpy.linspace(0, 2 * math.pi, THETA_POINTS, endpoint=False)
    wave = ifs * numpy.tanh(drive * amplitude * numpy.sin(theta) / vs) ** 2
    return float(2 * abs(numpy.mean(wave * numpy.exp(-2j * theta))))


def full_scale(tone, drive, amplitude, vs) -> float:
    """Full-scale current at which the tanh-squared core gives the 2f0 current that was simulated."""
    values = (tone, drive, amplitude, vs)
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError("tone, drive, amplitude and vs must be positive")
    return tone / core_tone(drive, amplitude, 1.0, vs)
