#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pcl import fitting, kit, loop, measure, model  # noqa: E402

TARGETS = range(128, 257)   # N16 over 8 to 16
PHASES = 16
PHASE_SEED = 1
BANDWIDTH_ENDS = ((128, 256), (256, 128))



def show_fit(fit):
    print(f"fit at {fit.corner}, {fit.vdd:.3f} V: {fit.source}")
    for band in (0, 8, 16, 24, 31):
        print(f"  band {band:2d}: {fit.frequency(band, 0) / 1e9:.4f} to {fit.frequency(band, 63) / 1e9:.4f} GHz")
    print(f"  fine shortening at band {fit.fine_band}: "
          + " ".join(f"{code}:{seconds * 1e12:.2f}" for code, seconds in zip(fit.fine_codes, fit.fine_shortening_s))
          + f" ps; span against band {fit.fine_band}'s at bands 0, 8, 24, 31: "
          + ", ".join(f"{fit.fine_band_scale[band]:.4f}" for band in (0, 8, 24, 31)))
    print("  supply: " + ", ".join(f"{hertz / 1e9:.3f} GHz {slope:.3f} /V" for hertz, slope in fit.supply_points))
    print(f"  DAC load {fit.dac_capacitance_f * 1e12:.3f} pF, slow load {fit.dac_slow_capacitance_f * 1e12:.3f} pF "
          f"with {100 * fit.dac_slow_share:.1f}% of a step; tau, slow tau at codes "
          + ", ".join(f"{code}: {fit.dac_tau(code)[0] * 1e9:.2f}, {fit.dac_tau(code)[1] * 1e9:.2f}"
                      for code in (0, 16, 32, 48, 63)) + " ns")
    print(f"  prescaler {fit.prescaler_delay_s * 1e12:.1f} ps, sampler {fit.sampler_delay_s * 1e12:.1f} ps, "
          f"div_clk to counters {fit.div_delay_s * 1e12:.1f} ps (flow)")
    fastest = fit.frequency(model.BANDS - 1, model.CODES - 1)
    margin = 2 / fastest - fit.prescaler_delay_s - fit.div_delay_s
    print(f"  phase rule margin at band 31 code 63 ({fastest / 1e9:.3f} GHz): {margin * 1e12:.1f} ps")


def show_excursions(cases):
    """The worst case over the window offsets of each excursion, sign, target and start."""
    groups = {}
    for case in cases:
        groups.setdefault((case.length_s, case.volts, case.n16, case.relock), []).append(case)
    for (length, volts, n16, relock), group in groups.items():
        print(f"excursion {volts * 1e3:+.0f} mV for {length * 1e9:.0f} ns at N16 = {n16}, "
              f"{'within a relock' if relock else f'locked, {len(group)} offsets'}: overshoot "
              f"{max(case.overshoot_pct for case in group):+.3f}%, within 0.5% after "
              f"{max(case.recovery_s for case in group) * 1e9:.0f} ns, above +0.5% for "
              f"{max(case.above_s for case in group) * 1e9:.0f} ns, lol {max(case.lol for case in group)}")


def show_residuals(fit, held):
    """Each held-out read against the fit, and the worst as the row's figure."""
    residuals = fitting.law_residuals(fit, held)
    for band, code, read, modelled, residual in residuals:
        print(f"held-out ring read at band {band} code {code}: {read / 1e9:.4f} GHz, fit {modelled / 1e9:.4f} GHz, "
              f"{100 * residual:+.3f}%")
    print(f"ring_law_residual_pct = {100 * max(abs(row[4]) for row in residuals):.4f}")


def report_no_lock(fit, starts, failed, blocks_s):
    """Figures of a run in which some cold starts never locked.

    The cold start is printed at the run's length, a lower bound that fails its row, and the
    figures that need a locked loop are left out."""
    unlocked = [start for start in starts if not math.isfinite(start.lock_ns)]
    if not unlocked:
        raise ValueError("every cold start locked")
    limit_ns = model.COLD_LIMIT * model.REF_PERIOD * 1e9
    targets = sorted({start.n16 for start in unlocked})
    codes = [start.fine_word >> 8 for start in unlocked]
    print(f"no lock: {len(unlocked)} of {len(starts)} cold starts did not lock within {model.COLD_LIMIT} reference "
          f"cycles ({limit_ns:.0f} ns), {failed} of them with cal_fail, at {len(targets)} targets from "
          f"N16 = {targets[0]} to {targets[-1]}, ending at fine codes {min(codes)} to {max(codes)}; "
          f"the sweep ends at the first start that never locks, and the cold start is printed at the run's "
          f"length, a lower bound")
    print("skipped: stored points, relock, bandwidths and the error after lock, which need every cold start to lock")
    print(f"jitter term: {fit.period_jitter_s * 1e15:.1f} fs rms a cycle at 4 GHz, an estimate from impulse sensitivity and .noise")
    print(f"block_cpu_s = {blocks_s:.1f}")
    print(f"model_cpu_s = {measure.cpu_seconds() - blocks_s:.1f}")
    print(f"cold_start_ns = {limit_ns:.1f}")
    print(f"jitter_ps = {fit.period_jitter_s * 1e12:.4f}")


def main():
    parser = argparse.ArgumentParser(description="block fits, then the RTL around the fitted loop model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--development", action="store_true",
                        help="use the development fit from the first loop's ring figures instead of block runs")
    parser.add_argument("--table", type=Path, help="write the fit as JSON here")
    parser.add_argument("--fit", type=Path, help="take the fit from this JSON file instead of block runs")
    args = parser.parse_args()
    misses = []

    # BLOCK FITS
    if args.development:
        fit = model.development_fit(args.corner)
    elif args.fit:
        fit = model.Fit.load(args.fit)
    else:
        run = loop.setup(args.corner, kit.ROOT / "build" / "model" / args.corner)
        ring_runs = fitting.measure_ring(run)
        # The held-out reads below judge the law, so a law that misses its own points (a reversed
        # DAC's curve) still runs the loop and shows what the logic makes of it. The sampler's
        # decision sweep is left to the loop bench, which matches a transistor run edge by edge;
        # over start phases it moves these figures by a few percent of their margins (design notes).
        fit = fitting.fit_corner(run, ring_runs=ring_runs, residual_limit=None, decisions=False)
        (run.folder / "fit.json").write_text(fit.to_json())
    show_fit(fit)

    # HELD-OUT RING READS
    # Short runs at the carries, which the fit never reads; they stay out of every fit.
    if args.development or args.fit:
        print("ring law: no held-out reads, since the fit was not made from this run's ring runs")
    else:
        show_residuals(fit, fitting.read_held_out(run, ring_runs[1]))
    blocks_s = measure.cpu_seconds()
    if args.table:
        stamped = replace(fit, generated_by=f"make model-table: benches/model.py --corner {fit.corner}")
        args.table.write_text(stamped.to_json())
        print(f"fit written to {args.table}")

    # COLD START AND FREQUENCY ERROR
    # The sweep ends at the first start that never locks, since that start alone fails the row.
    phases = model.start_phases(PHASES, PHASE_SEED)
    starts, failed = [], 0
    for n16, phase in ((n16, phase) for n16 in TARGETS for phase in phases):
        start, model_loop = model.cold_start(fit, n16, phase)
        starts.append(start)
        if not math.isfinite(start.lock_ns):
            failed += model_loop.last.cal_fail
            break
    slowest = max(starts, key=lambda start: start.lock_ns)
    print(f"cold start: {len(starts)} runs, slowest at N16 = {slowest.n16} from phase {slowest.start_phase:.3f}, "
          f"band {slowest.band} fine {slowest.fine_word / 256:.2f}")
    locked = [start for start in starts if math.isfinite(start.lock_ns)]
    if len(locked) < len(starts):
        report_no_lock(fit, starts, failed, blocks_s)
        return 0
    worst_error = max(locked, key=lambda start: abs(start.error_pct))
    print(f"frequency error: worst at N16 = {worst_error.n16}, {worst_error.error_pct:+.4f}%")
    widest = max(locked, key=lambda start: start.spread_rms_s)
    print(f"locked period spread from the code dither: worst at N16 = {widest.n16}, {widest.spread_rms_s * 1e12:.3f} ps "
          f"rms, {widest.spread_pp_s * 1e12:.3f} ps peak to peak; supply sensitivity at 4 GHz "
          f"{fit.supply_sensitivity(4e9) / 4e9 * 1e9:.3f} ps a mV, the period moving the other way to the supply")

    # RELOCK
    points = model.store_points(fit, phases[0])
    times = model.relock_times(points)
    for (first, second), seconds in sorted(times.items()):
        print(f"relock N16 {model.STORED_N16[first]} to {model.STORED_N16[second]}: {seconds * 1e9:.0f} ns")
    misses += [f"relock {model.STORED_N16[a]} to {model.STORED_N16[b]} never settled" for (a, b), s in times.items()
               if not math.isfinite(s)]

    # BANDWIDTH
    # At the cold start of largest loop gain: the gain word times the fine curve's local slope at
    # the locked code, the DAC's measured steps included. The relock comes from the far end of N.
    highest = max(starts, key=lambda start: start.gain * fit.local_slope(start.band, start.fine_word >> 8))
    slope = fit.local_slope(highest.band, highest.fine_word >> 8)
    other = BANDWIDTH_ENDS[1][0] if highest.n16 < (TARGETS[0] + TARGETS[-1]) / 2 else BANDWIDTH_ENDS[0][0]
    print(f"largest loop gain: N16 = {highest.n16} from phase {highest.start_phase:.3f}, band {highest.band}, "
          f"fine {highest.fine_word / 256:.2f}, gain word {highest.gain}, {slope / 1e6:.2f} MHz a code")
    found = model.bandwidths(fit, highest, other)
    widths = {}
    for (case, window), hertz in found.items():
        print(f"bandwidth at N16 = {highest.n16}, {case} (relock from N16 = {other}), {window} window: "
              f"{hertz / 1e6:.3f} MHz")
        widths[highest.n16, case, window] = hertz

    # SUPPLY EXCURSIONS
    cases = model.excursions(fit, phases[0])
    short = [case for case in cases if case.length_s < model.LASTING_S]
    lasting = [case for case in cases if case.length_s == model.LASTING_S]
    show_excursions(cases)
    misses += [f"lol rose after {case.volts * 1e3:+.0f} mV for {case.length_s * 1e9:.0f} ns at N16 = {case.n16}"
               + (" within a relock" if case.relock else f", {case.offset_s * 1e9:.0f} ns after a window")
               for case in short if case.lol]
    watch_s = model.EXCURSION_WATCH * model.REF_PERIOD
    misses += [f"no recovery within {watch_s * 1e9:.0f} ns after {case.volts * 1e3:+.0f} mV for "
               f"{case.length_s * 1e9:.0f} ns at N16 = {case.n16}" for case in short if not math.isfinite(case.recovery_s)]

    # FIGURES
    print(f"jitter term: {fit.period_jitter_s * 1e15:.1f} fs rms a cycle at 4 GHz, an estimate from impulse sensitivity and .noise")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"block_cpu_s = {blocks_s:.1f}")
    print(f"model_cpu_s = {measure.cpu_seconds() - blocks_s:.1f}")
    print(f"cold_start_ns = {slowest.lock_ns:.1f}")
    # A relock that never settles is printed at its span, which fails the row, and its miss is listed.
    print(f"relock_ns = {min(max(times.values()), model.RELOCK_SPAN * model.REF_PERIOD) * 1e9:.1f}")
    print(f"freq_error_pct = {abs(worst_error.error_pct):.4f}")
    print(f"bw_short_mhz = {max(h for key, h in widths.items() if key[2] == 'short') / 1e6:.3f}")
    print(f"bw_long_mhz = {max(h for key, h in widths.items() if key[2] == 'long') / 1e6:.3f}")
    print(f"jitter_ps = {fit.period_jitter_s * 1e12:.4f}")
    print(f"period_spread_rms_ps = {widest.spread_rms_s * 1e12:.4f}")
    print(f"period_spread_pp_ps = {widest.spread_pp_s * 1e12:.4f}")
    print(f"supply_ps_per_mv = {fit.supply_sensitivity(4e9) / 4e9 * 1e9:.4f}")
    print(f"excursion_overshoot_pct = {max(case.overshoot_pct for case in short):.4f}")
    # A recovery that never comes is printed at the watch's length, which fails the row, and its miss is listed.
    print(f"excursion_recovery_ns = {min(max(case.recovery_s for case in short), watch_s) * 1e9:.1f}")
    print(f"excursion_fast_time_ns = {max(case.above_s for case in lasting) * 1e9:.1f}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
