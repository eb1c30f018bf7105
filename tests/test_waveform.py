"""Waveform table reading and crossings."""

import numpy as np
import pytest

from nitrow import waveform


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return str(path)


def test_load_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 0 1\n 1e-9 1.8 0.5\n")
    waves = waveform.load(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(a)"][1] == pytest.approx(1.8)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " v(a) v(b)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 1e-9 1\n 0 1\n",
    " time v(a)\n 0 nan\n",
])
def test_load_refuses_garbled_tables(tmp_path, text):
    with pytest.raises(waveform.WaveformError):
        waveform.load(write(tmp_path, text))


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(OSError):
        waveform.load(str(tmp_path / "none.txt"))


def test_missing_vector_is_an_error():
    with pytest.raises(waveform.WaveformError):
        waveform.column({"time": np.zeros(2)}, "v(q0)")


def test_crossing_finds_rise_and_fall_at_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert waveform.crossing(time, value, 0.5, "rise") == pytest.approx(1.25)
    assert waveform.crossing(time, value, 0.5, "fall") == pytest.approx(3.75)
    assert waveform.crossing(time, value, 0.5, "rise", after=2.0) is None
    assert waveform.crossing(time, value, 0.5, "fall", before=3.5) is None


def test_crossing_refuses_unknown_edge():
    with pytest.raises(ValueError):
        waveform.crossing(np.zeros(2), np.zeros(2), 0.5, "up")


def test_sample_and_integral():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert waveform.sample(time, value, 0.5) == pytest.approx(1.0)
    assert waveform.integral(time, value, 0.0, 2.0) == pytest.approx(3.0)
    assert waveform.integral(time, value, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(waveform.WaveformError):
        waveform.sample(time, value, 3.0)
    with pytest.raises(waveform.WaveformError):
        waveform.integral(time, value, 1.0, 3.0)
