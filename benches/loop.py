#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pcl import loop, measure  # noqa: E402

N16 = loop.BENCH_N16
PHASE_ERROR_CYCLES = 3
LOOP_GAIN = 0.25  # per short window
TRANSISTOR_NS = 120.0  # ten reference cycles after the loop opens its first window
SETTLING_NS = 800.0


def cpu(log):
    analysis = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.findall(r"Transient timepoints = (\d+)", log)
    return (float(analysis[-1]), int(points[-1])) if analysis and points else (None, None)


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors, in the two-run form")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    run = loop.setup(args.corner)
    target = N16 / 16 * loop.F_REF
    misses = []

    # TRIM
    band, fine, per_code = loop.trim(run, target)
    for trial_band, trial_fine, hertz in run.runs:
        print(f"trim band {trial_band} fine {trial_fine}: {hertz / 1e9:.4f} GHz")
    gain = loop.short_gain(per_code, LOOP_GAIN)
    print(f"target {target / 1e9:.4f} GHz: band {band}, fine {fine:.3f}, {per_code / 1e6:.2f} MHz a code, gain word {gain}")

    # TRANSISTOR RUN
    # Started in lock at the trimmed codes; each window must count the ring's own edges and
    # move fine against its error.
    in_lock = loop.Preset(N16, band, fine, gain)
    log, probes = loop.closed_loop(run, in_lock, TRANSISTOR_NS)
    timeline, columns = measure.read_wrdata(run.folder / "loop.txt", probes)
    windows = loop.logic_windows(timeline, columns, run.vdd)
    rings = measure.crossings(timeline, columns["v(xana.ring_clk)"], run.vdd / 2, "rise")
    refs = measure.crossings(timeline, columns["v(ref_clk)"], run.vdd / 2, "rise")
    counted = loop.count_mismatches(windows, rings, refs)
    signs = loop.wrong_corrections(windows, fine, band, N16)
    seconds, points = cpu(log)
    print("run 1: ten reference cycles of the closed loop on transistors, pcl_ctrl in d_cosim")
    for close, count, long_window, code, window_band in windows:
        print(f"  window closed at {close * 1e9:.1f} ns: count {count}, band {window_band}, fine {code:.4f}")
    print(f"transistor_windows = {len(windows)}")
    print(f"transistor_count_misses = {len(counted)}")
    print(f"transistor_sign_misses = {len(signs)}")
    if seconds is not None:
        print(f"transistor_cpu_s = {seconds:.1f}")
        print(f"transistor_timepoints = {points}")
    if len(windows) < 2:
        misses.append(f"the transistor run closed {len(windows)} windows, fewer than 2")
    misses += [f"window at {close * 1e9:.1f} ns counted {count}, the ring gave {truth}" for close, count, truth in counted]
    misses += [f"window at {close * 1e9:.1f} ns had error {error} and moved {'band' if stepped else 'fine'} by {change:+.4f}"
               for close, error, change, stepped in signs]

    # SETTLING RUN
    model = loop.fit(run, band, loop.edge_delay(timeline, columns, run.vdd, "v(xana.ring_clk)", ["v(div_clk)"]),
                     loop.edge_delay(timeline, columns, run.vdd, "v(ref_clk)", ["v(s0)", "v(s1)", "v(s2)", "v(s3)"]))
    offset = PHASE_ERROR_CYCLES * 16 * gain / 1024
    preset = loop.Preset(N16, band, max(fine - offset, 0.0), gain)
    log, probes = loop.behavioural_loop(run, preset, SETTLING_NS, model)
    timeline, columns = measure.read_wrdata(run.folder / "settling.txt", probes)
    verdict = loop.judge(timeline, columns, N16, run.vdd, ring="v(ring_clk)", ref="v(ref_source)")
    print("run 2: settling from a 3-cycle phase error, behavioural ring and dividers fitted at this corner, pcl_ctrl in d_cosim")
    print(f"  fitted ring: {len(model.fine_points)} fine points at band {band}, {model.band_step_hz / 1e6:.1f} MHz a band,"
          f" prescaler delay {model.prescaler_delay_s * 1e12:.1f} ps, sampler delay {model.sampler_delay_s * 1e12:.1f} ps")
    print(f"  preset fine {preset.fine:.3f}, final band {verdict.band} fine {verdict.fine}")
    print(f"settling_lock_ns = {verdict.lock_ns:.1f}")
    print(f"settling_held_ns = {verdict.held_ns:.1f}")
    print(f"settling_span_error_cycles = {verdict.span_error_cycles:.3f}")
    misses += verdict.reasons
    if verdict.band != band:
        misses.append(f"the settling run moved the band from {band} to {verdict.band}")

    for reason in misses:
        print(f"miss: {reason}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"locked = {int(not misses)}")


if __name__ == "__main__":
    main()
