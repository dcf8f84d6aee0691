import os
import sys

import numpy as np

from measure import waveform
from measure.waveform import WaveformError

WORDS = 17
BITS = 16
RECORD = "pattern.txt"

WORD_LINES = [f"wl{word}" for word in range(WORDS)]
DATA = [f"wdata{bit}" for bit in range(BITS)]
KEY = [f"key{bit}" for bit in range(BITS)]
MATCH = [f"match{word}" for word in range(WORDS)]
INDEX = [f"result_index{bit}" for bit in range(4)]
COLUMNS = ["time", "vdd", *WORD_LINES, "wen", *DATA, *KEY, "search", *MATCH,
           "result_valid", "result_hit", *INDEX]


def supply(record):
    """The settled supply, taken at the end of the record."""
    level = float(record["vdd"][-1])
    if not level > 0.5:
        raise WaveformError(f"the supply ends at {level:g} V")
    return level


def pulses(time, value, level):
    """(rise, fall) of every complete high pulse."""
    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def bits_at(record, names, instant, level):
    return [waveform.value_at(record["time"], record[name], instant) > level for name in names]


def number(bits):
    return sum(1 << position for position, bit in enumerate(bits) if bit)


def writes(record, vdd):
    """(instant, word, value) of every write, value None where the pins leave it undefined."""
    time, level = record["time"], vdd / 2
    found = []
    for word, name in enumerate(WORD_LINES):
        for rise, fall in pulses(time, record[name], level):
            inside = (time >= rise) & (time <= fall)
            enabled = (waveform.value_at(time, record["wen"], rise) > level
                       and waveform.value_at(time, record["wen"], fall) > level
                       and bool(np.all(record["wen"][inside] > level)))
            data = [waveform.value_at(time, record[bit], fall) for bit in DATA]
            settled = all(abs(volts - level) > 0.2 * vdd for volts in data)
            value = number([volts > level for volts in data]) if enabled and settled else None
            found.append((fall, word, value))
    return sorted(found, key=lambda write: write[0])


def key_crossings(record, vdd):
    time = record["time"]
    found = [waveform.crossings(time, record[name], vdd / 2, edge) for name in KEY for edge in ("rise", "fall")]
    return np.sort(np.concatenate(found))


def judge(record):
    """Errors, results and the least key setup of one pattern run."""
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise WaveformError(f"the record lacks {', '.join(missing[:4])}")
    time = record["time"]
    vdd = supply(record)
    level = vdd / 2

    stored = [None] * WORDS
    pending = writes(record, vdd)
    crossed = key_crossings(record, vdd)
    errors, results, setup = 0, 0, np.inf

    for rise, fall in pulses(time, record["search"], level):
        while pending and pending[0][0] < rise:
            _, word, value = pending.pop(0)
            stored[word] = value

        key = number(bits_at(record, KEY, rise, level))
        expected = [value is not None and value == key for value in stored]
        actual = bits_at(record, MATCH, fall, level)
        errors += sum(value is None or want != got for value, want, got in zip(stored, expected, actual))

        # the controller's result is read a half search after the capture edge
        instant = fall + 0.5 * (fall - rise)
        if instant > time[-1]:
            errors += 1
        else:
            valid, hit = bits_at(record, ["result_valid", "result_hit"], instant, level)
            index = number(bits_at(record, INDEX, instant, level))
            want_hit = any(expected[:BITS])
            if not valid or hit != want_hit:
                errors += 1
            elif want_hit and index != expected.index(True):
                errors += 1
        results += WORDS + 1

        before = crossed[crossed < rise]
        setup = min(setup, rise - (before[-1] if before.size else time[0]))

    if results == 0:
        raise WaveformError("the record holds no complete search")
    return {"errors": errors, "results": results, "key_setup_ns": setup * 1e9}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = os.environ.get("SIGNOFF_DIR")
    if arguments:
        path = arguments[0]
    elif folder:
        path = os.path.join(folder, RECORD)
    else:
        print("pattern: give the record, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = judge(waveform.load(path))
    except WaveformError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        waveform.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
