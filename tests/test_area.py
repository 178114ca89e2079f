# ==========================================================================
# test_area.py   macro area estimate
# ==========================================================================

import json
import pathlib

import pytest

from ligduo import area

CASES = pathlib.Path(__file__).parent / "cases"


def test_device_area_adds_each_kind():
    expected = 3 * area.HBT_UM2 + 2 * 5 + 10 * 10 + 4 * 0.5
    assert area.device_area(CASES / "area_block.sp") == pytest.approx(expected, rel=1e-9)


def test_coil_side_grows_with_inductance():
    small, large = area.coil_side_m(50e-12), area.coil_side_m(115e-12)
    assert 2 * area.KEEP_M < small < large


def test_estimate_needs_the_core_area(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(KeyError):
        area.main(["area", str(report)])
