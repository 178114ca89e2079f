# ==========================================================================
# test_post.py   trim range and ringing figures
# ==========================================================================

import numpy as np
import pytest

from ligduo import post


@pytest.mark.parametrize("plus, minus, expected", [
    (14e-3, -12e-3, 12.0),
    (12e-3, -14e-3, 12.0),
])
def test_range_takes_the_smaller_span_in_either_order(plus, minus, expected):
    assert post.range_mv(0.0, plus, minus) == pytest.approx(expected)


def test_range_is_measured_from_the_untrimmed_vertex():
    assert post.range_mv(2e-3, 16e-3, -12e-3) == pytest.approx(14.0)


def test_swapped_sign_reads_negative():
    assert post.range_mv(0.0, -14e-3, 14e-3) == pytest.approx(-14.0)


def test_common_mode_ring_is_seen():
    time = np.linspace(0, 2e-9, 4001)
    tone = 2e-3 * np.sin(2 * np.pi * 80e9 * time)
    outp = 2.8 + tone
    outn = 2.8 + tone
    assert post.ring(time, outp, outn) == pytest.approx(4e-3, rel=0.01)


def test_ring_reads_only_the_last_half_nanosecond():
    time = np.linspace(0, 2e-9, 4001)
    step = np.where(time < 1.4e-9, 10e-3, 0.0)
    outp = 2.8 + step
    outn = 2.8 - step
    assert post.ring(time, outp, outn) == 0.0
    late = np.where(time < 1.6e-9, 10e-3, 0.0)
    assert post.ring(time, 2.8 + late, 2.8 - late) == pytest.approx(20e-3)
