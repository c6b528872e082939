"""Settling error of the first integrator at the worst step"""

import os
import sys

import spicedata
import waveform

CAPACITOR_RATIO = 2.0 / 10.0
STEP_INPUT_V = -0.4 - 0.8

# the stretched phase is read this long after the step starts
SETTLED_AFTER_S = 8e-6

# the state before the step is read just ahead of phase 2
AHEAD_S = 10e-9


def differential(table, instant):
    time = spicedata.column(table, "time")
    return (waveform.value_at(time, spicedata.column(table, "v(x1p)"), instant)
            - waveform.value_at(time, spicedata.column(table, "v(x1n)"), instant))


def step_start(table):
    return spicedata.column(table, "v(step)")[0]


def phase_end(table, start):
    """The falling edge of the early phase 2 that ends the step's integration"""
    time = spicedata.column(table, "time")
    phase = spicedata.column(table, "v(p2e)")
    edges = [edge for edge in waveform.crossings(time, phase, max(phase) / 2, rising=False) if edge > start]
    if not edges:
        raise waveform.WaveformError("phase 2 does not end after the step")
    return edges[0]


def measure(fast, slow):
    start = step_start(fast)
    if abs(step_start(slow) - start) > 1e-12:
        raise waveform.WaveformError("the two runs disagree on the step's start")
    fast_step = differential(fast, phase_end(fast, start)) - differential(fast, start - AHEAD_S)
    slow_step = differential(slow, start + SETTLED_AFTER_S) - differential(slow, start - AHEAD_S)
    if slow_step == 0:
        raise waveform.WaveformError("no step in the stretched run")
    ideal = CAPACITOR_RATIO * STEP_INPUT_V
    return {
        "error_pct": 100 * abs(fast_step - slow_step) / abs(slow_step),
        "step_mv": 1e3 * fast_step,
        "step_gain_error_pct": 100 * (slow_step / ideal - 1),
    }


def main():
    folder = spicedata.run_dir()
    print(f"reading settling_fast.txt and settling_slow.txt in {folder}")
    return spicedata.report("settling", lambda: measure(
        spicedata.read_table(os.path.join(folder, "settling_fast.txt")),
        spicedata.read_table(os.path.join(folder, "settling_slow.txt"))))


if __name__ == "__main__":
    sys.exit(main())
