"""Tests of the clock generator measurement on synthetic phase edges"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "clkgen_measure.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clkgen_measure  # noqa: E402
from spicedata import SpiceDataError  # noqa: E402

SUPPLY = 1.8
PERIOD = 976.5625e-9
FIRST_RISE = 100.5e-9
CYCLES = 8
RAMP = 0.2e-9
NS = 1e-9

# edge times after the clock edge, in ns: (signal, turns its switch on)
AFTER_RISE = {"v(p2e)": 3, "v(p2)": 7, "select": 8, "v(p1e)": 14, "v(p1)": 15, "v(clk_cmp)": 14.5}
AFTER_FALL = {"v(p1e)": 2, "v(p1)": 5, "v(p2e)": 12, "v(p2)": 12.5, "select": 13.5}
SKEWS = {"v(p1b)": ("v(p1)", 0.5), "v(p1eb)": ("v(p1e)", 0.3), "v(p2b)": ("v(p2)", 0.5),
         "v(p2eb)": ("v(p2e)", 0.2), "v(dp2b)": ("v(dp2)", 0.0), "v(dn2b)": ("v(dn2)", 0.0)}
COMPLEMENTS = {"v(p1b)", "v(p1eb)", "v(p2b)", "v(p2eb)", "v(dp2b)", "v(dn2b)"}


def decision(cycle):
    return cycle % 2 == 1


def build(rise_changes=None, fall_changes=None, current=-2e-6, reset_cycles=2, wrong_cycle=None):
    """Waveforms with edges at known times; changes map (cycle, signal) to a new delay in ns"""
    rise_changes = rise_changes or {}
    fall_changes = fall_changes or {}
    events = {name: [] for name in ["v(clk)", "v(y)", "v(rst)", "v(p1)", "v(p1e)", "v(p2)", "v(p2e)",
                                    "v(clk_cmp)", "v(dp2)", "v(dn2)"]}
    events["v(rst)"].append((FIRST_RISE + (reset_cycles + 0.25) * PERIOD, False))
    for cycle in range(CYCLES):
        rise = FIRST_RISE + cycle * PERIOD
        fall = rise + PERIOD / 2
        events["v(clk)"] += [(rise, True), (fall, False)]
        events["v(y)"].append((rise + 40 * NS, decision(cycle)))
        up = decision(cycle) and cycle >= reset_cycles
        chosen = "v(dp2)" if up != (cycle == wrong_cycle) else "v(dn2)"
        for signal in ["v(p2e)", "v(p2)"]:
            events[signal].append((rise + rise_changes.get((cycle, signal), AFTER_RISE[signal]) * NS, False))
        for signal in ["v(p1e)", "v(p1)", "v(clk_cmp)"]:
            events[signal].append((rise + rise_changes.get((cycle, signal), AFTER_RISE[signal]) * NS, True))
        for signal in ["v(p1e)", "v(p1)"]:
            events[signal].append((fall + fall_changes.get((cycle, signal), AFTER_FALL[signal]) * NS, False))
        events["v(clk_cmp)"].append((fall + AFTER_FALL["v(p1e)"] * NS, False))
        for signal in ["v(p2e)", "v(p2)"]:
            events[signal].append((fall + fall_changes.get((cycle, signal), AFTER_FALL[signal]) * NS, True))
        events[chosen].append((fall + AFTER_FALL["select"] * NS, True))
        next_rise = rise + PERIOD
        events[chosen].append((next_rise + AFTER_RISE["select"] * NS, False))

    # complements follow their true signal by a fixed skew
    for name, (source, skew) in SKEWS.items():
        events[name] = [(moment + skew * NS, not state) for moment, state in events[source]]
    starts = {name: name in COMPLEMENTS for name in events}
    starts["v(rst)"] = True
    starts["v(y)"] = False

    stop = FIRST_RISE + CYCLES * PERIOD
    grid = {0.0, stop}
    for name, changes in events.items():
        changes.sort()
        for moment, _ in changes:
            grid.update((moment - RAMP, moment + RAMP))
    times = sorted(grid)

    table = {"time": times, "v(vdd_gen)": [SUPPLY] * len(times), "i(vgen)": [current] * len(times)}
    for name, changes in events.items():
        values = []
        for moment in times:
            state = starts[name]
            level = SUPPLY if state else 0.0
            for change, new_state in changes:
                if moment <= change - RAMP:
                    break
                old = SUPPLY if state else 0.0
                new = SUPPLY if new_state else 0.0
                share = min(1.0, (moment - change + RAMP) / (2 * RAMP))
                level = old + share * (new - old)
                state = new_state
            values.append(level)
        table[name] = values
    return table


def write(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def test_known_edges():
    figures = clkgen_measure.measure(build())
    assert figures["nonoverlap_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["early_ns"] == pytest.approx(5 - 2.3, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(15.5, abs=0.01)
    assert figures["cmp_delay_ns"] == pytest.approx(14.5, abs=0.01)
    assert figures["select_errors"] == 0
    assert figures["idd_ua"] == pytest.approx(2.0, rel=1e-3)


def test_swapped_early_edge_goes_negative():
    figures = clkgen_measure.measure(build(fall_changes={(5, "v(p1e)"): 7}))
    assert figures["early_ns"] == pytest.approx(5 - 7.3, abs=0.01)


def test_overlap_goes_negative():
    figures = clkgen_measure.measure(build(rise_changes={(4, "v(p1e)"): 5}))
    assert figures["nonoverlap_ns"] == pytest.approx(5 - 8, abs=0.01)


@pytest.mark.parametrize("cycle", [2, 7])
def test_worst_cycle_found_early_or_late(cycle):
    figures = clkgen_measure.measure(build(rise_changes={(cycle, "v(p1)"): 29.5},
                                           fall_changes={(cycle, "v(p1)"): 4}))
    assert figures["delay_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["early_ns"] == pytest.approx(4 - 2.3, abs=0.01)


def test_reset_forces_the_low_path():
    # cycle 3 decides high while reset still holds, so dn2 is the right choice
    assert clkgen_measure.measure(build(reset_cycles=4))["select_errors"] == 0


@pytest.mark.parametrize("cycle", [3, 4, 6])
def test_wrong_selection_counted(cycle):
    assert clkgen_measure.measure(build(reset_cycles=4, wrong_cycle=cycle))["select_errors"] == 1


def test_script_prints_figures(tmp_path):
    write(build(), tmp_path / "clkgen.txt")
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "nonoverlap_ns = 6" in result.stdout


@pytest.mark.parametrize("case", [None, "clkgen_garbled.txt", "clkgen_no_phases.txt"])
def test_missing_or_garbled_input_exits_nonzero(tmp_path, case):
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / "clkgen.txt")
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_phase_edge_raises():
    table = build()
    table["v(p2e)"] = [0.0] * len(table["time"])
    with pytest.raises(SpiceDataError):
        clkgen_measure.measure(table)
