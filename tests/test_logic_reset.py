"""Tests of the Icarus reset test on the digital top and on stand-ins"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic")
SCRIPT = os.path.join(ROOT, "benches", "logic_reset.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic_reset  # noqa: E402


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, SCRIPT, "--work", str(tmp_path), *arguments],
                          capture_output=True, text=True)


def test_top_has_no_unknown_output(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert logic_reset.unknown_outputs(result.stdout) == 0


def test_counts_each_unknown_bit(tmp_path):
    # trim[2:1] never reset: two bits of one port
    result = run(tmp_path, "--rtl", os.path.join(CASES, "cal_ctrl_unreset.sv"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert logic_reset.unknown_outputs(result.stdout) == 2


def test_counts_the_decimator_unknown_bits(tmp_path):
    # data[3:0] never reset, and no word boundary within the test
    result = run(tmp_path, "--decimator", os.path.join(CASES, "sinc3_unreset.sv"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert logic_reset.unknown_outputs(result.stdout) == 4


@pytest.mark.parametrize("name", ["cal_ctrl_garbled.sv", "cal_ctrl_missing.sv"])
def test_fails_without_a_compiled_controller(tmp_path, name):
    result = run(tmp_path, "--rtl", os.path.join(CASES, name))
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


@pytest.mark.parametrize("output", ["", "unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 1\n"])
def test_rejects_a_garbled_result(output):
    with pytest.raises(logic_reset.ResetError):
        logic_reset.unknown_outputs(output)
