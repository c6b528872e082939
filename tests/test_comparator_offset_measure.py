import pytest

import comparator_offset_measure as measure_script
import spicedata
import waveform

PERIOD = 100e-9
STEP = 1e-9


def run(offset, start=0.0, cycles=44, stuck=None):
    """A comparator with the given offset inside the bench's tracking loop"""
    time, clock, inp, inn, outp, outn = [], [], [], [], [], []
    difference, decision = start, False
    for index in range(int((50e-9 + cycles * PERIOD) / STEP)):
        instant = index * STEP
        phase = (instant - 50e-9) / PERIOD
        if instant >= 50e-9 and abs(phase - round(phase)) < STEP / PERIOD / 2:
            decision = difference > offset if stuck is None else stuck
            difference -= (1e-3 if phase < 16 else 0.25e-3) * (1 if decision else -1)
        time.append(instant)
        clock.append(1.8 if instant >= 50e-9 and phase - int(phase) < 0.5 else 0.0)
        inp.append(1.0 + difference / 2)
        inn.append(1.0 - difference / 2)
        outp.append(1.8 if decision else 0.0)
        outn.append(0.0 if decision else 1.8)
    return {"time": time, "v(clk)": clock, "v(inp)": inp, "v(inn)": inn, "v(outp)": outp, "v(outn)": outn}


def test_known_offset():
    assert measure_script.measure(run(3.1e-3))["offset_mv"] == pytest.approx(3.1, abs=0.15)


def test_negative_offset():
    assert measure_script.measure(run(-6.4e-3))["offset_mv"] == pytest.approx(-6.4, abs=0.15)


def test_offset_out_of_reach_fails():
    with pytest.raises(waveform.WaveformError):
        measure_script.measure(run(30e-3))


def test_stuck_output_fails():
    with pytest.raises(waveform.WaveformError):
        measure_script.measure(run(0.0, stuck=True))


def test_short_record_fails():
    with pytest.raises(waveform.WaveformError):
        measure_script.measure(run(1e-3, cycles=30))


def test_output_between_levels_fails():
    table = run(1e-3)
    table["v(outn)"] = [0.9] * len(table["time"])
    with pytest.raises(waveform.WaveformError):
        measure_script.measure(table)


def test_missing_column_fails():
    table = run(1e-3)
    del table["v(inn)"]
    with pytest.raises(spicedata.SpiceDataError):
        measure_script.measure(table)


def test_garbled_record_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "comparator_offset.txt").write_text("time v(clk)\n0 0\n1e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure_script.main() == 1
