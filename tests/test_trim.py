import re
from pathlib import Path

import numpy as np
import pytest

from measure import trim

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TAPS = 1.8 * (np.arange(16) + 4) / 19


def record(**changes):
    """The recorded trim run, with whole columns replaced by a function of the record."""
    found = trim.read(CASES / "trim_record.txt")
    for name, change in changes.items():
        found[name] = change(found)
    return found


def test_known_record():
    found = dict(trim.results(record()))
    centre = np.interp((1.79 + 0.93) / 2, TAPS, np.arange(16))
    assert found["trim_code"] == 10 and found["trim_fail"] == 0
    assert (found["window_low"], found["window_high"]) == (6, 14)
    assert found["full_v"] == pytest.approx(1.79) and found["miss_v"] == pytest.approx(0.93)
    assert found["centre_code"] == pytest.approx(centre, abs=1e-4)
    assert found["trim_error_steps"] == pytest.approx(abs(10 - centre), abs=1e-4)
    assert found["window_disagreements"] == 0
    assert found["tap0_v"] == pytest.approx(TAPS[0], abs=1e-6)


def test_swapped_keys_move_the_levels_and_the_window():
    found = dict(trim.results(record(key5=lambda r: 1.8 - r["key5"])))
    assert found["full_v"] == pytest.approx(0.93) and found["miss_v"] == pytest.approx(1.79)
    assert found["window_disagreements"] == 2


def test_failed_trim_prints_99():
    fail = record(status_fail=lambda r: np.where(r["status_done"] > 0.9, 1.8, 0.0))
    assert dict(trim.results(fail))["trim_error_steps"] == 99


def test_window_takes_the_lowest_and_highest_passing_code():
    table = {}
    for code in range(16):
        table[code, "full"] = {"match": code < 13}
        table[code, "miss"] = {"match": code < 4}
    assert trim.window(table) == (4, 12)
    for code in range(16):
        table[code, "full"] = {"match": False}
    assert trim.window(table) == (-1, -1)


def test_centre_in_either_order_of_levels():
    assert trim.centre_position(TAPS, 1.79, 0.93) == pytest.approx(trim.centre_position(TAPS, 0.93, 1.79))
    with pytest.raises(trim.TrimError):
        trim.centre_position(TAPS[::-1], 1.79, 0.93)


def test_unfinished_trim_fails():
    with pytest.raises(trim.TrimError):
        trim.results(record(status_done=lambda r: 0 * r["status_done"]))


def test_missing_sae_or_search_fails():
    with pytest.raises(trim.TrimError):
        trim.results(record(sae=lambda r: 0 * r["sae"]))
    early = record()
    keep = early["time"] < 4.0e-6
    keep[-2:] = True
    with pytest.raises(trim.TrimError):
        trim.results({name: values[keep] for name, values in early.items()})


def test_missing_or_garbled_record_fails(tmp_path):
    lines = (CASES / "trim_record.txt").read_text().splitlines()
    header = lines[0].split()
    dropped = header.index("vref")
    (tmp_path / "missing.txt").write_text("\n".join(
        " ".join(value for index, value in enumerate(line.split()) if index != dropped) for line in lines) + "\n")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:50] + ["1e-7 nan? 0"] + lines[50:]) + "\n")
    for name in ("missing.txt", "garbled.txt", "absent.txt"):
        with pytest.raises(trim.TrimError):
            trim.read(tmp_path / name)


def test_pattern_is_the_trim_logic_default():
    text = (ROOT / "rtl" / "pemtagcam_trim.sv").read_text()
    assert int(re.search(r"PATTERN\s*=\s*16'h([0-9a-fA-F]+)", text)[1], 16) == trim.PATTERN
    assert int(re.search(r"MISS_BIT\s*=\s*(\d+)", text)[1]) == trim.MISS_BIT
