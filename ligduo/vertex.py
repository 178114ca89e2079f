# ==========================================================================
# vertex.py   parabola vertex and zero crossing of swept data
# ==========================================================================

import numpy


def _sorted_sweep(x, y):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("x and y must be 1-D arrays of equal length")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise ValueError("x and y must be finite")
    order = numpy.argsort(x, kind="stable")
    x = x[order]
    y = y[order]
    if numpy.any(numpy.diff(x) <= 0):
        raise ValueError("x holds repeated values")
    return x, y


def _quadratic(x, y, center, scale):
    # Fit on centred, scaled input so that millivolt sweeps stay well conditioned.
    u = (x - center) / scale
    matrix = numpy.column_stack([u * u, u, numpy.ones_like(u)])
    (a, b, _), _, rank, _ = numpy.linalg.lstsq(matrix, y, rcond=None)
    return a, b, rank


def vertex(vin, vout, half_width=None) -> float:
    vin, vout = _sorted_sweep(vin, vout)
    count = len(vin)
    if count < 5:
        raise ValueError("at least 5 points are needed")
    scale = (vin[-1] - vin[0]) / 2.0
    center = (vin[-1] + vin[0]) / 2.0

    # orientation from the whole sweep
    whole, _, rank = _quadratic(vin, vout, center, scale)
    if rank < 3 or abs(whole) <= 1e-12 * numpy.max(numpy.abs(vout)):
        raise ValueError("sweep has no curvature")
    peak = numpy.argmin(vout) if whole > 0 else numpy.argmax(vout)
    if peak == 0 or peak == count - 1:
        raise ValueError("extremum at the edge of the sweep, vertex not bracketed")

    # symmetric window around the extremum
    if half_width is None:
        half_width = max(count // 8, 2)
    if int(half_width) != half_width or half_width < 1:
        raise ValueError("half_width must be a whole number, at least 1")
    half = min(int(half_width), peak, count - 1 - peak)
    low = peak - half
    high = peak + half + 1

    # local fit
    local_center = vin[peak]
    local_scale = max(vin[high - 1] - local_center, local_center - vin[low])
    a, b, rank = _quadratic(vin[low:high], vout[low:high], local_center, local_scale)
    if rank < 3 or a == 0 or numpy.sign(a) != numpy.sign(whole):
        raise ValueError("degenerate quadratic fit around the extremum")
    result = local_center - b / (2.0 * a) * local_scale
    if not (vin[low] <= result <= vin[high - 1]):
        raise ValueError("fitted vertex lies outside the fit window")
    return float(result)


def zero_crossing(x, y) -> float:
    x, y = _sorted_sweep(x, y)

    # sign changes between nonzero samples
    nonzero = numpy.flatnonzero(y != 0)
    if len(nonzero) < 2:
        raise ValueError("y never changes sign")
    signs = numpy.sign(y[nonzero])
    changes = numpy.flatnonzero(signs[1:] != signs[:-1])
    if len(changes) == 0:
        raise ValueError("y never changes sign")
    if len(changes) > 1:
        raise ValueError(f"y crosses zero {len(changes)} times")

    # bracketing samples
    # Exact zero samples between the bracket decide the crossing only when
    # there is one of them, because a run of zeros leaves it undecided.
    before = nonzero[changes[0]]
    after = nonzero[changes[0] + 1]
    if after - before == 2:
        return float(x[before + 1])
    if after - before > 2:
        raise ValueError("y is zero over a range, crossing undecided")
    x0, x1 = x[before], x[after]
    y0, y1 = y[before], y[after]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))
