#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pcl import kit, loop, measure, ngspice, ring, route  # noqa: E402

BANDS = 32
ENDS = (0, 63)
GAIN_CODES = (6, 19, 32, 44, 57)  # segments of 12 or 13 codes over codes 6 to 57
CODES = (ENDS[0],) + GAIN_CODES + (ENDS[1],)
SWEEPS = ((0, 6, 19, 32), (63, 57, 44))  # fine codes of the two chains, each swept over every band
SHAPE_CYCLES = 2
READ_CYCLES = 1
READ_TAIL = 0.3  # cycles run past the read's last edge
READ_NODE = "xring.n1"
BAND_GROWTH = 1.06  # mean frequency step from one band to the next
FIRST_MARGIN = 1.3  # a band step down at band 31 slows the ring by up to 14%
SWEEP_MARGIN = 1.1
SAME_MARGIN = 1.03
RETRIES = 2
FINE_STEPS = 120
CHECK_PAIRS = ((0, 1), (15, 16), (30, 31))
CHECK_BAND = 24
CHECK_CYCLES = 6
FINE_GATES = {side: [f"xring.xf{stage}.gate_{side}" for stage in ring.STAGES] for side in "ab"}


class BenchError(RuntimeError):
    pass


def snake(bands, codes):
    """(band, code) in the order one chain visits them: along every band at each code, turning at the ends."""
    order = []
    bands = list(bands)
    for index, code in enumerate(codes):
        order += [(band, code) for band in (bands if index % 2 == 0 else bands[::-1])]
    return order


def expected(reads, previous, band, code):
    """(Hz, margin) for a band step at one code: the previous read scaled by the same band step at another
    code, or by the step before it along this sweep, or by a typical step."""
    others = [other for (step_band, other) in reads if step_band == band and other != code
              and (previous.band, other) in reads]
    if others:
        other = others[-1]
        return previous.hertz * reads[band, other].hertz / reads[previous.band, other].hertz, SAME_MARGIN
    behind = 2 * previous.band - band
    if (behind, code) in reads:
        return previous.hertz ** 2 / reads[behind, code].hertz, SWEEP_MARGIN
    return previous.hertz * BAND_GROWTH ** (band - previous.band), FIRST_MARGIN


def quick(run, donor, band, code, hertz, slower, name, tail=READ_TAIL):
    """A read of READ_CYCLES on the ring node straight from the donor; a run too short for its cycles is
    run again with a longer stop time.

    The read takes the deck's steps a cycle at every band, without the ring deck's 5 ps cap, which
    gave a band 0 read at ss about 270 steps a cycle. The range ends are read again at twice the steps.
    A read that stops on a time step too small runs again under the cap, since a mismatch draw at
    band 0 once did (seed 202, code 63, tt)."""
    for step_limit in (math.inf, ring.STEP_LIMIT):
        capped = "" if step_limit == math.inf else "_capped"
        try:
            for attempt in range(RETRIES + 1):
                try:
                    return ring.hop(run, donor, band, code, cycles=READ_CYCLES, lead=0, tail=tail, period=1 / hertz,
                                    slower=slower * 1.5 ** attempt, clock=READ_NODE, bank_guess=True,
                                    step_limit=step_limit,
                                    name=(name if attempt == 0 else f"{name}_r{attempt}") + capped)
                except measure.MeasureError as error:
                    if "cycles after the first" not in str(error) or attempt == RETRIES:
                        raise
        except ngspice.SimulationError as error:
            if step_limit == ring.STEP_LIMIT or not loop.TOO_SMALL.search(str(error)):
                raise


def chain(run, seed, bands, codes):
    """Reads along one snake over the given bands and codes, each started from the read before.

    A band step at a fixed code keeps every fine-array gate near its running level, so a read counts the
    ring node's first cycle at once. A code step moves the gates' swing, which a start centred on the
    donor's swing gets wrong by up to 13 mV on each gate_b (ff, band 31), and the ring then reads up to
    0.3% slow for over 14 cycles. A code step therefore takes a short run first, whose swing at the new
    code centres the read that follows."""
    order = snake(bands, codes)
    if order[0] != (seed.band, seed.code):
        raise BenchError(f"a chain over bands {bands[0]} to {bands[-1]} at codes {codes} cannot start from "
                         f"band {seed.band} code {seed.code}")

    # The seed ends before an edge of ring_clk, just after the ring node's own edge, so the first read
    # waits most of a cycle for its first edge.
    previous = quick(run, seed, seed.band, seed.code, seed.hertz, SAME_MARGIN,
                     f"quick_b{seed.band:02d}_c{seed.code:02d}", tail=READ_TAIL + 1)
    reads = {(seed.band, seed.code): previous}
    for band, code in order[1:]:
        name = f"quick_b{band:02d}_c{code:02d}"
        if code != previous.code:
            shaped = ring.hop(run, previous, band, code, cycles=SHAPE_CYCLES, slower=ring.HOP_MARGIN,
                              clock=READ_NODE, tail=READ_TAIL, bank_guess=True, name=f"shape_b{band:02d}_c{code:02d}")
            previous = quick(run, shaped, band, code, shaped.hertz, SAME_MARGIN, name)
        else:
            hertz, slower = expected(reads, previous, band, code)
            previous = quick(run, previous, band, code, hertz, slower, name)
        reads[band, code] = previous
    return reads


def read_bands(run, bands, *, wire=1, log=print):
    """{(band, code): Read} over every listed band at each of CODES, on two chains that share two workers.

    One chain starts from a settled read at the first band and code 0, the other from one at the last
    band and code 63."""
    bands = sorted(set(bands))
    if not bands or any(int(band) != band or not 0 <= band < BANDS for band in bands):
        raise BenchError(f"bands must be whole numbers from 0 to {BANDS - 1}, not {bands!r}")
    with ThreadPoolExecutor(2) as pool:
        seeds = list(pool.map(lambda point: ring.settled(run, *point, wire=wire),
                              ((bands[0], SWEEPS[0][0]), (bands[-1], SWEEPS[1][0]))))
        chains = [pool.submit(chain, run, seeds[0], bands, SWEEPS[0]),
                  pool.submit(chain, run, seeds[1], bands[::-1], SWEEPS[1])]
        reads = {**chains[0].result(), **chains[1].result()}
    log(f"read {len(reads)} points over bands {bands[0]} to {bands[-1]}")
    return reads


def table(reads):
    """{band: [Hz at each of CODES]} from every read."""
    missing = [(band, code) for band in range(BANDS) for code in CODES if (band, code) not in reads]
    if missing:
        raise BenchError(f"{len(missing)} points were not read, the first at band {missing[0][0]} code {missing[0][1]}")
    return {band: [reads[band, code].hertz for code in CODES] for band in range(BANDS)}


def failures(curves):
    """Every place where frequency does not rise with band or with code."""
    found = []
    for band, hertz in curves.items():
        points = list(zip(CODES, hertz))
        for (low_code, low), (high_code, high) in zip(points, points[1:]):
            if high <= low:
                found.append(f"band {band}: {high / 1e9:.5f} GHz at code {high_code} is not above "
                             f"{low / 1e9:.5f} GHz at code {low_code}")
    bands = sorted(curves)
    for low, high in zip(bands, bands[1:]):
        for index, code in ((0, ENDS[0]), (-1, ENDS[1])):
            if curves[high][index] <= curves[low][index]:
                found.append(f"code {code}: band {high} at {curves[high][index] / 1e9:.5f} GHz is not above "
                             f"band {low} at {curves[low][index] / 1e9:.5f} GHz")
    return found


def tuning_figures(reads):
    """The bench's figures from reads at every code of CODES over any set of bands.

    Overlap covers every pair of neighbouring bands that was read, and the range ends only appear when
    band 0 code 0 and band 31 code 63 were read. Where frequency does not rise with code, a band's
    gain ratio or a pair's overlap has no value, and the worst of them is left as None."""
    bands = sorted({band for band, _ in reads})
    missing = [(band, code) for band in bands for code in CODES if (band, code) not in reads]
    if missing:
        raise BenchError(f"{len(missing)} points were not read, the first at band {missing[0][0]} code {missing[0][1]}")
    curves = {band: [reads[band, code].hertz for code in CODES] for band in bands}
    inner = slice(1, 1 + len(GAIN_CODES))
    pairs = [band for band in bands if band + 1 in curves]
    found = {"fmin_ghz": reads[0, ENDS[0]].hertz / 1e9 if (0, ENDS[0]) in reads else None,
             "fmax_ghz": reads[BANDS - 1, ENDS[1]].hertz / 1e9 if (BANDS - 1, ENDS[1]) in reads else None,
             "overlap_min_pct": None, "overlap_pair": None, "gain_ratio_max": None, "gain_band": None,
             "failures": failures(curves)}
    rising = {band for band in bands if np.all(measure.segment_gains(GAIN_CODES, curves[band][inner]) > 0)}
    spanned = {band for band in bands if curves[band][-1] > curves[band][0]}
    if pairs and all(band in spanned and band + 1 in spanned for band in pairs):
        overlaps = [measure.band_overlaps([curves[band][0], curves[band + 1][0]],
                                          [curves[band][-1], curves[band + 1][-1]])[0] for band in pairs]
        index, overlap = measure.worst(overlaps)
        found.update(overlap_min_pct=100 * overlap, overlap_pair=pairs[index])
    if rising == set(bands):
        index, ratio = measure.worst([measure.gain_ratio(GAIN_CODES, curves[band][inner]) for band in bands],
                                     largest=True)
        found.update(gain_ratio_max=ratio, gain_band=bands[index])
    return found


def write_table(path, reads):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "hz"])
        for band, code in sorted(reads):
            writer.writerow([band, code, f"{reads[band, code].hertz:.1f}"])



def device_voltages(run, name, lead=1):
    """The bank switches' worst terminal voltage and the fine gates' extremes over the whole cycles of
    ring_clk in one hop's waveform, its first lead edges dropped as in the hop's own read."""
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", ring.STATE_PROBES + ring.BANK_PROBES)
    clock = columns["v(ring_clk)"]
    switches = {device: tuple(f"v({node})" for node in nodes) for device, nodes in ring.BANK_SWITCHES.items()}
    peak, device, pair = measure.terminal_peak(time, clock, run.vdd / 2, columns, switches, skip=lead)
    gates = measure.cycle_extremes(time, clock, run.vdd / 2,
                                   {node: columns[f"v({node})"] for nodes in FINE_GATES.values() for node in nodes},
                                   skip=lead)
    found = {"bank_vmax_v": peak, "bank_vmax_device": device, "bank_vmax_pair": pair}
    for side, nodes in FINE_GATES.items():
        found[f"fine_gate_{side}_min_v"] = min(gates[node][0] for node in nodes)
        found[f"fine_gate_{side}_max_v"] = max(gates[node][1] for node in nodes)
    return found


def check(run, reads, wire):
    """Settled reads at a few chained points, and the figures they give both ways.

    Each settled read is followed by a longer read on the ring node at the same codes, whose edges
    scatter far less than those of ring_clk."""
    points = sorted({(band, code) for pair in CHECK_PAIRS for band in pair for code in ENDS}
                    | {(CHECK_BAND, code) for code in GAIN_CODES})

    def reference(point):
        band, code = point
        alone = ring.settled(run, band, code, wire=wire)
        return ring.hop(run, alone, band, code, cycles=CHECK_CYCLES, tail=1.5, slower=SAME_MARGIN, clock=READ_NODE,
                        name=f"reference_b{band:02d}_c{code:02d}")

    with ThreadPoolExecutor(2) as pool:
        settled = dict(zip(points, pool.map(reference, points)))
    for band, code in points:
        chained, alone = reads[band, code].hertz, settled[band, code].hertz
        print(f"check band {band:2d} code {code:2d}: chained {chained / 1e9:.5f} GHz, settled {alone / 1e9:.5f} GHz, "
              f"{(chained / alone - 1) * 100:+.4f}%")
    for low, high in CHECK_PAIRS:
        both = []
        for source in (reads, settled):
            bottoms = [source[band, ENDS[0]].hertz for band in (low, high)]
            tops = [source[band, ENDS[1]].hertz for band in (low, high)]
            both.append(100 * measure.band_overlaps(bottoms, tops)[0])
        print(f"check overlap {low}/{high}: chained {both[0]:.2f}%, settled {both[1]:.2f}%")
    both = [measure.gain_ratio(GAIN_CODES, [source[CHECK_BAND, code].hertz for code in GAIN_CODES])
            for source in (reads, settled)]
    print(f"check gain ratio band {CHECK_BAND}: chained {both[0]:.4f}, settled {both[1]:.4f}")


def main():
    parser = argparse.ArgumentParser(description="tuning of every band with the transistor DAC")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--wire", type=float, default=1, help="scale of every wire load")
    parser.add_argument("--check", action="store_true", help="compare chained reads with settled reads at a few points")
    parser.add_argument("--route", action="store_true",
                        help="add the estimated route on each ring node and the capacitors' lower plates")
    parser.add_argument("--folder", type=Path,
                        help="run folder, build/tuning/CORNER_wWIRE (CORNER_route with --route) unless given")
    args = parser.parse_args()
    name = f"{args.corner}_w{args.wire:g}"
    if args.route:
        name = f"{args.corner}_route" if args.wire == 1 else f"{name}_route"
    folder = args.folder or kit.ROOT / "build" / "tuning" / name
    run = loop.setup(args.corner, folder)
    wire = args.wire

    # ROUTE ESTIMATE
    if args.route:
        nodes = route.estimate(route.ring_netlist(run.netlist))
        run.loads = route.deck_lines(nodes)
        for line in route.summary(nodes):
            print(line)
        print(f"route at {route.ROUTE_FF_PER_UM:g} fF/um, lower plates {100 * route.BOTTOM_PLATE_SHARE:g}% "
              "of each capacitor, nominal, and both scale with cscale")

    # SETTLED ENDS
    # The range ends are read once more at twice the steps a cycle, since trap reads about 0.07% low
    # at the chains' 60.
    def end(point):
        read = ring.settled(run, *point, wire=wire)
        return read, ring.hop(run, read, *point, slower=SAME_MARGIN, steps=FINE_STEPS, probes=ring.BANK_PROBES,
                              name=f"fine_b{point[0]:02d}_c{point[1]:02d}")

    with ThreadPoolExecutor(2) as pool:
        (lowest, fmin), (highest, fmax) = pool.map(end, ((0, ENDS[0]), (BANDS - 1, ENDS[1])))
    ends_cpu = measure.cpu_seconds()
    print(f"settled ends: band 0 code 0 {lowest.hertz / 1e9:.5f} GHz ({fmin.hertz / 1e9:.5f} GHz at {FINE_STEPS} steps "
          f"a cycle), band 31 code 63 {highest.hertz / 1e9:.5f} GHz ({fmax.hertz / 1e9:.5f} GHz), {ends_cpu:.1f} s CPU")

    # DEVICE VOLTAGES AT THE FASTEST POINT
    stress = device_voltages(run, f"fine_b{BANDS - 1:02d}_c{ENDS[1]:02d}")
    print(f"worst bank switch voltage: {stress['bank_vmax_v']:.4f} V, {stress['bank_vmax_device']} "
          f"{stress['bank_vmax_pair']}, "
          f"band {BANDS - 1} code {ENDS[1]}")

    # CHAINS
    reads = read_bands(run, range(BANDS), wire=wire)
    curves = table(reads)
    write_table(run.folder / "tuning.csv", reads)
    for band in range(BANDS):
        print(f"band {band:2d}: " + " ".join(f"{code}:{hertz / 1e9:.5f}" for code, hertz in zip(CODES, curves[band])))

    # FIGURES
    # A curve that does not rise is a figure of its own, so the range ends still print and the
    # exit status keeps its meaning of a failed simulation.
    found = tuning_figures(reads)
    total = measure.cpu_seconds()
    if found["overlap_pair"] is not None:
        print(f"least overlap at bands {found['overlap_pair']}/{found['overlap_pair'] + 1}")
    if found["gain_band"] is not None:
        band = found["gain_band"]
        gains = measure.segment_gains(GAIN_CODES, curves[band][1:1 + len(GAIN_CODES)])
        print(f"worst gain ratio at band {band}, segments "
              f"{'/'.join(f'{a}-{b}' for a, b in zip(GAIN_CODES, GAIN_CODES[1:]))}, "
              f"MHz a code " + " ".join(f"{gain / 1e6:.3f}" for gain in gains))
    print(f"chains: {len(reads)} points, {total - ends_cpu:.1f} s CPU")
    for line in found["failures"]:
        print(f"FAIL {line}")
    print(f"fmin_ghz = {fmin.hertz / 1e9:.4f}")
    print(f"fmax_ghz = {fmax.hertz / 1e9:.4f}")
    if found["overlap_min_pct"] is None:
        print("overlap: no figure, a band's frequency does not rise from code 0 to code 63")
    else:
        print(f"overlap_min_pct = {found['overlap_min_pct']:.2f}")
    if found["gain_ratio_max"] is None:
        print("gain ratio: no figure, a band's fine gain is not positive over codes 6 to 57")
    else:
        print(f"gain_ratio_max = {found['gain_ratio_max']:.4f}")
    print(f"non_rising_points = {len(found['failures'])}")
    for key, volts in stress.items():
        if key.endswith("_v"):
            print(f"{key} = {volts:.4f}")
    print(f"cpu_s = {total:.1f}")
    if args.check:
        check(run, reads, wire)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ngspice.SimulationError, RuntimeError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
