# ==========================================================================
# test_trim.py   residual search of the production trim
# ==========================================================================

import pytest
from scipy import optimize

from ligduo import trim


class SyntheticBench(trim.TrimBench):
    """Readings of a parabolic transfer with its vertex at shift v0."""

    def __init__(self, v0, cubic=0.0, curvature=40.0):
        super().__init__(session=None)
        self.v0 = v0
        self.cubic = cubic
        self.curvature = curvature
        self.calls = 0

    def output(self, vin):
        x = vin - self.v0
        return self.curvature * x * x + self.cubic * x ** 3

    def difference(self, code, shift_v=0.0):
        self.calls += 1
        return self.output(trim.FORCE_V + shift_v) - self.output(-trim.FORCE_V + shift_v)


@pytest.mark.parametrize("v0", [0.23e-3, -0.23e-3, 0.0, 0.9e-3, -4.7e-3, 13.1e-3])
def test_residual_finds_the_vertex_of_either_sign(v0):
    bench = SyntheticBench(v0)
    assert bench.residual(0) == pytest.approx(v0, abs=1e-9)


def test_residual_holds_with_a_cubic_term():
    # The cubic moves the match away from the vertex, so the answer is the
    # root of the difference itself.
    bench = SyntheticBench(0.31e-3, cubic=30.0)
    expected = optimize.brentq(lambda shift: bench.difference(0, shift), -1e-3, 1e-3, xtol=1e-12)
    assert abs(expected - 0.31e-3) > 0.1e-3
    assert bench.residual(0) == pytest.approx(expected, abs=1e-7)


def test_residual_takes_few_readings_near_the_null():
    bench = SyntheticBench(0.12e-3)
    bench.residual(0)
    assert bench.calls <= 3 + trim.RESIDUAL_STEPS


def test_residual_beyond_the_wide_span_fails():
    with pytest.raises(RuntimeError):
        SyntheticBench(25e-3).residual(0)


def test_flat_readings_fail():
    with pytest.raises(RuntimeError):
        SyntheticBench(0.2e-3, curvature=0.0).residual(0)
