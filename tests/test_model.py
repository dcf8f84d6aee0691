import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import model

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8


def blocks(**changes):
    """Block-run figures of a made-up corner whose parameters are known."""
    values = {
        "t_search": 32.0e-9, "t_line": 32.3e-9, "t_line_low": 32.2e-9, "t_line_high": 32.4e-9,
        # 0.45 of the supply, 0.81 V, falls in 0.2 ns
        "t_word_high": 32.4e-9, "t_word_half": 32.6e-9, "t_timing_half": 32.5e-9, "t_sae": 32.7e-9,
        "word_at_sense": 0.9, "full_at_sense": 1.79, "vref_at_sense": 1.1, "word_before": 1.8,
        "timing_before": 1.8, "word_low": 0.0, "timing_low": 0.0,
        "t_near": 32.95e-9, "t_far": 32.9e-9,
        "charge_drivers": 3.2e-12, "charge_word": 0.15e-12, "charge_full": 0.01e-12, "charge_wide": 0.22e-12,
        "charge_write": 2.0e-12, "idle_write": 1e-6, "charge_strobe": 0.6e-12, "charge_timing": 0.16e-12,
        "charge_latches": 0.68e-12,
        # 144 fC into 80 fF from 0 V
        "recharge_word": 0.144e-12, "recharge_timing": 0.162e-12,
    }
    values.update(changes)
    return values


TAPS = [(code + 4) / 19 for code in range(16)]


def test_parameters_from_known_blocks():
    values = model.parameters(blocks(), TAPS, 25e-6, SUPPLY)
    assert values["driver_delay_ns"] == pytest.approx(0.3)
    assert values["match_capacitance_ff"] == pytest.approx(80)
    assert values["timing_capacitance_ff"] == pytest.approx(90)
    # 80 fF falling 0.81 V in 0.2 ns is 324 uA on two stacks
    assert values["stack_current_ua"] == pytest.approx(162)
    # the straight fall reaches the supply 0.0444 ns before 0.95 of it
    assert values["stack_onset_ns"] == pytest.approx(0.1 - 0.09 * 80 / 324, rel=1e-6)
    assert values["strobe_delay_ns"] == pytest.approx(0.2)
    assert values["latch_base_ns"] == pytest.approx(0.25)
    assert values["latch_slope_ns"] == pytest.approx(0.05 / math.log(3))
    assert values["full_droop_mv"] == pytest.approx(10)
    assert values["match_energy_pj"] == pytest.approx(0.14 * SUPPLY)
    assert values["stack_energy_pj"] == pytest.approx(0.07 * SUPPLY / 7)
    assert values["static_power_uw"] == pytest.approx(45)
    assert values["tap8"] == pytest.approx(12 / 19)


def test_slower_line_moves_only_the_driver():
    early = model.parameters(blocks(), TAPS, 25e-6, SUPPLY)
    late = model.parameters(blocks(t_line=32.4e-9), TAPS, 25e-6, SUPPLY)
    assert late["driver_delay_ns"] - early["driver_delay_ns"] == pytest.approx(0.1)
    assert late["stack_onset_ns"] - early["stack_onset_ns"] == pytest.approx(-0.1)


def test_worst_delay_either_order():
    assert model.worst_delay(1.2, 1.5) == 1.5
    assert model.worst_delay(1.5, 1.2) == 1.5


def test_miss_that_never_fell_fails():
    with pytest.raises(model.ModelError):
        model.worst_delay(1.2, -1.0)


def test_delay_error_sign_and_size():
    assert model.delay_error_pct(1.1, 1.0) == pytest.approx(10)
    assert model.delay_error_pct(1.0, 1.1) == pytest.approx(-100 / 11)
    with pytest.raises(model.ModelError):
        model.delay_error_pct(1.0, 0.0)


def test_read_values_known_missing_garbled():
    log = "t_search_ns         =  1.52500e+00\nother = 3\n"
    assert model.read_values(log, ("t_search_ns",), "log") == {"t_search_ns": 1.525}
    with pytest.raises(model.ModelError):
        model.read_values("other = 3\n", ("t_search_ns",), "log")
    with pytest.raises(model.ModelError):
        model.read_values("t_search_ns = failed\n", ("t_search_ns",), "log")
    with pytest.raises(model.ModelError):
        model.read_values("t_search_ns = nan\n", ("t_search_ns",), "log")


def test_read_values_first_keeps_the_first_line():
    log = "t_search_ns = 1.5\nt_search_ns =   failed\n"
    assert model.read_values(log, ("t_search_ns",), "log", first=True) == {"t_search_ns": 1.5}
    with pytest.raises(model.ModelError):
        model.read_values(log, ("t_search_ns",), "log")
    with pytest.raises(model.ModelError):
        model.read_values("t_search_ns =   failed\nt_search_ns = 1.5\n", ("t_search_ns",), "log", first=True)


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not installed")
    return found


@pytest.fixture(scope="module")
def model_bench(tmp_path_factory):
    output = tmp_path_factory.mktemp("model") / "bench.vvp"
    sources = [ROOT / "tb" / "pemtagcam_model_tb.sv", ROOT / "benches" / "bench_clock.sv",
               ROOT / "rtl" / "pemtagcam_model.sv", ROOT / "rtl" / "pemtagcam_ctrl.sv"]
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(output), *map(str, sources)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return output


def run_model(bench, tmp_path, values):
    path = tmp_path / "parameters.txt"
    model.write_parameters(values, path)
    done = subprocess.run([tool("vvp"), "-n", str(bench), f"+model_parameters={path}"], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return model.read_values(done.stdout, ("delay_bit15_ns", "delay_bit0_ns", "model_errors"), "model")


def expected_delay(values):
    """Driver, onset, timing row to half the supply, strobe, then the latch at its difference."""
    onset = values["stack_onset_ns"]
    sense = values["driver_delay_ns"] + onset + values["timing_capacitance_ff"] * 0.5 * SUPPLY / (
        8 * values["stack_current_ua"]) + values["strobe_delay_ns"]
    full = SUPPLY - values["full_droop_mv"] / 1000
    level = full - 2 * values["stack_current_ua"] * (sense - values["driver_delay_ns"] - onset) / values[
        "match_capacitance_ff"]
    difference = 1000 * (values["tap8"] * SUPPLY - level)
    return sense + values["latch_base_ns"] + values["latch_slope_ns"] * math.log(100 / difference)


def test_model_delay_is_its_equation(model_bench, tmp_path):
    values = model.parameters(blocks(), TAPS, 25e-6, SUPPLY)
    found = run_model(model_bench, tmp_path, values)
    assert found["model_errors"] == 0
    assert found["delay_bit15_ns"] == pytest.approx(expected_delay(values), abs=2e-3)
    assert found["delay_bit0_ns"] == pytest.approx(expected_delay(values), abs=2e-3)


def test_model_follows_a_later_strobe(model_bench, tmp_path):
    values = model.parameters(blocks(), TAPS, 25e-6, SUPPLY)
    base = run_model(model_bench, tmp_path, values)["delay_bit0_ns"]
    values["strobe_delay_ns"] = 0.4
    later = run_model(model_bench, tmp_path, values)["delay_bit0_ns"]
    # 0.2 ns more strobe, less the faster resolution of the lower miss
    assert later == pytest.approx(expected_delay(values), abs=2e-3)
    assert 0.1 < later - base < 0.2


def test_model_garbled_parameter_file_fails(model_bench, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("driver_delay_ns 0.3\nstrobe_delay_ns fast\n")
    done = subprocess.run([tool("vvp"), "-n", str(model_bench), f"+model_parameters={path}"], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode != 0 or "model_errors" not in done.stdout


def test_model_unknown_parameter_fails(model_bench, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("driver_delay_nsx 0.3\n")
    done = subprocess.run([tool("vvp"), "-n", str(model_bench), f"+model_parameters={path}"], capture_output=True,
                          text=True, timeout=120)
    assert "model_errors" not in done.stdout
