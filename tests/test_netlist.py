# ==========================================================================
# test_netlist.py   flat device list and device voltage peaks
# ==========================================================================

import pathlib

import numpy as np
import pytest

from ligduo import netlist

CASES = pathlib.Path(__file__).parent / "cases"


def test_devices_follow_the_hierarchy():
    found = {device.path: device for device in netlist.devices(CASES / "nested.sp")}
    assert set(found) == {"xtop.xqa", "xtop.xqb", "xtop.xsink.xm1"}
    assert found["xtop.xqa"].nets == {"c": "c", "b": "a", "e": "xtop.tail", "bn": "0"}
    assert found["xtop.xqb"].nets["c"] == "d"
    assert found["xtop.xsink.xm1"].nets == {"d": "xtop.tail", "g": "xtop.xsink.bias", "s": "0", "b": "0"}


def test_missing_include_raises(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.inc\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(deck)


def test_wrong_port_count_raises(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt cell a b\nxq a b b 0 npn13G2\n.ends\nx1 n1 cell\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(deck)


def _waves(c, d):
    time = np.array([0.0, 1.0, 2.0])
    return {"time": time, "v(c)": np.array(c), "v(d)": np.array(d),
            "v(xtop.tail)": np.array([0.5, 0.5, 0.5]), "v(xtop.xsink.bias)": np.array([0.6, 0.6, 0.6])}


@pytest.mark.parametrize("c, d, worst, where", [
    ([1.0, 1.7, 1.2], [1.1, 1.2, 1.3], 1.2, "xtop.xqa"),
    ([1.1, 1.2, 1.3], [1.0, 1.7, 1.2], 1.2, "xtop.xqb"),
])
def test_vce_peak_picks_the_worst_in_either_order(c, d, worst, where):
    devices = netlist.devices(CASES / "nested.sp")
    value, path = netlist.vce_peak(devices, _waves(c, d))
    assert value == pytest.approx(worst)
    assert path == where


def test_lv_peak_reads_every_terminal_pair():
    devices = netlist.devices(CASES / "nested.sp")
    value, path = netlist.lv_peak(devices, _waves([1.0] * 3, [1.0] * 3))
    assert path == "xtop.xsink.xm1"
    assert value == pytest.approx(0.6)


def test_unsaved_node_raises():
    devices = netlist.devices(CASES / "nested.sp")
    waves = _waves([1.0] * 3, [1.0] * 3)
    del waves["v(xtop.tail)"]
    with pytest.raises(netlist.NetlistError):
        netlist.vce_peak(devices, waves)
