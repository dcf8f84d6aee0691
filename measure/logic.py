import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from measure.waveform import figure

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/pemtagcam_logic.sv", "rtl/pemtagcam_ctrl.sv", "rtl/pemtagcam_trim.sv", "rtl/pemtagcam_model.sv"]
BENCH_TOP = "pemtagcam_logic_tb"
BENCH = ["tb/pemtagcam_logic_tb.sv", "benches/bench_clock.sv", *RTL]
RESET_TOP = "pemtagcam_logic_reset_tb"
RESET = ["tb/pemtagcam_logic_reset_tb.sv", *RTL]

# time-outs in seconds
COMPILE_SECONDS = 120
BUILD_SECONDS = 900
RUN_SECONDS = 300

# The model's delays are variables, which Verilator only schedules as written
# when it is told that a delay may be zero.
VERILATOR = ["--binary", "--timing", "--sched-zero-delay", "--threads", "1", "-j", "1"]


class LogicError(Exception):
    pass


def summary(text, name, source):
    """The count N of the one line 'name = N' in a log."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}(\s|=|$)", line)]
    if not lines:
        raise LogicError(f"{source} has no {name} line")
    if len(lines) > 1:
        raise LogicError(f"{source} has {len(lines)} {name} lines")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"{source} has a garbled line: {lines[0]}")
    return int(found[1])


def bench_failures(logs):
    """Failures of the bench summed over the simulators, from {simulator: log text}."""
    if not logs:
        raise LogicError("no bench log")
    return sum(summary(text, "failures", f"the {simulator} bench log") for simulator, text in logs.items())


def unknown_outputs(text):
    """Output bits unknown after reset, from a test that began with unknown outputs."""
    before = summary(text, "unknown_before_reset", "the reset log")
    if before == 0:
        raise LogicError("the reset test began with no unknown output, so it shows nothing")
    return summary(text, "unknown_outputs", "the reset log")


def run(command, log, seconds, folder):
    """Runs a command in its own process group, keeps its output in log, and returns it."""
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except OSError as error:
        raise LogicError(f"cannot start {command[0]}: {error}") from error
    try:
        output, _ = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        # the compiler runs under make, so the whole group goes
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output)
        raise LogicError(f"{Path(command[0]).name} timed out after {seconds} s, see {log}")
    log.write_text(output)
    if process.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {process.returncode}, see {log}")
    return output


def tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicError(f"{name} is not installed")
    return found


def sources(names):
    paths = [ROOT / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError(f"no {', '.join(missing)}")
    return [str(path) for path in paths]


def icarus(top, names, folder):
    program = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-s", top, "-o", str(program), *sources(names)], folder / f"{top}_iverilog.log",
        COMPILE_SECONDS, folder)
    return run([tool("vvp"), "-n", str(program)], folder / f"{top}_icarus.log", RUN_SECONDS, folder)


def verilator(top, names, folder):
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run([tool("verilator"), *VERILATOR, "--top-module", top, "--Mdir", str(build), "-o", top, *sources(names)],
        folder / f"{top}_verilator_build.log", BUILD_SECONDS, folder)
    return run([str(build / top)], folder / f"{top}_verilator.log", RUN_SECONDS, folder)


def report(simulator, text):
    for line in text.splitlines():
        if " FAIL " in line:
            print(f"logic: {simulator}: {line.strip()}", file=sys.stderr)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        logs = {"icarus": icarus(BENCH_TOP, BENCH, folder), "verilator": verilator(BENCH_TOP, BENCH, folder)}
        reset_log = icarus(RESET_TOP, RESET, folder)
        failures = bench_failures(logs)
        unknown = unknown_outputs(reset_log)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for simulator, text in logs.items():
        report(simulator, text)
    for line in reset_log.splitlines():
        if line.endswith("unknown after reset"):
            print(f"logic: reset: {line}", file=sys.stderr)
    figure("failures", failures)
    figure("unknown_outputs", unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
