#!/usr/bin/env python3
import argparse
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pcl import kit, loop, measure, ngspice, ring  # noqa: E402

BANDS = 32
ENDS = (0, 63)
GAIN_CODES = (6, 19, 32, 44, 57)  # segments of 12 or 13 codes over codes 6 to 57
CODES = (ENDS[0],) + GAIN_CODES + (ENDS[1],)
READ_CYCLES = 4
SHAPE_CYCLES = 2
BAND_MARGIN = 1.3  # a band step down at band 31 slows the ring by up to 14%
SAME_MARGIN = 1.02
QUICK_CYCLES = 2
QUICK_TAIL = 0.5  # cycles run past the quick read's last edge
QUICK_NODE = "xring.n1"
FINE_STEPS = 120
CHECK_PAIRS = ((0, 1), (15, 16), (30, 31))
CHECK_BAND = 24


class BenchError(RuntimeError):
    pass


def walk(bands, first_code):
    """(band, code) in the order one chain visits them: along each band's codes, then one band on at the same code."""
    order = []
    rising = first_code == CODES[0]
    for band in bands:
        order += [(band, code) for code in (CODES if rising else CODES[::-1])]
        rising = not rising
    return order


def expected(reads, previous, band, code, direction):
    """(Hz, margin) for the next point: the previous read scaled by the step the walk's last band took there."""
    if band == previous.band:
        before, after = (band - direction, previous.code), (band - direction, code)
    else:
        before, after = (previous.band - direction, code), (previous.band, code)
    if before in reads and after in reads:
        return previous.hertz * reads[after].hertz / reads[before].hertz, SAME_MARGIN
    return previous.hertz, BAND_MARGIN if band != previous.band else ring.HOP_MARGIN


def chain(run, seed, bands, quick=False):
    """Reads along one walk, each started from the one before; the seed is the walk's first point.

    Each point takes a short run from its neighbour's end state and then the read, started from the
    short run's end with every slow node centred again, so errors do not pile up along the walk.
    A quick walk drops the short run and reads the ring node's first edges, with the stop time set
    from the step the band read before took over the same codes."""
    reads = {(seed.band, seed.code): seed}
    previous = seed
    direction = 1 if bands[-1] > bands[0] else -1
    for band, code in walk(bands, seed.code)[1:]:
        if quick:
            hertz, slower = expected(reads, previous, band, code, direction)

            # The seed ends just before an edge of ring_clk, after the ring node's own edge, so
            # the first quick read waits most of a cycle for its first edge.
            tail = QUICK_TAIL + (previous is seed)
            previous = ring.hop(run, previous, band, code, cycles=QUICK_CYCLES, lead=0, tail=tail,
                                period=1 / hertz, slower=slower, clock=QUICK_NODE,
                                name=f"quick_b{band:02d}_c{code:02d}")
        else:
            slower = BAND_MARGIN if band != previous.band else ring.HOP_MARGIN
            shaped = ring.hop(run, previous, band, code, cycles=SHAPE_CYCLES, slower=slower,
                              name=f"shape_b{band:02d}_c{code:02d}")
            previous = ring.hop(run, shaped, band, code, cycles=READ_CYCLES, slower=SAME_MARGIN,
                                name=f"chain_b{band:02d}_c{code:02d}")
        reads[band, code] = previous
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
    for band in range(BANDS - 1):
        for index, code in ((0, ENDS[0]), (-1, ENDS[1])):
            if curves[band + 1][index] <= curves[band][index]:
                found.append(f"code {code}: band {band + 1} at {curves[band + 1][index] / 1e9:.5f} GHz is not above "
                             f"band {band} at {curves[band][index] / 1e9:.5f} GHz")
    return found


def figures(curves):
    """Overlaps of neighbouring bands and each band's gain ratio over the segments of GAIN_CODES."""
    bands = sorted(curves)
    overlaps = measure.band_overlaps([curves[band][0] for band in bands], [curves[band][-1] for band in bands])
    inner = slice(1, 1 + len(GAIN_CODES))
    ratios = [measure.gain_ratio(GAIN_CODES, curves[band][inner]) for band in bands]
    return overlaps, ratios


def write_table(path, reads):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "hz"])
        for band, code in sorted(reads):
            writer.writerow([band, code, f"{reads[band, code].hertz:.1f}"])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check(run, reads, wire):
    """Settled reads at a few chained points, and the figures they give both ways."""
    points = sorted({(band, code) for pair in CHECK_PAIRS for band in pair for code in ENDS}
                    | {(CHECK_BAND, code) for code in GAIN_CODES})
    with ThreadPoolExecutor(2) as pool:
        settled = dict(zip(points, pool.map(lambda point: ring.settled(run, *point, wire=wire), points)))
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
    args = parser.parse_args()
    run = loop.setup(args.corner, kit.ROOT / "build" / "tuning" / f"{args.corner}_w{args.wire:g}")
    wire = args.wire

    # SETTLED ENDS
    # The range ends are read once more at twice the steps a cycle, since trap reads about 0.07% low
    # at the chains' 60.
    def end(point):
        read = ring.settled(run, *point, wire=wire)
        return read, ring.hop(run, read, *point, slower=SAME_MARGIN, steps=FINE_STEPS,
                              name=f"fine_b{point[0]:02d}_c{point[1]:02d}")

    with ThreadPoolExecutor(2) as pool:
        (lowest, fmin), (highest, fmax) = pool.map(end, ((0, ENDS[0]), (BANDS - 1, ENDS[1])))
    ends_cpu = cpu_seconds()
    print(f"settled ends: band 0 code 0 {lowest.hertz / 1e9:.5f} GHz ({fmin.hertz / 1e9:.5f} GHz at {FINE_STEPS} steps "
          f"a cycle), band 31 code 63 {highest.hertz / 1e9:.5f} GHz ({fmax.hertz / 1e9:.5f} GHz), {ends_cpu:.1f} s CPU")

    # CHAINS
    # One chain climbs from band 0 and one descends from band 31, so two workers share the sweep.
    # Only the lower bands take quick reads. At ff a read in the upper bands moves by up to 0.3%
    # with the way into its point, which is more than the gain ratio of band 31 can take.
    with ThreadPoolExecutor(2) as pool:
        upper = pool.submit(chain, run, highest, range(BANDS - 1, BANDS // 2 - 1, -1))
        lower = pool.submit(chain, run, lowest, range(BANDS // 2), quick=True)
        reads = {**lower.result(), **upper.result()}
    curves = table(reads)
    write_table(run.folder / "tuning.csv", reads)
    for band in range(BANDS):
        print(f"band {band:2d}: " + " ".join(f"{code}:{hertz / 1e9:.5f}" for code, hertz in zip(CODES, curves[band])))

    # FIGURES
    wrong = failures(curves)
    overlaps, ratios = figures(curves)
    pair, overlap = measure.worst(overlaps)
    band, ratio = measure.worst(ratios, largest=True)
    gains = measure.segment_gains(GAIN_CODES, curves[band][1:1 + len(GAIN_CODES)])
    print(f"least overlap at bands {pair}/{pair + 1}; worst gain ratio at band {band}, "
          f"segments {'/'.join(f'{a}-{b}' for a, b in zip(GAIN_CODES, GAIN_CODES[1:]))}, "
          f"MHz a code " + " ".join(f"{gain / 1e6:.3f}" for gain in gains))
    total = cpu_seconds()
    print(f"chains: {len(reads) - 2} points, {total - ends_cpu:.1f} s CPU")
    print(f"fmin_ghz = {fmin.hertz / 1e9:.4f}")
    print(f"fmax_ghz = {fmax.hertz / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * overlap:.2f}")
    print(f"gain_ratio_max = {ratio:.4f}")
    print(f"cpu_s = {total:.1f}")
    if args.check:
        check(run, reads, wire)
    for line in wrong:
        print(f"FAIL {line}")
    return 1 if wrong else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ngspice.SimulationError, RuntimeError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
