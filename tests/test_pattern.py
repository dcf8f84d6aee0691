import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import pattern, waveform
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"

# The cases write 17 words and search word 3, word 3 with bit 0 flipped,
# word 10 and the replica, 20 ns apart from 400 ns, with 100 ps edges at 1.8 V.
# Every match output is high before the first search.


def record(name):
    return waveform.load(CASES / name)


def force(data, name, start_ns, stop_ns, volts):
    """Hold one column at a level over a span of the record."""
    span = (data["time"] >= start_ns * 1e-9) & (data["time"] <= stop_ns * 1e-9)
    assert span.any()
    data[name][span] = volts


def test_clean_run_has_no_errors():
    figures = pattern.judge(record("pattern_late_setup.txt"))
    assert figures["errors"] == 0
    assert figures["results"] == 4 * 18
    assert figures["key_setup_ns"] == pytest.approx(7.25, abs=1e-6)


def test_least_setup_is_found_in_either_order():
    assert pattern.judge(record("pattern_early_setup.txt"))["key_setup_ns"] == pytest.approx(6.5, abs=1e-6)
    assert pattern.judge(record("pattern_late_setup.txt"))["key_setup_ns"] == pytest.approx(7.25, abs=1e-6)


def test_wrong_match_bit_counts():
    assert pattern.judge(record("pattern_wrong_bit.txt"))["errors"] == 1


def test_match_read_at_falling_edge():
    data = record("pattern_late_setup.txt")
    force(data, "match3", 402.1, 411.0, 0.0)
    assert pattern.judge(data)["errors"] == 1


def test_match_after_capture_is_not_counted():
    data = record("pattern_late_setup.txt")
    force(data, "match3", 410.2, 419.0, 0.0)
    assert pattern.judge(data)["errors"] == 0


def test_wrong_hit_counts():
    data = record("pattern_late_setup.txt")
    force(data, "result_hit", 410.3, 420.2, 0.0)
    assert pattern.judge(data)["errors"] == 1


def test_wrong_index_counts():
    data = record("pattern_late_setup.txt")
    force(data, "result_index0", 450.3, 460.2, 1.8)
    assert pattern.judge(data)["errors"] == 1


def test_missing_valid_counts():
    data = record("pattern_late_setup.txt")
    force(data, "result_valid", 430.3, 440.2, 0.0)
    assert pattern.judge(data)["errors"] == 1


def test_write_without_wen_leaves_word_unknown():
    data = record("pattern_late_setup.txt")
    force(data, "wen", 74.0, 81.0, 0.0)
    # word 3 counts at each of the four searches, and the hit on word 3 cannot be confirmed
    assert pattern.judge(data)["errors"] == 5


def test_no_search_fails():
    with pytest.raises(WaveformError):
        pattern.judge(record("pattern_no_search.txt"))


def test_missing_column_fails(capsys):
    assert pattern.main([str(CASES / "pattern_missing_column.txt")]) != 0
    assert "=" not in capsys.readouterr().out


def test_garbled_line_fails(capsys):
    assert pattern.main([str(CASES / "pattern_garbled.txt")]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert pattern.main([str(tmp_path / "pattern.txt")]) != 0
    assert "=" not in capsys.readouterr().out


def test_reads_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pattern_wrong_bit.txt", tmp_path / pattern.RECORD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern.main([]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert "errors = 1" in lines
    assert "results = 72" in lines


def test_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pattern.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_pulses_pairs_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([1.0, 0.0, 1.0, 1.0, 0.0, 1.0])
    assert pattern.pulses(time, value, 0.5) == [(1.5, 3.5)]
