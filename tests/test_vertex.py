# ==========================================================================
# test_vertex.py   parabola vertex and zero crossing
# ==========================================================================

import numpy
import pytest

from ligduo.vertex import vertex, zero_crossing

VT    = 25.85e-3
SWEEP = numpy.linspace(-60e-3, 60e-3, 121)


# --------------------------------------------------------------------------
# Vertex
# --------------------------------------------------------------------------

@pytest.mark.parametrize("curvature", [40.0, -40.0])
@pytest.mark.parametrize("center", [3.3e-3, -7.45e-3, 0.0])
def test_exact_parabola(curvature, center):
    vout = 1.2 + curvature * (SWEEP - center) ** 2
    assert vertex(SWEEP, vout) == pytest.approx(center, abs=1e-6)


@pytest.mark.parametrize("scale", [0.4, -0.4])
@pytest.mark.parametrize("center", [3.3e-3, -5.05e-3])
def test_tanh_squared(scale, center):
    vout = 1.5 + scale * numpy.tanh((SWEEP - center) / (2 * VT)) ** 2
    assert vertex(SWEEP, vout) == pytest.approx(center, abs=20e-6)


def test_descending_sweep():
    vout = 3.0 * (SWEEP - 2e-3) ** 2
    assert vertex(SWEEP[::-1], vout[::-1]) == pytest.approx(2e-3, abs=1e-6)


def test_narrow_window():
    vout = numpy.tanh((SWEEP + 1.7e-3) / (2 * VT)) ** 2
    assert vertex(SWEEP, vout, half_width=4) == pytest.approx(-1.7e-3, abs=5e-6)


@pytest.mark.parametrize("center", [80e-3, -80e-3, 60e-3])
def test_vertex_not_bracketed(center):
    vout = 5.0 * (SWEEP - center) ** 2
    with pytest.raises(ValueError):
        vertex(SWEEP, vout)


def test_degenerate_fit():
    with pytest.raises(ValueError):
        vertex(SWEEP, 0.5 * SWEEP + 1.0)
    with pytest.raises(ValueError):
        vertex(SWEEP, numpy.full_like(SWEEP, 1.0))


# --------------------------------------------------------------------------
# Zero crossing
# --------------------------------------------------------------------------

def test_rising_crossing():
    x = numpy.array([0.0, 1.0, 2.0, 3.0])
    y = numpy.array([-3.0, -1.0, 3.0, 5.0])
    assert zero_crossing(x, y) == pytest.approx(1.25)


def test_falling_crossing():
    x = numpy.array([-2.0, -1.0, 0.0, 1.0])
    y = numpy.array([4.0, 1.0, -3.0, -4.0])
    assert zero_crossing(x, y) == pytest.approx(-0.75)


def test_crossing_on_sample():
    x = numpy.array([0.0, 1.0, 2.0])
    y = numpy.array([-1.0, 0.0, 2.0])
    assert zero_crossing(x, y) == 1.0


@pytest.mark.parametrize("y", [
    [1.0, 2.0, 0.5, 3.0],
    [-1.0, -2.0, -0.5, -3.0],
    [1.0, 0.0, 2.0, 3.0],
    [0.0, 0.0, 0.0, 0.0],
])
def test_no_crossing(y):
    with pytest.raises(ValueError):
        zero_crossing([0.0, 1.0, 2.0, 3.0], y)


def test_several_crossings():
    with pytest.raises(ValueError):
        zero_crossing([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0])


def test_zero_run_undecided():
    with pytest.raises(ValueError):
        zero_crossing([0.0, 1.0, 2.0, 3.0], [-1.0, 0.0, 0.0, 1.0])
