"""Tests of the vcm_in buffer loop-gain measurement"""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import vcm_buffer_measure  # noqa: E402
from test_ota_measure import figures_of, write_table  # noqa: E402

# shunt current ratio of a nearly ideal break (the gate takes almost nothing)
CURRENT_RATIO = 1e6


def two_pole(frequency, margin_deg, unity_hz=1e6, dc_gain=1e4):
    """Loop gain with a dominant pole and a second pole placed for margin_deg"""
    # second pole at fc / tan(90 - margin), crossover from |T| = 1
    ratio = math.tan(math.radians(90 - margin_deg))
    crossover = unity_hz / math.sqrt(1 + ratio ** 2)
    second = crossover / ratio
    first = unity_hz / dc_gain
    return [dc_gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]


def injections(gain):
    """Voltage and current ratios whose Tian combination gives gain"""
    forward, back, current = [], [], []
    for value in gain:
        voltage_ratio = (1 + value * (CURRENT_RATIO + 2)) / (CURRENT_RATIO - value)
        forward.append(1 + 0j)
        back.append(-voltage_ratio)
        current.append(CURRENT_RATIO / (1 + CURRENT_RATIO) + 0j)
    return forward, back, current


def write_run(folder, margins, offsets=(0.8e-3, -1.1e-3), shift_currents=False):
    frequency = [10 ** (index / 20) for index in range(181)]
    voltages = [("frequency", frequency)]
    currents = [("frequency", [f * (1.01 if shift_currents else 1) for f in frequency])]
    for phase, margin in zip((1, 2), margins):
        forward, back, current = injections(two_pole(frequency, margin))
        voltages += [(f"vf{phase}", forward), (f"vr{phase}", back)]
        currents.append((f"ir{phase}", current))
    write_table(os.path.join(folder, "vcm_buffer_loop_v.txt"), voltages)
    write_table(os.path.join(folder, "vcm_buffer_loop_i.txt"), currents)
    write_table(os.path.join(folder, "vcm_buffer_loop_dc.txt"),
                [("offset1", [offsets[0]]), ("offset2", [offsets[1]])])


def run_script(folder):
    script = os.path.join(ROOT, "benches", "vcm_buffer_measure.py")
    return subprocess.run([sys.executable, script, "--dir", str(folder)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("margins, worst", [((60, 45), 45), ((45, 60), 45), ((72, 58), 58)])
def test_known_margins_lower_one_taken(tmp_path, margins, worst):
    write_run(tmp_path, margins)
    figures = vcm_buffer_measure.measure(str(tmp_path))
    print(figures)
    assert figures["pm1_deg"] == pytest.approx(margins[0], abs=0.2)
    assert figures["pm2_deg"] == pytest.approx(margins[1], abs=0.2)
    assert figures["pm_deg"] == pytest.approx(worst, abs=0.2)


def test_crossover_of_the_worse_phase(tmp_path):
    write_run(tmp_path, (60, 45))
    figures = vcm_buffer_measure.measure(str(tmp_path))
    assert figures["fu_mhz"] == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert figures["fu1_mhz"] == pytest.approx(math.sqrt(3) / 2, rel=0.01)
    assert figures["gain1_db"] == pytest.approx(80, abs=0.1)


def test_offset_reported_in_millivolts(tmp_path):
    write_run(tmp_path, (60, 60), offsets=(0.5e-3, -1.5e-3))
    assert vcm_buffer_measure.measure(str(tmp_path))["offset_mv"] == pytest.approx(1.5)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, (65, 61))
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures_of(result.stdout)["pm_deg"] == pytest.approx(61, abs=0.2)


@pytest.mark.parametrize("damage", ["offset", "frequency", "missing", "garbled"])
def test_bad_run_gives_no_figure(tmp_path, damage):
    write_run(tmp_path, (60, 60), offsets=(25e-3, 0.0) if damage == "offset" else (0.8e-3, 0.0),
              shift_currents=damage == "frequency")
    if damage == "missing":
        os.remove(os.path.join(tmp_path, "vcm_buffer_loop_i.txt"))
    if damage == "garbled":
        with open(os.path.join(tmp_path, "vcm_buffer_loop_v.txt"), "a") as handle:
            handle.write("1e9 nan\n")
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
