#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pcl import loop, measure  # noqa: E402

BANDS = (0, 8, 15, 16, 24, 31)
CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def tuning(run, path):
    points = [(band, code) for band in BANDS for code in CODES]
    with ThreadPoolExecutor(4) as pool:
        found = dict(zip(points, pool.map(lambda point: loop.ring_frequency(run, *point), points)))
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band in BANDS:
        axes.plot(CODES, [found[band, code] / 1e9 for code in CODES], marker=".", label=f"band {band}")
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, schematic, {run.corner}")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def lock(run, folder, path):
    half = run.vdd / 2
    names = ["v(ring_clk)", "v(ref_source)", "v(lock)"] + [f"v(fine{bit})" for bit in range(6)]
    time, columns = measure.read_wrdata(folder / "settling.txt", names)
    refs = measure.crossings(time, columns["v(ref_source)"], half, "rise")
    rings = measure.crossings(time, columns["v(ring_clk)"], half, "rise")
    counts = measure.true_counts(rings, refs, 16) / 16 * loop.F_REF / 1e9
    code = sum((columns[f"v(fine{bit})"] > half) << bit for bit in range(6))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.plot(refs[16:] * 1e9, counts, drawstyle="steps-post")
    top.axhline(loop.BENCH_N16 / 16 * loop.F_REF / 1e9, color="0.5", linewidth=0.8)
    top.set_ylabel("16-cycle mean (GHz)")
    top.set_title(f"Settling run, behavioural ring fitted at {run.corner}")
    bottom.plot(time * 1e9, code, linewidth=0.8, label="fine code")
    bottom.plot(time * 1e9, (columns["v(lock)"] > half) * 40, linewidth=0.8, label="lock")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="tuning and lock plots for the documents")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--loop-folder", type=Path, help="run folder of the loop bench")
    args = parser.parse_args()
    run = loop.setup(args.corner, ROOT / "build" / "plots" / args.corner)
    tuning(run, ROOT / "doc" / f"tuning_{args.corner}.png")
    lock(run, args.loop_folder or ROOT / "build" / "loop" / args.corner, ROOT / "doc" / f"lock_{args.corner}.png")


if __name__ == "__main__":
    main()
