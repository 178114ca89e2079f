# ==========================================================================
# test_fit.py   model parameter fits on synthetic transfers
# ==========================================================================

import math

import numpy as np
import pytest

from ligduo import fit

SWEEP = np.linspace(-0.3, 0.3, 121)


# --------------------------------------------------------------------------
# Core DC transfer
# --------------------------------------------------------------------------

@pytest.mark.parametrize("center", [2e-3, -3.5e-3])
def test_core_recovers_a_tanh_squared(center):
    current = fit.tanh_squared(SWEEP, 8e-3, 0.1, center, -2e-4)
    result = fit.core(SWEEP, current)
    assert result["ifs"] == pytest.approx(8e-3, rel=1e-6)
    assert result["vs"] == pytest.approx(0.1, rel=1e-6)
    assert result["center"] == pytest.approx(center, abs=1e-8)
    assert result["i0"] == pytest.approx(-2e-4, abs=1e-10)
    assert result["rms"] < 1e-6


@pytest.mark.parametrize("center", [1e-3, -1e-3])
def test_core_finds_the_vertex_of_a_parabola(center):
    x = np.linspace(-0.05, 0.05, 41)
    current = 0.5 * (x - center) ** 2
    result = fit.core(x, current)
    assert result["center"] == pytest.approx(center, abs=1e-6)


def test_core_rejects_a_flat_sweep():
    with pytest.raises(ValueError):
        fit.core(SWEEP, np.full_like(SWEEP, 1e-3))


@pytest.mark.parametrize("vin, current", [
    (SWEEP, SWEEP[:-1]),
    (SWEEP[:4], SWEEP[:4]),
    (SWEEP, np.where(SWEEP > 0.1, np.nan, SWEEP)),
    (np.array([]), np.array([])),
])
def test_core_rejects_missing_or_broken_input(vin, current):
    with pytest.raises(ValueError):
        fit.core(vin, current)


@pytest.mark.parametrize("slope", [0.47e-3, -0.47e-3])
def test_shift_per_code_takes_the_slope_with_its_sign(slope):
    centers = {code: 1e-5 + slope * code for code in (0, 31, -31)}
    assert fit.shift_per_code(centers) == pytest.approx(slope, rel=1e-9)


def test_shift_per_code_needs_two_codes():
    with pytest.raises(ValueError):
        fit.shift_per_code({0: 1e-5})


# --------------------------------------------------------------------------
# Drive and core tone
# --------------------------------------------------------------------------

def test_core_tone_small_signal_is_half_the_square():
    # ifs tanh(a sin)^2 ~ ifs a^2 (1 - cos 2 theta) / 2 for small a
    assert fit.core_tone(1.0, 1e-3, 8e-3, 0.1) == pytest.approx(8e-3 * 1e-4 / 2, rel=1e-4)


def test_full_scale_inverts_the_core_tone():
    tone = fit.core_tone(0.78, 0.28, 8.6e-3, 0.097)
    assert fit.full_scale(tone, 0.78, 0.28, 0.097) == pytest.approx(8.6e-3, rel=1e-12)


@pytest.mark.parametrize("arguments", [(0, 0.78, 0.28, 0.1), (1e-3, 0.78, float("nan"), 0.1), (1e-3, -1, 0.28, 0.1)])
def test_full_scale_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        fit.full_scale(*arguments)


def test_tap_drive_is_the_geometric_mean():
    assert fit.tap_drive(0.8j, 0.72, 1.0, 0.9) == pytest.approx(math.sqrt(0.8 * 0.8), rel=1e-12)


def test_tap_drive_rejects_a_dead_tap():
    with pytest.raises(ValueError):
        fit.tap_drive(0.8, 0.0, 1.0, 0.9)


# --------------------------------------------------------------------------
# Tuned load and limiting buffer
# --------------------------------------------------------------------------

def test_limited_is_linear_when_small_and_square_when_large():
    assert fit.limited(1e-4, 0.5) == pytest.approx(1e-4, rel=1e-6)
    assert fit.limited(100.0, 0.5) == pytest.approx(4 / math.pi * 0.5, rel=1e-2)


def test_load_impedance_reads_rpeak_at_resonance_and_the_coil_at_dc():
    assert abs(fit.load_impedance(1e3, 500, 78e9, 5, 2.0)) == pytest.approx(2.0 * 500 / 502, rel=1e-6)
    assert abs(fit.load_impedance(78e9, 500, 78e9, 5, 1e-9)) == pytest.approx(500, rel=1e-6)


def synthetic_load(rpeak, fc, q, vlim, dc):
    points = [(70e9, 3.5e-3), (76e9, 3.5e-3), (81e9, 3.5e-3), (87e9, 3.5e-3), (76e9, 1.75e-3)]
    freq, current = (np.array(column) for column in zip(*points))
    series = dc * rpeak / (rpeak - dc)
    vout = fit.limited(np.abs(fit.load_impedance(freq, rpeak, fc, q, series)) * current, vlim)
    return freq, current, vout


def test_load_recovers_its_parameters():
    freq, current, vout = synthetic_load(400, 78e9, 6, 0.55, 6.5)
    result = fit.load(freq, current, vout, 6.5)
    assert result["rpeak"] == pytest.approx(400, rel=1e-3)
    assert result["fc"] == pytest.approx(78e9, rel=1e-4)
    assert result["q"] == pytest.approx(6, rel=1e-3)
    assert result["vlim"] == pytest.approx(0.55, rel=1e-3)
    assert abs(fit.load_impedance(1, result["rpeak"], result["fc"], result["q"], result["rdc"])) == pytest.approx(6.5, rel=1e-6)


def test_load_needs_two_currents_and_three_frequencies():
    freq, current, vout = synthetic_load(400, 78e9, 6, 0.55, 6.5)
    with pytest.raises(ValueError):
        fit.load(freq[:4], current[:4], vout[:4], 6.5)
    with pytest.raises(ValueError):
        fit.load(freq, current, vout[:4], 6.5)


@pytest.mark.parametrize("dc", [0.0, -6.5, float("nan")])
def test_load_rejects_a_dc_path_that_is_not_positive(dc):
    freq, current, vout = synthetic_load(400, 78e9, 6, 0.55, 6.5)
    with pytest.raises(ValueError):
        fit.load(freq, current, vout, dc)
