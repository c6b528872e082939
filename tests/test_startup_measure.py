import pytest

import startup_measure
import waveform

PERIOD = 1e-6
SUPPLY = 1.8
RAMP = 10e-6


def synthetic(first_error, second_error, settle, cycles=60):
    """Supply ramp, clock, and output common modes that step into the window at settle"""
    time, supply, clock = [], [], []
    columns = {name: [] for name in ("x1p", "x1n", "x2p", "x2n", "vcm_out")}
    steps = 20
    for cycle in range(cycles):
        for step in range(steps):
            instant = (cycle + step / steps) * PERIOD
            time.append(instant)
            supply.append(SUPPLY * min(1.0, instant / RAMP))
            clock.append(SUPPLY if step < steps // 2 else 0.0)
            late = instant >= settle
            first = 0.001 if late else first_error
            second = 0.001 if late else second_error
            columns["x1p"].append(0.9 + first + 0.1)
            columns["x1n"].append(0.9 + first - 0.1)
            columns["x2p"].append(0.9 + second)
            columns["x2n"].append(0.9 + second)
            columns["vcm_out"].append(0.9)
    table = {"time": time, "v(vdd)": supply, "v(clk)": clock}
    table.update({f"v(xdut.{name})": wave for name, wave in columns.items()})
    return table


def test_settles_after_the_later_loop():
    figures = startup_measure.measure(synthetic(0.2, 0.0, 30.25e-6))
    # the first sample inside lies 20 ns ahead of the falling clock edge, which crosses mid-step at 30.475 us
    assert figures["settle_us"] == pytest.approx(30.455 - 10.0, abs=0.005)
    figures = startup_measure.measure(synthetic(0.0, -0.2, 30.25e-6))
    assert figures["settle_us"] == pytest.approx(20.455, abs=0.005)


def test_negative_deviation_counts():
    figures = startup_measure.measure(synthetic(-0.05, 0.0, 20.25e-6))
    assert figures["settle_us"] == pytest.approx(10.455, abs=0.005)


def test_inside_from_the_ramp_end_gives_zero():
    figures = startup_measure.measure(synthetic(0.01, 0.01, 0.0))
    assert figures["settle_us"] == pytest.approx(0.0, abs=0.5)


def test_never_settling_fails():
    with pytest.raises(waveform.WaveformError):
        startup_measure.measure(synthetic(0.2, 0.0, 1.0))


def test_missing_column_fails():
    table = synthetic(0.0, 0.0, 0.0)
    del table["v(xdut.x2n)"]
    with pytest.raises(Exception):
        startup_measure.measure(table)
