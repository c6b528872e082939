"""Tests of the model benches' deck composition, model runs and comparison"""

import math
import os
import stat

import pytest

import command_bench
import model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECK = """Bench title
.include design/block.sp
.param gain=1
vdd vdd 0 1.8
.control
tran 1n 10n
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text(DECK)
    return path


# deck composition

def test_compose_puts_cells_first_and_makes_includes_absolute(deck, tmp_path):
    text = command_bench.compose(deck.name, str(tmp_path), "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    print(text)
    assert lines[0] == "Bench title (model parameters)"
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert f'.include "{tmp_path}/design/block.sp"' in lines
    assert "tran 1n 10n" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_compose_replaces_control_and_appends_params(deck, tmp_path):
    control = ".control\nop\n.endc"
    text = command_bench.compose(deck.name, str(tmp_path), "h", "n", control=control, params={"gain": 2})
    lines = text.splitlines()
    assert "tran 1n 10n" not in lines
    assert lines.count(".control") == 1 and "op" in lines
    assert lines.index(".param gain=2") > lines.index(".param gain=1")


def test_compose_rejects_an_open_control_block(tmp_path):
    (tmp_path / "open.sp").write_text("Title\n.control\ntran 1n 10n\n")
    with pytest.raises(command_bench.BenchError, match="without .endc"):
        command_bench.compose("open.sp", str(tmp_path), "h", "n")


def test_compose_rejects_an_empty_deck(tmp_path):
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(command_bench.BenchError, match="empty"):
        command_bench.compose("empty.sp", str(tmp_path), "h", "n")


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(command_bench.BenchError, match="not run by signoff"):
        command_bench.environment()


# ngspice runs

def test_simulate_runs_a_deck(tmp_path):
    text = "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    folder = command_bench.simulate(text, "divider", str(tmp_path))
    log = open(os.path.join(folder, "divider.log")).read()
    assert "v(b) = 5.0000000000e-01" in log


def test_simulate_fails_on_an_error_line(tmp_path):
    text = "Broken\nv1 a 0 1\nr1 a b 1k\n.include /nonexistent/missing.sp\n.control\nop\n.endc\n.end\n"
    with pytest.raises(command_bench.BenchError, match="ngspice failed"):
        command_bench.simulate(text, "broken", str(tmp_path))


# model runs

def script(tmp_path, body):
    path = tmp_path / "fake_model"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_run_model_reads_figures(tmp_path):
    binary = script(tmp_path, 'echo "code = 17"\necho "offset_after_mv = -0.25"\necho "other text"\n')
    figures = model_bench.run_model(binary, [], "fake")
    assert figures["code"] == 17
    assert figures["offset_after_mv"] == -0.25
    assert figures["seconds"] >= 0


def test_run_model_fails_when_not_built(tmp_path):
    with pytest.raises(model_bench.ModelError, match="not built"):
        model_bench.run_model(str(tmp_path / "absent"), [], "absent")


def test_run_model_fails_on_a_fatal_exit(tmp_path):
    binary = script(tmp_path, 'echo "%Fatal: bad parameter" >&2\nexit 1\n')
    with pytest.raises(model_bench.ModelError, match="bad parameter"):
        model_bench.run_model(binary, [], "fake")


def test_parameters_are_read_back_by_the_model(tmp_path):
    binary = os.path.join(ROOT, "build", "model", "model_run")
    parameters = {}
    for line in open(os.path.join(ROOT, "tests", "cases", "model_typical.txt")):
        words = line.split()
        if words and not words[0].startswith("#"):
            parameters[words[0]] = float(words[1])
    path = tmp_path / "model.params"
    model_bench.write_parameters(parameters, str(path), "a test")
    figures = model_bench.run_model(binary, [f"+params={path}", "+noise=0", "+cycles=512", "+vin=0.4"], "model_run")
    print(f"bitstream mean {figures['bitstream_mean']}")
    assert figures["bitstream_mean"] == pytest.approx(0.5, abs=0.02)


# comparison with the transistors

def test_compare_equal_bitstreams():
    bits = [cycle % 2 for cycle in range(model_bench.COUNTED)]
    figures = model_bench.compare(bits, bits, 0.0)
    assert figures["mean_diff_pct"] == 0
    assert figures["bits_differing"] == 0
    assert figures["first_differing_cycle"] == -1


def test_compare_one_flipped_bit_is_two_counts():
    transistor = [cycle % 2 for cycle in range(model_bench.COUNTED)]
    model = list(transistor)
    model[10] = 1 - model[10]
    figures = model_bench.compare(model, transistor, 0.0)
    assert figures["mean_diff_pct"] == pytest.approx(100 * 2 / model_bench.COUNTED)
    assert figures["first_differing_cycle"] == 10


def test_compare_rejects_a_short_record():
    bits = [0] * (model_bench.COUNTED - 1)
    with pytest.raises(model_bench.ModelError, match="counted cycles"):
        model_bench.compare(bits, [0] * model_bench.COUNTED, 0.0)


def test_inband_parts_of_known_parameters():
    print("in-band noise parts of known model parameters")
    parameters = {"clock": 1.024e6, "noise_floor_hz": 15.625, "b1": 0.2, "ktc1": 8.0e-9, "sampled1": 5.0e-9,
                  "noise1_white": 5.0e-16, "noise1_flicker": 5.0e-12, "noise1_exponent": 0.85,
                  "noise2_white": 4.0e-15, "ktc2": 4.0e-8, "sampled2": 1.6e-8}
    parts = model_bench.inband_parts(parameters)
    assert parts["ktc_inband_v2"] == pytest.approx(8.0e-9 / 128)
    assert parts["ota1_sampled_inband_v2"] == pytest.approx(5.0e-9 / 128)
    assert parts["ota1_white_inband_v2"] == pytest.approx(5.0e-16 * 4000)
    # an exponent near 1 gives the logarithm of the band over the lowest bin
    parameters["noise1_exponent"] = 1.0 - 1e-9
    assert model_bench.inband_parts(parameters)["ota1_flicker_inband_v2"] == pytest.approx(
        5.0e-12 * math.log(4000 / 15.625), rel=1e-6)
    per_cycle = 4.0e-15 * 512e3 + 4.0e-8 + 1.6e-8
    assert parts["ota2_inband_v2"] == pytest.approx(per_cycle * math.pi ** 2 / (3 * 0.04 * 128 ** 3))
