import pytest

import frontend_offset_measure as measure_script
import spicedata
import waveform

PERIOD = 1 / 1.024e6
T0 = 20e-9
STEP = 1e-9


def code_at(instant):
    """Trim code that the bench applies at one instant"""
    cycle = int((instant - T0) // PERIOD)
    share = (instant - T0) / PERIOD - cycle
    codes = measure_script.TRIM_SLOTS.get(cycle)
    if codes is None:
        return measure_script.MID_CODE
    slot = int((share - measure_script.FIRST_SLOT_SHARE) // measure_script.SLOT_SHARE)
    if 0 <= slot < len(codes) and share >= measure_script.FIRST_SLOT_SHARE:
        return codes[slot]
    return measure_script.MID_CODE


def run(offset, ota, step, cycles=13, common_mode=lambda cycle: 0.9):
    """x1 climbs by a fifth of the offset each cycle; the summing nodes show ota plus the trim's shift"""
    time, clock, x1p, x1n, sump, sumn = [], [], [], [], [], []
    for index in range(int((T0 + cycles * PERIOD) / STEP)):
        instant = index * STEP
        cycle = max(0.0, (instant - T0) / PERIOD)
        share = cycle - int(cycle)
        clock.append(1.8 if instant >= T0 and share < 0.5 else 0.0)
        x1 = measure_script.CAPACITOR_RATIO * offset * int(cycle)
        summing = ota - (code_at(instant) - measure_script.MID_CODE) * step
        time.append(instant)
        x1p.append(common_mode(cycle) + x1 / 2)
        x1n.append(common_mode(cycle) - x1 / 2)
        sump.append(0.9 + summing / 2)
        sumn.append(0.9 - summing / 2)
    first = T0 + measure_script.DRIFT_FROM * PERIOD
    return {"time": time, "v(first)": [first] * len(time), "v(clk)": clock,
            "v(x1p)": x1p, "v(x1n)": x1n, "v(xint1.sump)": sump, "v(xint1.sumn)": sumn}


def test_known_offset_and_trim():
    figures = measure_script.measure(run(offset=3e-3, ota=2e-3, step=1e-3))
    assert figures["offset_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["ota_offset_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["switch_offset_mv"] == pytest.approx(1.0, rel=1e-2)
    assert figures["trim_step_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["mid_step_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["range_low_mv"] == pytest.approx(3.0 - 15.0, rel=1e-3)
    assert figures["range_high_mv"] == pytest.approx(3.0 + 16.0, rel=1e-3)
    assert figures["spare_codes"] == pytest.approx(12.0, rel=1e-3)
    for bit in range(5):
        assert figures[f"bit{bit}_mv"] == pytest.approx(float(1 << bit), rel=1e-3)
    assert figures["x1_cm_error_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_common_mode_still_settling(sign):
    print(f"x1's common mode settling by 0.7 a cycle from {sign * 30} mV")
    settling = lambda cycle: 0.9 + sign * 0.03 * 0.7 ** int(cycle)
    figures = measure_script.measure(run(offset=3e-3, ota=2e-3, step=1e-3, common_mode=settling))
    first = measure_script.DRIFT_FROM
    later = sum(0.7 ** cycle for cycle in measure_script.SETTLED_CYCLES) / len(measure_script.SETTLED_CYCLES)
    assert figures["x1_cm_error_mv"] == pytest.approx(30 * (0.7 ** first - later), rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(3.0, rel=1e-3)


def test_negative_offset_spares_the_other_end():
    figures = measure_script.measure(run(offset=-10e-3, ota=-9e-3, step=1e-3))
    assert figures["offset_mv"] == pytest.approx(-10.0, rel=1e-3)
    assert figures["spare_codes"] == pytest.approx(6.0, rel=1e-3)


def test_reversed_trim_keeps_the_range_in_order():
    figures = measure_script.measure(run(offset=3e-3, ota=2e-3, step=-1e-3))
    assert figures["range_low_mv"] == pytest.approx(3.0 - 16.0, rel=1e-3)
    assert figures["range_high_mv"] == pytest.approx(3.0 + 15.0, rel=1e-3)
    assert figures["spare_codes"] == pytest.approx(13.0, rel=1e-3)


def test_offset_beyond_the_range_gives_negative_spare():
    figures = measure_script.measure(run(offset=20e-3, ota=20e-3, step=1e-3))
    assert figures["spare_codes"] < 0


def test_dead_trim_fails():
    with pytest.raises(waveform.WaveformError):
        measure_script.measure(run(offset=3e-3, ota=2e-3, step=0.0))


def test_short_record_fails():
    with pytest.raises(waveform.WaveformError):
        measure_script.measure(run(offset=3e-3, ota=2e-3, step=1e-3, cycles=11))


def test_missing_column_fails():
    table = run(offset=3e-3, ota=2e-3, step=1e-3)
    del table["v(xint1.sumn)"]
    with pytest.raises(spicedata.SpiceDataError):
        measure_script.measure(table)


def test_garbled_record_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "frontend_offset.txt").write_text("time v(clk)\n0 0\n1e-9 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure_script.main() == 1
    assert "=" not in capsys.readouterr().out.split("\n", 1)[1]


def test_signed_bits_follow_the_trim_direction():
    _, offset, bits = measure_script.measure_with_bits(run(offset=3e-3, ota=2e-3, step=1e-3))
    assert offset == pytest.approx(3e-3, rel=1e-3)
    for bit, move in enumerate(bits):
        assert move == pytest.approx(-1e-3 * (1 << bit), rel=1e-3)
    _, _, reversed_bits = measure_script.measure_with_bits(run(offset=3e-3, ota=2e-3, step=-1e-3))
    assert reversed_bits[4] == pytest.approx(16e-3, rel=1e-3)
    assert reversed_bits[0] == pytest.approx(1e-3, rel=1e-3)
