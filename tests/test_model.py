"""Tests of the real-number model through its run top"""

import math
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BINARY = os.path.join(ROOT, "build", "model", "model_run")
SPECTRUM = os.path.join(ROOT, "benches", "spectrum.py")
IDEAL = os.path.join(CASES, "model_ideal.txt")
TYPICAL = os.path.join(CASES, "model_typical.txt")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spectrum  # noqa: E402

RECORD = 2 ** 16
SIGNAL_BIN = 67
AMPLITUDE = 0.4
CLOCK_HZ = 1.024e6
BIN_HZ = CLOCK_HZ / RECORD


@pytest.fixture(scope="module", autouse=True)
def build():
    print("building the model with make")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def run(tmp_path, *arguments, params=IDEAL, name="record.txt"):
    """Run the model and return its printed figures and its record (bs, x1, x2 a row)"""
    path = tmp_path / name
    result = subprocess.run([BINARY, f"+params={params}", f"+out={path}", *arguments],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            figures[words[0]] = float(words[1])
    return figures, numpy.loadtxt(path, ndmin=2)


def sine_sndr(tmp_path, *arguments, params=IDEAL):
    figures, record = run(tmp_path, f"+cycles={RECORD}", f"+amplitude={AMPLITUDE}", f"+bin={SIGNAL_BIN}",
                          f"+record={RECORD}", *arguments, params=params)
    return spectrum.sndr_db(2 * record[:, 0] - 1, SIGNAL_BIN)


def noise_bins():
    edge = spectrum.band_bins(RECORD)
    signal = range(SIGNAL_BIN - spectrum.SIGNAL_SPREAD, SIGNAL_BIN + spectrum.SIGNAL_SPREAD + 1)
    return [k for k in range(spectrum.DC_BINS, edge + 1) if k not in signal]


def expected_sndr_db(density, quantization_db):
    """Signal over in-band noise of one-sided density density(f) plus the ideal loop's own"""
    noise = sum(density(k * BIN_HZ) * BIN_HZ for k in noise_bins())
    signal = AMPLITUDE ** 2 / 2
    return 10 * math.log10(signal / (noise + signal * 10 ** (-quantization_db / 10)))


# Ideal loop

def test_ideal_sndr_through_the_command_line(tmp_path):
    path = tmp_path / "sine.txt"
    subprocess.run([BINARY, f"+params={IDEAL}", f"+cycles={RECORD}", f"+amplitude={AMPLITUDE}",
                    f"+bin={SIGNAL_BIN}", f"+record={RECORD}", f"+out={path}"], check=True)
    result = subprocess.run([sys.executable, SPECTRUM, str(path), "--bin", str(SIGNAL_BIN)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert 84.0 <= float(figures["sndr_db"]) <= 85.2
    assert float(figures["signal_dbfs"]) == pytest.approx(20 * math.log10(AMPLITUDE / 0.8), abs=0.05)


def test_ideal_half_scale_mean(tmp_path):
    figures, record = run(tmp_path, "+cycles=288", "+vin=0.4")
    assert figures["cycles"] == 288
    assert len(record) == 288
    assert numpy.mean(2 * record[32:, 0] - 1) == 0.5
    assert figures["bitstream_mean"] == pytest.approx(numpy.mean(2 * record[:, 0] - 1), abs=1e-6)


def test_first_steps_follow_the_loop(tmp_path):
    _, record = run(tmp_path, "+cycles=3", "+vin=0.4")
    # y = -1 on x2 = 0, then +1 on x2 = 0.2
    assert list(record[:, 0]) == [0, 1, 1]
    assert record[1, 1:] == pytest.approx([0.24, 0.2], abs=1e-6)
    assert record[2, 1:] == pytest.approx([0.16, 0.15], abs=1e-6)


def test_sine_is_applied_on_its_cycle(tmp_path):
    _, record = run(tmp_path, "+cycles=3", "+amplitude=0.4", "+bin=1", "+record=4")
    # vin is 0 in cycle 0 and +0.4 in cycle 1
    assert record[1, 1] == pytest.approx(0.16, abs=1e-6)
    assert record[2, 1] == pytest.approx(0.08, abs=1e-6)


def test_reset_holds_the_integrators(tmp_path):
    _, record = run(tmp_path, "+cycles=2", "+vin=0.4", "+reset_cycles=40")
    assert record[0, 1:] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert record[1, 1:] == pytest.approx([0.24, 0.2], abs=1e-6)


# Finite gain and settling

def test_finite_gain_leaks_and_shrinks_the_step(tmp_path):
    _, record = run(tmp_path, "+cycles=3", "+vin=0.4", "+gain1=10", "+gain2=10")
    # first step 0.24 / (1 + 1.2/10) and 0.2 / (1 + 1.875/10)
    assert record[1, 1:] == pytest.approx([0.2142857, 0.1684211], abs=1e-6)
    # then (x (1 + 1/10) + step) / the same
    assert record[2, 1:] == pytest.approx([0.1390306, 0.1003720], abs=1e-6)


@pytest.mark.parametrize("settings, first", [
    (("+tau1=440e-9",), 0.24 * (1 - math.exp(-1))),
    (("+slew1=2.5e5", "+tau1=100e-9"), 2.5e5 * 440e-9),
    (("+slew1=1e6", "+tau1=50e-9"), 0.24 - 0.05 * math.exp(-5)),
])
def test_first_integrator_settling(tmp_path, settings, first):
    _, record = run(tmp_path, "+cycles=2", "+vin=0.4", *settings)
    assert record[1, 1] == pytest.approx(first, abs=1e-7)
    assert record[1, 2] == pytest.approx(0.2, abs=1e-6)


def test_second_integrator_slews(tmp_path):
    _, record = run(tmp_path, "+cycles=2", "+vin=0.4", "+slew2=1e5")
    assert record[1, 1:] == pytest.approx([0.24, 0.044], abs=1e-7)


# Offsets, trim and comparator

TRIM_BITS = [-1.1e-3, -2.3e-3, -3.7e-3, -8.9e-3, -15.1e-3]


@pytest.mark.parametrize("code, offset", [
    (16, 3e-3), (17, 3e-3 + TRIM_BITS[0]), (18, 3e-3 + TRIM_BITS[1]), (20, 3e-3 + TRIM_BITS[2]),
    (24, 3e-3 + TRIM_BITS[3]), (0, 3e-3 - TRIM_BITS[4]), (31, 3e-3 + sum(TRIM_BITS[:4])),
    (15, 3e-3 + sum(TRIM_BITS[:4]) - TRIM_BITS[4]),
])
def test_offset_follows_the_trim_bits(tmp_path, code, offset):
    bits = [f"+trim_bit{k}={value}" for k, value in enumerate(TRIM_BITS)]
    result = subprocess.run([BINARY, f"+params={IDEAL}", "+cycles=2", "+vin=0", "+offset1=3e-3", f"+trim={code}",
                             f"+out={tmp_path / 'record.txt'}", *bits], capture_output=True, text=True, check=True)
    assert f"offset {1e3 * offset:.4g} mV" in result.stdout
    record = numpy.loadtxt(tmp_path / "record.txt")
    assert record[1, 1] == pytest.approx(0.2 * (offset + 0.8), abs=1e-8)


def test_cal_short_zeroes_the_input(tmp_path):
    _, record = run(tmp_path, "+cycles=2", "+vin=0.4", "+cal_short=1", "+offset1=2e-3")
    assert record[1, 1] == pytest.approx(0.2 * (2e-3 + 0.8), abs=1e-8)


def test_offset_moves_the_mean(tmp_path):
    figures, _ = run(tmp_path, "+cycles=4096", "+vin=0", "+offset1=0.1")
    assert figures["bitstream_mean"] == pytest.approx(0.125, abs=2 / 4096)


def test_second_offset_adds_at_x1(tmp_path):
    _, record = run(tmp_path, "+cycles=2", "+vin=0.4", "+offset2=0.01")
    assert record[1, 2] == pytest.approx(0.2 + 0.625 * 0.01, abs=1e-8)


@pytest.mark.parametrize("offset, hysteresis, first_bit", [
    (1e-3, 0, 1), (-1e-3, 0, 0), (1e-3, 3e-3, 0), (1e-3, 1e-3, 1),
])
def test_comparator_offset_and_hysteresis(tmp_path, offset, hysteresis, first_bit):
    # the first decision is on x2 = 0 after y = -1
    _, record = run(tmp_path, "+cycles=1", "+vin=0", f"+offset_cmp={offset}", f"+hysteresis={hysteresis}")
    assert record[0, 0] == first_bit


# Noise

def test_same_seed_same_record(tmp_path):
    arguments = ("+cycles=4096", "+vin=0.1", "+seed=7")
    _, first = run(tmp_path, *arguments, params=TYPICAL, name="first.txt")
    _, second = run(tmp_path, *arguments, params=TYPICAL, name="second.txt")
    _, other = run(tmp_path, "+cycles=4096", "+vin=0.1", "+seed=8", params=TYPICAL, name="other.txt")
    assert numpy.array_equal(first, second)
    assert not numpy.array_equal(first[:, 1], other[:, 1])


def test_noise_off_is_silent(tmp_path):
    _, quiet = run(tmp_path, "+cycles=4096", "+vin=0.1", "+noise=0", params=TYPICAL, name="quiet.txt")
    settings = [f"+{name}=0" for name in ("noise1_white", "noise1_flicker", "noise2_white", "noise2_flicker",
                                          "ktc1", "ktc2", "sampled1", "sampled2")]
    _, zero = run(tmp_path, "+cycles=4096", "+vin=0.1", *settings, params=TYPICAL, name="zero.txt")
    assert numpy.array_equal(quiet, zero)


@pytest.fixture(scope="module")
def quantization_db(tmp_path_factory):
    return sine_sndr(tmp_path_factory.mktemp("ideal"))


@pytest.mark.parametrize("settings, density", [
    (("+noise1_white=2e-12",), lambda f: 2e-12),
    # a sampled variance v is a one-sided density of 2 v / clock
    (("+ktc1=1.024e-6",), lambda f: 2 * 1.024e-6 / CLOCK_HZ),
    (("+noise1_flicker=2e-10",), lambda f: 2e-10 / f ** 0.84),
    # noise2 reaches the input through (1 - z^-1) / b1
    (("+noise2_white=1e-9",), lambda f: 1e-9 * (2 * math.sin(math.pi * f / CLOCK_HZ) / 0.2) ** 2),
])
def test_noise_density_sets_the_sndr(tmp_path, quantization_db, settings, density):
    expected = expected_sndr_db(density, quantization_db)
    figure = sine_sndr(tmp_path, *settings)
    doubled = expected_sndr_db(lambda f: 2 * density(f), quantization_db)
    print(f"SNDR {figure:.2f} dB, expected {expected:.2f} dB, {doubled:.2f} dB at twice the density")
    assert figure == pytest.approx(expected, abs=1.0)
    assert expected - doubled > 2.5


# Malformed input

@pytest.mark.parametrize("arguments", [
    ["+cycles=8"],
    ["+params=" + os.path.join(CASES, "absent.txt"), "+cycles=8"],
    ["+params=" + os.path.join(CASES, "model_unknown_name.txt"), "+cycles=8"],
    ["+params=" + os.path.join(CASES, "model_missing_name.txt"), "+cycles=8"],
    ["+params=" + os.path.join(CASES, "model_bad_value.txt"), "+cycles=8"],
    ["+params=" + os.path.join(CASES, "model_extra_word.txt"), "+cycles=8"],
    ["+params=" + os.path.join(CASES, "model_twice.txt"), "+cycles=8"],
    ["+params=" + IDEAL],
    ["+params=" + IDEAL, "+cycles=0"],
    ["+params=" + IDEAL, "+cycles=12x"],
    ["+params=" + IDEAL, "+cycles=8", "+vin=abc"],
    ["+params=" + IDEAL, "+cycles=8", "+vin=0.4", "+amplitude=0.4", "+bin=3", "+record=64"],
    ["+params=" + IDEAL, "+cycles=8", "+amplitude=0.4"],
    ["+params=" + IDEAL, "+cycles=8", "+bin=3"],
    ["+params=" + IDEAL, "+cycles=8", "+trim=32"],
    ["+params=" + IDEAL, "+cycles=8", "+trim=-1"],
    ["+params=" + IDEAL, "+cycles=8", "+cal_short=2"],
    ["+params=" + IDEAL, "+cycles=8", "+reset_cycles=1.5"],
    ["+params=" + IDEAL, "+cycles=8", "+noise=2"],
    ["+params=" + IDEAL, "+cycles=8", "+seed=x"],
    ["+params=" + IDEAL, "+cycles=8", "+gain1=abc"],
    ["+params=" + IDEAL, "+cycles=8", "+out=/nonexistent/record.txt"],
])
def test_malformed_input_stops_the_run(arguments):
    result = subprocess.run([BINARY, *arguments], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "cycles =" not in result.stdout


# Icarus

def test_icarus_gives_the_same_record(tmp_path):
    sources = [os.path.join(ROOT, "model", name) for name in
               ("girdlesigma_noise.sv", "girdlesigma_model.sv", "model_run.sv")]
    compiled = tmp_path / "model_run.vvp"
    print("compiling the model with iverilog")
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *sources], check=True)
    arguments = [f"+params={TYPICAL}", "+cycles=2000", "+vin=0.3", "+trim=13"]
    subprocess.run(["vvp", "-n", str(compiled), *arguments, f"+out={tmp_path / 'icarus.txt'}"],
                   check=True, capture_output=True)
    _, verilator = run(tmp_path, *arguments[1:], params=TYPICAL, name="verilator.txt")
    icarus = numpy.loadtxt(tmp_path / "icarus.txt")
    assert numpy.array_equal(icarus[:, 0], verilator[:, 0])
    assert icarus[:, 1:] == pytest.approx(verilator[:, 1:], abs=1e-12)
