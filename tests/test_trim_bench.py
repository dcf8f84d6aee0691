import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TRIM = [ROOT / "rtl" / name for name in ("pemtagcam_trim.sv", "pemtagcam_ctrl.sv", "pemtagcam_logic.sv", "pemtagcam_model.sv")]


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not installed")
    return found


def build(tmp_path, top):
    output = tmp_path / f"{top.stem}.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(output), str(top), *map(str, TRIM)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return output


def run(program, *arguments):
    return subprocess.run([tool("vvp"), "-n", str(program), *arguments], capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def levels_program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("levels"), ROOT / "tb" / "trim_levels.sv")


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", text)}


def test_trim_bench_passes(tmp_path):
    done = run(build(tmp_path, ROOT / "tb" / "pemtagcam_trim_tb.sv"))
    closing = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert closing, done.stdout + done.stderr
    assert int(closing[1]) >= 7 and int(closing[2]) == 0, done.stdout
    assert done.returncode == 0


def test_levels_centre(levels_program):
    done = run(levels_program, f"+levels={CASES / 'trim_levels_centre.txt'}")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"trim_code": 8, "window_low": 2, "window_high": 14, "trim_fail": 0}


def test_levels_window_at_code_15(levels_program):
    done = run(levels_program, f"+levels={CASES / 'trim_levels_top.txt'}")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"trim_code": 10, "window_low": 4, "window_high": 15, "trim_fail": 0}


def test_levels_no_window(levels_program):
    done = run(levels_program, f"+levels={CASES / 'trim_levels_none.txt'}")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"trim_code": 8, "window_low": -1, "window_high": -1, "trim_fail": 1}


@pytest.mark.parametrize("case", ["trim_levels_missing.txt", "trim_levels_garbled.txt", "no_such_file.txt"])
def test_levels_bad_input_fails(levels_program, case):
    done = run(levels_program, f"+levels={CASES / case}")
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_levels_without_file_fails(levels_program):
    done = run(levels_program)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
