#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from pcl import kit, loop, measure, mismatch, ngspice, ring  # noqa: E402

BANDS = (0, 7, 8, 15, 16, 23, 24, 31)
PAIRS = ((7, 8), (15, 16), (23, 24))
SHOWN = ("xring.x1.n1", "xring.x2.n1", "xring.x3.n1", "xring.xf1.n1", "xring.xf2.n1", "xfbuf0.nm0", "xfbuf1.nm0")
RESPONSE_TOLERANCE = 1e-6  # relative, delvtrand against the same shift of the gate
RESPONSE_LEAST = 0.05  # a 6.67 mV shift near threshold moves the current by about 14%


class BenchError(RuntimeError):
    pass



def check_response(run):
    """The drawn parameter must act on a device exactly as the same shift of its gate overdrive."""
    currents = mismatch.response(run)
    for kind, found in currents.items():
        moved = found["drawn"] / found["plain"] - 1
        against = found["drawn"] / found["raised"] - 1
        unchanged = found["zero"] / found["plain"] - 1
        print(f"threshold response {kind}mos_rvt, 2 fins, |Vgs| 0.35 V: {found['plain'] * 1e6:.4f} uA plain, "
              f"{found['zero'] * 1e6:.4f} uA at delvtrand=0, {found['drawn'] * 1e6:.4f} uA at "
              f"delvtrand={mismatch.SIGMA * 1e3:.3f} mV ({100 * moved:+.2f}%), {found['raised'] * 1e6:.4f} uA with "
              f"|Vgs| raised by the same ({100 * against:+.5f}% apart)")
        if abs(unchanged) > 1e-12 or abs(against) > RESPONSE_TOLERANCE or abs(moved) < RESPONSE_LEAST:
            raise BenchError(f"delvtrand does not act on {kind}mos_rvt as a threshold shift")


def devices_in(run, deck):
    """Transistors in the deck with its cells and the ring level expanded."""
    text = Path(run.netlist).read_text() + (kit.ROOT / "spice" / "pcl_ring.sp").read_text() + deck
    return measure.count_devices(text, strict=True)


def check_draws(run, seed):
    """Per-instance draws in the bench's own deck, the same in a kick from rest and in a hop at other
    codes, spread as sigma."""
    first = ring.deck(run, BANDS[0], tuning.CODES[0], 1.0)
    values = mismatch.draws(run, first, "draws_kick")
    hop = ring.deck(run, BANDS[-1], tuning.CODES[-1], 1.0, kick=False, start={"v_fine": run.vdd / 2},
                    extra=f".nodeset v(v_offa)={run.vdd / 5:.4f}\n")
    if mismatch.draws(run, hop, "draws_hop") != values:
        raise BenchError(f"seed {seed}: the draws differ between the decks of a kick and a hop")
    expected = devices_in(run, first)
    drawn = [value for value in values.values() if value != 0]
    if len(values) != expected or len(drawn) != expected:
        raise BenchError(f"seed {seed}: {len(drawn)} of {len(values)} devices drew an offset, the deck has {expected}")
    mean, deviation, bound = mismatch.spread(values.values())
    shown = " ".join(f"{name} {1e3 * values['n.' + name]:+.3f}" for name in SHOWN)
    print(f"seed {seed}: {len(values)} devices, mean {1e3 * mean:+.3f} mV, deviation {1e3 * deviation:.3f} mV "
          f"(sigma {1e3 * mismatch.SIGMA:.3f} +- {1e3 * bound:.3f}); mV at {shown}")
    return values


def seed_figures(run, seed):
    reads = tuning.read_bands(run, BANDS)
    found = tuning.tuning_figures(reads)
    if found["failures"]:
        for line in found["failures"]:
            print(f"FAIL seed {seed}: {line}")
        raise BenchError(f"seed {seed}: frequency does not rise with band or code")
    pairs = {pair: tuning.tuning_figures({key: read for key, read in reads.items() if key[0] in pair})
             for pair in PAIRS}
    ratios = {band: measure.gain_ratio(tuning.GAIN_CODES, [reads[band, code].hertz for code in tuning.GAIN_CODES])
              for band in BANDS}
    print(f"seed {seed}: overlap " + ", ".join(f"{low}/{high} {figures['overlap_min_pct']:.2f}%"
                                               for (low, high), figures in pairs.items())
          + "; gain ratio " + ", ".join(f"{band} {ratio:.4f}" for band, ratio in ratios.items())
          + f"; fmin {found['fmin_ghz']:.4f} GHz, fmax {found['fmax_ghz']:.4f} GHz")
    return found


def main():
    parser = argparse.ArgumentParser(description="tuning at the carries and range ends with threshold mismatch")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(mismatch.SEEDS))
    args = parser.parse_args()
    run = loop.setup(args.corner, kit.ROOT / "build" / "tuning_mc" / args.corner)
    print(f"delvtrand sigma {1e3 * mismatch.SIGMA:.3f} mV ({1e3 * mismatch.THREE_SIGMA:g} mV at 3 sigma) on every "
          f"device, seeds {' '.join(str(seed) for seed in args.seeds)}, bands {' '.join(str(b) for b in BANDS)}")

    # DEVICE RESPONSE
    check_response(run)

    # SEEDS
    figures = {}
    for seed in args.seeds:
        start = measure.cpu_seconds()
        seeded = mismatch.mismatched(run, seed)
        check_draws(seeded, seed)
        figures[seed] = seed_figures(seeded, seed)
        print(f"seed {seed}: {measure.cpu_seconds() - start:.1f} s CPU")

    # WORST OVER SEEDS
    overlap_seed, overlap = mismatch.worst_seed(figures, "overlap_min_pct")
    ratio_seed, ratio = mismatch.worst_seed(figures, "gain_ratio_max", largest=True)
    print(f"least overlap at seed {overlap_seed}, bands {figures[overlap_seed]['overlap_pair']}/"
          f"{figures[overlap_seed]['overlap_pair'] + 1}; worst gain ratio at seed {ratio_seed}, "
          f"band {figures[ratio_seed]['gain_band']}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"gain_ratio_max = {ratio:.4f}")
    print(f"cpu_s = {measure.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, tuning.BenchError, mismatch.MismatchError, measure.MeasureError, ngspice.SimulationError,
            RuntimeError) as error:
        print(f"tuning_mc: {error}", file=sys.stderr)
        sys.exit(1)
