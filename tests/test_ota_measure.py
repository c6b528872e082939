"""Tests of the OTA gain and loop-gain measurements"""

import cmath
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ota_measure  # noqa: E402


def write_table(path, columns):
    """Write columns as ngspice wrdata does, complex columns as two equal names"""
    names, fields = [], []
    for name, values in columns:
        if any(isinstance(value, complex) for value in values):
            names += [name, name]
            fields.append([complex(value).real for value in values])
            fields.append([complex(value).imag for value in values])
        else:
            names.append(name)
            fields.append(list(values))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*fields):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_script(*args):
    script = os.path.join(ROOT, "benches", "ota_measure.py")
    return subprocess.run([sys.executable, script, *args], capture_output=True, text=True)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# gain: vsum = vout / A0 + k vout^3, so the gain is 1 / (1/A0 + 3 k vout^2)
def cubic_sweep(gain_center, k, shift=0.0, points=45):
    vout = [-0.55 + 1.1 * index / (points - 1) for index in range(points)]
    vsum = [value / gain_center + k * (value - shift) ** 3 for value in vout]
    return vout, vsum


def exact_least_gain(gain_center, k, vout, vsum, swing=0.5):
    gains = []
    for index in range(len(vout) - 1):
        low, high = sorted((vout[index], vout[index + 1]))
        if high > -swing and low < swing:
            gains.append((vout[index + 1] - vout[index]) / (vsum[index + 1] - vsum[index]))
    return min(gains)


def write_gain_case(folder, vout, vsum, cm=0.0, name="ota1"):
    write_table(os.path.join(folder, f"{name}_gain.txt"),
                [("v-sweep", vout), ("vout", vout), ("vsum", vsum), ("cm", [cm] * len(vout))])


def test_least_gain_of_known_curve(tmp_path):
    print("gain of a cubic curve, 70 dB at the centre")
    vout, vsum = cubic_sweep(3162.0, 2e-4)
    write_gain_case(tmp_path, vout, vsum)
    result = run_script("gain", "ota1", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = 20 * math.log10(exact_least_gain(3162.0, 2e-4, vout, vsum))
    assert figures["gain_min_db"] == pytest.approx(expected, abs=0.01)
    # the ends of the swing sit well below the centre
    assert figures["gain_min_db"] < 20 * math.log10(3162.0) - 3


def test_gain_catches_factor_of_two():
    print("a doubled summing-node step halves the gain")
    vout, vsum = cubic_sweep(3162.0, 0.0)
    single = ota_measure.least_gain(vout, vsum)
    double = ota_measure.least_gain(vout, [2 * value for value in vsum])
    assert single == pytest.approx(3162.0, rel=1e-6)
    assert double == pytest.approx(1581.0, rel=1e-6)


def test_gain_rejects_swapped_sign():
    print("a summing node moving against the output is not gain")
    vout, vsum = cubic_sweep(3162.0, 0.0)
    with pytest.raises(ota_measure.MeasureError):
        ota_measure.least_gain(vout, [-value for value in vsum])


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_least_gain_picks_worse_end_either_side(shift):
    print(f"worst end of the swing, cubic centred at {shift} V")
    vout, vsum = cubic_sweep(10000.0, 1e-4, shift=shift)
    worst = ota_measure.least_gain(vout, vsum)
    assert worst == pytest.approx(exact_least_gain(10000.0, 1e-4, vout, vsum), rel=1e-9)
    # the outermost segment at the end farther from the centre of the cubic
    if shift > 0:
        index = min(range(len(vout)), key=lambda i: abs(vout[i] + 0.5))
    else:
        index = min(range(len(vout)), key=lambda i: abs(vout[i] - 0.5)) - 1
    far_end = (vout[index + 1] - vout[index]) / (vsum[index + 1] - vsum[index])
    assert worst == pytest.approx(far_end, rel=1e-9)


def test_gain_needs_the_whole_swing():
    print("a sweep that stops short of +-0.5 V gives no figure")
    vout = [-0.3 + 0.05 * index for index in range(13)]
    vsum = [value / 3000 for value in vout]
    with pytest.raises(ota_measure.MeasureError):
        ota_measure.least_gain(vout, vsum)


def test_common_mode_guard_suppresses_gain(tmp_path):
    print("output common mode 15 mV off: no gain figure, non-zero exit")
    vout, vsum = cubic_sweep(3162.0, 2e-4)
    write_gain_case(tmp_path, vout, vsum, cm=0.015)
    result = run_script("gain", "ota1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "gain_min_db" not in result.stdout


def test_common_mode_guard_in_both_directions():
    print("common-mode guard on both signs")
    assert ota_measure.check_common_mode([0.004, -0.009]) == pytest.approx(0.009)
    with pytest.raises(ota_measure.MeasureError):
        ota_measure.check_common_mode([0.002, -0.011])
    with pytest.raises(ota_measure.MeasureError):
        ota_measure.check_common_mode([0.011, -0.002])


def test_trim_step_sign_and_size(tmp_path):
    print("trim codes 15 and 17 at -1 and +1 mV of input offset")
    gain = 3162.0
    vout, vsum = cubic_sweep(gain, 0.0)
    write_gain_case(tmp_path, vout, vsum)
    for code, offset in ((15, -1e-3), (17, 1e-3)):
        # closed loop of gain -1: vsum = vout / 2, vout = gain (vsum + offset)
        point_vout = gain * offset / (1 - gain / 2)
        point_vsum = point_vout / 2
        write_table(os.path.join(tmp_path, f"ota1_trim{code}.txt"),
                    [("vdd", [1.8]), ("vout", [point_vout]), ("vsum", [point_vsum]), ("cm", [0.0])])
    result = run_script("gain", "ota1", "--trim", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["trim_step_mv"] == pytest.approx(1.0, abs=1e-6)


def test_missing_gain_file_fails(tmp_path):
    print("no table: non-zero exit, no figure")
    result = run_script("gain", "ota1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_trim_file_fails(tmp_path):
    print("trim asked for but not written")
    vout, vsum = cubic_sweep(3162.0, 0.0)
    write_gain_case(tmp_path, vout, vsum)
    result = run_script("gain", "ota1", "--trim", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "gain_min_db" not in result.stdout


def test_garbled_gain_file_fails():
    print("garbled table from tests/cases")
    result = run_script("gain", "ota1", "--dir", os.path.join(CASES, "ota_garbled"))
    assert result.returncode != 0
    assert " = " not in result.stdout


# loop gain: two poles, split into a forward and a return impedance
def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(dc_gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2)), unity


def injections(loop, ratio=0.05):
    """Voltage and current injection results of a loop T with Z_r / Z_f = ratio"""
    forward_gain = loop * (1 + ratio)
    voltage_ratio = forward_gain + ratio
    current_ratio = (1 + forward_gain) / ratio
    vforward = 1 / (1 + voltage_ratio)
    vreturn = -voltage_ratio * vforward
    ireturn = current_ratio / (1 + current_ratio)
    return vforward, vreturn, ireturn


def write_loop_case(folder, loops, frequency, cm=(0.0, 0.0), name="ota1"):
    columns_v = [("frequency", frequency)]
    columns_i = [("frequency", frequency)]
    for phase, loop in enumerate(loops, start=1):
        rows = [injections(value) for value in loop]
        columns_v += [(f"vf{phase}", [complex(row[0]) for row in rows]),
                      (f"vr{phase}", [complex(row[1]) for row in rows])]
        columns_i += [(f"ir{phase}", [complex(row[2]) for row in rows])]
    write_table(os.path.join(folder, f"{name}_loop_v.txt"), columns_v)
    write_table(os.path.join(folder, f"{name}_loop_i.txt"), columns_i)
    write_table(os.path.join(folder, f"{name}_loop_dc.txt"),
                [("vdd", [1.8]), ("cm1", [cm[0]]), ("cm2", [cm[1]])])


FREQUENCY = [10 ** (index / 20) for index in range(181)]


def test_loop_gain_recovers_known_loop():
    print("double injection gives back the loop it was built from")
    loop = [two_pole(f, 1e4, 100.0, 3e7) for f in FREQUENCY]
    rows = [injections(value, ratio=0.3) for value in loop]
    recovered = ota_measure.loop_gain([row[0] for row in rows], [row[1] for row in rows],
                                      [row[2] for row in rows])
    for expected, value in zip(loop, recovered):
        assert abs(value - expected) <= 1e-9 * abs(expected)


def test_phase_margin_of_two_poles():
    print("two-pole loop, margin against the exact answer")
    margin_expected, unity_expected = exact_margin(1e4, 1e3, 1.5e7)
    loop = [two_pole(f, 1e4, 1e3, 1.5e7) for f in FREQUENCY]
    margin, unity = ota_measure.phase_margin(FREQUENCY, loop)
    assert margin == pytest.approx(margin_expected, abs=0.3)
    assert unity == pytest.approx(unity_expected, rel=0.02)


def test_phase_margin_catches_factor_of_two():
    print("doubled loop gain lowers the margin by several degrees")
    base = ota_measure.phase_margin(FREQUENCY, [two_pole(f, 1e4, 1e3, 1.5e7) for f in FREQUENCY])[0]
    doubled = ota_measure.phase_margin(FREQUENCY, [two_pole(f, 2e4, 1e3, 1.5e7) for f in FREQUENCY])[0]
    assert base - doubled > 5


def test_phase_margin_rejects_positive_feedback():
    print("a loop of the wrong sign gives no margin")
    loop = [-two_pole(f, 1e4, 1e3, 1.5e7) for f in FREQUENCY]
    with pytest.raises(ota_measure.MeasureError):
        ota_measure.phase_margin(FREQUENCY, loop)


@pytest.mark.parametrize("order", ["first worse", "second worse"])
def test_loop_picks_lower_margin(tmp_path, order):
    print(f"lower of the two phase margins, {order}")
    weak = [two_pole(f, 1e4, 1e3, 8e6) for f in FREQUENCY]
    strong = [two_pole(f, 1e4, 1e3, 6e7) for f in FREQUENCY]
    loops = (weak, strong) if order == "first worse" else (strong, weak)
    write_loop_case(tmp_path, loops, FREQUENCY)
    result = run_script("loop", "ota1", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = exact_margin(1e4, 1e3, 8e6)[0]
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["pm_deg"] == min(figures["pm1_deg"], figures["pm2_deg"])
    assert figures["pm1_deg"] != pytest.approx(figures["pm2_deg"], abs=1)


def test_loop_common_mode_guard(tmp_path):
    print("phase 2 common mode 12 mV off: no margin printed")
    loop = [two_pole(f, 1e4, 1e3, 3e7) for f in FREQUENCY]
    write_loop_case(tmp_path, (loop, loop), FREQUENCY, cm=(0.001, -0.012))
    result = run_script("loop", "ota1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_missing_current_injection_fails(tmp_path):
    print("current-injection table missing")
    loop = [two_pole(f, 1e4, 1e3, 3e7) for f in FREQUENCY]
    write_loop_case(tmp_path, (loop, loop), FREQUENCY)
    os.remove(os.path.join(tmp_path, "ota1_loop_i.txt"))
    result = run_script("loop", "ota1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_loop_file_fails():
    print("garbled loop table from tests/cases")
    result = run_script("loop", "ota1", "--dir", os.path.join(CASES, "ota_garbled"))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_loop_never_crossing_unity_fails():
    print("a loop that stays above unity gives no margin")
    loop = [complex(1e4) * cmath.exp(-1j * 0.01) for _ in FREQUENCY]
    with pytest.raises(ota_measure.MeasureError):
        ota_measure.phase_margin(FREQUENCY, loop)
