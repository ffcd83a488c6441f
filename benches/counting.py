#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pcl import kit, loop, measure, model, ring  # noqa: E402

N16 = 171  # N = 10 11/16
MIN_WINDOWS = 4  # one whole fractional pattern of 11/16
DECK_OFFSET = 6e-4  # the whole deck against the ring deck, relative
NEAR_N = 1 / 32  # half a step of N
GAIN_WORD = 1  # about 0.01 code a window, so the DAC code stays put
FINE_FRACTION = 0.5
CODE_MARGIN = 3  # codes kept from the ends of the gain's range on the first guess
HOP_CODES = 11
READS = 5
PRE_WINDOW_SKIP_NS = 2.0



def short_counts(n16):
    """The whole counts a short window holds at n16, lowest first."""
    low = 4 * n16 // 16
    return [low] if 4 * n16 % 16 == 0 else [low, low + 1]


def required_windows(n, n16, margin=0.0):
    """Short windows that show both counts of n16 at any start phase, the ring at N = n.

    k windows span 4 k N cycles and count each window low or low + 1 times, so every phase
    shows both counts once 4 k N keeps a whole cycle clear of k low and of k (low + 1)."""
    low = 4 * n16 // 16
    below, above = 4 * (n - margin) - low, low + 1 - 4 * (n + margin)
    if 4 * n16 % 16 == 0 or min(below, above) <= 0:
        raise ValueError(f"a ring at N = {n:.5f} does not show the short-window pattern of N16 = {n16}")
    return int(np.ceil(1 / min(below, above) - 1e-9))


# CODES

def middle_band(fit, target_hz):
    """(band, code) on a fit whose code for the target sits nearest the middle of the fine range."""
    band = min(range(model.BANDS), key=lambda band: (abs(fit.code_for(band, target_hz) - loop.FINE_MIDDLE), band))
    return band, fit.code_for(band, target_hz)


def secant_code(reads, target_hz):
    """Whole code nearest the target from the two latest reads in one band."""
    (code_a, hertz_a), (code_b, hertz_b) = reads[-2:]
    if code_a == code_b or hertz_a == hertz_b:
        raise measure.MeasureError(f"two reads at codes {code_a} and {code_b} give no slope")
    slope = (hertz_b - hertz_a) / (code_b - code_a)
    if slope <= 0:
        raise measure.MeasureError(f"fine control does not raise the frequency from code {code_a} to {code_b}")
    return int(round(code_b + (target_hz - hertz_b) / slope))


def toward(start, goal, limit=HOP_CODES):
    return start + max(-limit, min(limit, goal - start))


def windows_for(hertz, n16):
    """Short windows a read at hertz needs, or None when it is not near n16."""
    n = hertz / loop.F_REF
    if abs(n - n16 / 16) > NEAR_N:
        return None
    return max(MIN_WINDOWS, required_windows(n, n16, DECK_OFFSET * n))


def find_codes(run, n16, fit, log=print):
    """A settled read at codes from a coarse fit, then hops that correct the code.

    The first read scales the coarse fit to this corner. Later reads in the same band take
    secant steps until the whole code nearest the target is read, and then its neighbour on
    the far side of the target. Of the reads near the target, the one that needs the fewest
    windows is returned, the nearer on a tie, or None when none is near."""
    target_hz = n16 / 16 * loop.F_REF
    band, guess = middle_band(fit, target_hz)
    code = int(round(guess))
    read = ring.settled(run, band, code)
    log(f"coarse guess band {band}, code {code}: {read.hertz / 1e9:.5f} GHz")
    scaled = fit.scaled(read.hertz / fit.frequency(band, code))
    moved, guess = middle_band(scaled, target_hz)
    if not loop.FINE_LOW + CODE_MARGIN <= scaled.code_for(band, target_hz) <= loop.FINE_HIGH - CODE_MARGIN:
        band, code = moved, int(round(guess))
        read = ring.settled(run, band, code)
        log(f"rescaled guess band {band}, code {code}: {read.hertz / 1e9:.5f} GHz")
    reads = {code: read}
    goal = int(round(fit.scaled(read.hertz / fit.frequency(band, code)).code_for(band, target_hz)))
    for _ in range(READS):
        if goal in reads:
            nearest = reads[goal]
            goal += 1 if nearest.hertz < target_hz else -1
            if goal in reads or not 0 <= goal <= 63:
                break
        code = toward(code, goal)
        if not 0 <= code <= 63:
            raise RuntimeError(f"band {band} cannot reach {target_hz / 1e9:.5f} GHz inside the fine range")
        read = ring.hop(run, read, band, code, name=f"count_b{band}_c{code}")
        reads[code] = read
        log(f"hop to band {band}, code {code}: {read.hertz / 1e9:.5f} GHz")
        goal = secant_code([(found.code, found.hertz) for found in reads.values()], target_hz)
    near = [found for found in reads.values() if windows_for(found.hertz, n16)]
    if not near:
        return None
    return min(near, key=lambda found: (windows_for(found.hertz, n16), abs(found.hertz - target_hz)))


# RUN


def held_codes(windows, band, code):
    """Windows whose band or DAC code differs from the preset."""
    return [window for window in windows if window.band != band or int(window.fine) != code]


def truths(windows, ring_rises, ref_rises):
    """The ring's own edge count over each window's samples."""
    found = []
    for window in windows:
        first, last = loop.window_edges(window, ref_rises)
        if first < 0:
            raise measure.MeasureError(f"the window closed at {window.close_s * 1e9:.2f} ns reaches before the run")
        found.append(int(np.searchsorted(ring_rises, ref_rises[last]) - np.searchsorted(ring_rises, ref_rises[first])))
    return found


def main():
    parser = argparse.ArgumentParser(description="window counts at N = 10 11/16 on transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n16", type=int, default=N16, help="N in sixteenths")
    parser.add_argument("--windows", type=int, help="windows to run, instead of those the ring deck's read needs")
    parser.add_argument("--folder", help="run folder when not under the sign-off command")
    args = parser.parse_args()
    run = loop.setup(args.corner, Path(args.folder).resolve() if args.folder else kit.ROOT / "build" / "counting" / args.corner)
    expected = short_counts(args.n16)

    # CODES
    read = find_codes(run, args.n16, model.development_fit(run.corner if run.corner in model.CORNER_FACTORS else "tt"))
    print(f"codes_cpu_s = {measure.cpu_seconds():.1f}")
    if read is None:
        raise SystemExit(f"no whole code puts the ring within {NEAR_N:.4f} of N = {args.n16 / 16:.4f}")
    count = args.windows or windows_for(read.hertz, args.n16)
    print(f"codes: band {read.band}, code {read.code}, {read.hertz / 1e9:.5f} GHz on the ring deck, "
          f"N = {read.hertz / loop.F_REF:.4f}, {count} windows")

    # TRANSISTOR RUN
    # Every analog block as transistors and pcl_ctrl in d_cosim, preset in the middle of the
    # DAC code with the smallest gain, so the codes hold while the logic counts.
    preset = loop.Preset(args.n16, read.band, read.code + FINE_FRACTION, GAIN_WORD)
    last = loop.last_sample_edge(count)
    stop_ns = loop.run_length_ns(count, last)
    log, probes = loop.closed_loop(run, preset, stop_ns, read.averages, read.state, name="counting",
                                   last_sample=last)
    seconds, points = measure.analysis(log)
    time, columns = measure.read_wrdata(run.folder / "counting.txt", probes)
    half = run.vdd / 2
    rings = measure.crossings(time, columns[loop.RING_PROBE], half, "rise")
    refs = measure.crossings(time, columns[loop.REF_PROBE], half, "rise")
    windows = loop.logic_windows(time, columns, run.vdd)
    print(f"transistor run: whole analog deck, pcl_ctrl in d_cosim, {stop_ns:.2f} ns, N16 = {args.n16}")
    if not windows:
        raise SystemExit("the transistor run closed no window")

    first, _ = loop.window_edges(windows[0], refs)
    _, final = loop.window_edges(windows[-1], refs)
    span = (time >= refs[first]) & (time <= refs[final])
    hertz = measure.frequency(time[span], columns[loop.RING_PROBE][span], half)
    prescaler = loop.edge_delay(time, columns, run.vdd, loop.RING_PROBE, loop.JOHNSON_PROBES)
    sampler = loop.edge_delay(time, columns, run.vdd, loop.REF_PROBE, loop.SAMPLE_PROBES)
    counted = loop.count_mismatches(windows, rings + prescaler, refs, early_s=loop.EARLY_S,
                                   late_s=loop.late_margin(sampler))
    own = truths(windows, rings + prescaler, refs)
    for window, truth in zip(windows, own):
        print(f"  window closed at {window.close_s * 1e9:.2f} ns: logic {window.count}, ring {truth}, "
              f"band {window.band}, fine {window.fine:.4f}")
    print(f"  prescaler delay {prescaler * 1e12:.1f} ps, sampler delay {sampler * 1e12:.1f} ps: a state change "
          f"from {loop.EARLY_S * 1e12:.0f} ps before a reference edge to {loop.late_margin(sampler) * 1e12:.1f} ps "
          f"after it may fall either side")
    print(f"ring_ghz = {hertz / 1e9:.5f}")
    print(f"ring_n = {hertz / loop.F_REF:.5f}")
    print(f"windows_checked = {len(windows)}")
    print(f"count_misses = {len(counted)}")
    print(f"transistor_cpu_s = {seconds:.1f}")
    print(f"transistor_timepoints = {points}")
    print(f"cpu_s = {measure.cpu_seconds():.1f}")

    failures = []
    if abs(hertz / loop.F_REF - args.n16 / 16) > NEAR_N:
        failures.append(f"the ring ran at N = {hertz / loop.F_REF:.4f}, more than {NEAR_N:.4f} from "
                        f"{args.n16 / 16:.4f}")
    else:
        least = max(MIN_WINDOWS, required_windows(hertz / loop.F_REF, args.n16))
        if len(windows) < least:
            failures.append(f"{len(windows)} windows checked, at least {least} are needed to show counts "
                            f"{expected} at N = {hertz / loop.F_REF:.4f}")
    if sorted(set(own)) != expected:
        failures.append(f"the ring's own counts {sorted(set(own))} do not show the pattern {expected}")
    failures += [f"the window closed at {window.close_s * 1e9:.2f} ns left band {read.band}, code {read.code} "
                 f"(band {window.band}, fine {window.fine:.4f})" for window in held_codes(windows, read.band, read.code)]
    for failure in failures:
        print(f"failure: {failure}")
    if failures:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
