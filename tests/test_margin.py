import numpy as np
import pytest

from measure import margin

TAPS = 0.3 + 0.1 * np.arange(16)


def test_figures_are_read_by_prefix():
    log = "level.full_word = 1.58\nother.full_word = 3\nlevel.miss_word =  0.412 \nnoise"
    assert margin.read_figures(log, "level") == {"full_word": 1.58, "miss_word": 0.412}


def test_garbled_figure_fails():
    with pytest.raises(margin.MarginError):
        margin.read_figures("level.full_word = nan-ish", "level")


def test_taps_are_read_in_code_order():
    log = "\n".join(f"tap.{code} = {0.2 + 0.05 * code}" for code in reversed(range(16)))
    taps = margin.read_taps(log)
    assert taps[0] == pytest.approx(0.2)
    assert taps[15] == pytest.approx(0.95)


def test_missing_or_falling_tap_fails():
    with pytest.raises(margin.MarginError):
        margin.read_taps("\n".join(f"tap.{code} = {code}" for code in range(15)))
    with pytest.raises(margin.MarginError):
        margin.read_taps("\n".join(f"tap.{code} = {15 - code}" for code in range(16)))


def test_trim_result_is_read():
    text = "trim_code = 9\nwindow_low = 5\nwindow_high = 14\ntrim_fail = 0\n$finish called"
    assert margin.read_trim(text) == {"code": 9, "low": 5, "high": 14, "fail": 0}


def test_incomplete_or_garbled_trim_result_fails():
    with pytest.raises(margin.MarginError):
        margin.read_trim("trim_code = 9\nwindow_low = 5\ntrim_fail = 0")
    with pytest.raises(margin.MarginError):
        margin.read_trim("trim_code = x\nwindow_low = 5\nwindow_high = 14\ntrim_fail = 0")
    with pytest.raises(margin.MarginError):
        margin.read_trim("trim_code = 16\nwindow_low = 5\nwindow_high = 14\ntrim_fail = 0")


def test_centre_is_net_of_offset():
    assert margin.centre_position(TAPS, 1.5, 0.5, 0.02) == pytest.approx(6.8)
    assert margin.centre_position(TAPS, 1.5, 0.5, -0.02) == pytest.approx(7.2)


def test_margin_takes_the_nearer_level():
    assert margin.margin_mv(1.0, 1.5, 0.6, 0.02) == pytest.approx(420)
    assert margin.margin_mv(1.0, 1.3, 0.4, 0.02) == pytest.approx(280)
    assert margin.margin_mv(1.0, 1.3, 0.4, -0.02) == pytest.approx(320)


def test_only_the_miss_bit_changes_its_key():
    lines = margin.key_lines(0x0081, 7).splitlines()
    sources = [line for line in lines if line.startswith("vkey")]
    changed = [line for line in sources if line.split("pwl(")[1].split()[1] != line.split()[-1].rstrip(")")]
    assert len(sources) == 16
    assert changed == [sources[7]]
    assert "pwl(0 {vdd} 7n {vdd} 7.1n 0)" in sources[7]
    assert "pwl(0 {vdd} 7n {vdd} 7.1n {vdd})" in sources[0]


def test_storage_follows_the_pattern():
    lines = margin.storage_lines(0x0002, ["word"]).splitlines()
    assert lines[1] == ".ic v(xword1.d)={vdd} v(xword1.d1)={vdd} v(xword1.dn)=0 v(xword1.dn1)=0"
    assert lines[0] == ".ic v(xword0.d)=0 v(xword0.d1)=0 v(xword0.dn)={vdd} v(xword0.dn1)={vdd}"


def test_levels_file_round_trip(tmp_path):
    path = tmp_path / "levels.txt"
    margin.write_levels(path, TAPS, 1.58, 0.7, 0.01)
    lines = path.read_text().splitlines()
    assert lines[0] == "tap0 0.300000"
    assert lines[-3:] == ["full 1.580000", "miss 0.700000", "offset 0.010000"]


def test_trim_search_against_known_levels(tmp_path):
    taps = 1.6 * (4 + np.arange(16)) / 19
    path = tmp_path / "levels.txt"
    margin.write_levels(path, taps, 1.58, 0.7, 0.01)
    assert margin.run_trim(path) == {"code": 9, "low": 5, "high": 14, "fail": 0}
