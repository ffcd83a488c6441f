#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pcl import fitting, kit, loop, measure, model, supply  # noqa: E402

TARGETS = range(128, 257)   # N16 over 8 to 16
PHASES = 16
PHASE_SEED = 1
BANDWIDTH_ENDS = ((128, 256), (256, 128))
LASTING_OFFSETS = model.EXCURSION_OFFSETS_S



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


def show_excursions(found):
    """The worst case over the window offsets of each excursion, sign, target, start and mode."""
    groups = {}
    for item in found:
        case = item.case
        groups.setdefault((case.length_s, case.volts, case.n16, case.relock, item.ride), []).append(case)
    for (length, volts, n16, relock, ride), group in groups.items():
        print(f"excursion {volts * 1e3:+.0f} mV for {length * 1e9:.0f} ns at N16 = {n16}, "
              f"{'within a relock' if relock else f'locked, {len(group)} offset' + 's' * (len(group) > 1)}"
              f"{', ride mode' if ride else ''}: overshoot "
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
    print("skipped: stored points, relock, bandwidths, the error after lock and the supply cases, which need every "
          "cold start to lock")
    print(f"jitter term: {fit.period_jitter_s * 1e15:.1f} fs rms a cycle at 4 GHz, an estimate from impulse sensitivity and .noise")
    print(f"block_cpu_s = {blocks_s:.1f}")
    print(f"model_cpu_s = {measure.cpu_seconds() - blocks_s:.1f}")
    print(f"cold_start_ns = {limit_ns:.1f}")
    print(f"jitter_ps = {fit.period_jitter_s * 1e12:.4f}")


def show_offset_sweep(fit, cases, left_out, span_s):
    """A line for each stored offset: the worst relock and its go, points left out, and the worst."""
    for volts in sorted({case.volts for case in cases} | set(left_out), key=lambda volts: (abs(volts), -volts)):
        group = [case for case in cases if case.volts == volts]
        where = (f", {100 * (1 - supply.TEMPERATURE_RATIO):.1f}% slow at 4 GHz"
                 if abs(volts - supply.temperature_offset_v(fit)) < 1e-9 else "")
        line = f"relock to points stored with vtile {volts * 1e3:+.1f} mV off nominal{where}: "
        if group:
            worst = max(group, key=lambda case: case.settle_s)
            taken = f"{worst.settle_s * 1e9:.0f} ns" if math.isfinite(worst.settle_s) else f"never within {span_s * 1e9:.0f} ns"
            line += (f"worst {taken}, N16 = {worst.from_n16} to {worst.n16}; "
                     + ", ".join(f"{case.n16} {case.settle_s * 1e9:.0f}" for case in group))
        if volts in left_out:
            line += (f"; N16 = {', '.join(map(str, left_out[volts]))} not stored, beyond the ring's reach at "
                     f"{fit.vdd + volts:.3f} V, outside the supply's tolerance")
        print(line)
    worst = supply.worst_relock(cases)
    print(f"relock to offset points, worst over the sweep: "
          f"{min(worst.settle_s, span_s) * 1e9:.0f} ns, N16 = {worst.from_n16} to {worst.n16}, stored "
          f"{worst.volts * 1e3:+.1f} mV")


def show_phased(cases, span_s):
    """A line for each stored offset of the paired relocks: the worst settle and clk_out and their gos."""
    def go(case):
        start = f"stored N16 = {case.from_n16}" if case.paired else f"a cold start at N16 = {case.from_n16}"
        return f"N16 = {case.n16} from {start}, start phase {case.start_phase:g}"

    def taken(seconds):
        return f"{seconds * 1e9:.0f} ns" if math.isfinite(seconds) else f"never within {span_s * 1e9:.0f} ns"

    print(f"relocks to points stored off nominal, from the far end of N and between every ordered pair, at start "
          f"phases {', '.join(f'{phase:g}' for phase in supply.OFFSET_PHASES)}:")
    for volts in sorted({case.volts for case in cases}, key=lambda volts: (abs(volts), -volts)):
        group = [case for case in cases if case.volts == volts]
        settle = max(group, key=lambda case: case.settle_s)
        clk_out = max(group, key=lambda case: case.clk_out_s)
        over = sum(1 for case in group if supply.over_relock_bound(case.clk_out_s))
        print(f"  vtile {volts * 1e3:+.1f} mV at the store, {len(group)} gos: within +-0.5% after {taken(settle.settle_s)} "
              f"({go(settle)}); clk_out running within it after {taken(clk_out.clk_out_s)} ({go(clk_out)}); "
              f"{over} over 400 ns at clk_out")


def show_points(cases, span_s):
    """A line for each stored offset of the relocks to a point at every N: the worst clk_out and the
    gos over 400 ns."""
    phases = sorted({case.start_phase for case in cases})
    print(f"relocks from the far end of N to a point stored at every N16 from {supply.POINT_N16[0]} to "
          f"{supply.POINT_N16[-1]}, at start phase{'s' * (len(phases) > 1)} {', '.join(f'{phase:g}' for phase in phases)}:")
    for volts in sorted({case.volts for case in cases}, key=lambda volts: (abs(volts), -volts)):
        group = [case for case in cases if case.volts == volts]
        worst = max(group, key=lambda case: case.clk_out_s)
        over = [case for case in group if supply.over_relock_bound(case.clk_out_s)]
        taken = (f"{worst.clk_out_s * 1e9:.0f} ns" if math.isfinite(worst.clk_out_s)
                 else f"never within +-0.5% with the gate open in {span_s * 1e9:.0f} ns")
        print(f"  vtile {volts * 1e3:+.1f} mV at the store, {len(group)} gos: clk_out running within +-0.5% after "
              f"{taken} (N16 = {worst.n16} from {worst.from_n16}, start phase {worst.start_phase:g}); {len(over)} over "
              f"400 ns" + (": " + ", ".join(f"{case.n16} at {case.start_phase:g} "
                                           f"{case.clk_out_s * 1e9:.0f}" for case in over) if over else ""))


def supply_group(name, run, misses, cpu):
    """A group of supply cases, or None with a miss when a loop in it never locked."""
    begin = measure.cpu_seconds()
    try:
        return run()
    except RuntimeError as error:
        misses.append(f"{name} not run to the end: {error}")
        return None
    finally:
        cpu[name] = measure.cpu_seconds() - begin


def supply_cases(fit, start_phase, gates, misses, relock_clk_out):
    """The supply cases on the model, a line for each group with its worst case; returns the figures
    as (name, text). A figure that cannot be computed gets a value that fails its row, and a miss.
    relock_clk_out is the worst clk_out time of the stored-point relocks, which relock_clk_out takes too."""
    cpu, begin = {}, measure.cpu_seconds()
    short = supply_group("excursions", lambda: supply.short_excursions(fit, start_phase), misses, cpu)
    lasting = supply_group("lasting excursions", lambda: supply.lasting_excursions(fit, start_phase, LASTING_OFFSETS),
                           misses, cpu)
    steps = supply_group("lasting steps", lambda: supply.lasting_steps(fit, start_phase), misses, cpu)
    drifts = supply_group("drifts", lambda: supply.drifts(fit, start_phase), misses, cpu)
    sweep = supply_group("offset relocks", lambda: supply.offset_sweep(fit, start_phase), misses, cpu)
    offsets, left_out = sweep if sweep else (None, {})
    phased = supply_group("paired offset relocks", lambda: supply.offset_phases(fit), misses, cpu)
    stored = supply_group("relocks to points at every N", lambda: supply.point_relocks(fit), misses, cpu)
    small = supply_group("small steps", lambda: supply.small_steps(fit, start_phase), misses, cpu)
    figures = []
    watch_s = model.EXCURSION_WATCH * model.REF_PERIOD

    # EXCURSIONS IN BOTH MODES
    if short:
        show_excursions(short)
        for item in short:
            case, mode = item.case, " in the ride mode" if item.ride else ""
            where = " within a relock" if case.relock else f", {case.offset_s * 1e9:.0f} ns after a window"
            if case.lol:
                misses.append(f"lol rose after {case.volts * 1e3:+.0f} mV for {case.length_s * 1e9:.0f} ns at "
                              f"N16 = {case.n16}{where}{mode}")
            if not math.isfinite(case.recovery_s):
                misses.append(f"no recovery within {watch_s * 1e9:.0f} ns after {case.volts * 1e3:+.0f} mV for "
                              f"{case.length_s * 1e9:.0f} ns at N16 = {case.n16}{where}{mode}")
        cases = [item.case for item in short]
        figures.append(("excursion_overshoot_pct", f"{max(case.overshoot_pct for case in cases):.4f}"))
        # A recovery that never comes is printed at the watch's length, which fails the row, and its miss is listed.
        figures.append(("excursion_recovery_ns", f"{min(max(case.recovery_s for case in cases), watch_s) * 1e9:.1f}"))
    else:
        figures += [("excursion_overshoot_pct", "100.0000"), ("excursion_recovery_ns", f"{watch_s * 1e9:.1f}")]

    # LASTING EXCURSIONS
    if lasting:
        show_excursions(lasting)
    for ride, name in ((False, "excursion_fast_time_ns"), (True, "ride_fast_time_ns")):
        group = [item for item in lasting or [] if item.ride == ride]
        if not group:
            figures.append((name, f"{watch_s * 1e9:.1f}"))
            continue
        worst = max(group, key=lambda item: item.case.above_s).case
        print(f"lasting excursions, {'ride' if ride else 'default'} mode: longest above +0.5% after the end "
              f"{worst.above_s * 1e9:.0f} ns, {worst.volts * 1e3:+.0f} mV for {worst.length_s * 1e9:.0f} ns at "
              f"N16 = {worst.n16}{' within a relock' if worst.relock else ''}")
        figures.append((name, f"{worst.above_s * 1e9:.1f}"))

    # LASTING STEPS AND DRIFTS
    if steps:
        spanless = sum(1 for case in steps if math.isnan(case.truth_pct))
        found = supply.worst_truth(steps)
        worst = (f"worst locked span {found[1].truth_pct:+.3f}% at N16 = {found[1].n16} after "
                 f"{found[1].volts * 1e3:+.1f} mV" if found else "no locked span")
        print(f"lasting steps of {supply.STEP_MV[0]} to {supply.STEP_MV[-1]} mV either way at N16 = "
              f"{', '.join(map(str, supply.STEP_N16))}, {len(steps)} runs watched 4 us: {worst}; "
              f"{spanless} runs without a locked span")
    if drifts:
        worst = supply.worst_drift(drifts)[1]
        found = supply.worst_truth(drifts)
        span = (f"{found[1].truth_pct:+.3f}% at N16 = {found[1].n16}, {found[1].volts * 1e3:+.0f} mV" if found
                else "none")
        print(f"drifts of +-{supply.DRIFT_V * 1e3:.0f} mV over {supply.DRIFT_S * 1e6:.0f} us at N16 = "
              f"{', '.join(map(str, supply.DRIFT_N16))}: worst mean error over the 1 us after the ramp "
              f"{worst.error_pct:+.3f}% at N16 = {worst.n16}, {worst.volts * 1e3:+.0f} mV, lock low in part of "
              f"it in {sum(1 for case in drifts if case.unlocked)} runs; worst locked span {span}")
        for case in drifts:
            if not case.bound:
                print(f"drift of {case.volts * 1e3:+.0f} mV at N16 = {case.n16} ends at vtile "
                      f"{fit.vdd + case.volts:.3f} V, beyond the supply's tolerance, not bound: mean error "
                      f"{case.error_pct:+.3f}% over the 1 us after it, lock low for {case.unlocked} cycles of it")
        misses += [f"lock low at the end of the 1 us after a {case.volts * 1e3:+.0f} mV drift at N16 = {case.n16}"
                   for case in drifts if case.bound and not case.locked_at_end]
    found = supply.worst_truth(steps + drifts) if steps and drifts else None
    if steps and drifts and not found:
        misses.append("no step or drift held lock over a whole 1 us span, so lock_truth has no figure")
    figures.append(("lock_truth_pct", f"{found[0]:.4f}" if found else "100.0000"))
    figures.append(("drift_error_pct", f"{supply.worst_drift(drifts)[0]:.4f}" if drifts else "100.0000"))

    # RELOCK TO OFFSET POINTS
    span_s = supply.OFFSET_WATCH * model.REF_PERIOD
    if offsets:
        show_offset_sweep(fit, offsets, left_out, span_s)
        exact = [case for case in offsets if abs(abs(case.volts) - supply.OFFSET_V) < 1e-9]
        misses += [f"no relock within {span_s * 1e9:.0f} ns from N16 = {case.from_n16} to {case.n16} stored "
                   f"{case.volts * 1e3:+.0f} mV" for case in exact if not math.isfinite(case.settle_s)]
        # A relock that never settles is printed at its watch, which fails the row.
        for name, limit in (("relock_offset_ns", supply.OFFSET_V * 1e3), ("relock_offset_small_ns", supply.OFFSET_SMALL_MV),
                            ("relock_offset_sweep_ns", None)):
            worst = supply.worst_relock(exact if name == "relock_offset_ns" else offsets, limit)
            figures.append((name, f"{min(worst.settle_s, span_s) * 1e9:.1f}" if worst else f"{span_s * 1e9:.1f}"))
    else:
        figures += [(name, f"{span_s * 1e9:.1f}") for name in ("relock_offset_ns", "relock_offset_small_ns",
                                                               "relock_offset_sweep_ns")]

    # RELOCKS AT FOUR START PHASES, AT CLK_OUT
    if phased:
        show_phased(phased, span_s)
        offset = [case for case in phased if case.volts != 0]
        worst = supply.worst_relock(offset)
        figures.append(("relock_phases_ns", f"{min(worst.settle_s, span_s) * 1e9:.1f}"))
        worst = supply.worst_clk_out(phased)
        figures.append(("relock_clk_out_ns", f"{min(max(worst.clk_out_s, relock_clk_out), span_s) * 1e9:.1f}"))
    else:
        figures += [(name, f"{span_s * 1e9:.1f}") for name in ("relock_phases_ns", "relock_clk_out_ns")]

    # RELOCKS TO A POINT AT EVERY N, AT CLK_OUT
    # A relock that raises cal_fail closes the gate for good, so it reads inf, as one that never settles.
    lock_span_s = (supply.POINT_WATCH + supply.LOCK_WATCH) * model.REF_PERIOD
    if stored:
        show_points(stored, lock_span_s)
        failed = [case for case in stored if not math.isfinite(case.clk_out_s)]
        misses += [f"relock from N16 = {case.from_n16} to {case.n16} stored {case.volts * 1e3:+.1f} mV at start phase "
                   f"{case.start_phase:g} never ran clk_out within +-0.5%" for case in failed]
        worst = supply.worst_clk_out(stored)
        figures.append(("relock_points_ns", f"{min(worst.clk_out_s, lock_span_s) * 1e9:.1f}"))
    else:
        figures.append(("relock_points_ns", f"{lock_span_s * 1e9:.1f}"))

    # GATE
    counts = dict(gates)
    for name, group in (("excursions", short), ("lasting excursions", lasting), ("lasting steps", steps),
                        ("drifts", drifts), ("offset relocks", offsets), ("paired offset relocks", phased),
                        ("small steps", small)):
        counts[name] = None if group is None else sum(case.gate_cycles for case in group)
    counts["carries"] = None if drifts is None else sum(case.carry_gate_cycles for case in drifts)
    if stored:
        print(f"relocks to points at every N, not in the row: {sum(case.gate_cycles for case in stored)} cycles with clk_en "
              f"high and the ring over 0.5% above the bound")
    print("gate overshoot, cycles with clk_en high and the ring over 0.5% above the bound: "
          + ", ".join(f"{name} {'not run' if count is None else count}" for name, count in counts.items()))
    total = sum(count for count in counts.values() if count is not None)
    # Groups that did not run are listed as misses; the figure is then made to fail.
    figures.append(("gate_overshoot_cycles", str(total if None not in counts.values() else max(total, 1))))

    # CARRIES AND SMALL STEP, NOT BOUND
    carries = supply.worst_carries(drifts) if drifts else None
    if carries:
        (low, low_drift, low_carry), (back, back_drift, back_carry) = carries
        back_s = supply.CARRY_BACK * model.REF_PERIOD
        taken = f"{back * 1e9:.0f} ns" if math.isfinite(back) else f"over {back_s * 1e9:.0f} ns (printed at the watch)"
        print(f"carries in the drifts: {sum(len(case.carries) for case in drifts)}, lowest landing {low:+.3f}% at "
              f"N16 = {low_drift.n16}, {low_drift.volts * 1e3:+.0f} mV (band {low_carry.band_from} to "
              f"{low_carry.band_to}); longest until within 0.3% {taken} at N16 = {back_drift.n16}, "
              f"{back_drift.volts * 1e3:+.0f} mV (band {back_carry.band_from} to {back_carry.band_to})")
        figures += [("carry_low_pct", f"{low:.4f}"), ("carry_back_ns", f"{min(back, back_s) * 1e9:.1f}")]
    else:
        print("carries in the drifts: none" if drifts else "carries: the drifts did not run")
        figures += [("carry_low_pct", "nan"), ("carry_back_ns", "nan")]
    if small:
        peak = max(small, key=lambda case: case.peak_pct)
        above = max(small, key=lambda case: case.above_s)
        print(f"{-supply.SMALL_STEP_V * 1e3:.0f} mV droop held {supply.SMALL_STEP_S * 1e6:.0f} us then removed: peak "
              f"{peak.peak_pct:+.3f}% at N16 = {peak.n16}, above +0.5% for {above.above_s * 1e9:.0f} ns at "
              f"N16 = {above.n16}")
        figures += [("small_step_peak_pct", f"{peak.peak_pct:.4f}"),
                    ("small_step_above_ns", f"{above.above_s * 1e9:.1f}")]
    else:
        figures += [("small_step_peak_pct", "nan"), ("small_step_above_ns", "nan")]

    print("supply cases CPU: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items()))
    figures.append(("supply_cpu_s", f"{measure.cpu_seconds() - begin:.1f}"))
    return figures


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
    starts, failed, start_gate = [], 0, 0
    for n16, phase in ((n16, phase) for n16 in TARGETS for phase in phases):
        start, model_loop = model.cold_start(fit, n16, phase)
        starts.append(start)
        start_gate += supply.cold_start_gate(model_loop.records, n16)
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
    # Every ordered pair of stored points at each start phase of the offset relocks
    times, relock_gate = {}, 0
    for start_phase in supply.OFFSET_PHASES:
        found, gate = supply.relock_gate(model.store_points(fit, start_phase))
        relock_gate += gate
        times.update({(first, second, start_phase): time for (first, second), time in found.items()})
    for first, second in sorted({key[:2] for key in times}):
        settle, clk_out = (max(time[index] for key, time in times.items() if key[:2] == (first, second))
                           for index in (0, 1))
        print(f"relock N16 {model.STORED_N16[first]} to {model.STORED_N16[second]}, worst of start phases "
              f"{', '.join(f'{phase:g}' for phase in supply.OFFSET_PHASES)}: {settle * 1e9:.0f} ns, clk_out running "
              f"within it after {clk_out * 1e9:.0f} ns")
    misses += [f"relock {model.STORED_N16[a]} to {model.STORED_N16[b]} at start phase {phase:g} never settled at clk_out"
               for (a, b, phase), (_, clk_out) in times.items() if not math.isfinite(clk_out)]
    relock_clk_out = max(clk_out for _, clk_out in times.values())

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

    # SUPPLY CASES
    supply_figures = supply_cases(fit, phases[0], {"cold-start sweep": start_gate, "stored-point relocks": relock_gate},
                                  misses, relock_clk_out)

    # FIGURES
    print(f"jitter term: {fit.period_jitter_s * 1e15:.1f} fs rms a cycle at 4 GHz, an estimate from impulse sensitivity and .noise")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"block_cpu_s = {blocks_s:.1f}")
    print(f"model_cpu_s = {measure.cpu_seconds() - blocks_s:.1f}")
    print(f"cold_start_ns = {slowest.lock_ns:.1f}")
    # A relock that never settles is printed at its span, which fails the row, and its miss is listed.
    print(f"relock_ns = {min(max(settle for settle, _ in times.values()), model.RELOCK_SPAN * model.REF_PERIOD) * 1e9:.1f}")
    print(f"freq_error_pct = {abs(worst_error.error_pct):.4f}")
    print(f"bw_short_mhz = {max(h for key, h in widths.items() if key[2] == 'short') / 1e6:.3f}")
    print(f"bw_long_mhz = {max(h for key, h in widths.items() if key[2] == 'long') / 1e6:.3f}")
    print(f"jitter_ps = {fit.period_jitter_s * 1e12:.4f}")
    print(f"period_spread_rms_ps = {widest.spread_rms_s * 1e12:.4f}")
    print(f"period_spread_pp_ps = {widest.spread_pp_s * 1e12:.4f}")
    print(f"supply_ps_per_mv = {fit.supply_sensitivity(4e9) / 4e9 * 1e9:.4f}")
    for name, value in supply_figures:
        print(f"{name} = {value}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
