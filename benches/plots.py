#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pcl import loop  # noqa: E402

BANDS = (0, 8, 15, 16, 24, 31)


def table(path, columns):
    """{column: array} of every column of a CSV file with a header line; a missing file or
    one of the named columns missing fails."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no {path}: run its bench first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        raise SystemExit(f"{path} lacks some of the columns {', '.join(columns)}")
    return {column: np.array([float(row[column]) for row in rows]) for column in rows[0]}


def tuning(corner, source, path):
    found = table(source, ["band", "code", "hz"])
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band in BANDS:
        chosen = found["band"] == band
        order = np.argsort(found["code"][chosen])
        axes.plot(found["code"][chosen][order], found["hz"][chosen][order] / 1e9, marker=".", label=f"band {band}")
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning with the transistor DAC, schematic, {corner}")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def lock(corner, folder, path):
    found = table(folder / "settling.csv", ["time_ns", "mean_hz", "fine_word", "lock"])
    n16 = loop.BENCH_N16
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    span = 16
    mean = np.convolve(found["mean_hz"], np.ones(span) / span, mode="valid")
    top.plot(found["time_ns"][span - 1:], mean / 1e9, drawstyle="steps-post")
    top.axhline(n16 / 16 * loop.F_REF / 1e9, color="0.5", linewidth=0.8)
    top.set_ylabel("16-cycle mean (GHz)")
    top.set_title(f"Settling run on the model, {corner}")
    bottom.plot(found["time_ns"], found["fine_word"] / 256, linewidth=0.8, label="fine code")
    bottom.plot(found["time_ns"], found["lock"] * 40, linewidth=0.8, label="lock")
    bottom.set_xlabel("time from the preset (ns)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def step(corner, folder, path):
    found = table(folder / "step.csv", ["window", "transistors", "model_0"])
    models = [name for name in found if name.startswith("model_")]
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for index, name in enumerate(models):
        axes.plot(found["window"], found[name], color="0.7", linewidth=0.8, label="model" if index == 0 else None)
    axes.plot(found["window"], found["transistors"], marker="o", label="transistors")
    axes.set_xlabel("window after the step of N")
    axes.set_ylabel("fine code")
    axes.set_title(f"Step of one whole N with hold_short, {corner}")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def phase_noise(corner, source, path):
    found = table(source, ["frequency_hz", "ring_white_dbc", "ring_flicker_dbc", "fine_dbc", "total_dbc"])
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for column, label in (("ring_white_dbc", "ring devices, white"), ("ring_flicker_dbc", "ring devices, flicker"),
                          ("fine_dbc", "fine control"), ("total_dbc", "total")):
        axes.semilogx(found["frequency_hz"], found[column], label=label, linewidth=1.6 if column == "total_dbc" else 1)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 4.0 GHz by source, estimate, {corner}")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="tuning, step, lock and phase noise plots for the documents")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--loop-folder", type=Path, help="run folder of the loop bench")
    parser.add_argument("--tuning-table", type=Path, help="band, code and Hz table of the tuning bench")
    parser.add_argument("--jitter-table", type=Path, help="phase noise table of the jitter bench")
    args = parser.parse_args()
    folder = args.loop_folder or ROOT / "build" / "loop" / args.corner
    tuning(args.corner, args.tuning_table or ROOT / "build" / "tuning" / f"{args.corner}_w1" / "tuning.csv",
           ROOT / "doc" / f"tuning_{args.corner}.png")
    step(args.corner, folder, ROOT / "doc" / f"step_{args.corner}.png")
    lock(args.corner, folder, ROOT / "doc" / f"lock_{args.corner}.png")
    phase_noise(args.corner, args.jitter_table or ROOT / "build" / "jitter" / args.corner / "phase_noise.csv",
                ROOT / "doc" / f"phase_noise_{args.corner}.png")


if __name__ == "__main__":
    main()
