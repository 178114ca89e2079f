# ==========================================================================
# test_model.py   Verilog-A model compiled and run in ngspice
# ==========================================================================

import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from ligduo import fit, model

CASES = pathlib.Path(__file__).parent / "cases"
ROOT  = pathlib.Path(__file__).parent.parent

# Each session runs in its own process, because libngspice keeps one
# circuit state for the whole process.
SCRIPT = """
import json, pathlib, sys
import numpy as np
from ligduo import model, spectrum, vertex
from ligduo.ngspice import Session

work = pathlib.Path(sys.argv[1])
session = Session(work / "session.log")
results = {}

# small tone at code 0
deck = work / "tone.sp"
card = (work / "model_card.inc").read_text()
deck.write_text(model.MODEL_DECK.format(title="test", vdd=3.3, side=model.SIDE_V, card=card))
session.load(deck)
session.command(f"alter vamp dc={float(sys.argv[2])}")
time, _ = model.transient(session, "vfreq", 39e9)
tones = spectrum.harmonics(time, model.output(session), 39e9, model.PERIODS, count=2)
results["h1"] = abs(tones[0])
results["h2"] = abs(tones[1])

# DC vertex at code +31 and -31
session.load(work / "model_dc.sp")
for sign, level in (("plus", 1.2), ("minus", 0.0)):
    session.command(f"alter vsign dc={level}")
    session.command("dc vdrive -0.02 0.02 0.0005")
    vin = session.vector("v(inp)") - session.vector("v(inn)")
    vout = session.vector("v(outp)") - session.vector("v(outn)")
    results[sign] = vertex.vertex(vin, vout)
print(json.dumps(results))
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not installed"
    osdi = work / "ligduo.osdi"
    result = subprocess.run([openvaf, str(ROOT / "model" / "ligduo.va"), "-o", str(osdi)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return work, osdi


@pytest.fixture(scope="module")
def runs(compiled):
    work, osdi = compiled
    for name in ("model_card.inc", "model_dc.sp"):
        shutil.copy(CASES / name, work / name)
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work), PYTHONPATH=str(ROOT))
    side = math.sqrt(8 * 100 * 1e-3 * 10 ** (-40 / 10)) / 2
    result = subprocess.run([sys.executable, "-c", SCRIPT, str(work), str(side)],
                            capture_output=True, text=True, env=environment, timeout=300, cwd=work)
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1]), side


def test_small_tone_matches_the_square_law_through_both_poles(runs):
    results, side = runs
    # An ideal 100 ohm port sees the open-circuit side voltage as its
    # differential amplitude. The taps pass 0.6 of it at RF, the core
    # squares it, and both poles pass 2f0 at their small-signal gain.
    amplitude = 0.6 * side / 0.1
    current = 8e-3 * amplitude ** 2 / 2
    tank = 1 / abs(fit.tank_admittance(78e9, 0.0, 300, 78e9, 4, 5, 2e-3, 10e-15, 0.1))
    buffer = abs(fit.output_transfer(78e9, 3, 2, 80e9, 1))
    assert results["h2"] == pytest.approx(tank * buffer * current, rel=0.02)
    assert results["h1"] < 1e-3 * results["h2"]


def test_trim_sign_moves_the_vertex_each_way(runs):
    # The taps pass DC whole, so the vertex moves by dv a code at the pins.
    results, _ = runs
    assert results["plus"] == pytest.approx(31 * 0.5e-3, rel=0.01)
    assert results["minus"] == pytest.approx(-31 * 0.5e-3, rel=0.01)


def test_card_needs_every_parameter():
    parameters = {name: 1.0 for name in model.PARAMETERS}
    assert "ligduo_fit ligduo" in model.card(parameters)
    del parameters["vlim"]
    with pytest.raises(ValueError, match="vlim"):
        model.card(parameters)


@pytest.mark.parametrize("resonance", [74e9, 79e9])
def test_tune_finds_the_peak_of_tank_and_buffer(resonance):
    parameters = {"rpeak": 300, "fc": resonance, "q": 20, "rdc": 4, "gin": 0, "cin": 0, "vsw": 0.1,
                  "gain": 3, "gain_dc": 2, "fc_out": 78e9, "q_out": 0.5, "vlim": 10}
    assert model.tune(parameters, 1e-4) == pytest.approx(resonance, abs=1e9)
