# ==========================================================================
# test_loadline.py   peak Vce against the differential load
# ==========================================================================

import pytest

from ligduo import loadline

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, name, points):
    lines = [HEADER, "gain_76,tt rdiff=100.0 temp=-40.0 vdd=3.465,7.1,dB,schematic\n"]
    for corner, rdiff, temp, vce in points:
        lines.append(f"vce_peak,{corner} rdiff={rdiff} temp={temp} vdd=3.465,{vce},V,schematic\n")
    path = tmp_path / name
    path.write_text("".join(lines))
    return path


def sweep(corner, by_load):
    return [(corner, rdiff, temp, vce) for rdiff, pair in by_load.items() for temp, vce in zip((-40.0, 105.0), pair)]


def test_largest_load_is_the_last_one_that_every_corner_holds(tmp_path):
    typical = values(tmp_path, "tt.csv", sweep("tt", {100.0: (1.33, 1.30), 140.0: (1.45, 1.35), 200.0: (1.54, 1.36)}))
    slow = values(tmp_path, "slow.csv", sweep("slow_cold", {100.0: (1.36, 1.18), 140.0: (1.52, 1.2), 200.0: (1.6, 1.3)}))
    assert loadline.largest_load(loadline.read([typical, slow])) == 100.0
    assert loadline.largest_load(loadline.read([slow, typical])) == 100.0
    assert loadline.largest_load(loadline.read([typical])) == 140.0


def test_a_hot_peak_counts_as_well_as_a_cold_one(tmp_path):
    hot = values(tmp_path, "hot.csv", sweep("fast_hot", {100.0: (1.2, 1.42), 140.0: (1.3, 1.51)}))
    assert loadline.largest_load(loadline.read([hot])) == 100.0


def test_no_load_held(tmp_path):
    path = values(tmp_path, "tt.csv", sweep("tt", {100.0: (1.6, 1.3)}))
    assert loadline.largest_load(loadline.read([path])) is None


def test_a_missing_point_fails(tmp_path):
    points = sweep("tt", {100.0: (1.33, 1.30), 140.0: (1.45, 1.35)})
    path = values(tmp_path, "tt.csv", points[:-1])
    other = values(tmp_path, "slow.csv", sweep("slow_cold", {100.0: (1.36, 1.18), 140.0: (1.52, 1.2)}))
    with pytest.raises(ValueError, match="differ"):
        loadline.largest_load(loadline.read([path, other]))


@pytest.mark.parametrize("text", ["", "plain text\n", HEADER + "vce_peak,tt somewhere,1.3,V,schematic\n",
                                  HEADER + "vce_peak,tt rdiff=100.0 temp=27.0 vdd=3.3,,V,schematic\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        loadline.read([path])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loadline.read([tmp_path / "none.csv"])
