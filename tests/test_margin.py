import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import margin

CASES = Path(__file__).parent / "cases"
TAPS = 0.3 + 0.1 * np.arange(16)


def sense_log(**changes):
    """The recorded sense log, with lines replaced, or dropped where the value is None."""
    lines = []
    for line in (CASES / "margin_sense.log").read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    return "\n".join(lines)


def passes(log):
    found = margin.read_run(log)
    return (margin.read_pass(found, "production", ("replica",), False),
            margin.read_pass(found, "corner", margin.ROWS, True))


def test_centre_is_net_of_offset():
    assert margin.centre_position(TAPS, 1.5, 0.5, 0.02) == pytest.approx(6.8)
    assert margin.centre_position(TAPS, 1.5, 0.5, -0.02) == pytest.approx(7.2)


def test_margin_takes_the_nearer_level():
    assert margin.margin_mv(1.0, 1.5, 0.6, 0.02) == pytest.approx(420)
    assert margin.margin_mv(1.0, 1.3, 0.4, 0.02) == pytest.approx(280)
    assert margin.margin_mv(1.0, 1.3, 0.4, -0.02) == pytest.approx(320)
    assert margin.margin_mv(1.0, 1.6, 0.7, 0.0) == pytest.approx(300)
    assert margin.margin_mv(1.0, 1.2, 0.7, 0.0) == pytest.approx(200)


def test_trim_error_is_a_distance_or_99():
    good = {"code": 9, "fail": 0}
    assert margin.trim_error_steps(good, TAPS, 1.5, 0.5, 0.0) == pytest.approx(2.0)
    assert margin.trim_error_steps({"code": 5, "fail": 0}, TAPS, 1.5, 0.5, 0.0) == pytest.approx(2.0)
    assert margin.trim_error_steps({"code": 7, "fail": 1}, TAPS, 1.5, 0.5, 0.0) == 99


def test_only_the_miss_bit_flips():
    full = margin.key_bits(0x0081, 7, 0)
    miss = margin.key_bits(0x0081, 7, 1)
    assert full[0] == 1 and full[7] == 1 and sum(full) == 2
    assert miss[7] == 0 and sum(miss) == 1


def test_search_sets_keys_and_data_gates():
    lines = margin.search_lines(1.6, 0x0081, 7, 1)
    assert lines[0].startswith("alter vsearch pwl") and lines[0].endswith(" 1.6 ]")
    assert "alter vkey0 dc = 1.6" in lines and "alter vkey7 dc = 0" in lines and "alter vkey1 dc = 0" in lines
    assert "alter vmissreplica dc = 1.6" in lines and "alter vmissword dc = 1.6" in lines
    full = margin.search_lines(1.6, 0x0081, 7, 0)
    assert "alter vkey7 dc = 1.6" in full and "alter vmissword dc = 0" in full


def test_code_bits_in_order():
    assert margin.code_lines(1.8, 9) == ["alter vtrim0 dc = 1.8", "alter vtrim1 dc = 0", "alter vtrim2 dc = 0",
                                         "alter vtrim3 dc = 1.8"]


def test_production_runs_first_at_its_own_supply_and_temperature():
    script = margin.control_script(1.6, -40.0, "/run").splitlines()
    production, corner = script.index("* production pass"), script.index("* corner pass")
    assert production < corner
    assert script[production + 1:production + 3] == ["option temp=27", "alter vsupply dc = 1.8"]
    assert script[corner + 1:corner + 3] == ["option temp=-40.0", "alter vsupply dc = 1.6"]
    assert "set held_code = $trim_code" in script[production:corner]
    assert script.index("set held_code = $trim_code") < corner
    assert "let code = $held_code" in script[corner:]


def test_passes_are_read():
    production, corner = passes(sense_log() + "\nother.full_word = 3\nnoise")
    assert production["taps"][15] == pytest.approx(1.8)
    assert corner["taps"][10] == pytest.approx(1.16502)
    assert production["trim"] == {"code": 10, "low": 6, "high": 14, "fail": 0}
    assert corner["trim"]["code"] == 9
    assert corner["miss_word"] == pytest.approx(0.676246)


def test_margin_is_taken_at_the_held_code():
    production, corner = passes(sense_log())
    found = dict(margin.figures(production, corner))
    taps = corner["taps"]
    assert found["margin_mv"] == pytest.approx(margin.margin_mv(taps[10], 1.61111, 0.676246, 0.0220575))
    assert found["margin_corner_trim_mv"] == pytest.approx(margin.margin_mv(taps[9], 1.61111, 0.676246, 0.0220575))
    assert found["margin_untrimmed_mv"] == pytest.approx(margin.margin_mv(taps[8], 1.61111, 0.676246, 0.0220575))
    assert found["margin_mv"] != pytest.approx(found["margin_corner_trim_mv"])
    centre = margin.centre_position(production["taps"], 1.81415, 0.963732, 0.040304)
    assert found["trim_error_steps"] == pytest.approx(abs(10 - centre))
    assert found["window_low"] == 6 and found["corner_window_low"] == 5
    assert found["confirm_errors"] == 0


def test_failed_production_trim_prints_99():
    production, corner = passes(sense_log(**{"production.trim_fail": 1, "production.trim_code": 8}))
    found = dict(margin.figures(production, corner))
    assert found["trim_error_steps"] == 99
    assert found["held_code"] == 8


@pytest.mark.parametrize("changes", [
    {"corner.miss_word": None},
    {"production.offset_replica": None},
    {"production.tap7": None},
    {"corner.trim_code": None},
    {"corner.t_sense_miss": -1},
    {"corner.full_replica": -1},
    {"corner.tap3": 0.2},
    {"corner.seen_below_word": 0},
    {"production.seen_above_replica": 0},
    {"production.trim_code": 16},
])
def test_missing_or_impossible_value_fails(changes):
    with pytest.raises(margin.MarginError):
        passes(sense_log(**changes))


def test_garbled_value_fails():
    with pytest.raises(margin.MarginError):
        margin.read_run(sense_log(**{"corner.full_word": "1.6V?"}))
    with pytest.raises(margin.MarginError):
        margin.read_run(sense_log(**{"production.trim_code": "$trim_code"}))


def test_wrong_decisions_are_counted():
    assert margin.wrong_decisions({"decision_full_word": 1, "decision_miss_word": 0}, "word") == 0
    assert margin.wrong_decisions({"decision_full_word": 0, "decision_miss_word": 0}, "word") == 1
    assert margin.wrong_decisions({"decision_full_word": 1, "decision_miss_word": 1}, "word") == 1
    assert margin.wrong_decisions({"decision_full_word": 0, "decision_miss_word": 1}, "word") == 2
    with pytest.raises(margin.MarginError):
        margin.wrong_decisions({"decision_full_word": 1.6, "decision_miss_word": 0}, "word")


def harness():
    if not shutil.which("vvp"):
        pytest.fail("vvp is not installed")
    if not margin.TRIM_HARNESS.exists():
        pytest.fail(f"no trim harness at {margin.TRIM_HARNESS}; run make rtl")


def test_trim_script_writes_the_result(tmp_path):
    harness()
    script, result = tmp_path / "trim.sh", tmp_path / "trim.ngs"
    script.write_text(margin.trim_script())
    done = subprocess.run(["bash", str(script), str(CASES / "trim_levels_centre.txt"), str(result)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert result.read_text().splitlines() == ["*ng_script", "set trim_code = 8", "set window_low = 2",
                                               "set window_high = 14", "set trim_fail = 0"]


@pytest.mark.parametrize("case", ["trim_levels_garbled.txt", "trim_levels_missing.txt", "no_such_file.txt"])
def test_trim_script_fails_on_a_bad_levels_file(tmp_path, case):
    harness()
    script, result = tmp_path / "trim.sh", tmp_path / "trim.ngs"
    script.write_text(margin.trim_script())
    done = subprocess.run(["bash", str(script), str(CASES / case), str(result)], capture_output=True, text=True)
    assert done.returncode != 0
    assert result.read_text().splitlines() == ["*ng_script"]


def test_netlist_must_hold_every_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in margin.CELLS))
    margin.check_netlist(path)
    path.write_text(".subckt sense_latch ml vref sae match vdd vss\n.ends\n")
    with pytest.raises(margin.MarginError):
        margin.check_netlist(path)
    with pytest.raises(margin.MarginError):
        margin.check_netlist(tmp_path / "absent.spice")
