# ==========================================================================
# test_stability.py   two-port stability, kick and spur figures
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ligduo import post, stability
from ligduo.raw import RawFileError

CASES = Path(__file__).parent / "cases"


def simulated(folder, gout):
    shutil.copy(CASES / "two_port.sp", folder)
    deck = folder / "two_port.sp"
    deck.write_text(deck.read_text().replace(".param gout = 0", f".param gout = {gout}"))
    subprocess.run(["ngspice", "-b", "two_port.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    return folder


@pytest.fixture(scope="session")
def passive(tmp_path_factory):
    return simulated(tmp_path_factory.mktemp("passive"), 0)


@pytest.fixture(scope="session")
def unstable(tmp_path_factory):
    return simulated(tmp_path_factory.mktemp("unstable"), "-3m")


def uncoupled(rfloat, rground, points=3):
    """Z of two uncoupled pin pairs, each with rground a pin and rfloat across."""
    y = np.zeros((4, 4))
    for p, n in ((0, 1), (2, 3)):
        y[p, p] = y[n, n] = 1 / rground + 1 / rfloat
        y[p, n] = y[n, p] = -1 / rfloat
    return np.repeat(np.linalg.inv(y)[None], points, axis=0)


# --------------------------------------------------------------------------
# Port algebra
# --------------------------------------------------------------------------

def test_differential_port_reads_the_floating_resistor_in_parallel_with_both_grounds():
    zdd = stability.differential(uncoupled(300.0, 100.0))
    assert zdd[0, 1, 1].real == pytest.approx(300.0 * 200.0 / 500.0)
    assert abs(zdd[0, 0, 1]) < 1e-9


def test_common_mode_admittance_is_one_ground_resistor_a_side():
    ycm = stability.common_mode_admittance(uncoupled(300.0, 100.0))
    assert ycm[0].real == pytest.approx(1 / 100.0)


@pytest.mark.parametrize("s, expected", [
    ([[0.5, 0.0], [0.0, 0.5]], 2.0),
    ([[0.0, 0.5], [0.5, 0.0]], 4.0),
    ([[0.0, 0.0], [0.0, 1.2]], 1 / 1.2),
])
def test_mu_of_known_two_ports(s, expected):
    assert stability.mu(np.array([s], dtype=complex))[0] == pytest.approx(expected)


def test_matched_resistor_reflects_nothing():
    assert stability.s_from_z(np.array([[[100.0]]]), 100.0)[0, 0, 0] == pytest.approx(0.0)


# --------------------------------------------------------------------------
# Simulated networks
# --------------------------------------------------------------------------

def test_passive_network_is_unconditionally_stable(passive):
    figures = post.small_signal(passive)
    assert figures["mu_min"] >= 1
    assert figures["cm_conductance_ms"] > 0
    assert figures["s22_max_db"] < 0


def test_negative_output_conductance_is_unstable(unstable):
    figures = post.small_signal(unstable)
    assert figures["mu_min"] < 1
    assert figures["s22_max_db"] > 0
    # a differential conductance leaves the common mode alone
    assert figures["cm_conductance_ms"] > 0


def test_short_sweep_fails():
    frequency = np.linspace(1e9, 100e9, 100)
    with pytest.raises(ValueError, match="300 GHz"):
        stability.figures(frequency, uncoupled(300.0, 100.0, points=100))


def test_missing_run_fails(passive, tmp_path):
    for name in ("inp", "inn", "outp"):
        shutil.copy(passive / f"stability_{name}.raw", tmp_path)
    with pytest.raises(RawFileError):
        post.small_signal(tmp_path)


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_damaged_run_fails(passive, tmp_path, damage):
    for name in stability.PINS:
        shutil.copy(passive / f"stability_{name}.raw", tmp_path)
    path = tmp_path / "stability_outn.raw"
    data = bytearray(path.read_bytes())
    if damage == "truncated":
        data = data[:len(data) // 2]
    else:
        start = data.index(b"Plotname:")
        data[start:start + 64] = b"\xa5" * 64
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError):
        post.small_signal(tmp_path)


# --------------------------------------------------------------------------
# Kicks and driven tones
# --------------------------------------------------------------------------

TIME = np.linspace(0, 2e-9, 8001)


def test_common_mode_kick_reads_the_mean_of_both_outputs():
    ring = 2e-3 * np.sin(2 * np.pi * 120e9 * TIME)
    assert post.kick_ring(TIME, 2.6 + ring, 2.6 + ring, "common") == pytest.approx(4e-3, rel=0.01)
    assert post.kick_ring(TIME, 2.6 + ring, 2.6 + ring, "differential") == 0.0


def test_differential_kick_reads_the_difference():
    ring = 1e-3 * np.sin(2 * np.pi * 66e9 * TIME)
    assert post.kick_ring(TIME, 2.6 + ring, 2.6 - ring, "differential") == pytest.approx(4e-3, rel=0.01)


@pytest.mark.parametrize("spur_db, mode", [(-30.0, "differential"), (-45.0, "differential"), (-30.0, "common")])
def test_spur_margin_finds_a_tone_off_the_harmonics(spur_db, mode):
    f0 = 40.5e9
    time = np.linspace(0, 1.0211e-9, 20001)
    wanted = 0.3 * np.cos(2 * np.pi * 2 * f0 * time)
    spur = 0.3 * 10 ** (spur_db / 20) * np.cos(2 * np.pi * f0 * 26 / 16 * time)
    outp, outn = 2.6 + wanted / 2, 2.6 - wanted / 2
    if mode == "differential":
        outp, outn = outp + spur / 2, outn - spur / 2
    else:
        outp, outn = outp + spur, outn + spur
    margin, where = post.spur_margin(time, outp, outn, f0)
    assert margin == pytest.approx(-spur_db, abs=0.1)
    assert where == pytest.approx(f0 * 26 / 16)


def test_harmonics_are_not_spurs():
    f0 = 40.5e9
    time = np.linspace(0, 1.0211e-9, 20001)
    wanted = 0.3 * np.cos(2 * np.pi * 2 * f0 * time) + 0.1 * np.cos(2 * np.pi * 3 * f0 * time)
    margin, _ = post.spur_margin(time, 2.6 + wanted / 2, 2.6 - wanted / 2, f0)
    assert margin > 80


def test_no_2f0_fails():
    f0 = 40.5e9
    time = np.linspace(0, 1.0211e-9, 20001)
    flat = np.full_like(time, 2.6)
    with pytest.raises(ValueError):
        post.spur_margin(time, flat, flat, f0)
