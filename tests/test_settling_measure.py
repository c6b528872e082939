import math

import pytest

import settling_measure
import waveform

PERIOD = 1e-6
START = 20.5e-6


def run(step, tau, end_of_phase, stop):
    """x1 steps by `step` from START with time constant tau; p2e falls at end_of_phase"""
    time = [index * 5e-9 for index in range(int(stop / 5e-9))]
    x1p, x1n, phase = [], [], []
    for instant in time:
        moved = 0.0 if instant < START else step * (1 - math.exp(-(instant - START) / tau))
        x1p.append(0.9 + moved / 2)
        x1n.append(0.9 - moved / 2)
        phase.append(1.8 if START <= instant < end_of_phase else 0.0)
    return {"time": time, "v(step)": [START] * len(time), "v(p2e)": phase,
            "v(x1p)": x1p, "v(x1n)": x1n}


def test_known_settling_error():
    tau = 100e-9
    fast = run(-0.24, tau, START + 0.46e-6, 21.5e-6)
    slow = run(-0.24, tau, 40e-6, 31e-6)
    figures = settling_measure.measure(fast, slow)
    # p2e crosses half its swing 2.5 ns ahead of its last high sample's successor
    assert figures["error_pct"] == pytest.approx(100 * math.exp(-4.575), rel=0.01)
    assert figures["step_mv"] == pytest.approx(-240 * (1 - math.exp(-4.575)), rel=1e-3)
    assert figures["step_gain_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_gain_error_sign():
    slow = run(-0.12, 10e-9, 40e-6, 31e-6)
    fast = run(-0.12, 10e-9, START + 0.46e-6, 21.5e-6)
    assert settling_measure.measure(fast, slow)["step_gain_error_pct"] == pytest.approx(-50.0, abs=0.01)


def test_no_phase_end_fails():
    fast = run(-0.24, 10e-9, 40e-6, 21.5e-6)
    slow = run(-0.24, 10e-9, 40e-6, 31e-6)
    with pytest.raises(waveform.WaveformError):
        settling_measure.measure(fast, slow)


def test_runs_with_other_starts_fail():
    fast = run(-0.24, 10e-9, START + 0.46e-6, 21.5e-6)
    slow = run(-0.24, 10e-9, 40e-6, 31e-6)
    slow["v(step)"] = [START + PERIOD] * len(slow["time"])
    with pytest.raises(waveform.WaveformError):
        settling_measure.measure(fast, slow)
