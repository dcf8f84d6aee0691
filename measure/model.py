import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waveform import figure

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_TEMPLATE = ROOT / "benches" / "model_blocks.sp"
DELAY_DECK = ROOT / "benches" / "delay.sp"
MODEL_BENCH = ROOT / "build" / "rtl" / "pemtagcam_model_tb.vvp"
CELLS = ("rhcam_tile", "rhcam_tcell", "bl_eqwd", "bl_bias", "sl_driver", "search_timing", "ml_precharge",
         "sense_latch", "ref_ladder")

PATTERN = 0xA5C3
MISS_COLUMN = 7
WIDE_COLUMNS = range(8)
FORCED_COLUMNS = (0, 5, 10, 15)
TIMING_STACKS = 8
CODES = 16
DELAY_CODE = 8
PERIOD_NS = 20.0
# the latch's resolution time is read at these held differences, in mV
NEAR_MV = 100.0
FAR_MV = 300.0
# held reference of the resolution runs, a share of the supply near the delay bench's tap
HELD_SHARE = 12 / 19
KEY_OHMS = 1000

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class ModelError(Exception):
    pass


def read_values(log, names, source, first=False):
    """The 'name = number' lines of a run for the names asked. With first, a later line of a name is left
    unread, because a control section's run prints the measures again and its parameter measures then fail."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if first and name in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ModelError(f"{source}: {line.strip()} is not a number") from error
        if value != value:
            raise ModelError(f"{source}: {name} is not a number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source} gave no {', '.join(missing)}")
    return found


def key_bit(bit):
    return PATTERN >> bit & 1


def rising_line(bit):
    return f"sl{bit}" if key_bit(bit) else f"sln{bit}"


def blocks_deck(header, netlist, supply):
    bits = range(16)
    keys = []
    for bit in bits:
        source = "vdd" if key_bit(bit) else "vss"
        keys.append(f"xbufferkey{bit} {source} vss vss vdd vdd key{bit} sky130_fd_sc_hd__buf_2")
    drivers = [f"xdriver{bit} key{bit} search sl{bit} sln{bit} vdd_drivers vss sl_driver" for bit in bits]
    rows = [f"xword{bit} sl{bit} sln{bit} mlword {'vdd' if bit == MISS_COLUMN else 'vss'} vdd_word vss rhcam_tcell"
            for bit in bits]
    rows += [f"xwide{bit} sl{bit} sln{bit} mlwide {'vdd' if bit in WIDE_COLUMNS else 'vss'} vdd_wide vss rhcam_tcell"
             for bit in bits]
    rows += [f"xfull{bit} sl{bit} sln{bit} mlfull vss vdd_full vss rhcam_tcell" for bit in bits]
    columns = []
    for bit in bits:
        columns += [f"xbufferdata{bit} {'vdd' if bit % 2 == 0 else 'vss'} vss vss vdd vdd wdata{bit} sky130_fd_sc_hd__buf_2",
                    f"xcolumn{bit} wen wdata{bit} bl{bit} bln{bit} vmid vdd_write vss bl_eqwd",
                    f"cbitline{bit} bl{bit} vss 30f", f"cbitlinen{bit} bln{bit} vss 30f"]
    lines = " ".join(f"sl{bit} sln{bit}" for bit in bits)
    loads = [f"xload{name}{bit} {name}{bit} vss searchload" for bit in bits for name in ("sl", "sln")]
    idle = [f"xlatchidle{index} vdd vref sae idle{index} vdd_latches vss sense_latch" for index in range(12)]
    reference = HELD_SHARE * supply
    return BLOCKS_TEMPLATE.read_text().format(
        header=header, netlist=netlist, root=ROOT, pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"),
        keys="\n".join(keys), drivers="\n".join(drivers), rows="\n".join(rows), lines=lines,
        loads="\n".join(loads), columns="\n".join(columns), idle_latches="\n".join(idle), held_reference=f"{reference:.6g}",
        near_high=f"{reference + FAR_MV / 1000:.6g}", near_low=f"{reference - NEAR_MV / 1000:.6g}",
        far_high=f"{reference + FAR_MV / 1000:.6g}", far_low=f"{reference - FAR_MV / 1000:.6g}",
        rising_line=rising_line(MISS_COLUMN))


def taps_deck(header, netlist, supply):
    lines = [f"vtrim{bit} trim{bit} 0 0" for bit in range(4)]
    script = []
    for code in range(CODES):
        script += [f"alter vtrim{bit} dc = {supply * (code >> bit & 1):g}" for bit in range(4)]
        script += ["op", f"let share = v(vref) / {supply:g}", f'echo "tap{code} = $&share"',
                   "let current = -i(vsupply)", f'echo "current{code} = $&current"']
    return "\n".join([
        "model parameters, ladder taps at one corner", f".include {header}", f".include {netlist}",
        "vsupply vdd 0 {vdd}", *lines, "xladder trim0 trim1 trim2 trim3 vref vdd 0 ref_ladder",
        ".control", "set num_threads=1", *script, ".endc", ".end", ""])


def delay_deck(header, netlist):
    """The delay bench's deck, one tile row four across, as signoff would run it."""
    text = DELAY_DECK.read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    head, end = body.rsplit(".end", 1)
    # the datasheet's search waveform is written beside the figures
    control = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                         "wrdata search.txt v(search) v(ml0) v(ml1) v(mlt) v(sae) v(vref) v(match0) v(match1)",
                         ".endc", ""])
    return f"{title}\n.include {header}\n.include {netlist}\n{head}{control}.end{end}"


def start_ngspice(deck, folder, name):
    """One ngspice run on one thread, started in the background."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    # A .spiceinit in the run folder would shadow the sign-off's start-up file, and with it ngbehavior=hsa, which
    # the delay deck of the sign-off is read with.
    (Path(folder) / ".spiceinit").unlink(missing_ok=True)
    log = open(Path(folder) / f"{name}.log", "w")
    # The sign-off starts the model runs together with the power run, whose single whole-macro simulation sets the
    # end of the run, so these yield their cores to it.
    process = subprocess.Popen(["nice", "-n", "10", "ngspice", "-b", path.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return process, log


def finish_ngspice(run, folder, name):
    process, log = run
    code = process.wait()
    log.close()
    text = (Path(folder) / f"{name}.log").read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if code != 0 or errors:
        raise ModelError(f"ngspice failed on {name}: {errors[:3] or code}")
    return text


def run_ngspice(deck, folder, name):
    return finish_ngspice(start_ngspice(deck, folder, name), folder, name)


BLOCK_NAMES = ("t_search", "t_line", "t_line_low", "t_line_high", "t_word_high", "t_word_half", "t_timing_half",
               "t_sae", "word_at_sense", "full_at_sense", "vref_at_sense", "word_before", "timing_before",
               "word_low", "timing_low", "t_near", "t_far", "charge_drivers", "charge_word",
               "charge_full", "charge_wide", "charge_write", "idle_write", "charge_timing", "charge_strobe", "charge_latches",
               "recharge_word", "recharge_timing")


def parameters(blocks, taps, ladder_current, supply):
    """Model parameters from the block runs, in the model's units."""
    b = blocks
    match_capacitance = b["recharge_word"] / (supply - b["word_low"])
    timing_capacitance = b["recharge_timing"] / (supply - b["timing_low"])
    # two stacks of a single-bit miss, averaged from 0.95 to 0.5 of the supply
    single_current = match_capacitance * 0.45 * supply / (b["t_word_half"] - b["t_word_high"])
    resolution_near = b["t_near"] - b["t_sae"]
    resolution_far = b["t_far"] - b["t_sae"]
    values = {
        "supply_v": supply,
        "driver_delay_ns": 1e9 * (b["t_line"] - b["t_search"]),
        # the single-bit miss's straight fall, drawn back to the supply, starts this long after the line's midpoint
        "stack_onset_ns": 1e9 * (b["t_word_high"] - 0.05 * supply * match_capacitance / single_current - b["t_line"]),
        "match_capacitance_ff": 1e15 * match_capacitance,
        "timing_capacitance_ff": 1e15 * timing_capacitance,
        "stack_current_ua": 1e6 * single_current / 2,
        "timing_stacks": TIMING_STACKS,
        "trip_share": 0.5,
        "strobe_delay_ns": 1e9 * (b["t_sae"] - b["t_timing_half"]),
        "latch_base_ns": 1e9 * resolution_near,
        "latch_slope_ns": 1e9 * (resolution_near - resolution_far) / math.log(FAR_MV / NEAR_MV),
        "latch_reference_mv": NEAR_MV,
        "full_droop_mv": 1000 * (supply - b["full_at_sense"]),
        "driver_energy_pj": 1e12 * supply * b["charge_drivers"] / 16,
        "match_energy_pj": 1e12 * supply * (b["charge_word"] - b["charge_full"]),
        # each further missing bit's stacks and inner nodes
        "stack_energy_pj": 1e12 * supply * (b["charge_wide"] - b["charge_word"]) / (len(WIDE_COLUMNS) - 1),
        "write_energy_pj": 1e12 * supply * (b["charge_write"] - 30e-9 * b["idle_write"]),
        "strobe_energy_pj": 1e12 * supply * (b["charge_strobe"] + b["charge_timing"]),
        "latch_energy_pj": 1e12 * supply * b["charge_latches"] / 17,
        "static_power_uw": 1e6 * supply * ladder_current,
        "period_ns": PERIOD_NS,
    }
    for code, share in enumerate(taps):
        values[f"tap{code}"] = share
    return values


def write_parameters(values, path):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def run_model(path, folder):
    if not MODEL_BENCH.exists():
        raise ModelError(f"no model bench at {MODEL_BENCH}")
    result = subprocess.run(["vvp", "-n", str(MODEL_BENCH), f"+model_parameters={path}"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (Path(folder) / "model.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"the model bench exited with {result.returncode}")
    found = read_values(log, ("delay_bit15_ns", "delay_bit0_ns", "model_energy_pj", "model_errors"), "the model bench")
    found["model_delay_ns"] = worst_delay(found["delay_bit15_ns"], found["delay_bit0_ns"])
    return found


def worst_delay(*delays):
    """The longer single-bit-miss delay, as the delay bench takes it; a miss that never fell fails."""
    if min(delays) < 0:
        raise ModelError("a single-bit miss did not fall in the model")
    return max(delays)


def delay_error_pct(model, transistors):
    """Model delay against the transistors', signed, in percent of the transistors'."""
    if transistors <= 0:
        raise ModelError(f"the transistors gave a delay of {transistors:g} ns")
    return 100 * (model - transistors) / transistors


def main(arguments=()):
    if arguments:
        print(f"model: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set", file=sys.stderr)
        return 2
    delay_run = None
    try:
        text = Path(netlist).read_text().lower()
        missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE)]
        if missing:
            raise ModelError(f"the netlist has no {', '.join(missing)}")
        # the transistor path runs beside the block runs, on a second thread
        delay_run = start_ngspice(delay_deck(header, netlist), folder, "delay")
        taps_log = run_ngspice(taps_deck(header, netlist, supply), folder, "taps")
        names = tuple(f"tap{code}" for code in range(CODES)) + tuple(f"current{code}" for code in range(CODES))
        found = read_values(taps_log, names, "the taps run")
        taps = [found[f"tap{code}"] for code in range(CODES)]
        ladder_current = found[f"current{DELAY_CODE}"]
        if any(later <= earlier for earlier, later in zip(taps, taps[1:])):
            raise ModelError("the taps do not rise with the code")
        blocks = read_values(run_ngspice(blocks_deck(header, netlist, supply), folder, "blocks"), BLOCK_NAMES,
                             "the block run")
        values = parameters(blocks, taps, ladder_current, supply)
        path = folder / "model_parameters.txt"
        write_parameters(values, path)
        model = run_model(path, folder)
        if model["model_errors"] != 0:
            raise ModelError(f"the model bench read {model['model_errors']:g} wrong results")
        transistors = read_values(finish_ngspice(delay_run, folder, "delay"), ("t_search_ns",),
                                  "the delay run", first=True)["t_search_ns"]
        error_pct = delay_error_pct(model["model_delay_ns"], transistors)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        if delay_run and delay_run[0].poll() is None:
            delay_run[0].kill()
            delay_run[0].wait()
    for name, value in values.items():
        if not name.startswith("tap"):
            figure(name, value)
    figure("model_delay_ns", model["model_delay_ns"])
    figure("transistor_delay_ns", transistors)
    figure("delay_error_pct", abs(error_pct))
    figure("signed_error_pct", error_pct)
    figure("energy_search_pj", model["model_energy_pj"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
