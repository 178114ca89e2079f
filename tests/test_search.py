# ==========================================================================
# test_search.py   production trim search on synthetic tester readings
# ==========================================================================

import math

import pytest

from ligduo.search import TrimResult, search, trim_pins

VT    = 25.85e-3
LSB   = 0.25e-3
FORCE = 26e-3


def tanh_squared(vin, vertex, scale):
    return 1.8 + scale * math.tanh((vin - vertex) / (2 * VT)) ** 2


def parabola(vin, vertex, scale):
    return 1.8 + 40.0 * scale * (vin - vertex) ** 2


def make_reader(transfer, offset, scale, trim_direction):
    # The trim code moves the vertex of the DC transfer by one LSB per step.
    def read(code):
        vertex = offset - trim_direction * code * LSB
        return transfer(FORCE, vertex, scale) - transfer(-FORCE, vertex, scale)
    return read


def reader_and_polarity(transfer, needed, scale, trim_direction):
    read = make_reader(transfer, trim_direction * needed * LSB, scale, trim_direction)
    polarity = 1 if scale * trim_direction > 0 else -1
    assert (read(1) - read(-1)) * polarity > 0
    return read, polarity


# --------------------------------------------------------------------------
# Null found
# --------------------------------------------------------------------------

@pytest.mark.parametrize("transfer", [tanh_squared, parabola])
@pytest.mark.parametrize("trim_direction", [1, -1])
@pytest.mark.parametrize("scale", [0.4, -0.4])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("needed, expected", [
    (0.04, 0),
    (4.05, 4),
    (11.95, 12),
    (15.95, 16),
    (30.9, 31),
    (40.0, 31),
])
def test_code_nearest_null(transfer, trim_direction, scale, sign, needed, expected):
    read, polarity = reader_and_polarity(transfer, sign * needed, scale, trim_direction)
    result = search(read, polarity)
    assert isinstance(result, TrimResult)
    assert result.code == sign * expected


def test_exact_null_at_zero():
    result = search(lambda code: 0.0 if code == 0 else 1.0, 1)
    assert result.code == 0
    assert result.reads == [(0, 0.0)]


# --------------------------------------------------------------------------
# Order of reads
# --------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_read_order(sign):
    read, polarity = reader_and_polarity(parabola, sign * 11.95, 0.4, 1)
    result = search(read, polarity)
    codes = [code for code, _ in result.reads]
    assert codes[:2] == [0, sign * 16]
    assert codes == [sign * code for code in (0, 16, 8, 12, 10, 11)]
    assert result.reads[2][1] == read(sign * 8)


def test_read_order_low_code():
    read, polarity = reader_and_polarity(parabola, 3.4, -0.4, 1)
    result = search(read, polarity)
    codes = [code for code, _ in result.reads]
    assert codes == [0, 16, 8, 4, 2, 3]
    assert result.code == 3


def test_tie_keeps_floor():
    # d(4) = 1 and d(5) = -1 leave the null exactly halfway
    result = search(lambda code: 9.0 - 2.0 * code, -1)
    assert result.code == 4


def test_polarity_checked():
    with pytest.raises(ValueError):
        search(lambda code: 1.0, 0)


# --------------------------------------------------------------------------
# Trim pins
# --------------------------------------------------------------------------

def test_trim_pins():
    assert trim_pins(26) == {"TRIM_SIGN": 1, "TRIM4": 1, "TRIM3": 1, "TRIM2": 0, "TRIM1": 1, "TRIM0": 0}
    assert trim_pins(-5) == {"TRIM_SIGN": 0, "TRIM4": 0, "TRIM3": 0, "TRIM2": 1, "TRIM1": 0, "TRIM0": 1}
    with pytest.raises(ValueError):
        trim_pins(32)
