import os
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import WaveformError, figure

RECORD = "trim.txt"
CODES = 16

# the defaults of pemtagcam_trim, which the bench's host keeps
PATTERN = 0xB4C3
MISS_BIT = 5

# levels are read on the match line as sae starts to rise, before the latch kicks it down
SENSE_SHARE = 0.1

TRIM = [f"trim{bit}" for bit in range(4)]
LOW = [f"status_window_low{bit}" for bit in range(4)]
HIGH = [f"status_window_high{bit}" for bit in range(4)]
COLUMNS = ["time", "vdd", "sae", "ml16", "vref", "search", "key5", "match16", *TRIM, "status_done", "status_fail",
           "status_window_found", *LOW, *HIGH]


class TrimError(Exception):
    pass


def number(bits):
    return sum(1 << position for position, bit in enumerate(bits) if bit)


def read(path):
    try:
        record = waveform.load(path)
    except WaveformError as error:
        raise TrimError(str(error)) from error
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise TrimError(f"{path} has no {', '.join(missing)}")
    return record


def supply(record):
    level = float(record["vdd"][-1])
    if not level > 0.5:
        raise TrimError(f"the supply ends at {level:g} V")
    return level


def outcome(record, vdd):
    """Code at the trim pins, failure and window edges from the logic, once done has risen."""
    high = {name: float(record[name][-1]) > vdd / 2 for name in COLUMNS[1:]}
    if not high["status_done"]:
        raise TrimError("the trim search did not finish within the run")
    found = high["status_window_found"]
    return {"code": number(high[name] for name in TRIM), "fail": int(high["status_fail"]),
            "low": number(high[name] for name in LOW) if found else -1,
            "high": number(high[name] for name in HIGH) if found else -1}


def searches(record, vdd):
    """Every search: its code, whether its key is the full match, and the line, vref and match at sense."""
    time, half = record["time"], vdd / 2
    rises = waveform.crossings(time, record["search"], half, "rise")
    falls = waveform.crossings(time, record["search"], half, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            continue
        fall = float(later[0])
        sense = waveform.first_crossing(time, record["sae"], SENSE_SHARE * vdd, "rise", after=rise, before=fall)
        if sense is None:
            raise TrimError(f"no sae in the search at {1e9 * rise:.1f} ns")
        key = waveform.value_at(time, record["key5"], sense) > half
        found.append({
            "code": number(waveform.value_at(time, record[name], sense) > half for name in TRIM),
            "full": key == bool(PATTERN >> MISS_BIT & 1),
            "line": waveform.value_at(time, record["ml16"], sense),
            "vref": waveform.value_at(time, record["vref"], sense),
            "match": waveform.value_at(time, record["match16"], fall - 1e-10) > half,
        })
    return found


def by_code(found):
    """The full-match and single-bit-miss search of each code, which the trim steps through once."""
    table = {}
    for search in found:
        kind = "full" if search["full"] else "miss"
        if (search["code"], kind) in table:
            raise TrimError(f"code {search['code']} has two {kind} searches")
        table[search["code"], kind] = search
    missing = [f"{code} {kind}" for code in range(CODES) for kind in ("full", "miss") if (code, kind) not in table]
    if missing:
        raise TrimError(f"no search at code {', '.join(missing)}")
    return table


def window(table):
    """(lowest, highest) code at which the latch read the full match as 1 and the miss as 0, or (-1, -1)."""
    passing = [code for code in range(CODES) if table[code, "full"]["match"] and not table[code, "miss"]["match"]]
    return (passing[0], passing[-1]) if passing else (-1, -1)


def centre_position(taps, full, miss):
    """Fractional code at which vref lies midway between the two levels."""
    if np.any(np.diff(taps) <= 0):
        raise TrimError("vref does not rise with the code")
    return float(np.interp((full + miss) / 2, taps, np.arange(len(taps))))


def results(record):
    vdd = supply(record)
    trim = outcome(record, vdd)
    table = by_code(searches(record, vdd))
    taps = np.array([table[code, "full"]["vref"] for code in range(CODES)])
    full, miss = table[trim["code"], "full"]["line"], table[trim["code"], "miss"]["line"]
    centre = centre_position(taps, full, miss)
    low, high = window(table)
    return [
        ("trim_code", trim["code"]),
        ("trim_fail", trim["fail"]),
        ("window_low", trim["low"]),
        ("window_high", trim["high"]),
        ("full_v", full),
        ("miss_v", miss),
        ("centre_code", centre),
        ("trim_error_steps", 99 if trim["fail"] else abs(trim["code"] - centre)),
        ("window_disagreements", int(low != trim["low"]) + int(high != trim["high"])),
        ("tap0_v", taps[0]),
        ("tap15_v", taps[15]),
    ]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("trim: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = results(read(folder / RECORD))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
