import numpy as np


class WaveformError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise WaveformError(f"{path} has no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} has {data.shape[-1]} columns for {len(header)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path} has a time column that runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, edge):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, value, level, edge, after=-np.inf, before=np.inf):
    """The first crossing in (after, before), or None."""
    found = crossings(time, value, level, edge)
    found = found[(found > after) & (found < before)]
    return float(found[0]) if found.size else None


def value_at(time, value, instant):
    time = np.asarray(time, dtype=float)
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"{instant:g} s lies outside the record")
    return float(np.interp(instant, time, value))


def figure(name, number):
    """One figure in the form that the sign-off reads."""
    print(f"{name} = {number:.6g}")
