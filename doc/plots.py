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


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pemtagcam")
    with open(run / "spec" / "values.csv") as stream:
        values = list(csv.DictReader(stream))
    margin_histogram(values, Path(__file__).parent / "margin.png")
    pattern_searches(waveform.load(run / "spec" / "pattern" / "tt" / "pattern.txt"), Path(__file__).parent / "pattern.png")


if __name__ == "__main__":
    main()
