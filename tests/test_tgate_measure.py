"""Tests of the transmission gate measurement"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "tgate_measure.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tgate_measure  # noqa: E402
from spicedata import SpiceDataError  # noqa: E402


def run_folder(tmp_path, sweep="tgate_dc_known.txt", cap="tgate_cap_known.txt"):
    if sweep:
        shutil.copy(os.path.join(CASES, sweep), tmp_path / "tgate_dc.txt")
    if cap:
        shutil.copy(os.path.join(CASES, cap), tmp_path / "tgate_cap.txt")
    return str(tmp_path)


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=directory)
    return subprocess.run([sys.executable, SCRIPT], env=environment, cwd=ROOT,
                          capture_output=True, text=True)


def test_known_resistance_and_capacitor(tmp_path):
    figures = tgate_measure.measure(run_folder(tmp_path))
    assert figures["ron_max_kohm"] == pytest.approx(12.0, rel=1e-3)
    assert figures["chain_max_kohm"] == pytest.approx(25.0, rel=1e-3)
    assert figures["cs1_pf"] == pytest.approx(2.0, rel=1e-3)
    assert figures["tau_frac"] == pytest.approx(25e3 * 2e-12 / 488e-9, rel=1e-3)


def test_worst_taken_in_either_order():
    rising = [(0.4, 1e3), (0.9, 2e3), (1.4, 7e3)]
    falling = [(0.4, 7e3), (0.9, 2e3), (1.4, 1e3)]
    assert tgate_measure.worst_resistance(rising) == 7e3
    assert tgate_measure.worst_resistance(falling) == 7e3


def test_levels_outside_the_range_ignored():
    points = [(0.3, 9e9), (0.4, 1e3), (0.9, 4e3), (1.4, 2e3), (1.5, 9e9)]
    assert tgate_measure.worst_resistance(points) == 4e3


def test_script_prints_figures(tmp_path):
    result = run_script(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "ron_max_kohm = 12" in result.stdout
    assert "tau_frac = 0.1025" in result.stdout


def test_short_sweep_fails(tmp_path):
    with pytest.raises(SpiceDataError):
        tgate_measure.measure(run_folder(tmp_path, sweep="tgate_dc_short.txt"))


@pytest.mark.parametrize("sweep, cap", [
    (None, "tgate_cap_known.txt"),
    ("tgate_dc_known.txt", None),
    ("tgate_dc_garbled.txt", "tgate_cap_known.txt"),
])
def test_missing_or_garbled_input_exits_nonzero(tmp_path, sweep, cap):
    result = run_script(run_folder(tmp_path, sweep=sweep, cap=cap))
    assert result.returncode != 0
    assert "=" not in result.stdout
