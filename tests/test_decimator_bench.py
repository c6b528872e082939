"""Tests of the decimator bench: its cases, its parsing of the driver, and a short run"""

import os
import stat
import subprocess
import sys

import pytest

import decimation
import decimator_bench
import sinc3_reference

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "decimator")
SCRIPT = os.path.join(ROOT, "benches", "decimator_bench.py")


def fake_driver(folder, body):
    """A stand-in for the driver binary: a shell script given +in=PATH +out=PATH"""
    path = os.path.join(folder, "driver")
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\nin=${1#+in=}\nout=${2#+out=}\n" + body)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


def test_reads_the_driver_outputs():
    outputs = decimation.read_outputs(os.path.join(CASES, "outputs_good.txt"), 4)
    assert outputs == [(0, 0, 0), (0, 0, 0), (1, 333375, 0), (0, 333375, 0)]


@pytest.mark.parametrize("name", ["outputs_garbled.txt", "outputs_two_fields.txt", "outputs_short.txt",
                                  "outputs_long.txt", "outputs_valid_two.txt", "outputs_wide.txt", "missing.txt"])
def test_rejects_a_bad_output_file(name):
    with pytest.raises(decimation.DecimationError):
        decimation.read_outputs(os.path.join(CASES, name), 4)


def test_reads_the_driver_finishing():
    assert decimation.driver_cycles("decimate: 2504 cycles\n- Verilator: $finish\n") == 2504


@pytest.mark.parametrize("output", ["", "decimate: cycles\n", "decimate: 4 cycles\ndecimate: 4 cycles\n",
                                    "%Error: decimate: line 3 is not 'rst_n cal_short lp osr bs'\n"])
def test_rejects_a_case_without_its_finishing_line(output):
    with pytest.raises(decimation.DecimationError):
        decimation.driver_cycles(output)


def test_fails_a_driver_that_stops_early(tmp_path):
    rows = decimation.stimulus([1] * 4)
    driver = fake_driver(str(tmp_path), 'head -n 3 "$in" | sed "s/.*/0 0 0/" > "$out"\necho "decimate: 3 cycles"\n')
    with pytest.raises(decimation.DecimationError, match="3 cycles of 8"):
        decimator_bench.run_case(driver, str(tmp_path), "short", rows)


def test_fails_a_driver_that_crashes(tmp_path):
    driver = fake_driver(str(tmp_path), 'echo "%Error: out of memory"\nexit 134\n')
    with pytest.raises(decimation.DecimationError, match="exit 134"):
        decimator_bench.run_case(driver, str(tmp_path), "crash", decimation.stimulus([1] * 4))


def test_fails_a_driver_that_writes_too_few_lines(tmp_path):
    driver = fake_driver(str(tmp_path), 'head -n 5 "$in" | sed "s/.*/0 0 0/" > "$out"\necho "decimate: 8 cycles"\n')
    with pytest.raises(decimation.DecimationError, match="5 lines, expected 8"):
        decimator_bench.run_case(driver, str(tmp_path), "few", decimation.stimulus([1] * 4))


def test_counts_mismatching_cycles():
    rows = [(1, 0, 0, 1, 1)] * 4
    expected = [(0, 0, 0), (1, 5, 0), (0, 5, 1), (0, 5, 1)]
    got = [(0, 0, 0), (1, 5, 1), (0, 5, 1), (0, -5, 1)]
    assert [cycle for cycle, _, _, _ in decimator_bench.mismatches(rows, expected, got)] == [1, 3]


def test_lists_a_known_miss_without_counting_it(monkeypatch):
    monkeypatch.setattr(decimator_bench, "LISTED", {"ones_256": "a known difference"})
    assert decimator_bench.tally("zeros_256", 0) == (0, "ok")
    assert decimator_bench.tally("zeros_256", 7)[0] == 7
    count, verdict = decimator_bench.tally("ones_256", 7)
    assert count == 0 and verdict.startswith("listed miss")
    # a listed case that matches fails, so that the list stays true
    assert decimator_bench.tally("ones_256", 0)[0] == 1


def test_lists_only_cases_that_exist():
    names = {name for name, _ in decimator_bench.cases()} | {"model_sine"}
    assert set(decimator_bench.LISTED) <= names


def test_cases_are_fixed_and_named_once():
    first = decimator_bench.cases()
    names = [name for name, _ in first]
    assert len(names) == len(set(names))
    assert first == decimator_bench.cases()
    for name, rows in first:
        assert all(row[0] == 0 for row in rows[:decimation.RESET_CYCLES]), name
        assert rows[decimation.RESET_CYCLES][0] == 1, name


def test_every_osr_code_and_both_full_scales_are_run():
    listed = dict(decimator_bench.cases())
    start = decimation.RESET_CYCLES
    for code in range(4):
        assert {row[3] for row in listed[f"random_osr{code:02b}"]} == {code}
    for length in (64, 256):
        for name, sign in ((f"ones_{length}", 1), (f"zeros_{length}", -1)):
            settled = [data for _, data, flag in sinc3_reference.words(sinc3_reference.simulate(listed[name])) if flag]
            assert settled and set(settled) == {sign * length ** 3}, name
    biased = [row[4] for row in listed["biased_256"][start:]]
    assert 0.85 < sum(biased) / len(biased) < 0.95


def test_calibration_holds_cal_short_for_20896_cycles():
    rows = dict(decimator_bench.cases())["calibration_recal"]
    start = decimation.RESET_CYCLES
    shorted = [row[1] for row in rows[start:]]
    assert shorted[:20896] == [1] * 20896
    assert shorted[20896] == 0
    assert 0 < sum(shorted[20896:]) < len(shorted) - 20896


def test_word_schedule_gives_the_listed_lengths():
    lengths = [64, 128, 256, 64, 64]
    changes, count = decimator_bench.word_schedule(lengths, 10)
    outputs = sinc3_reference.simulate(decimation.stimulus([1] * count, osr=changes))
    ends = [cycle - decimation.RESET_CYCLES for cycle, _, _ in sinc3_reference.words(outputs)]
    assert [later - earlier for earlier, later in zip(ends, ends[1:])] == lengths


def test_stimulus_places_steps_and_resets():
    rows = decimation.stimulus([1, 0, 1, 0, 1], osr={0: 2, 3: 0}, lp=1, reset=[2])
    start = decimation.RESET_CYCLES
    assert [row[3] for row in rows] == [2] * start + [2, 2, 2, 0, 0]
    assert [row[0] for row in rows[start:]] == [1, 1, 0, 1, 1]
    assert [row[4] for row in rows[start:]] == [1, 0, 1, 0, 1]
    assert all(row[2] == 1 for row in rows)


def test_fails_without_the_model(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--work", str(tmp_path), "--model",
                             str(tmp_path / "missing"), "--only", "model_sine"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "make model" in result.stderr
    assert "failures =" not in result.stdout


def test_runs_three_cases(tmp_path):
    print("building the decimator's driver for three cases")
    result = subprocess.run([sys.executable, SCRIPT, "--work", str(tmp_path),
                             "--only", "ones_256", "osr_before_boundary", "lp_pulse"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "case ones_256: ok" in result.stdout
    assert "failures = 0\ncases = 3" in result.stdout
    assert result.stdout.strip().endswith("cases = 3")
