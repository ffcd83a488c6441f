#!/usr/bin/env python3
import argparse
import csv
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcl import jitter, kit, loop  # noqa: E402

PLOT_POINTS = 61
LABELS = {"ring_white": "ring devices, white", "ring_flicker": "ring devices, flicker",
          "fine": "fine control (DAC, offset divider, gate bias)"}


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def decibels(values):
    return 10 * np.log10(np.maximum(values, 1e-30))


def write_tables(folder, estimate):
    """Phase noise by source, the ISF and the noise at each bias point, for the plot and the record."""
    frequencies = np.geomspace(*jitter.PLOT_HZ, PLOT_POINTS)
    spectra = estimate.phase_noise(frequencies)
    total = sum(spectra.values())
    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{source}_dbc" for source in jitter.SOURCES] + ["total_dbc"])
        for index, frequency in enumerate(frequencies):
            writer.writerow([f"{frequency:.6e}"] + [f"{decibels(spectra[source][index]):.3f}"
                                                    for source in jitter.SOURCES] + [f"{decibels(total[index]):.3f}"])

    isf = estimate.sensitivity
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kick", "node", "phase", "isf_s_per_c"])
        for index, (node, phase, value) in enumerate(zip(isf.nodes, isf.phases, isf.isf)):
            writer.writerow([index, jitter.NODES[node], f"{phase:.5f}", f"{value:.6e}"])

    noise = estimate.noise
    with open(folder / "bias_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "phase", "white_a2_per_hz"])
        for node, (phases, white) in enumerate(zip(noise.phases, noise.white)):
            for phase, density in zip(phases, white):
                writer.writerow([jitter.NODES[node], f"{phase:.5f}", f"{density:.6e}"])


def main():
    parser = argparse.ArgumentParser(description="random period jitter estimate at 4.0 GHz from the ISF and .noise")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    parser.add_argument("--reduced", action="store_true", help="the model's reduced size, for comparison")
    args = parser.parse_args()
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / "jitter" / args.corner).resolve())
    size = jitter.REDUCED if args.reduced else jitter.FULL
    print(f"corner {run.corner}: random period jitter estimate at {jitter.TARGET_HZ / 1e9:.1f} GHz from "
          f"{size.kicks} charge kicks and .noise at {size.bias_points} bias points a node. ngspice's devices "
          "are silent in a transient, so every jitter figure here is an estimate.")

    estimate = jitter.estimate(run, size)
    isf = estimate.sensitivity
    print(f"4 GHz codes: band {estimate.band}, code {estimate.code}, ring at {estimate.hertz / 1e9:.4f} GHz")
    if size.half_kicks:
        print(f"halving check: {size.half_kicks} kicks rerun at half the charge, worst departure from half the "
              f"shift {100 * isf.linear_error:.2f}% of the largest shift (limit {100 * jitter.LINEAR_ERROR:.0f}%)")
    if estimate.white_variance <= 0 or not math.isfinite(estimate.jitter["total"]):
        print("the estimate is not a positive finite number")
        return 1

    shares = {source: estimate.jitter[source] ** 2 / estimate.jitter["total"] ** 2 for source in jitter.SOURCES}
    for source in jitter.SOURCES:
        print(f"  {LABELS[source]}: {estimate.jitter[source] * 1e12:.4f} ps rms, {100 * shares[source]:.1f}% "
              "of the variance")
    at_1mhz = {source: decibels(values)[0] for source, values in estimate.phase_noise([1e6]).items()}
    print("phase noise at 1 MHz: " + ", ".join(f"{source} {value:.1f} dBc/Hz" for source, value in at_1mhz.items()))
    watts, estimate.cpu["core power"] = jitter.core_power(run, estimate.band, estimate.code, estimate.read)
    kelvin = jitter.header_kelvin(run.header)
    fom = jitter.figure_of_merit(estimate.hertz, estimate.white_variance, watts)
    limit = jitter.limit_figure_of_merit(kelvin)
    ratios, estimate.cpu["stage noise"] = jitter.stage_noise_ratio(run)
    print(f"ring core (stages and band banks) draws {watts * 1e3:.4f} mW; the ring's white part has a figure of "
          f"merit of {fom:.1f} dBc/Hz against {limit:.1f} dBc/Hz for an ideal-device ring at {kelvin:.2f} K")
    print(f"one stage at mid-supply: white noise per unit current S VDD/(4kT I) {ratios['p']:.3f} charging and "
          f"{ratios['n']:.3f} discharging, where the ideal-device floor takes 8/3")
    print(f"period jitter integrated from {jitter.LOWEST_HZ:.0e} Hz; CPU by part: "
          + ", ".join(f"{part} {seconds:.1f} s" for part, seconds in estimate.cpu.items()))
    write_tables(run.folder, estimate)

    if size.half_kicks and not isf.linear_error <= jitter.LINEAR_ERROR:
        print(f"the kicks are not small enough to be linear: {100 * isf.linear_error:.2f}% departure")
        return 1

    print(f"band = {estimate.band}")
    print(f"code = {estimate.code}")
    print(f"ring_ghz = {estimate.hertz / 1e9:.4f}")
    print(f"halving_error_pct = {100 * isf.linear_error:.2f}")
    print(f"white_variance_fs2 = {estimate.white_variance * 1e30:.2f}")
    for source in jitter.SOURCES:
        print(f"period_jitter_{source}_ps = {estimate.jitter[source] * 1e12:.4f}")
    print(f"ring_core_mw = {watts * 1e3:.4f}")
    print(f"fom_dbc_hz = {fom:.2f}")
    print(f"fom_limit_dbc_hz = {limit:.2f}")
    print(f"stage_noise_ratio_p = {ratios['p']:.3f}")
    print(f"stage_noise_ratio_n = {ratios['n']:.3f}")
    print(f"cpu_s = {children_cpu():.1f}")
    print(f"period_jitter_ps = {estimate.jitter['total'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
