import pytest

import spicedata
import waveform


def ramp_table():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    return time, [0.0, 1.0, 0.0, 1.0, 0.0]


def test_crossings_each_direction():
    time, wave = ramp_table()
    assert waveform.crossings(time, wave, 0.25) == pytest.approx([0.25, 2.25])
    assert waveform.crossings(time, wave, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_value_at_and_average():
    time, wave = ramp_table()
    assert waveform.value_at(time, wave, 0.5) == pytest.approx(0.5)
    assert waveform.average(time, wave, 0.0, 2.0) == pytest.approx(0.5)
    assert waveform.average(time, [2.0] * 5, 0.5, 3.5) == pytest.approx(2.0)


def test_outside_record_fails():
    time, wave = ramp_table()
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(time, wave, 5.0)
    with pytest.raises(waveform.WaveformError):
        waveform.average(time, wave, 2.0, 2.0)


def test_read_table_real_and_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) v(a)\n 1e3 0.5 -0.5 1.0\n 1e4 0.25 -0.75 1.0\n")
    table = spicedata.read_table(path)
    assert table["frequency"] == [1e3, 1e4]
    assert table["v(b)"] == [complex(0.5, -0.5), complex(0.25, -0.75)]
    assert table["v(a)"] == [1.0, 1.0]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0.0 1.0\n 1.0\n",
    " time v(a)\n 0.0 one\n",
    " time v(a)\n 0.0 nan\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.read_table(path)


def test_read_table_missing_file_and_column(tmp_path):
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.read_table(tmp_path / "absent.txt")
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.column({"time": [0.0]}, "v(bs)")
