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


def test_only_the_miss_bit_swaps_its_lines():
    full = margin.line_steps(1.6, 0x0081, 7, 0, True)
    miss = margin.line_steps(1.6, 0x0081, 7, 1, True)
    changed = [(a, b) for a, b in zip(full, miss) if a != b]
    assert len(full) == 34
    assert changed == [(full[14], miss[14]), (full[15], miss[15]), (full[32], miss[32]), (full[33], miss[33])]
    assert full[32] == "alter vmissreplica dc = 0" and miss[33] == "alter vmissword dc = 1.6"
    assert full[14].startswith("alter vsl7 pwl") and full[14].endswith(" 1.6 ]")
    assert miss[14].endswith(" 0 ]") and miss[15].startswith("alter vsln7 pwl") and miss[15].endswith(" 1.6 ]")
    assert full[3].startswith("alter vsln1 pwl") and full[3].endswith(" 1.6 ]")


def test_lines_stay_low_without_a_search():
    assert all(line.endswith(" 0 ]") for line in margin.line_steps(1.6, 0xFFFF, 7, 1, False)[:32])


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


def test_trim_script_sets_the_result():
    script = margin.trim_script({"code": 9, "low": 5, "high": 14, "fail": 0}).splitlines()
    assert script[0] == "*ng_script"
    assert "set trim_code = 9" in script and "set window_low = 5" in script and "set trim_fail = 0" in script


def sense_log(**changes):
    values = {f"corner.tap{code}": 0.3 + 0.08 * code for code in range(16)}
    values.update({"corner.full_replica": 1.58, "corner.miss_replica": 0.7, "corner.full_word": 1.57,
                   "corner.miss_word": 0.74, "corner.offset_replica": 0.004, "corner.offset_word": -0.006,
                   "corner.t_sense": 1.1e-9, "corner.trim_code": 9, "corner.window_low": 5,
                   "corner.window_high": 13, "corner.trim_fail": 0})
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def test_pass_is_read():
    found = margin.read_run(sense_log() + "\nother.full_word = 3\nnoise")
    corner = margin.read_pass(found, "corner")
    assert corner["taps"][2] == pytest.approx(0.46)
    assert corner["miss_word"] == pytest.approx(0.74)
    assert corner["trim_code"] == 9


def test_missing_level_or_strobe_fails():
    with pytest.raises(margin.MarginError):
        margin.read_pass(margin.read_run(sense_log(**{"corner.miss_word": None})), "corner")
    with pytest.raises(margin.MarginError):
        margin.read_pass(margin.read_run(sense_log(**{"corner.t_sense": -1})), "corner")
    with pytest.raises(margin.MarginError):
        margin.read_pass(margin.read_run(sense_log(**{"corner.tap3": 0.2})), "corner")
    with pytest.raises(margin.MarginError):
        margin.read_run("corner.full_word = 1.5V?")


def test_confirming_pair_counts_wrong_decisions():
    assert margin.confirmed({"confirm.flip0.word": 1.6, "confirm.flip1.word": 0.0}, 1.6) == 0
    assert margin.confirmed({"confirm.flip0.word": 0.0, "confirm.flip1.word": 0.0}, 1.6) == 1
    assert margin.confirmed({"confirm.flip0.word": 1.6, "confirm.flip1.word": 1.6}, 1.6) == 1
    assert margin.confirmed({"confirm.flip0.word": 0.0, "confirm.flip1.word": 1.6}, 1.6) == 2
    with pytest.raises(margin.MarginError):
        margin.confirmed({"confirm.flip0.word": 1.6}, 1.6)


def test_netlist_must_hold_every_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in margin.CELLS))
    margin.check_netlist(path)
    path.write_text(".subckt sense_latch ml vref sae match vdd vss\n.ends\n")
    with pytest.raises(margin.MarginError):
        margin.check_netlist(path)
    with pytest.raises(margin.MarginError):
        margin.check_netlist(tmp_path / "absent.spice")
