from pathlib import Path

import pytest

import ota2_reset_measure
import spicedata
import waveform

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-6
RELEASE = 4.25e-6
SUPPLY = 1.98
VDSAT = 0.08


def synthetic(pair_margins, cascode_margin=0.3, cycles=24, phase1_margins=None):
    """Reset released in phase 1 of cycle 4; cycle k after it gives the pair the k-th margin

    pair_margins maps a device to its margin in each cycle after the release
    (the rest settle at 50 mV). phase1_margins does the same for phase 1 alone.
    """
    steps = 40
    table = {name: [] for name in ("time", "v(release)", "v(p1e)", "v(p2e)")}
    for device in ota2_reset_measure.PAIR + ota2_reset_measure.CASCODES:
        table[f"vds_{device}"] = []
        table[f"vdsat_{device}"] = []
    for cycle in range(4 + cycles):
        for step in range(steps):
            instant = (cycle + step / steps) * PERIOD
            after = cycle - 4
            phase1 = step < steps // 2
            table["time"].append(instant)
            table["v(release)"].append(RELEASE)
            table["v(p1e)"].append(SUPPLY if 1 <= step < steps // 2 - 1 else 0.0)
            table["v(p2e)"].append(SUPPLY if steps // 2 + 1 <= step < steps - 1 else 0.0)
            for device in ota2_reset_measure.PAIR:
                margins = (phase1_margins or {}).get(device) if phase1 else None
                margins = margins or pair_margins.get(device, [])
                value = margins[after] if 0 <= after < len(margins) else 0.05
                table[f"vds_{device}"].append(VDSAT + value)
                table[f"vdsat_{device}"].append(VDSAT)
            for device in ota2_reset_measure.CASCODES:
                table[f"vds_{device}"].append(VDSAT + cascode_margin)
                table[f"vdsat_{device}"].append(VDSAT)
    return table


def test_known_count_and_worst():
    figures = ota2_reset_measure.measure(synthetic({"inp": [-0.2, -0.1, -0.01, 0.02]}))
    assert figures["triode_cycles"] == 3
    assert figures["margin_min_mv"] == pytest.approx(-200.0)
    assert figures["margin_settled_mv"] == pytest.approx(50.0)
    assert figures["cascode_triode_cycles"] == 0
    assert figures["cascode_margin_min_mv"] == pytest.approx(300.0)


def test_worse_device_in_both_orders():
    first = ota2_reset_measure.measure(synthetic({"inp": [-0.2, -0.1], "inn": [-0.3, 0.01, -0.01]}))
    second = ota2_reset_measure.measure(synthetic({"inn": [-0.2, -0.1], "inp": [-0.3, 0.01, -0.01]}))
    for figures in (first, second):
        assert figures["triode_cycles"] == 3
        assert figures["margin_min_mv"] == pytest.approx(-300.0)


def test_phase1_alone_counts():
    table = synthetic({}, phase1_margins={"inn": [0.05, -0.04, -0.02]})
    figures = ota2_reset_measure.measure(table)
    assert figures["triode_cycles"] == 2
    assert figures["margin_min_mv"] == pytest.approx(-40.0)


def test_saturated_pair_counts_none():
    figures = ota2_reset_measure.measure(synthetic({}, cascode_margin=-0.02))
    assert figures["triode_cycles"] == 0
    assert figures["cascode_triode_cycles"] == 24
    assert figures["cascode_margin_min_mv"] == pytest.approx(-20.0)


def test_short_record_fails():
    with pytest.raises(waveform.WaveformError):
        ota2_reset_measure.measure(synthetic({}, cycles=8))


def test_release_outside_record_fails():
    table = synthetic({})
    table["v(release)"] = [40e-6] * len(table["time"])
    with pytest.raises(waveform.WaveformError):
        ota2_reset_measure.measure(table)


def test_missing_column_fails():
    table = synthetic({})
    del table["vdsat_inn"]
    with pytest.raises(spicedata.SpiceDataError):
        ota2_reset_measure.measure(table)


def test_garbled_file_gives_no_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "ota2_reset_garbled"))
    assert ota2_reset_measure.main() == 1
    assert "triode_cycles" not in capsys.readouterr().out


def test_missing_file_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota2_reset_measure.main() == 1
    assert "triode_cycles" not in capsys.readouterr().out
