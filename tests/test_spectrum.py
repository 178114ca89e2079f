# ==========================================================================
# test_spectrum.py   harmonic tones and doubler figures
# ==========================================================================

import math

import numpy
import pytest

from ligduo.spectrum import dbm, doubler_figures, harmonics

F0      = 39e9
PERIOD  = 1.0 / F0
PERIODS = 8
PIN_DBM = -5.0


def ngspice_time(periods=PERIODS + 4, seed=3):
    # Steps vary between 1/400 and 1/80 of a period with clusters of short
    # ones, as the step control of ngspice leaves them.
    rng = numpy.random.default_rng(seed)
    steps = PERIOD / 80 * rng.uniform(0.2, 1.0, size=periods * 400)
    steps[rng.integers(0, len(steps), size=periods * 4)] *= 0.01
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= periods * PERIOD]


def tones_signal(time, tones):
    signal = numpy.full_like(time, 0.02)
    for k, (amplitude, phase_deg) in tones.items():
        signal += amplitude * numpy.cos(2 * math.pi * k * F0 * time + math.radians(phase_deg))
    return signal


# --------------------------------------------------------------------------
# Tones
# --------------------------------------------------------------------------

def test_known_tones():
    time = ngspice_time()
    tones = {1: (0.1, 30.0), 2: (0.3, -75.0), 3: (0.05, 140.0)}
    found = harmonics(time, tones_signal(time, tones), F0, PERIODS)
    assert len(found) == 6
    for k, (amplitude, phase_deg) in tones.items():
        assert abs(20 * math.log10(abs(found[k - 1]) / amplitude)) < 0.05
        assert math.degrees(numpy.angle(found[k - 1])) == pytest.approx(phase_deg, abs=0.5)
    for k in (4, 5, 6):
        assert abs(found[k - 1]) < 1e-3


def test_window_ends_at_t_end():
    time = ngspice_time()
    switch = 6 * PERIOD
    signal = numpy.where(time < switch, 0.1, 0.2) * numpy.cos(2 * math.pi * 2 * F0 * time)
    early = harmonics(time, signal, F0, 4, t_end=switch, count=2)
    late = harmonics(time, signal, F0, 4, count=2)
    assert abs(early[1]) == pytest.approx(0.1, rel=0.005)
    assert abs(late[1]) == pytest.approx(0.2, rel=0.005)


@pytest.mark.parametrize("periods, t_end", [
    (PERIODS, 13 * PERIOD),
    (13, None),
    (PERIODS, 5 * PERIOD),
])
def test_window_outside_data(periods, t_end):
    time = ngspice_time()
    with pytest.raises(ValueError):
        harmonics(time, numpy.sin(time * F0), F0, periods, t_end=t_end)


def test_time_not_increasing():
    time = ngspice_time()
    time[100] = time[99]
    with pytest.raises(ValueError):
        harmonics(time, numpy.sin(time * F0), F0, PERIODS)


# --------------------------------------------------------------------------
# Power
# --------------------------------------------------------------------------

def test_dbm():
    # 0.3162 V peak into 100 ohm: 0.1 / 200 W = 0.5 mW = -3.0103 dBm
    assert dbm(math.sqrt(0.1)) == pytest.approx(-3.0103, abs=1e-4)
    # 1 V peak into 50 ohm: 10 mW = 10 dBm
    assert dbm(1.0, load_ohm=50.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm(0.0) == -math.inf


# --------------------------------------------------------------------------
# Doubler figures
# --------------------------------------------------------------------------

def test_gain_and_suppression():
    time = ngspice_time()
    tones = {1: (0.1, 10.0), 2: (0.3, 50.0), 3: (0.05, -20.0)}
    figures = doubler_figures(time, tones_signal(time, tones), F0, PIN_DBM, PERIODS)

    # 0.3 V peak into 100 ohm: 0.45 mW = -3.4679 dBm, against -5 dBm in
    assert figures["h2_dbm"] == pytest.approx(-3.4679, abs=0.05)
    assert figures["gain_db"] == pytest.approx(1.5321, abs=0.05)

    # 0.1 V peak: 0.05 mW = -13.0103 dBm
    assert figures["h1_dbm"] == pytest.approx(-13.0103, abs=0.05)
    assert figures["suppression_dbc"] == pytest.approx(9.5424, abs=0.05)

    # 0.05 V peak: 0.0125 mW = -19.0309 dBm
    assert figures["h3_dbm"] == pytest.approx(-19.0309, abs=0.05)
    assert figures["tone_margin_db"] == pytest.approx(9.5424, abs=0.05)


@pytest.mark.parametrize("first, third, margin_db", [
    (0.1, 0.05, 9.5424),
    (0.02, 0.15, 6.0206),
])
def test_tone_margin_picks_worst(first, third, margin_db):
    time = ngspice_time()
    tones = {1: (first, 0.0), 2: (0.3, 0.0), 3: (third, 0.0)}
    figures = doubler_figures(time, tones_signal(time, tones), F0, PIN_DBM, PERIODS)
    assert figures["tone_margin_db"] == pytest.approx(margin_db, abs=0.05)


@pytest.mark.parametrize("worst", [4, 5, 6])
def test_tone_margin_upper_tones(worst):
    time = ngspice_time()
    tones = {1: (0.01, 0.0), 2: (0.3, 0.0), 3: (0.01, 0.0), worst: (0.1, 45.0)}
    figures = doubler_figures(time, tones_signal(time, tones), F0, PIN_DBM, PERIODS)
    assert figures["tone_margin_db"] == pytest.approx(9.5424, abs=0.05)
    assert figures["suppression_dbc"] == pytest.approx(29.5424, abs=0.05)


def test_figures_below_doubling():
    time = ngspice_time()
    tones = {1: (0.3, 0.0), 2: (0.1, 0.0)}
    figures = doubler_figures(time, tones_signal(time, tones), F0, PIN_DBM, PERIODS)
    assert figures["suppression_dbc"] == pytest.approx(-9.5424, abs=0.05)
    assert figures["tone_margin_db"] == pytest.approx(-9.5424, abs=0.05)
