import numpy as np
import pytest

from measure import waveform


def write(path, text):
    path.write_text(text)
    return path


def test_load_reads_named_columns(tmp_path):
    path = write(tmp_path / "run.txt", " time v(a) v(b)\n 0 0.0 1.8\n 1e-9 0.9 0.9\n 2e-9 1.8 0.0\n")
    data = waveform.load(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == 0.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.load(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "run.txt", "time a\n0 0\n1e-9 nonsense\n")
    with pytest.raises(waveform.WaveformError):
        waveform.load(path)


def test_short_line_fails(tmp_path):
    path = write(tmp_path / "run.txt", "time a b\n0 0 1\n1e-9 1\n")
    with pytest.raises(waveform.WaveformError):
        waveform.load(path)


def test_time_running_backwards_fails(tmp_path):
    path = write(tmp_path / "run.txt", "time a\n2e-9 0\n1e-9 1\n")
    with pytest.raises(waveform.WaveformError):
        waveform.load(path)


def test_crossing_of_a_ramp_is_exact():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    assert waveform.crossings(time, value, 0.9, "rise") == pytest.approx([1.5e-9])
    assert waveform.crossings(time, value, 0.45, "rise") == pytest.approx([1.25e-9])
    assert waveform.crossings(time, value, 0.9, "fall").size == 0


def test_rise_and_fall_are_told_apart():
    time = np.linspace(0, 4e-9, 5)
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert waveform.first_crossing(time, value, 0.9, "rise") == pytest.approx(0.5e-9)
    assert waveform.first_crossing(time, value, 0.9, "fall") == pytest.approx(2.5e-9)
    assert waveform.first_crossing(time, value, 0.9, "fall", after=3e-9) is None


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")


def test_value_outside_the_record_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)
    assert waveform.value_at([0.0, 1e-9], [0.0, 1.0], 0.25e-9) == pytest.approx(0.25)
