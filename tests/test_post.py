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


def _run(gain, margin, power, vce, lv):
    return {"gain_db": gain, "tone_margin_db": margin, "power_w": power,
            "vce": (vce, f"q at {vce}"), "lv": (lv, f"m at {lv}")}


@pytest.mark.parametrize("first, second", [
    (_run(2.0, 24.0, 0.077, 1.30, 1.20), _run(1.5, 22.0, 0.078, 1.40, 1.10)),
    (_run(1.5, 22.0, 0.078, 1.40, 1.10), _run(2.0, 24.0, 0.077, 1.30, 1.20)),
])
def test_band_edges_combine_to_the_worst_in_either_order(first, second):
    figures = post.combine({"76": first, "81": second})
    assert figures["gain_76_db"] == first["gain_db"]
    assert figures["gain_81_db"] == second["gain_db"]
    assert figures["tone_margin_db"] == 22.0
    assert figures["power_mw"] == pytest.approx(78.0)
    assert figures["vce_peak_v"] == 1.40
    assert figures["lv_peak_v"] == 1.20
