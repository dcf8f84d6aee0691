"""Plots of the datasheet, made from the folder of a sign-off run: python3 doc/plots.py build/signoff/pemtagcam"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import waveform


def margin_histogram(values, target):
    figure, axes = plot.subplots(figsize=(5, 3), dpi=100)
    for corner in ("ss", "ff"):
        samples = [float(row["value"]) for row in values
                   if row["row"] == "margin" and row["where"].startswith(corner + " ")]
        if samples:
            axes.hist(samples, bins=20, alpha=0.6, label=f"{corner}, {len(samples)} samples")
    axes.axvline(60, color="black", linestyle="--", label="limit")
    axes.set_xlabel("sense margin after trim (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def pattern_searches(record, target):
    time = record["time"] * 1e9
    figure, axes = plot.subplots(3, 1, figsize=(6, 4), dpi=100, sharex=True)
    window = (time > 780) & (time < 900)
    axes[0].plot(time[window], record["search"][window], label="search")
    axes[0].plot(time[window], record["key0"][window], label="key0")
    for word in (0, 1):
        axes[1 + word].plot(time[window], record[f"match{word}"][window], label=f"match{word}")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)


CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))


def printed(path, names):
    """The 'name = number' lines of a log, for the names asked; a missing one is an error."""
    found = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() in names:
            found[parts[0].strip()] = float(parts[1].split()[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{path} gives no {', '.join(missing)}")
    return found


def search_waveform(record, target):
    time = record["time"] * 1e9
    window = (time > 89.5) & (time < 92.5)
    figure, axes = plot.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for name, label in (("v(search)", "search"), ("v(mlt)", "timing row"), ("v(ml0)", "word 0, full match"),
                        ("v(ml1)", "word 1, single-bit miss"), ("v(vref)", "vref")):
        axes[0].plot(time[window], record[name][window], label=label)
    for name, label in (("v(sae)", "sae"), ("v(match0)", "match0"), ("v(match1)", "match1")):
        axes[1].plot(time[window], record[name][window], label=label)
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="center right")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)


def delay_corners(run, values, target):
    figure, axes = plot.subplots(figsize=(5, 3), dpi=100)
    for place, corner in enumerate(CORNERS):
        found = printed(run / "spec" / "model" / corner / "command.log", ("model_delay_ns", "transistor_delay_ns"))
        axes.plot(place, found["transistor_delay_ns"], "o", color="tab:blue",
                  label="transistors, corner temperature" if place == 0 else None)
        axes.plot(place, found["model_delay_ns"], "x", color="tab:red", label="model" if place == 0 else None)
    slow = [(row["where"], float(row["value"])) for row in values if row["row"] == "delay"]
    for number, (where, value) in enumerate(slow):
        axes.plot(len(CORNERS) + number, value, "s", color="tab:green",
                  label="transistors, ss at either end" if number == 0 else None)
    axes.set_xticks(range(len(CORNERS) + len(slow)), [*CORNERS, *[where.replace(" ", "\n") for where, _ in slow]],
                    fontsize=7)
    axes.axhline(3.0, color="black", linestyle="--", label="limit")
    axes.set_ylabel("search to match (ns)")
    axes.set_ylim(0, 3.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def levels_codes(run, target):
    figure, axes = plot.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        taps = printed(folder / "taps.log", [f"tap{code}" for code in range(16)])
        found = printed(folder / "command.log", ("supply_v",))
        levels = printed(folder / "blocks.log", ("word_at_sense", "full_at_sense"))
        supply = found["supply_v"]
        axes.plot(range(16), [taps[f"tap{code}"] for code in range(16)], ".", color=COLOURS[corner], markersize=4)
        axes.axhline(levels["word_at_sense"] / supply, color=COLOURS[corner], linestyle="--", linewidth=1,
                     label=f"{corner}, single-bit miss")
        axes.axhline(levels["full_at_sense"] / supply, color=COLOURS[corner], linestyle=":", linewidth=1)
    axes.set_xlabel("ladder code")
    axes.set_ylabel("share of the supply at sense")
    axes.legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pemtagcam")
    with open(run / "spec" / "values.csv") as stream:
        values = list(csv.DictReader(stream))
    margin_histogram(values, Path(__file__).parent / "margin.png")
    pattern_searches(waveform.load(run / "spec" / "pattern" / "tt" / "pattern.txt"), Path(__file__).parent / "pattern.png")
    search_waveform(waveform.load(run / "spec" / "model" / "tt" / "search.txt"), Path(__file__).parent / "search.png")
    delay_corners(run, values, Path(__file__).parent / "delay.png")
    levels_codes(run, Path(__file__).parent / "levels.png")


if __name__ == "__main__":
    main()
