# ==========================================================================
# test_density.py   kit resistor current against its rating
# ==========================================================================

import os
import pathlib
import subprocess

import pytest

from ligduo import netlist, post
from ligduo.raw import RawFileError, read_raw

CASES    = pathlib.Path(__file__).parent / "cases"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"


def _flows(currents):
    waves = {}
    for path, current in currents.items():
        waves[f"v(n.{path}.nr1#flow(b_re1))"] = [current]
        waves[f"v(n.{path}.nr1#flow(b_re2))"] = [-current]
    return waves


def _load(ratio, path):
    return netlist.Load(ratio, path, "rppd", ratio * 2.4e-3, 2e-6)


# --------------------------------------------------------------------------
# Walker
# --------------------------------------------------------------------------

def test_walker_finds_every_kit_resistor_with_its_parameters():
    found = {device.path: device for device in netlist.devices(CASES / "resistors.sp")}
    assert set(found) == {"xfeet.xrwide", "xfeet.xrlong", "xrfoot"}
    assert found["xfeet.xrwide"].kind == "rppd"
    assert found["xfeet.xrwide"].nets == {"plus": "a", "minus": "xfeet.mid", "bn": "0"}
    assert found["xfeet.xrwide"].parameters == {"w": "2u", "l": "4.55u", "m": "2"}
    assert found["xfeet.xrlong"].parameters == {"w": "0.5u", "l": "10u", "b": "3"}
    assert found["xrfoot"].kind == "rsil"


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("4.55u", 4.55e-6), ("0.5e-6", 0.5e-6), ("1meg", 1e6), ("3m", 3e-3), ("2um", 2e-6),
])
def test_spice_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


# --------------------------------------------------------------------------
# Ratio against rating
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, current, ratio", [
    ("rppd",  2e-6,   2.4e-3,  1.0),
    ("rppd",  2e-6,   -4.8e-3, 2.0),
    ("rhigh", 0.5e-6, 0.3e-3,  1.0),
    ("rhigh", 0.5e-6, 0.6e-3,  2.0),
    ("rsil",  6e-6,   5.1e-3,  1.0),
    ("rsil",  6e-6,   10.2e-3, 2.0),
    ("rsil",  0.5e-6, 0.6e-3,  2.0),
])
def test_ratio_has_known_answers(kind, width, current, ratio):
    assert netlist.resistor_ratio(kind, width, current) == pytest.approx(ratio)


@pytest.mark.parametrize("width, contacts", [
    (0.5e-6, 1), (0.64e-6, 2), (0.84e-6, 2), (2e-6, 6), (6e-6, 17),
])
def test_rsil_contacts_follow_the_kit_count(width, contacts):
    assert netlist.rsil_contacts(width) == contacts


def test_copies_and_bends_do_not_divide_the_current_of_one_copy():
    devices = netlist.devices(CASES / "resistors.sp")
    loads = netlist.resistor_loads(devices, _flows({"xfeet.xrwide": 2.4e-3, "xfeet.xrlong": -0.6e-3,
                                                    "xrfoot": 5.1e-3}))
    ratios = {load.path: load.ratio for load in loads}
    assert ratios == pytest.approx({"xfeet.xrwide": 1.0, "xfeet.xrlong": 2.0, "xrfoot": 1.0})


# --------------------------------------------------------------------------
# Worst over resistors and trim codes
# --------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, where", [
    ({"xfeet.xrwide": 4.0e-3, "xfeet.xrlong": 0.1e-3}, {"xfeet.xrwide": 3.0e-3, "xfeet.xrlong": 0.2e-3}, "xfeet.xrwide"),
    ({"xfeet.xrwide": 1.0e-3, "xfeet.xrlong": 0.4e-3}, {"xfeet.xrwide": 2.0e-3, "xfeet.xrlong": 0.5e-3}, "xfeet.xrlong"),
])
def test_worst_resistor_is_picked_in_either_order(first, second, where):
    devices = netlist.devices(CASES / "resistors.sp")
    for one, other in ((first, second), (second, first)):
        runs = {"0": netlist.resistor_loads(devices, _flows(dict(one, xrfoot=1e-3))),
                "+31": netlist.resistor_loads(devices, _flows(dict(other, xrfoot=1e-3)))}
        (top, _), _ = post.density(runs)
        assert top.path == where


@pytest.mark.parametrize("order", [("0", "-31"), ("-31", "0")])
def test_worst_trim_code_is_kept_for_each_resistor(order):
    loads = {"0": [_load(1.6, "xa"), _load(0.5, "xb")], "-31": [_load(1.9, "xa"), _load(0.85, "xb")]}
    (top, code), watched = post.density({key: loads[key] for key in order})
    assert (top.path, top.ratio, code) == ("xa", 1.9, "-31")
    assert [(load.path, load.ratio, code) for load, code in watched] == [("xa", 1.9, "-31"), ("xb", 0.85, "-31")]


def test_nothing_near_rating_gives_an_empty_list():
    (top, code), watched = post.density({"0": [_load(0.3, "xa"), _load(0.7, "xb")]})
    assert (top.path, code, watched) == ("xb", "0", [])


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_current_raises():
    devices = netlist.devices(CASES / "resistors.sp")
    with pytest.raises(netlist.NetlistError, match="xrfoot"):
        netlist.resistor_loads(devices, _flows({"xfeet.xrwide": 1e-3, "xfeet.xrlong": 1e-4}))


def test_ends_that_disagree_raise():
    devices = netlist.devices(CASES / "resistors.sp")
    waves = _flows({"xfeet.xrwide": 1e-3, "xfeet.xrlong": 1e-4, "xrfoot": 1e-3})
    waves["v(n.xrfoot.nr1#flow(b_re2))"] = [-0.5e-3]
    with pytest.raises(netlist.NetlistError, match="disagree"):
        netlist.resistor_loads(devices, waves)


@pytest.mark.parametrize("parameters", [
    "l=2u", "w={wide} l=2u", "w=2..u", "w=2", "w=0.2u", "w=2u m=0", "w=2u b=1.5", "w=2u b=-1",
])
def test_garbled_parameters_raise(tmp_path, parameters):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\nxr a 0 0 rppd {parameters}\n.end\n")
    devices = netlist.devices(deck)
    with pytest.raises(netlist.NetlistError):
        netlist.resistor_loads(devices, _flows({"xr": 1e-3}))


def test_netlist_without_kit_resistors_raises():
    with pytest.raises(netlist.NetlistError):
        netlist.resistor_loads(netlist.devices(CASES / "nested.sp"), {})


def test_missing_runs_raise(tmp_path):
    (tmp_path / "run.sp").write_text((CASES / "resistors.sp").read_text())
    with pytest.raises(RawFileError, match="expected 10 biased"):
        post.stress(tmp_path)


# --------------------------------------------------------------------------
# Whole chain through ngspice
# --------------------------------------------------------------------------

# Exact source currents through the kit's own models check the naming of the
# branch currents and that ngspice reports them for one copy.
def test_ngspice_currents_give_the_known_ratios(tmp_path):
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{MODELS}/osdi/r3_cmc.osdi'\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Kit resistors driven by exact currents\n"
                    f".lib {MODELS}/models/cornerRES.lib res_wcs\n"
                    ".temp 105\n"
                    f".include {CASES / 'resistor_sources.inc'}\n"
                    f".control\nop\nwrite {tmp_path / 'op.raw'}\n.endc\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    loads = netlist.resistor_loads(netlist.devices(deck), read_raw(tmp_path / "op.raw"))
    ratios = {load.path: load.ratio for load in loads}
    assert ratios == pytest.approx({"xrwide": 1.0, "xrlong": 2.0, "xrfoot": 1.0, "xpair.xrunit": 1.0}, rel=1e-6)
