# ==========================================================================
# test_ngspice.py   shared-library session on small decks
# ==========================================================================

import os
import pathlib
import subprocess
import sys

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
ROOT  = pathlib.Path(__file__).parent.parent

# Each session runs in its own process, because libngspice keeps one
# circuit state for the whole process and cannot recover after an error.
SCRIPT = """
import sys
from ligduo.ngspice import NgspiceError, Session
session = Session(sys.argv[1])
try:
    session.load(sys.argv[2])
    session.command("op")
    print("mid =", session.scalar("v(mid)"))
except NgspiceError as error:
    print("error:", error)
    sys.exit(3)
"""


def run(tmp_path, deck, init_lines=("set num_threads=1",)):
    if init_lines is not None:
        (tmp_path / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    if init_lines is None:
        environment.pop("SPICE_USERINIT_DIR")
    return subprocess.run([sys.executable, "-c", SCRIPT, str(tmp_path / "session.log"), str(deck)],
                          capture_output=True, text=True, env=environment, timeout=60)


def test_divider_reads_its_middle_node(tmp_path):
    result = run(tmp_path, CASES / "divider.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(1.0, abs=1e-9)


def test_missing_model_raises(tmp_path):
    result = run(tmp_path, CASES / "unknown_model.sp")
    assert result.returncode == 3
    assert "error:" in result.stdout


def test_missing_start_up_folder_raises(tmp_path):
    result = run(tmp_path, CASES / "divider.sp", init_lines=None)
    assert result.returncode != 0
    assert "SPICE_USERINIT_DIR" in result.stdout + result.stderr
