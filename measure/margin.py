import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.waveform import figure

ROOT = Path(__file__).resolve().parent.parent
SENSE_TEMPLATE = ROOT / "benches" / "margin_sense.sp"
TRIM_HARNESS = ROOT / "build" / "rtl" / "trim_levels.vvp"

PATTERN = 0xA5C3
MISS_BIT = 7
BISECTION_STEPS = 6
LINE_START = "0.6n"
LINE_END = "0.75n"
LINE_OHMS = 400
LEVEL_STEP = "20p"
LEVEL_STOP = "2.5n"
LEVEL_READ = "2.4n"
LATCH_STEP = "10p"
LATCH_STOP = "1n"
PRODUCTION_VDD = 1.8
PRODUCTION_TEMP = 27
UNTRIMMED_CODE = 8
CODES = 16
CELLS = ("rhcam_tcell", "search_timing", "ml_precharge", "sense_latch", "ref_ladder")
PASSES = ("corner",)
REVIEW_LOW_CODES = (0, 1, 2)

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class MarginError(Exception):
    pass


def read_figures(text, prefix):
    """Every 'prefix.name = number' line of a log, as a dictionary."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or not match.group(1).startswith(prefix + "."):
            continue
        name = match.group(1)[len(prefix) + 1:]
        try:
            found[name] = float(match.group(2))
        except ValueError as error:
            raise MarginError(f"{match.group(1)} is not a number: {match.group(2)}") from error
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise MarginError(f"{source} gave no {', '.join(missing)}")
    return [found[name] for name in names]


def read_taps(text):
    found = read_figures(text, "tap")
    taps = np.array(require(found, [str(code) for code in range(CODES)], "the ladder run"))
    if np.any(np.diff(taps) <= 0):
        raise MarginError("the ladder taps do not rise with the code")
    return taps


def read_trim(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in ("trim_code", "window_low", "window_high", "trim_fail"):
            try:
                found[match.group(1)] = int(match.group(2))
            except ValueError as error:
                raise MarginError(f"the trim search printed {line.strip()}") from error
    code, low, high, fail = require(found, ["trim_code", "window_low", "window_high", "trim_fail"],
                                    "the trim search")
    if not 0 <= code < CODES or fail not in (0, 1):
        raise MarginError(f"the trim search printed code {code} and failure {fail}")
    return {"code": code, "low": low, "high": high, "fail": fail}


def centre_position(taps, full, miss, offset):
    """Fractional code at which vref lies midway between the levels seen by the latch."""
    threshold = (full + miss) / 2 - offset
    return float(np.interp(threshold, taps, np.arange(len(taps))))


def margin_mv(vref, full, miss, offset):
    """Least distance of the two levels, net of offset, from vref, in mV."""
    return 1000 * min(full - offset - vref, vref - (miss - offset))


def write_levels(path, taps, full, miss, offset):
    lines = [f"tap{code} {tap:.6f}" for code, tap in enumerate(taps)]
    lines += [f"full {full:.6f}", f"miss {miss:.6f}", f"offset {offset:.6f}"]
    Path(path).write_text("\n".join(lines) + "\n")


def line_sources():
    """Search lines from sources with the driver's edge and output resistance; the script sets their steps."""
    lines = []
    for bit in range(16):
        for name in ("sl", "sln"):
            lines.append(f"v{name}{bit} {name}source{bit} 0 pwl(0 0 1n 0)")
            lines.append(f"r{name}{bit} {name}source{bit} {name}{bit} {LINE_OHMS}")
    return "\n".join(lines)


def line_steps(supply, pattern, miss_bit, flip, on):
    """alter lines for one search: sl follows the key and sln its complement, both low when on is false."""
    lines = []
    for bit in range(16):
        value = (pattern >> bit & 1) ^ (flip if bit == miss_bit else 0)
        for name, level in (("sl", value), ("sln", 1 - value)):
            high = supply * level if on else 0
            lines.append(f"alter v{name}{bit} pwl = [ 0 0 {LINE_START} 0 {LINE_END} {high:g} ]")
    lines += [f"alter vmiss{row} dc = {supply * flip:g}" for row in ("replica", "word")]
    return lines


def sources_for(supply):
    """alter lines that set the supply-dependent sources of the sense deck."""
    return [f"alter vsupply dc = {supply}", f"alter vmid dc = {supply / 2}",
            f"alter vforcestrobe pwl = [ 0 0 0.1n 0 0.2n {supply} ]"]


def code_lines(supply, code):
    return [f"alter vtrim{bit} dc = {supply * (code >> bit & 1):g}" for bit in range(4)]


def searching(supply, on):
    """Join the latches to the match lines and strobe, or force them for the offset bisection."""
    join, force = ("1", "1e9") if on else ("1e9", "300")
    lines = [f"alter vsearch pwl = [ 0 0 0.2n 0 0.3n {supply if on else 0} ]"]
    lines += [f"alter rjoin{name} = {join}" for name in ("replica", "word", "strobe")]
    lines += [f"alter rforce{name} = {force}" for name in ("replica", "word", "strobe")]
    return lines


def pass_script(name, supply, temp, folder, trim_command, pattern, miss_bit, steps):
    """Taps, levels at sense, latch offsets and the trim search at one supply and temperature."""
    half = supply / 2
    lines = [f"* {name} pass", f"option temp={temp}"] + sources_for(supply)
    lines += searching(supply, False) + line_steps(supply, pattern, miss_bit, 0, False)
    lines.append("set taps = ( )")
    for code in range(CODES):
        lines += code_lines(supply, code)
        lines += ["op", "let tap = v(vref)", 'set taps = ( $taps "$&tap" )',
                  f'echo "{name}.tap{code} = $&tap"']

    lines += code_lines(supply, UNTRIMMED_CODE) + searching(supply, True)
    for flip, level in ((0, "full"), (1, "miss")):
        lines += line_steps(supply, pattern, miss_bit, flip, True)
        lines += [f"tran {LEVEL_STEP} {LEVEL_STOP}"]
        for row in ("replica", "word"):
            lines += [f"let {level}_{row} = -1",
                      f"meas tran {level}_{row} find v(ml{row}) when v(sae)={half} rise=1",
                      f'set {level}_{row} = "$&{level}_{row}"', f'echo "{name}.{level}_{row} = ${level}_{row}"']
    lines += ["let t_sense = -1", f"meas tran t_sense when v(sae)={half} rise=1",
              f'echo "{name}.t_sense = $&t_sense"']

    # offsets at the tap just above the replica's centre
    lines += ["let centre = ($full_replica + $miss_replica) / 2", "set centre_code = 15", "set count = 15",
              "while $count gt 0", "  let tap = $taps[$count]", "  if tap gt centre",
              "    let value = $count - 1", '    set centre_code = "$&value"', "  end",
              "  let value = $count - 1", '  set count = "$&value"', "end",
              "let value = $centre_code + 1", 'set index = "$&value"', "set vref_offset = $taps[$index]"]
    lines += ["let code = $centre_code"]
    for bit in range(4):
        lines += [f"let bit = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})",
                  f"let value = {supply} * bit", f"alter vtrim{bit} dc = $&value"]
    lines += searching(supply, False) + line_steps(supply, pattern, miss_bit, 0, False)
    lines += ["set belowreplica = \"-0.08\"", "set abovereplica = 0.08", "set belowword = \"-0.08\"",
              "set aboveword = 0.08",
              "set count = 0", f"while $count lt {steps}",
              "  let value = ($belowreplica + $abovereplica) / 2", '  set trialreplica = "$&value"',
              "  let value = ($belowword + $aboveword) / 2", '  set trialword = "$&value"',
              "  let value = $vref_offset + $trialreplica", "  alter vforcereplica dc = $&value",
              "  let value = $vref_offset + $trialword", "  alter vforceword dc = $&value",
              f"  tran {LATCH_STEP} {LATCH_STOP}"]
    for row in ("replica", "word"):
        lines += [f"  let high{row} = 0", f"  let low{row} = 0",
                  f"  meas tran high{row} find v(xlatch{row}.outr) at={LATCH_STOP}",
                  f"  meas tran low{row} find v(xlatch{row}.outl) at={LATCH_STOP}",
                  f"  if high{row} - low{row} gt {half}", f"    set above{row} = $trial{row}", "  else",
                  f"    set below{row} = $trial{row}", "  end"]
    lines += ["  let value = $count + 1", '  set count = "$&value"', "end"]
    for row in ("replica", "word"):
        lines += [f"let offset_{row} = ($below{row} + $above{row}) / 2",
                  f'echo "{name}.offset_{row} = $&offset_{row}"']
    lines += [f'echo "{name}.offset_vref = $vref_offset"']

    # trim search in Icarus against the replica's levels
    levels, result = f"{folder}/levels_{name}.txt", f"{folder}/trim_{name}.ngs"
    lines += [f'echo "tap0 $taps[1]" > {levels}']
    lines += [f'echo "tap{code} $taps[{code + 1}]" >> {levels}' for code in range(1, CODES)]
    lines += [f'echo "full $full_replica" >> {levels}', f'echo "miss $miss_replica" >> {levels}',
              f'echo "offset $&offset_replica" >> {levels}', f"shell {trim_command} {levels} {result}",
              f"source {result}"]
    lines += [f'echo "{name}.{key} = ${key}"' for key in ("trim_code", "window_low", "window_high", "trim_fail")]
    return lines


def control_script(passes, supply, temp, folder, trim_command, pattern=PATTERN, miss_bit=MISS_BIT,
                   steps=BISECTION_STEPS, low_codes=()):
    """The whole sample: the production pass when asked, the corner pass, then the confirming pair."""
    lines = []
    for name in passes:
        pass_supply, pass_temp = (PRODUCTION_VDD, PRODUCTION_TEMP) if name == "production" else (supply, temp)
        lines += pass_script(name, pass_supply, pass_temp, folder, trim_command, pattern, miss_bit, steps)
        if name == passes[0]:
            lines += ["set chosen = $trim_code"]

    # one confirming search pair at the chosen code, at the corner
    lines += [f"option temp={temp}", "let code = $chosen"]
    for bit in range(4):
        lines += [f"let bit = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})",
                  f"let value = {supply} * bit", f"alter vtrim{bit} dc = $&value"]
    lines += sources_for(supply) + searching(supply, True)
    for flip in (0, 1):
        lines += line_steps(supply, pattern, miss_bit, flip, True)
        lines += [f"tran {LEVEL_STEP} {LEVEL_STOP}"]
        for row in ("replica", "word"):
            lines += ["let decision = -1", f"meas tran decision find v(match{row}) at={LEVEL_READ}",
                      f'echo "confirm.flip{flip}.{row} = $&decision"']
    lines += ['echo "confirm.code = $chosen"']

    # single-bit misses at the lowest codes, where both latch inputs sit low
    lines += line_steps(supply, pattern, miss_bit, 1, True)
    for code in low_codes:
        lines += code_lines(supply, code) + [f"tran {LEVEL_STEP} {LEVEL_STOP}"]
        for row in ("replica", "word"):
            lines += ["let decision = -1", f"meas tran decision find v(match{row}) at={LEVEL_READ}",
                      f'echo "low.code{code}.{row} = $&decision"']
    return "\n".join(lines)


def sense_deck(header, netlist, folder, supply, temp, passes=PASSES, pattern=PATTERN, miss_bit=MISS_BIT,
               steps=BISECTION_STEPS, low_codes=()):
    rows = []
    for row, line in (("replica", "mlreplica"), ("word", "mlword")):
        rows += [f"x{row}{bit} sl{bit} sln{bit} {line} {f'miss{row}' if bit == miss_bit else 'vss'} vdd vss rhcam_tcell"
                 for bit in range(16)]
        rows += [f"vmiss{row} miss{row} 0 0"]
    timing = "\n".join(f"xtiming{bit} sl{bit} sln{bit} mlt {'vdd' if bit == 15 else 'vss'} vdd vss rhcam_tcell"
                       for bit in range(16))
    loads = "\n".join(f"xload{name}{bit} {name}{bit} vss searchload" for bit in range(16) for name in ("sl", "sln"))
    trim_command = f"env PYTHONPATH={ROOT} {sys.executable} -m measure.margin trim"
    script = control_script(passes, supply, temp, folder, trim_command, pattern, miss_bit, steps, low_codes)
    template = SENSE_TEMPLATE.read_text()
    return template.format(header=header, netlist=netlist, lines=line_sources(),
                           rows="\n".join(rows), timing=timing, loads=loads,
                           script=script)


def check_netlist(path):
    """The sense run needs every block of the word, the timing row and the ladder."""
    try:
        text = Path(path).read_text().lower()
    except OSError as error:
        raise MarginError(f"cannot read the netlist {path}") from error
    missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE)]
    if missing:
        raise MarginError(f"the netlist has no {', '.join(missing)}; the bench's cell list must name them")


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MarginError(f"ngspice failed on {name}: {errors[:3] or result.returncode}")
    return log


def run_trim(levels_path):
    if not TRIM_HARNESS.exists():
        raise MarginError(f"no trim harness at {TRIM_HARNESS}")
    result = subprocess.run(["vvp", "-n", str(TRIM_HARNESS), f"+levels={levels_path}"], capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise MarginError(f"the trim search exited with {result.returncode}")
    return read_trim(result.stdout)


def trim_script(trim):
    """The trim result as an ngspice script, which the sense run sources between its passes."""
    return "\n".join(["*ng_script", f"set trim_code = {trim['code']}", f"set window_low = {trim['low']}",
                      f"set window_high = {trim['high']}", f"set trim_fail = {trim['fail']}"]) + "\n"


def read_run(log):
    """Every 'pass.name = number' line of the sense run."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if match and match.group(1).split(".")[0] in ("production", "corner", "confirm", "low"):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MarginError(f"{line.strip()} is not a number") from error
    return found


def read_pass(found, name):
    """Taps, levels, offsets and trim result of one pass of the sense run."""
    taps = np.array(require(found, [f"{name}.tap{code}" for code in range(CODES)], "the sense run"))
    if np.any(np.diff(taps) <= 0):
        raise MarginError(f"the {name} taps do not rise with the code")
    names = ["full_replica", "miss_replica", "full_word", "miss_word", "offset_replica", "offset_word",
             "t_sense", "trim_code", "window_low", "window_high", "trim_fail"]
    values = dict(zip(names, require(found, [f"{name}.{key}" for key in names], "the sense run")))
    if min(values["full_replica"], values["miss_replica"], values["t_sense"]) < 0:
        raise MarginError(f"no sense strobe in the {name} pass")
    values["taps"] = taps
    return values


def confirmed(found, supply):
    """Wrong decisions of the word's latch in the confirming pair, full match then single-bit miss."""
    full, miss = require(found, ["confirm.flip0.word", "confirm.flip1.word"], "the confirming searches")
    return int(full < supply / 2) + int(miss > supply / 2)


def trim_main(arguments):
    if len(arguments) != 2:
        print("margin trim: give the levels file and the script to write", file=sys.stderr)
        return 2
    try:
        trim = run_trim(arguments[0])
    except MarginError as error:
        print(f"margin trim: {error}", file=sys.stderr)
        return 1
    Path(arguments[1]).write_text(trim_script(trim))
    return 0


def main(arguments=()):
    if arguments and arguments[0] == "trim":
        return trim_main(arguments[1:])
    # The review run adds the production trim at 1.8 V and 27 C and misses at the lowest codes. It does not fit
    # the CPU budget of a sample, so the bench runs without it.
    review = list(arguments) == ["review"]
    if arguments and not review:
        print(f"margin: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 2
    passes = ("production", "corner") if review else PASSES
    low_codes = REVIEW_LOW_CODES if review else ()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        temp = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"margin: {error} is not set", file=sys.stderr)
        return 2
    try:
        check_netlist(netlist)
        deck = sense_deck(header, netlist, folder, supply, temp, passes, low_codes=low_codes)
        found = read_run(run_ngspice(deck, folder, "sense"))
        corner = read_pass(found, "corner")
        production = read_pass(found, "production") if "production" in passes else corner
        chosen = int(require(found, ["confirm.code"], "the confirming searches")[0])
        errors = confirmed(found, supply)
    except MarginError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1

    # in the review run the part is trimmed once in production and the code is held at the corner
    taps = corner["taps"]
    code = int(production["trim_code"])
    if code != chosen:
        print(f"margin: the confirming searches ran at code {chosen}, not {code}", file=sys.stderr)
        return 1
    full, miss, offset = corner["full_word"], corner["miss_word"], corner["offset_word"]
    centre = centre_position(taps, corner["full_replica"], corner["miss_replica"], corner["offset_replica"])
    figure("margin_mv", margin_mv(taps[code], full, miss, offset))
    figure("margin_untrimmed_mv", margin_mv(taps[UNTRIMMED_CODE], full, miss, offset))
    figure("margin_corner_trim_mv", margin_mv(taps[int(corner["trim_code"])], full, miss, offset))
    figure("trim_error_steps", 99 if corner["trim_fail"] else abs(corner["trim_code"] - centre))
    figure("trim_code", corner["trim_code"])
    figure("held_code", code)
    figure("held_trim_fail", production["trim_fail"])
    figure("window_low", corner["window_low"])
    figure("window_high", corner["window_high"])
    figure("trim_fail", corner["trim_fail"])
    figure("confirm_errors", errors)
    figure("full_reads_one_at_15", int(corner["full_replica"] - corner["offset_replica"] > taps[-1]))
    figure("miss_replica_v", corner["miss_replica"])
    figure("miss_word_v", miss)
    figure("full_word_v", full)
    figure("offset_replica_mv", 1000 * corner["offset_replica"])
    figure("offset_word_mv", 1000 * offset)
    figure("t_sense_ps", 1e12 * corner["t_sense"])
    for code in low_codes:
        expected = corner["miss_word"] - offset > taps[code]
        read = require(found, [f"low.code{code}.word"], "the low-code searches")[0] > supply / 2
        figure(f"low_code{code}_wrong", int(read != expected))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
