# ==========================================================================
# test_area.py   macro area from the drawn blocks
# ==========================================================================

import json

import pytest

from ligduo import area


def report(folder, name, figures):
    path = folder / f"{name}.json"
    path.write_text(json.dumps({"figures": figures}))
    return path


def reports(folder):
    return [report(folder, block, {f"{block}.area_um2": 1000.0 * (index + 1), f"{block}.wiring_fF": 5.0})
            for index, block in enumerate(area.BLOCKS)]


def test_coil_side_grows_with_inductance():
    small, large = area.coil_side_m(45e-12), area.coil_side_m(115e-12)
    assert 2 * area.KEEP_M < small < large


def test_drawn_areas_reads_each_block(tmp_path):
    areas = area.drawn_areas(reversed(reports(tmp_path)))
    assert areas == {block: 1000.0 * (index + 1) for index, block in enumerate(area.BLOCKS)}


def test_drawn_areas_needs_every_block(tmp_path):
    with pytest.raises(ValueError, match="ligduo_trimdac"):
        area.drawn_areas(reports(tmp_path)[:3])


def test_drawn_areas_refuses_a_block_twice(tmp_path):
    paths = reports(tmp_path)
    with pytest.raises(ValueError, match="twice"):
        area.drawn_areas(paths + paths[:1])


def test_drawn_areas_refuses_a_report_without_an_area(tmp_path):
    with pytest.raises(ValueError, match="no single"):
        area.drawn_areas([report(tmp_path, "empty", {"spec.gain": 1.0})])
