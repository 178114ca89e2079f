# ==========================================================================
# fit.py   model parameters from block transfers
# ==========================================================================

import math

import numpy
from scipy.optimize import brentq, least_squares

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
# Core at RF
# --------------------------------------------------------------------------

SHELF_HZ = 1e9


def tap_gain(freq, drive):
    """Gain of the taps' shelf, which passes DC whole and drive from a few GHz up."""
    s = 1j * numpy.asarray(freq, dtype=float) / SHELF_HZ
    return numpy.abs((1 + drive * s) / (1 + s))


def core_tone(drive, amplitude, ifs, vs):
    """2f0 current of ifs tanh(drive a sin(theta) / vs)^2."""
    theta = numpy.linspace(0, 2 * math.pi, THETA_POINTS, endpoint=False)
    wave = ifs * numpy.tanh(drive * amplitude * numpy.sin(theta) / vs) ** 2
    return float(2 * abs(numpy.mean(wave * numpy.exp(-2j * theta))))


def core_rf(freq, amplitude, tone, vs, weight=None) -> dict[str, float]:
    """Taps' drive and full-scale current that give the 2f0 currents seen at several drives.

    The tanh scale vs is the DC transfer's, so the production trim's
    reading keeps its shape and the RF drive takes the difference. Each
    point's log error counts by its weight.
    """
    freq, amplitude = _finite_pair(freq, amplitude, 3)
    _, tone = _finite_pair(freq, tone, 3)
    if numpy.any(amplitude <= 0) or numpy.any(tone <= 0) or numpy.any(freq <= 0):
        raise ValueError("frequencies, amplitudes and tones must be positive")
    if len(numpy.unique(amplitude)) < 2 or not (math.isfinite(vs) and vs > 0):
        raise ValueError("two drive levels and a positive vs are needed")
    weight = numpy.ones_like(tone) if weight is None else numpy.asarray(weight, dtype=float)
    if weight.shape != tone.shape or numpy.any(weight <= 0):
        raise ValueError("one positive weight a point is needed")

    def predict(p):
        gains = tap_gain(freq, p[0])
        return numpy.array([core_tone(g, a, p[1], vs) for g, a in zip(gains, amplitude)])

    def error(p):
        return weight * numpy.log(predict(p) / tone)

    result = least_squares(error, [0.6, 2 * float(numpy.max(tone))], x_scale=[0.1, float(numpy.max(tone))],
                           bounds=([0.02, 0.1 * float(numpy.max(tone))], [1.0, 100 * float(numpy.max(tone))]))
    if not result.success:
        raise ValueError(f"core RF fit failed: {result.message}")
    drive, ifs = (float(v) for v in result.x)
    return {"drive": drive, "ifs": ifs, "worst_db": _worst_db(result.fun / weight)}


def _small_signal(freq, values):
    freq = numpy.asarray(freq, dtype=float)
    values = numpy.asarray(values, dtype=complex)
    if freq.shape != values.shape or len(freq) < 3 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("at least three finite small-signal points are needed")
    return freq, values


def _worst_db(log_errors):
    return float(numpy.max(numpy.abs(log_errors)) * 20 / math.log(10))


# --------------------------------------------------------------------------
# Core tank and buffer input
# --------------------------------------------------------------------------

def limited(amplitude, vlim):
    """Fundamental of vlim tanh(a sin(theta) / vlim), a limiter's describing function."""
    theta = numpy.linspace(0, 2 * math.pi, THETA_POINTS, endpoint=False)
    amplitude = numpy.asarray(amplitude, dtype=float)
    wave = vlim * numpy.tanh(numpy.multiply.outer(amplitude, numpy.sin(theta)) / vlim)
    return 2 * numpy.mean(wave * numpy.sin(theta), axis=-1)


def switched(amplitude, scale):
    """Share of an element g scale tanh(v / scale) that a swing of this amplitude still sees."""
    amplitude = numpy.maximum(numpy.asarray(amplitude, dtype=float), 1e-9 * scale)
    return limited(amplitude, scale) / amplitude


def tank_admittance(freq, amplitude, rpeak, fc, q, rdc, gin, cin, vsw):
    """R, C and a coil with series rdc resonant at fc, with the buffer input at this swing."""
    s = 2j * math.pi * numpy.asarray(freq, dtype=float)
    wc = 2 * math.pi * fc
    c = q / (wc * rpeak)
    l = 1 / (wc * wc * c)
    return 1 / rpeak + s * c + 1 / (rdc + s * l) + (gin + s * cin) * switched(amplitude, vsw)


def tank_swing(freq, current, rpeak, fc, q, rdc, gin, cin, vsw):
    """Collector swing at which a 2f0 current of this amplitude meets the tank's admittance."""
    def excess(amplitude):
        return amplitude * abs(tank_admittance(freq, amplitude, rpeak, fc, q, rdc, gin, cin, vsw)) - current

    high = current * rpeak + vsw
    while excess(high) < 0:
        high *= 2
    return float(brentq(excess, 0.0, high))


TANK_NAMES = ("rpeak", "fc", "q", "gin", "cin", "vsw")
COIL_Q             = 15     # the lumped coils' own Q, which no loaded tank exceeds
POLISH_EVALUATIONS = 3000   # least_squares calls allowed in the last stage of the tank fit


def tank(freq, impedance, swing_freq, current, swing, rdc) -> dict[str, float]:
    """Core tank from its small-signal impedance at rest and the swings of a 2f0 current.

    The swings are matched as the current that each needs, so no swing has
    to be solved for while fitting.
    """
    freq, impedance = _small_signal(freq, impedance)
    swing_freq, current = _finite_pair(swing_freq, current, 4)
    _, swing = _finite_pair(swing_freq, swing, 4)
    if numpy.any(swing <= 0) or numpy.any(current <= 0) or not (math.isfinite(rdc) and rdc > 0):
        raise ValueError("swings, currents and rdc must be positive")
    if len(numpy.unique(swing_freq)) < 2 or len(numpy.unique(current)) < 2:
        raise ValueError("at least two frequencies and two currents are needed")

    # At rest the tank is one R, C and coil. The swing then switches away
    # a share of R and of C with the buffer input, and the coil stays.
    def at_rest(p):
        values = numpy.log(1 / tank_admittance(freq, 0.0, p[0], p[1], p[2], rdc, 0.0, 0.0, 1.0) / impedance)
        return numpy.concatenate([values.real, values.imag])

    peak = float(numpy.max(numpy.abs(impedance)))
    centre = float(freq[numpy.argmax(numpy.abs(impedance))])
    rest = least_squares(at_rest, [peak, centre, 2.0], x_scale=[peak, 0.1 * centre, 1],
                         bounds=([2 * rdc, 0.3 * centre, 0.1], [100 * peak, 3 * centre, 100]))
    r0, f0, q0 = (float(v) for v in rest.x)
    c0 = q0 / (2 * math.pi * f0 * r0)
    coil = 1 / ((2 * math.pi * f0) ** 2 * c0)

    def split(p):
        share_g, share_c, scale = p
        c = c0 * (1 - share_c)
        rpeak = r0 / (1 - share_g)
        fc = 1 / (2 * math.pi * math.sqrt(coil * c))
        return [rpeak, fc, c * 2 * math.pi * fc * rpeak, share_g / r0, share_c * c0, scale]

    def error(p):
        values = split(p)
        needed = swing * numpy.abs(tank_admittance(swing_freq, swing, *values[:3], rdc, *values[3:]))
        return numpy.log(needed / current)

    best = None
    for share_g in (0.2, 0.5, 0.8):
        for share_c in (0.1, 0.3):
            for scale in (0.05, 0.15, 0.4):
                result = least_squares(error, [share_g, share_c, scale], x_scale=[0.1, 0.1, 0.1],
                                       bounds=([0.0, 0.0, 0.005], [0.99, 0.9, 2.0]))
                if result.success and (best is None or result.cost < best.cost):
                    best = result
    if best is None:
        raise ValueError("core tank fit failed")

    # The core held under drive loads the tank a little otherwise than at
    # rest, so all six are then freed, with the rest as a weak pull.
    def polish(p):
        ours = numpy.log(1 / tank_admittance(freq, 0.0, *p[:3], rdc, *p[3:]) / impedance)
        needed = swing * numpy.abs(tank_admittance(swing_freq, swing, *p[:3], rdc, *p[3:]))
        return numpy.concatenate([0.05 * ours.real, 0.05 * ours.imag, numpy.log(needed / current)])

    # Fitted in units of the tank at rest, because least_squares treats a
    # value within 1e-10 of a bound as on it, which a capacitance always is.
    unit = numpy.array([r0, f0, q0, 1 / r0, c0, 1.0])
    start = numpy.array(split(best.x)) / unit
    low = numpy.array([2 * rdc / r0, 0.3, 0.1 / q0, 0.0, 0.0, 0.005])
    high = numpy.array([1e4, 3.0, COIL_Q / q0, 10.0, 10.0, 2.0])
    # A tank tuned far outside the band takes several hundred evaluations,
    # more than the default of 100 a parameter, so the count is raised.
    final = least_squares(lambda x: polish(x * unit), numpy.clip(start, low, high), bounds=(low, high),
                          max_nfev=POLISH_EVALUATIONS)
    if not final.success:
        raise ValueError(f"core tank fit failed: {final.message}")
    final.x = final.x * unit
    values = dict(zip(TANK_NAMES, (float(v) for v in final.x)))
    values["worst_db"] = _worst_db(final.fun[-len(swing):])
    return values


# --------------------------------------------------------------------------
# Buffer into the output tank
# --------------------------------------------------------------------------

def output_transfer(freq, gain, gain_dc, fc_out, q_out):
    """Voltage gain of the buffer into its tank, gain at resonance and gain_dc at DC."""
    s = 2j * math.pi * numpy.asarray(freq, dtype=float)
    share = gain_dc / gain
    series = share / (1 - share)
    wc = 2 * math.pi * fc_out
    c = q_out / wc
    l = 1 / (wc * wc * c)
    return gain / (1 + s * c + 1 / (series + s * l))


BUFFER_NAMES = ("gain", "fc_out", "q_out", "vlim", "vlim_out")


def buffer(freq, transfer, swing_freq, swing, output, gain_dc) -> dict[str, float]:
    """Buffer from its small-signal transfer and the output at the collector swings under drive."""
    freq, transfer = _small_signal(freq, transfer)
    swing_freq, swing = _finite_pair(swing_freq, swing, 3)
    _, output = _finite_pair(swing_freq, output, 3)
    if numpy.any(swing <= 0) or numpy.any(output <= 0) or not (math.isfinite(gain_dc) and gain_dc > 0):
        raise ValueError("swings, outputs and gain_dc must be positive")
    peak = float(numpy.max(numpy.abs(transfer)))

    def predict(p):
        linear = numpy.abs(output_transfer(swing_freq, p[0], gain_dc, p[1], p[2])) * limited(swing, p[3])
        return limited(linear, p[4])

    def error(p):
        rest = numpy.log(numpy.abs(output_transfer(freq, gain_dc=gain_dc, gain=p[0], fc_out=p[1], q_out=p[2]))
                         / numpy.abs(transfer))
        return numpy.concatenate([0.3 * rest, numpy.log(predict(p) / output)])

    fmax = float(numpy.max(freq))
    top = float(numpy.max(output))
    low = [1.001 * gain_dc, 0.3 * fmax, 0.1, 0.01 * top, 0.1 * top]
    high = [3 * max(peak, gain_dc), 3 * fmax, 20, 10 * top, 10 * top]
    result = least_squares(error, [max(1.05 * peak, 1.2 * gain_dc), 0.9 * fmax, 1.0, 0.3 * top, 3 * top],
                           bounds=(low, high),
                           x_scale=[peak, 0.1 * fmax, 1, 0.1 * top, top])
    if not result.success:
        raise ValueError(f"buffer fit failed: {result.message}")
    values = dict(zip(BUFFER_NAMES, (float(v) for v in result.x)))
    values["worst_db"] = _worst_db(result.fun[-len(swing):])
    return values
