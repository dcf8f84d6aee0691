import sys
from pathlib import Path

import pytest

from measure import logic

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_count():
    assert logic.summary(text("logic_icarus.log"), "failures", "icarus") == 3


def test_two_simulators_add_up():
    logs = {"icarus": text("logic_icarus.log"), "verilator": text("logic_verilator.log")}
    assert logic.bench_failures(logs) == 5


@pytest.mark.parametrize("case", ["logic_missing.log", "logic_garbled.log", "logic_twice.log"])
def test_bad_summary_fails(case):
    with pytest.raises(logic.LogicError):
        logic.summary(text(case), "failures", case)


def test_one_bad_log_of_two_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures({"icarus": text("logic_icarus.log"), "verilator": text("logic_missing.log")})


def test_no_log_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures({})


def test_unknown_outputs():
    assert logic.unknown_outputs(text("logic_reset.log")) == 2


@pytest.mark.parametrize("case", ["logic_reset_known.log", "logic_icarus.log"])
def test_bad_reset_log_fails(case):
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(text(case))


def test_failing_command_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "run.log", 30, tmp_path)


def test_time_out_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "run.log", 0.5, tmp_path)


def test_garbled_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "icarus", lambda top, names, folder: text(
        "logic_garbled.log" if top == logic.BENCH_TOP else "logic_reset.log"))
    monkeypatch.setattr(logic, "verilator", lambda top, names, folder: text("logic_verilator.log"))
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_good_run_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "icarus", lambda top, names, folder: text(
        "logic_icarus.log" if top == logic.BENCH_TOP else "logic_reset.log"))
    monkeypatch.setattr(logic, "verilator", lambda top, names, folder: text("logic_verilator.log"))
    assert logic.main() == 0
    assert capsys.readouterr().out == "failures = 5\nunknown_outputs = 2\n"
