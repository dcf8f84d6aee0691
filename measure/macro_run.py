import fcntl
import importlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLOT_FOLDER = ROOT / "build" / "macro_slots"
SETUP_FOLDER = SLOT_FOLDER / "setup"

# peak memory of one whole-macro run, measured at tt
RUN_GIB = 5.7
# Without swap this much is kept free for the short simulations that run beside the whole-macro ones.
SPARE_GIB = 4
WAIT_SECONDS = 5
# ngspice prints one of these once the deck is read, every device set up and the first point found, after which a
# run touches little memory
SETUP_DONE = ("transient initial conditions", "Initial Transient Solution")
# A run whose log never shows that line gives up its set-up slot here, so that a changed message slows the
# sign-off without stopping it.
SETUP_LIMIT_SECONDS = 600
POLL_SECONDS = 2

FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+")
TILE_INCLUDE = re.compile(r"^\.include\s+\S*/spice/rhcam_tile\.sp\s*$", re.MULTILINE)


class RunError(Exception):
    pass


def memory_gib(path="/proc/meminfo"):
    """Memory and swap of the machine, in GiB."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}") from error
    for line in lines:
        name, _, rest = line.partition(":")
        fields = rest.split()
        if fields and fields[0].isdigit():
            values[name] = int(fields[0]) / 2 ** 20
    if "MemTotal" not in values or "SwapTotal" not in values:
        raise RunError(f"{path} gives no MemTotal or SwapTotal")
    return values["MemTotal"], values["SwapTotal"]


def slot_count(memory, swap):
    """Whole-macro runs that fit at once.

    Each one touches all of its memory while it reads the deck and the model cards, so only memory counts. Swap
    takes the cold pages of the short runs beside them, and without it room is kept for those.
    """
    spare = SPARE_GIB if swap < 2 * SPARE_GIB else 0
    return max(1, int((memory - spare) // RUN_GIB))


def setup_count(memory):
    """Whole-macro runs that may read their decks at once, with room beside them for the short runs."""
    return max(1, int((memory - 2 * SPARE_GIB) // RUN_GIB))


def acquire(count, folder=SLOT_FOLDER, wait=WAIT_SECONDS, attempts=None):
    """An open lock file that holds one of count slots, and the seconds spent waiting for it."""
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    tried = 0
    while attempts is None or tried < attempts:
        for index in range(count):
            handle = open(folder / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle, time.monotonic() - start
            except BlockingIOError:
                handle.close()
        tried += 1
        time.sleep(wait)
    raise RunError(f"no whole-macro slot of {count} came free in {tried} attempts")


def deck(template, header, netlist, pdk_root):
    """The bench's deck as signoff would run it, on the corner's header and netlist."""
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise RunError(f"cannot read {template}") from error
    title, _, body = text.partition("\n")
    if not body.strip():
        raise RunError(f"{template} has no body")
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk_root)
    # the netlist holds the tile's extraction, which the schematic must not shadow
    body = TILE_INCLUDE.sub("", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def figures(log):
    """Lines of the log in the form that the sign-off reads, after a check for ngspice errors."""
    lines = log.splitlines()
    errors = [line for line in lines if line.lower().startswith("error")]
    if errors:
        raise RunError(f"ngspice reported {errors[0].strip()}")
    found = [line.strip() for line in lines if FIGURE.match(line)]
    if not found:
        raise RunError("the run printed no figure")
    return found


def wait_for_setup(process, log_path, limit=SETUP_LIMIT_SECONDS, poll=POLL_SECONDS):
    """Return once the run has set itself up, has ended or has taken limit seconds."""
    start = time.monotonic()
    while process.poll() is None and time.monotonic() - start < limit:
        try:
            text = Path(log_path).read_text()
            if any(line in text for line in SETUP_DONE):
                return
        except OSError:
            pass
        time.sleep(poll)


def run_ngspice(text, folder, name, setups=None):
    """One ngspice run. It holds one of setups set-up slots until it has read its deck, where setups is given."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log_path = Path(folder) / f"{name}.log"
    setup = None
    if setups:
        setup, waited = acquire(setups, folder=SETUP_FOLDER)
        print(f"macro_run: waited {waited:.0f} s for one of {setups} set-up slots", file=sys.stderr)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        if setup:
            wait_for_setup(process, log_path)
            setup.close()
        code = process.wait()
    text = log_path.read_text()
    if code != 0:
        raise RunError(f"ngspice exited with {code} on {name}")
    return text


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2):
        print("macro_run: give the deck and, where it has one, the measurement module", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as error:
        print(f"macro_run: {error} is not set", file=sys.stderr)
        return 2
    template = ROOT / arguments[0]
    name = template.stem
    try:
        text = deck(template, header, netlist, os.environ.get("PDK_ROOT", "/opt/pdk"))
        memory, swap = memory_gib()
        count = slot_count(memory, swap)
        handle, waited = acquire(count)
        with handle:
            print(f"macro_run: waited {waited:.0f} s for one of {count} whole-macro slots", file=sys.stderr)
            found = figures(run_ngspice(text, folder, name, setup_count(memory)))
        for line in found:
            print(line)
    except RunError as error:
        print(f"macro_run: {error}", file=sys.stderr)
        return 1
    if len(arguments) == 2:
        sys.stdout.flush()
        return importlib.import_module(arguments[1]).main([])
    return 0


if __name__ == "__main__":
    sys.exit(main())
