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
# Core at RF
# --------------------------------------------------------------------------

def test_core_tone_small_signal_is_half_the_square():
    # ifs tanh(a sin)^2 ~ ifs a^2 (1 - cos 2 theta) / 2 for small a
    assert fit.core_tone(1.0, 1e-3, 8e-3, 0.1) == pytest.approx(8e-3 * 1e-4 / 2, rel=1e-4)


def test_tap_gain_passes_dc_and_holds_drive_across_the_input_band():
    assert fit.tap_gain(0.0, 0.5) == pytest.approx(1.0)
    assert fit.tap_gain(38e9, 0.5) == pytest.approx(0.5, rel=2e-3)
    assert fit.tap_gain(40.5e9, 0.5) == pytest.approx(0.5, rel=2e-3)


LEVELS = np.array([0.08, 0.15, 0.26, 0.46, 0.08, 0.15, 0.26, 0.46])
INPUTS = np.array([38e9] * 4 + [40.5e9] * 4)


@pytest.mark.parametrize("drive", [0.45, 0.8])
def test_core_rf_recovers_drive_and_full_scale(drive):
    gains = fit.tap_gain(INPUTS, drive)
    tones = [fit.core_tone(g, a, 10e-3, 0.097) for g, a in zip(gains, LEVELS)]
    result = fit.core_rf(INPUTS, LEVELS, tones, 0.097)
    assert result["drive"] == pytest.approx(drive, rel=1e-4)
    assert result["ifs"] == pytest.approx(10e-3, rel=1e-4)
    assert result["worst_db"] < 0.01


@pytest.mark.parametrize("tones", [LEVELS[:2], np.where(LEVELS > 0.2, np.nan, 1e-3), -LEVELS])
def test_core_rf_rejects_missing_or_broken_tones(tones):
    with pytest.raises(ValueError):
        fit.core_rf(INPUTS[:len(tones)] if len(tones) < 3 else INPUTS, LEVELS[:len(tones)], tones, 0.097)


# --------------------------------------------------------------------------
# Core tank and buffer input
# --------------------------------------------------------------------------

def test_limited_is_linear_when_small_and_square_when_large():
    assert fit.limited(1e-4, 0.5) == pytest.approx(1e-4, rel=1e-6)
    assert fit.limited(100.0, 0.5) == pytest.approx(4 / math.pi * 0.5, rel=1e-2)


def test_switched_falls_from_one_as_the_swing_grows():
    shares = fit.switched([1e-6, 0.1, 1.0, 10.0], 0.1)
    assert shares[0] == pytest.approx(1.0, rel=1e-6)
    assert np.all(np.diff(shares) < 0)
    assert shares[-1] == pytest.approx(4 / math.pi * 0.1 / 10.0, rel=2e-2)


def test_tank_admittance_reads_rpeak_at_resonance_and_the_coil_at_dc():
    assert abs(1 / fit.tank_admittance(1e3, 0.0, 500, 78e9, 5, 2.0, 0.0, 0.0, 0.1)) == pytest.approx(2.0 * 500 / 502, rel=1e-6)
    assert abs(1 / fit.tank_admittance(78e9, 0.0, 500, 78e9, 5, 1e-9, 0.0, 0.0, 0.1)) == pytest.approx(500, rel=1e-6)
    # a buffer input that is still on detunes the tank below fc
    loaded = abs(1 / fit.tank_admittance(78e9, 0.0, 500, 78e9, 5, 1e-9, 0.0, 20e-15, 0.1))
    assert loaded < 500


TANK = {"rpeak": 400, "fc": 86e9, "q": 8, "gin": 4e-3, "cin": 30e-15, "vsw": 0.15}
SWING_HZ = np.array([76e9, 81e9] * 4)
CURRENTS = np.array([0.8e-3, 0.75e-3, 2e-3, 2e-3, 3.5e-3, 3.5e-3, 4.5e-3, 4.5e-3])
SMALL_HZ = np.arange(64e9, 93e9, 4e9)


def synthetic_tank(rdc=4.0):
    values = [TANK[name] for name in ("rpeak", "fc", "q")] + [rdc] + [TANK[name] for name in ("gin", "cin", "vsw")]
    impedance = 1 / fit.tank_admittance(SMALL_HZ, 0.0, *values)
    swing = np.array([fit.tank_swing(f, i, *values) for f, i in zip(SWING_HZ, CURRENTS)])
    return impedance, swing


def test_tank_swing_meets_the_admittance():
    values = [TANK[name] for name in ("rpeak", "fc", "q")] + [4.0] + [TANK[name] for name in ("gin", "cin", "vsw")]
    swing = fit.tank_swing(81e9, 3.5e-3, *values)
    assert swing * abs(fit.tank_admittance(81e9, swing, *values)) == pytest.approx(3.5e-3, rel=1e-9)


def test_tank_swing_grows_faster_than_the_current_as_the_input_switches():
    _, swing = synthetic_tank()
    assert swing[7] / CURRENTS[7] > swing[1] / CURRENTS[1]


def test_tank_recovers_its_parameters():
    impedance, swing = synthetic_tank()
    result = fit.tank(SMALL_HZ, impedance, SWING_HZ, CURRENTS, swing, 4.0)
    assert result["worst_db"] < 0.02
    for name, value in TANK.items():
        assert result[name] == pytest.approx(value, rel=2e-2), name


# With core coils a decade too large (the core_coil_decade fault) the tank
# resonates far below the band where the model bench measures it. These are
# the values that the fit gave for that circuit; with the default count of
# evaluations its last stage stopped short of them.
def test_tank_fit_ends_for_a_tank_tuned_far_below_the_band():
    values = [4460, 5.77e9, 15, 5.3, 0.0109, 3.3e-15, 0.026]
    impedance = 1 / fit.tank_admittance(SMALL_HZ, 0.0, *values)
    swing = np.array([fit.tank_swing(f, i, *values) for f, i in zip(SWING_HZ, CURRENTS)])
    result = fit.tank(SMALL_HZ, impedance, SWING_HZ, CURRENTS, swing, 5.3)
    assert result["fc"] < 40e9


def test_tank_rejects_missing_swings_and_a_bad_dc_path():
    impedance, swing = synthetic_tank()
    with pytest.raises(ValueError):
        fit.tank(SMALL_HZ, impedance, SWING_HZ[:3], CURRENTS[:3], swing[:3], 4.0)
    with pytest.raises(ValueError):
        fit.tank(SMALL_HZ, impedance, SWING_HZ, CURRENTS, swing, float("nan"))
    with pytest.raises(ValueError):
        fit.tank(SMALL_HZ, impedance, SWING_HZ, CURRENTS, -swing, 4.0)


# --------------------------------------------------------------------------
# Buffer into the output tank
# --------------------------------------------------------------------------

def test_output_transfer_reads_gain_at_resonance_and_gain_dc_at_dc():
    assert abs(fit.output_transfer(1e3, 3.0, 2.0, 85e9, 1.0)) == pytest.approx(2.0, rel=1e-6)
    assert abs(fit.output_transfer(85e9, 3.0, 1e-9, 85e9, 1.0)) == pytest.approx(3.0, rel=1e-6)


BUFFER = {"gain": 3.2, "fc_out": 84e9, "q_out": 1.2, "vlim": 0.17, "vlim_out": 0.9}


def synthetic_buffer():
    transfer = fit.output_transfer(SMALL_HZ, BUFFER["gain"], 2.2, BUFFER["fc_out"], BUFFER["q_out"])
    swing = np.array([0.06, 0.045, 0.23, 0.14, 0.43, 0.49, 0.53, 0.67])
    linear = np.abs(fit.output_transfer(SWING_HZ, BUFFER["gain"], 2.2, BUFFER["fc_out"], BUFFER["q_out"]))
    output = fit.limited(linear * fit.limited(swing, BUFFER["vlim"]), BUFFER["vlim_out"])
    return transfer, swing, output


def test_buffer_recovers_its_parameters():
    transfer, swing, output = synthetic_buffer()
    result = fit.buffer(SMALL_HZ, transfer, SWING_HZ, swing, output, 2.2)
    assert result["worst_db"] < 0.02
    for name, value in BUFFER.items():
        assert result[name] == pytest.approx(value, rel=2e-2), name


@pytest.mark.parametrize("gain_dc", [0.0, -2.2, float("nan")])
def test_buffer_rejects_a_dc_gain_that_is_not_positive(gain_dc):
    transfer, swing, output = synthetic_buffer()
    with pytest.raises(ValueError):
        fit.buffer(SMALL_HZ, transfer, SWING_HZ, swing, output, gain_dc)


def test_buffer_rejects_missing_outputs():
    transfer, swing, output = synthetic_buffer()
    with pytest.raises(ValueError):
        fit.buffer(SMALL_HZ, transfer, SWING_HZ, swing, output[:5], 2.2)


def test_core_rf_rejects_a_weight_that_does_not_fit_the_points():
    tones = [fit.core_tone(g, a, 10e-3, 0.097) for g, a in zip(fit.tap_gain(INPUTS, 0.5), LEVELS)]
    with pytest.raises(ValueError):
        fit.core_rf(INPUTS, LEVELS, tones, 0.097, weight=[1.0] * 3)
    with pytest.raises(ValueError):
        fit.core_rf(INPUTS, LEVELS, tones, 0.097, weight=[0.0] * len(LEVELS))
