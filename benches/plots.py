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
CORNERS = ("tt", "ss", "ff")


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


def tuning(sources, path, run):
    """One panel a corner from {corner: tuning table}."""
    found = {corner: table(source, ["band", "code", "hz"]) for corner, source in sources.items()}
    figure, panels = plt.subplots(1, len(found), sharey=True, figsize=(3.2 * len(found), 3.5), dpi=100, squeeze=False)
    for axes, (corner, points) in zip(panels[0], found.items()):
        for band in BANDS:
            chosen = points["band"] == band
            order = np.argsort(points["code"][chosen])
            axes.plot(points["code"][chosen][order], points["hz"][chosen][order] / 1e9, marker=".", label=f"band {band}")
        axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
        axes.set_xlabel("fine code")
        axes.set_title(corner)
    panels[0][0].set_ylabel("frequency (GHz)")
    panels[0][0].legend(fontsize=7, ncol=2)
    figure.suptitle(f"Ring tuning with the transistor DAC, schematic, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def lock(corner, folder, path, run):
    found = table(folder / "settling.csv", ["time_ns", "mean_hz", "fine_word", "lock"])
    n16 = loop.BENCH_N16
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    span = 16
    mean = np.convolve(found["mean_hz"], np.ones(span) / span, mode="valid")
    top.plot(found["time_ns"][span - 1:], mean / 1e9, drawstyle="steps-post")
    top.axhline(n16 / 16 * loop.F_REF / 1e9, color="0.5", linewidth=0.8)
    top.set_ylabel("16-cycle mean (GHz)")
    top.set_title(f"Settling run on the model, {corner}, {run}", fontsize=9)
    bottom.plot(found["time_ns"], found["fine_word"] / 256, linewidth=0.8, label="fine code")
    bottom.plot(found["time_ns"], found["lock"] * 40, linewidth=0.8, label="lock")
    bottom.set_xlabel("time from the preset (ns)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def step(corner, folder, path, run):
    found = table(folder / "step.csv", ["window", "transistor_fine", "transistors", "model_0"])
    models = [name for name in found if name.startswith("model_")]
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for index, name in enumerate(models):
        axes.plot(found["window"], found[name], color="0.7", linewidth=0.8,
                  label="model, every start phase" if index == 0 else None)
    axes.plot(found["window"], found["transistors"], marker="o", label="transistors")
    axes.plot(found["window"], found["transistor_fine"], drawstyle="steps-post", linewidth=0.8,
              label="transistors' integrator code")
    axes.set_xlabel("sample edge after the step of N (windows)")
    axes.set_ylabel("ring phase in fine codes")
    axes.set_title(f"Step of one whole N, transistors and model, {corner}, {run}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def phase_noise(corner, source, path, run):
    found = table(source, ["frequency_hz", "ring_white_dbc", "ring_flicker_dbc", "fine_dbc", "total_dbc"])
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for column, label in (("ring_white_dbc", "ring devices, white"), ("ring_flicker_dbc", "ring devices, flicker"),
                          ("fine_dbc", "fine control"), ("total_dbc", "total")):
        axes.semilogx(found["frequency_hz"], found[column], label=label, linewidth=1.6 if column == "total_dbc" else 1)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 4.0 GHz by source, estimate, {corner}, {run}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


METALS = (("M1", "19/0", "#9e9e9e"), ("M2", "20/0", "#1f77b4"), ("M3", "30/0", "#2ca02c"),
          ("M4", "40/0", "#d62728"), ("M5", "50/0", "#9467bd"), ("M6", "60/0", "#ff7f0e"))


def routed(folder, path, run):
    """The metals of the flow's final GDS in the run folder of benches/flow.py."""
    import io

    import klayout.lay as lay
    from PIL import Image

    gds = Path(folder) / "results" / "asap7" / "pcl_ctrl" / "base" / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"no {gds}: run `make flow` first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, source, color in METALS:
        layer = lay.LayerProperties()
        layer.source = f"{source}@1"
        layer.name = name
        layer.fill_color = layer.frame_color = int(color[1:], 16)
        layer.dither_pattern = 0
        layer.width = 0
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    raw = Path(folder) / "routed_raw.png"
    view.save_image(str(raw), 700, 700)

    figure, axes = plt.subplots(figsize=(5, 5.4), dpi=100)
    axes.imshow(plt.imread(raw))
    axes.set_axis_off()
    for name, _, color in METALS:
        axes.plot([], [], color=color, linewidth=4, label=name)
    axes.legend(fontsize=7, ncol=len(METALS), loc="upper center", bbox_to_anchor=(0.5, 0.0), frameon=False)
    axes.set_title(f"pcl_ctrl after routing, ORFS asap7 stock flow\n{run}", fontsize=9)
    figure.tight_layout()

    # A palette of 64 colours keeps the dense routing under 200 kB.
    picture = io.BytesIO()
    figure.savefig(picture, format="png")
    Image.open(picture).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="tuning, step, lock and phase noise plots for the documents")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default="local run", help="the run that made the tables, named in each title")
    parser.add_argument("--bench-folder", type=Path,
                        help="folder of the benches' run folders (BENCH/CORNER), as the sign-off command leaves them")
    parser.add_argument("--loop-folder", type=Path, help="run folder of the loop bench")
    parser.add_argument("--tuning-table", type=Path, help="band, code and Hz table of the tuning bench")
    parser.add_argument("--jitter-table", type=Path, help="phase noise table of the jitter bench")
    parser.add_argument("--flow-folder", type=Path, help="run folder of the flow bench; draws the routed logic alone")
    args = parser.parse_args()
    if args.flow_folder:
        routed(args.flow_folder, ROOT / "doc" / "flow_routed.png", args.run)
        return
    if args.bench_folder:
        folder = args.bench_folder / "loop" / args.corner
        sources = {corner: args.bench_folder / "tuning" / corner / "tuning.csv" for corner in CORNERS}
        noise = args.bench_folder / "jitter" / args.corner / "phase_noise.csv"
    else:
        folder = args.loop_folder or ROOT / "build" / "loop" / args.corner
        sources = {args.corner: args.tuning_table or ROOT / "build" / "tuning" / f"{args.corner}_w1" / "tuning.csv"}
        noise = args.jitter_table or ROOT / "build" / "jitter" / args.corner / "phase_noise.csv"
    tuning(sources, ROOT / "doc" / "tuning.png", args.run)
    step(args.corner, folder, ROOT / "doc" / f"step_{args.corner}.png", args.run)
    lock(args.corner, folder, ROOT / "doc" / f"lock_{args.corner}.png", args.run)
    phase_noise(args.corner, noise, ROOT / "doc" / f"phase_noise_{args.corner}.png", args.run)


if __name__ == "__main__":
    main()
