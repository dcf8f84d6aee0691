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
CODES = 16
UNTRIMMED_CODE = 8
PRODUCTION_VDD = 1.8
PRODUCTION_TEMP = 27
CELLS = ("rhcam_tcell", "sl_driver", "search_timing", "ml_precharge", "sense_latch", "ref_ladder")
ROWS = ("replica", "word")
TRIM_KEYS = ("trim_code", "window_low", "window_high", "trim_fail")

# search timing of every transient, in ns
SEARCH_RISE = 0.02
EDGE = 0.1
PRODUCTION_STOP = 1.0
CORNER_STOP = 1.25
DECISION_TIME = 0.15
LEVEL_LEAD = 0.03
STEP = "50p"
# A longer step moves sae late by several picoseconds, and a single-bit miss falls about 3 mV/ps at sense.
MAX_STEP = "20p"
SEARCH_OHMS = 1000
KEY_OHMS = 1000

# Levels and offsets are read on the line as sae starts to rise, before the latch kicks the floating line down.
SENSE_SHARE = 0.1

# The kickback moves a floating line by about 100 mV during the decision against a few millivolts on vref, so the
# offsets mostly lie above zero, though a sample's mismatch can take one to -50 mV. Five steps over 260 mV of
# trial level leave a bracket under 9 mV. The offset is taken from the line's own level in the last trials on
# either side, so the coupling from pre_n does not enter it.
BISECTION_STEPS = 5
TRIAL_CENTRE = 0.03
TRIAL_SPAN = 0.13

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class MarginError(Exception):
    pass


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise MarginError(f"{source} gave no {', '.join(missing)}")
    return [found[name] for name in names]


def centre_position(taps, full, miss, offset):
    """Fractional code at which vref lies midway between the levels seen by the latch."""
    threshold = (full + miss) / 2 - offset
    return float(np.interp(threshold, taps, np.arange(len(taps))))


def margin_mv(vref, full, miss, offset):
    """Least distance of the two levels, net of offset, from vref, in mV."""
    return 1000 * min(full - offset - vref, vref - (miss - offset))


def trim_error_steps(trim, taps, full, miss, offset):
    """Distance of the chosen code from the centred threshold, or 99 when the trim failed."""
    if trim["fail"]:
        return 99
    return abs(trim["code"] - centre_position(taps, full, miss, offset))


def key_bits(pattern, miss_bit, flip):
    """Key of one search, the miss bit inverted when flip is set."""
    return [(pattern >> bit & 1) ^ (flip if bit == miss_bit else 0) for bit in range(16)]


def search_lines(supply, pattern, miss_bit, flip):
    """alter lines for one search: the key and the data gates of the miss column, then search rising."""
    lines = [f"alter vsearch pwl = [ 0 0 {SEARCH_RISE:g}n 0 {SEARCH_RISE + EDGE:g}n {supply:g} ]"]
    lines += [f"alter vkey{bit} dc = {supply * value:g}" for bit, value in enumerate(key_bits(pattern, miss_bit, flip))]
    lines += [f"alter vmiss{row} dc = {supply * flip:g}" for row in ROWS]
    return lines


def code_lines(supply, code):
    return [f"alter vtrim{bit} dc = {supply * (code >> bit & 1):g}" for bit in range(4)]


def code_from_variable(supply, name):
    """alter lines that put the code held in an ngspice variable on the trim pins."""
    lines = [f"let code = ${name}"]
    for bit in range(4):
        lines += [f"let bit = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})",
                  f"let value = {supply} * bit", f"alter vtrim{bit} dc = $&value"]
    return lines


def supply_lines(name, supply, temp):
    return [f"* {name} pass", f"option temp={temp}", f"alter vsupply dc = {supply}"]


def taps_lines(name, supply):
    """The 16 ladder taps, one operating point a code."""
    lines = ["set taps = ( )"]
    for code in range(CODES):
        lines += code_lines(supply, code)
        lines += ["op", "let tap = v(vref)", 'set taps = ( $taps "$&tap" )', f'echo "{name}.tap{code} = $&tap"']
    return lines


def decision_lines(row, at):
    """1 when the latch of a row has read its line above vref, from the sign of its outputs."""
    return [f"let high{row} = 0", f"let low{row} = 0",
            f"meas tran high{row} find v(xlatch{row}.outr) at={at}",
            f"meas tran low{row} find v(xlatch{row}.outl) at={at}",
            f"let decision{row} = high{row} gt low{row}"]


def levels_lines(name, supply, rows, pattern, miss_bit, decide, first_stop):
    """A full match and a single-bit miss, each its own search: levels at sense, sense time and, when asked, the
    latches' decisions."""
    half, sense = supply / 2, SENSE_SHARE * supply
    lines = [f"alter vtrial{row} dc = {supply}" for row in ROWS]
    for flip, level in ((0, "full"), (1, "miss")):
        lines += search_lines(supply, pattern, miss_bit, flip)
        if flip == 0:
            lines += [f"tran {STEP} {first_stop:g}n 0 {MAX_STEP}"]
        else:
            lines += [f"tran {STEP} {'$stop' if decide else '$levelstop'} 0 {MAX_STEP}"]
        lines += [f"let t_{level} = -1", f"meas tran t_{level} when v(sae)={half} rise=1",
                  f'echo "{name}.t_sense_{level} = $&t_{level}"']
        if flip == 0:
            lines += ["let value = t_full * 1e9", 'set t_sense = "$&value"',
                      f"let stop = t_full + {DECISION_TIME:g}e-9", 'set stop = "$&stop"',
                      "let value = stop - 10e-12", 'set readat = "$&value"',
                      f"let value = t_full + {LEVEL_LEAD:g}e-9", 'set levelstop = "$&value"']
        for row in rows:
            lines += [f"let {level}_{row} = -1",
                      f"meas tran {level}_{row} find v(ml{row}) when v(sae)={sense:g} rise=1",
                      f'set {level}_{row} = "$&{level}_{row}"', f'echo "{name}.{level}_{row} = ${level}_{row}"']
            if decide:
                lines += decision_lines(row, "$readat")
                lines += [f'echo "{name}.decision_{level}_{row} = $&decision{row}"']
    return lines


def offset_lines(name, supply, rows, steps, code):
    """Bisection of each latch's offset against the tap on the pins, each step a search on a set line."""
    sense = SENSE_SHARE * supply
    lines = search_lines(supply, PATTERN, MISS_BIT, 0)
    lines += [f"let index = ${code} + 1", 'set index = "$&index"', "set tap = $taps[$index]"]
    for row in rows:
        lines += [f'set below{row} = "{TRIAL_CENTRE - TRIAL_SPAN:g}"', f'set above{row} = "{TRIAL_CENTRE + TRIAL_SPAN:g}"',
                  f"set seenbelow{row} = 0", f"set seenabove{row} = 0",
                  f"set levelbelow{row} = 0", f"set levelabove{row} = 0"]
    lines += ["set count = 0", f"while $count lt {steps}"]
    for row in rows:
        lines += [f"  let value = ($below{row} + $above{row}) / 2", f'  set trial{row} = "$&value"',
                  f"  let value = $tap + $trial{row}", f"  alter vtrial{row} dc = $&value"]
    lines += [f"  tran {STEP} $stop 0 {MAX_STEP}"]
    for row in rows:
        lines += [f"  let level{row} = -1",
                  f"  meas tran level{row} find v(ml{row}) when v(sae)={sense:g} rise=1"]
        lines += ["  " + line for line in decision_lines(row, "$readat")]
        lines += [f"  let value = level{row} - $tap",
                  f"  if decision{row}",
                  f"    set above{row} = $trial{row}", f'    set levelabove{row} = "$&value"',
                  f"    set seenabove{row} = 1",
                  "  else",
                  f"    set below{row} = $trial{row}", f'    set levelbelow{row} = "$&value"',
                  f"    set seenbelow{row} = 1",
                  "  end"]
    lines += ["  let value = $count + 1", '  set count = "$&value"', "end"]
    for row in rows:
        lines += [f"let offset_{row} = ($levelbelow{row} + $levelabove{row}) / 2",
                  f'set offset_{row} = "$&offset_{row}"',
                  f'echo "{name}.offset_{row} = $offset_{row}"',
                  f'echo "{name}.seen_below_{row} = $seenbelow{row}"',
                  f'echo "{name}.seen_above_{row} = $seenabove{row}"']
    lines += [f'echo "{name}.offset_tap = $tap"']
    return lines


def centre_code_lines():
    """The lowest code whose tap lies above the replica's centre, 15 when none does."""
    return ["let centre = ($full_replica + $miss_replica) / 2", "set centre_code = 15", "set count = 15",
            "while $count gt 0", "  let tap = $taps[$count]", "  if tap gt centre",
            "    let value = $count - 1", '    set centre_code = "$&value"', "  end",
            "  let value = $count - 1", '  set count = "$&value"', "end"]


def trim_script():
    """Shell script that runs the trim search on a levels file and writes its result as an ngspice script."""
    keys = "|".join(TRIM_KEYS)
    return "\n".join(["set -o pipefail", "echo '*ng_script' > \"$2\"",
                      f"vvp -n {TRIM_HARNESS} +levels=\"$1\" | "
                      f"sed -n -E 's/^({keys}) = (-?[0-9]+)$/set \\1 = \\2/p' >> \"$2\""]) + "\n"


def trim_lines(name, folder):
    """The trim search in Icarus against this pass's taps and the replica's levels and offset."""
    levels, result = f"{folder}/levels_{name}.txt", f"{folder}/trim_{name}.ngs"
    lines = [f"unset {key}" for key in TRIM_KEYS]
    lines += [f'echo "tap0 $taps[1]" > {levels}']
    lines += [f'echo "tap{code} $taps[{code + 1}]" >> {levels}' for code in range(1, CODES)]
    lines += [f'echo "full $full_replica" >> {levels}', f'echo "miss $miss_replica" >> {levels}',
              f'echo "offset $offset_replica" >> {levels}', f"shell bash {folder}/trim.sh {levels} {result}",
              f"source {result}"]
    lines += [f'echo "{name}.{key} = ${key}"' for key in TRIM_KEYS]
    return lines


def control_script(supply, temp, folder, pattern=PATTERN, miss_bit=MISS_BIT, steps=BISECTION_STEPS):
    """Production pass on the replica alone, then the corner pass on both rows at the held code."""
    lines = supply_lines("production", PRODUCTION_VDD, PRODUCTION_TEMP)
    lines += taps_lines("production", PRODUCTION_VDD)
    lines += code_lines(PRODUCTION_VDD, UNTRIMMED_CODE)
    lines += levels_lines("production", PRODUCTION_VDD, ("replica",), pattern, miss_bit, False,
                          PRODUCTION_STOP)
    lines += centre_code_lines() + code_from_variable(PRODUCTION_VDD, "centre_code")
    lines += offset_lines("production", PRODUCTION_VDD, ("replica",), steps, "centre_code")
    lines += trim_lines("production", folder)
    lines += ["set held_code = $trim_code"]

    lines += supply_lines("corner", supply, temp)
    lines += taps_lines("corner", supply)
    lines += code_from_variable(supply, "held_code")
    lines += levels_lines("corner", supply, ROWS, pattern, miss_bit, True, CORNER_STOP)
    lines += offset_lines("corner", supply, ROWS, steps, "held_code")
    lines += trim_lines("corner", folder)
    lines += ['echo "corner.held_code = $held_code"']
    return "\n".join(lines)


def sense_deck(header, netlist, folder, supply, temp, pattern=PATTERN, miss_bit=MISS_BIT, steps=BISECTION_STEPS):
    bits = range(16)
    keys = []
    for bit in bits:
        keys += [f"vkey{bit} keysource{bit} 0 0", f"rkey{bit} keysource{bit} key{bit} {KEY_OHMS}"]
    drivers = [f"xdriver{bit} key{bit} search sl{bit} sln{bit} vdd vss sl_driver" for bit in bits]
    rows = []
    for row in ROWS:
        rows += [f"x{row}{bit} sl{bit} sln{bit} ml{row} {f'miss{row}' if bit == miss_bit else 'vss'} vdd vss rhcam_tcell"
                 for bit in bits]
        rows += [f"vmiss{row} miss{row} 0 0"]
    lines = " ".join(f"sl{bit} sln{bit}" for bit in bits)
    loads = [f"xload{name}{bit} {name}{bit} vss searchload" for bit in bits for name in ("sl", "sln")]
    script = control_script(supply, temp, folder, pattern, miss_bit, steps)
    return SENSE_TEMPLATE.read_text().format(
        header=header, netlist=netlist, root=ROOT, search_ohms=SEARCH_OHMS, keys="\n".join(keys), drivers="\n".join(drivers),
        rows="\n".join(rows), lines=lines, loads="\n".join(loads), script=script)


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


def read_run(log):
    """Every 'pass.name = number' line of the sense run."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if match and match.group(1).split(".")[0] in ("production", "corner"):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MarginError(f"{line.strip()} is not a number") from error
    return found


def read_pass(found, name, rows, decided):
    """Taps, levels, offsets, decisions and trim result of one pass of the sense run."""
    taps = np.array(require(found, [f"{name}.tap{code}" for code in range(CODES)], "the sense run"))
    if np.any(np.diff(taps) <= 0):
        raise MarginError(f"the {name} taps do not rise with the code")
    names = ["t_sense_full", "t_sense_miss", "offset_tap", *TRIM_KEYS]
    for row in rows:
        names += [f"full_{row}", f"miss_{row}", f"offset_{row}", f"seen_below_{row}", f"seen_above_{row}"]
        if decided:
            names += [f"decision_full_{row}", f"decision_miss_{row}"]
    values = dict(zip(names, require(found, [f"{name}.{key}" for key in names], "the sense run")))
    if min(values["t_sense_full"], values["t_sense_miss"]) < 0:
        raise MarginError(f"no sense strobe in the {name} pass")
    for row in rows:
        if min(values[f"full_{row}"], values[f"miss_{row}"]) < 0:
            raise MarginError(f"no {row} level at sae in the {name} pass")
        if not (values[f"seen_below_{row}"] and values[f"seen_above_{row}"]):
            raise MarginError(f"the {row} latch offset in the {name} pass lies outside the trial levels")
    values["taps"] = taps
    values["trim"] = {"code": int(values["trim_code"]), "low": int(values["window_low"]),
                      "high": int(values["window_high"]), "fail": int(values["trim_fail"])}
    if not 0 <= values["trim"]["code"] < CODES:
        raise MarginError(f"the {name} pass holds code {values['trim']['code']}")
    return values


def wrong_decisions(values, row):
    """Wrong decisions of a latch in the pair of searches, full match then single-bit miss."""
    full, miss = values[f"decision_full_{row}"], values[f"decision_miss_{row}"]
    if full not in (0, 1) or miss not in (0, 1):
        raise MarginError(f"the {row} latch gave decisions {full:g} and {miss:g}")
    return int(full == 0) + int(miss == 1)


def figures(production, corner):
    """The sample's figures, in the order printed."""
    taps = corner["taps"]
    held = production["trim"]["code"]
    full, miss, offset = corner["full_word"], corner["miss_word"], corner["offset_word"]
    own = corner["trim"]["code"]
    return [
        ("margin_mv", margin_mv(taps[held], full, miss, offset)),
        ("margin_untrimmed_mv", margin_mv(taps[UNTRIMMED_CODE], full, miss, offset)),
        ("margin_corner_trim_mv", margin_mv(taps[own], full, miss, offset)),
        ("trim_error_steps", trim_error_steps(production["trim"], production["taps"], production["full_replica"],
                                              production["miss_replica"], production["offset_replica"])),
        ("held_code", held),
        ("held_trim_fail", production["trim"]["fail"]),
        ("window_low", production["trim"]["low"]),
        ("window_high", production["trim"]["high"]),
        ("corner_trim_code", own),
        ("corner_trim_fail", corner["trim"]["fail"]),
        ("corner_window_low", corner["trim"]["low"]),
        ("corner_window_high", corner["trim"]["high"]),
        ("corner_trim_error_steps", trim_error_steps(corner["trim"], taps, corner["full_replica"],
                                                     corner["miss_replica"], corner["offset_replica"])),
        ("confirm_errors", wrong_decisions(corner, "word") + wrong_decisions(corner, "replica")),
        ("production_full_replica_v", production["full_replica"]),
        ("production_miss_replica_v", production["miss_replica"]),
        ("production_offset_replica_mv", 1000 * production["offset_replica"]),
        ("full_replica_v", corner["full_replica"]),
        ("miss_replica_v", corner["miss_replica"]),
        ("full_word_v", full),
        ("miss_word_v", miss),
        ("offset_replica_mv", 1000 * corner["offset_replica"]),
        ("offset_word_mv", 1000 * offset),
        ("held_tap_v", taps[held]),
        ("t_sense_ps", 1e12 * corner["t_sense_full"] - 1e3 * (SEARCH_RISE + EDGE / 2)),
        ("production_t_sense_ps", 1e12 * production["t_sense_full"] - 1e3 * (SEARCH_RISE + EDGE / 2)),
    ]


def main(arguments=()):
    if arguments:
        print(f"margin: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 2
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
        if not TRIM_HARNESS.exists():
            raise MarginError(f"no trim harness at {TRIM_HARNESS}")
        for name in ("production", "corner"):
            for stale in (folder / f"levels_{name}.txt", folder / f"trim_{name}.ngs"):
                stale.unlink(missing_ok=True)
        (folder / "trim.sh").write_text(trim_script())
        deck = sense_deck(header, netlist, folder, supply, temp)
        found = read_run(run_ngspice(deck, folder, "sense"))
        production = read_pass(found, "production", ("replica",), False)
        corner = read_pass(found, "corner", ROWS, True)
        held = int(require(found, ["corner.held_code"], "the sense run")[0])
        if held != production["trim"]["code"]:
            raise MarginError(f"the corner pass ran at code {held}, not {production['trim']['code']}")
        results = figures(production, corner)
    except MarginError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
