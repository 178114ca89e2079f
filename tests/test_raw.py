# ==========================================================================
# test_raw.py   ngspice raw reader on a simulated file
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from ligduo.raw import RawFileError, read_raw
from ligduo.spectrum import harmonics

CASES    = Path(__file__).parent / "cases"

AMPLITUDE = 0.5
FREQUENCY = 1e6
TAU       = 1e3 * 100e-12


# The raw file is simulated for each test session, not committed. A
# missing ngspice fails the session, because the reader is then untested.
@pytest.fixture(scope="session")
def sine_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sine")
    shutil.copy(CASES / "sine.sp", folder)
    subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    return folder / "sine.raw"


def binary_offset(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def copy_with(tmp_path, data):
    path = tmp_path / "copy.raw"
    path.write_bytes(data)
    return path


# --------------------------------------------------------------------------
# Good file
# --------------------------------------------------------------------------

def test_trace_names(sine_raw):
    waves = read_raw(sine_raw)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert len({len(wave) for wave in waves.values()}) == 1


def test_source_values(sine_raw):
    waves = read_raw(sine_raw)
    time = waves["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(5e-6, rel=1e-9)
    expected = AMPLITUDE * numpy.sin(2 * numpy.pi * FREQUENCY * time)
    assert numpy.max(numpy.abs(waves["v(a)"] - expected)) < 1e-6


def test_filter_output_tone(sine_raw):
    waves = read_raw(sine_raw, traces=["TIME", "v(b)"])
    assert list(waves) == ["time", "v(b)"]
    tone = harmonics(waves["time"], waves["v(b)"], FREQUENCY, periods=2, count=1)[0]
    response = 1.0 / (1.0 + 2j * numpy.pi * FREQUENCY * TAU)
    # sin is cos shifted by -90 degrees
    expected = AMPLITUDE * response * -1j
    assert abs(tone - expected) < 1e-3 * AMPLITUDE


# --------------------------------------------------------------------------
# Bad files
# --------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(copy_with(tmp_path, b""))


def test_missing_trace(sine_raw):
    with pytest.raises(RawFileError, match=r"v\(c\)"):
        read_raw(sine_raw, traces=["time", "v(c)"])


@pytest.mark.parametrize("cut", ["half", "into_binary", "header_only"])
def test_truncated(tmp_path, cut, sine_raw):
    data = sine_raw.read_bytes()
    length = {
        "half":        len(data) // 2,
        "into_binary": binary_offset(data) + 5,
        "header_only": binary_offset(data),
    }[cut]
    with pytest.raises(RawFileError):
        read_raw(copy_with(tmp_path, data[:length]))


@pytest.mark.parametrize("keyword", [b"Title:", b"Plotname:"])
def test_garbled_header(tmp_path, keyword, sine_raw):
    data = bytearray(sine_raw.read_bytes())
    start = data.index(keyword)
    data[start:start + 64] = b"\xa5" * 64
    with pytest.raises(RawFileError):
        read_raw(copy_with(tmp_path, bytes(data)))


def test_not_a_raw_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(copy_with(tmp_path, b"plain text\n" * 20))
