import pytest

import modulator_measure
import waveform

PERIOD = 1e-6
SUPPLY = 1.8


def synthetic(pattern, cycles=304, target=0.5, current=-37e-6, glitch=None):
    """Clock, bitstream and supply current sampled every PERIOD/20"""
    # one low sample ahead, so the first rising edge lies at time zero
    steps = 20
    time, clock, bits = [-PERIOD / steps], [0.0], [0.0]
    for cycle in range(cycles + 1):
        bit = pattern[cycle % len(pattern)]
        for step in range(steps):
            time.append((cycle + step / steps) * PERIOD)
            clock.append(SUPPLY if step < steps // 2 else 0.0)
            early = glitch is not None and step < 4
            bits.append(SUPPLY * (glitch if early else bit))
    return {
        "time": time,
        "v(vdd)": [SUPPLY] * len(time),
        "v(clk)": clock,
        "v(bs)": bits,
        "i(vdd)": [current] * len(time),
        "v(fs)": [target] * len(time),
    }


def test_known_mean_and_current():
    figures = modulator_measure.measure(synthetic([1, 1, 1, 0]))
    assert figures["bitstream_mean"] == pytest.approx(0.5)
    assert figures["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(37.0)


def test_error_follows_target_and_sign():
    assert modulator_measure.measure(synthetic([1, 1, 1, 0], target=0.25))["mean_error_pct"] == pytest.approx(25.0)
    assert modulator_measure.measure(synthetic([0, 0, 0, 1]))["mean_error_pct"] == pytest.approx(100.0)
    assert modulator_measure.measure(synthetic([0, 0, 0, 1], target=-0.5))["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_samples_late_in_the_cycle():
    # bs holds the wrong value for the first fifth of every cycle
    figures = modulator_measure.measure(synthetic([1, 1, 1, 0], glitch=0))
    assert figures["bitstream_mean"] == pytest.approx(0.5)


def test_window_counts_256_cycles():
    # ones only in the reset and discarded cycles must not count
    table = synthetic([0])
    steps = 20
    for index in range(1, 48 * steps + 1):
        table["v(bs)"][index] = SUPPLY
    assert modulator_measure.measure(table)["bitstream_mean"] == pytest.approx(-1.0)


def test_short_record_fails():
    with pytest.raises(waveform.WaveformError):
        modulator_measure.measure(synthetic([1, 0], cycles=200))


def test_undecided_bit_fails():
    table = synthetic([1, 0])
    table["v(bs)"] = [SUPPLY / 2] * len(table["v(bs)"])
    with pytest.raises(waveform.WaveformError):
        modulator_measure.measure(table)


def test_missing_file_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modulator_measure.main() == 1
    assert "mean_error_pct" not in capsys.readouterr().out
