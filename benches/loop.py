#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pcl import fitting, loop, measure, model, ring  # noqa: E402

LOOP_GAIN = 0.25  # per short window
START_ATTEMPTS = 3
WINDOWS = loop.STEP_WINDOWS
PRE_WINDOW_SKIP_NS = 2.0
PRE_WINDOW_LIMIT_PCT = 0.3
PHASE_ERROR_CYCLES = 3
MODEL_PHASES = 16




def corner_fit(run, ring_runs=None):
    """(fit, True) from this corner's block benches, or (development fit, False) while one of
    them cannot run yet; the reason is printed.

    The fit has no jitter term: a walk of 0.1 ps a cycle moves neither the step's time constant
    nor the settling run's lock, and its block runs would add about a third of the fit's CPU."""
    try:
        return fitting.fit_corner(run, ring_runs=ring_runs, jitter=False), True
    except (model.FitError, AttributeError) as error:
        print(f"model fit: the block benches did not fit ({error})")
        return model.development_fit(run.corner), False


def start_codes(run, fit):
    """Codes for the N16 nearest 15 7/16 whose step keeps fine inside codes 6 to 57 on the model,
    searched on transistors and moved by sixteenths while the transistors' codes leave that range."""
    n16 = loop.start_n16(fit)
    for _ in range(START_ATTEMPTS):
        target = n16 / 16 * loop.F_REF
        band, fine, per_code = ring.search(run, target)
        stepped = loop.step_n16(n16, fine)
        final = fine + (stepped - n16) / 16 * loop.F_REF / per_code
        print(f"search N16 = {n16}: band {band}, fine {fine:.3f}, {per_code / 1e6:.2f} MHz a code, "
              f"step to N16 = {stepped} settles near code {final:.1f}")
        shift = loop.start_shift(fine, final)
        if shift == 0:
            return n16, band, fine, per_code
        sixteenths = shift * per_code / (loop.F_REF / 16)
        n16 += math.floor(sixteenths) if sixteenths < 0 else math.ceil(sixteenths)
    raise RuntimeError(f"no start N within {START_ATTEMPTS} searches keeps fine inside codes "
                       f"{loop.FINE_LOW} to {loop.FINE_HIGH}")


def model_phases():
    """Start phases that cover every sixteenth of a ring cycle and every Johnson state."""
    return [(index * 9 / MODEL_PHASES) % 8 for index in range(MODEL_PHASES)]


@dataclass
class Samples:
    time: np.ndarray
    columns: dict
    bounds: np.ndarray   # reference rises of the samples that bound the windows
    every: np.ndarray    # every reference rise from the first window's first sample to the last's


def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def transistor_part(run, args, misses, law):
    """Start codes from the ring law, then the whole deck on transistors with the step at the
    first window."""
    # START CODES
    n16, band, fine, per_code = start_codes(run, law)
    gain = loop.short_gain(per_code, LOOP_GAIN)
    preset = loop.Preset(n16, band, fine, gain, step_n16=loop.step_n16(n16, fine))
    target = n16 / 16 * loop.F_REF
    expected = target - (fine - preset.code) * per_code
    averages = ring.running_averages(run, band, preset.code)
    state = ring.settled(run, band, preset.code).state
    print(f"start: N16 = {n16}, band {band}, fine {preset.fine_word / 256:.4f} (DAC code {preset.code}), "
          f"gain word {gain}, step to N16 = {preset.step_n16}")
    print(f"trim frequency at DAC code {preset.code}: {expected / 1e9:.5f} GHz")

    # TRANSISTOR RUN
    # Every analog block as transistors and pcl_ctrl in d_cosim, in lock with hold_short set;
    # N steps at the first window. The edges that only carry the last count out of the logic's
    # pipeline come at 2 GHz.
    last_sample = loop.last_sample_edge(args.windows)
    stop_ns = loop.run_length_ns(args.windows, last_sample)
    log, probes = loop.closed_loop(run, preset, stop_ns, averages, state, last_sample=last_sample)
    seconds, points = measure.analysis(log)
    time, columns = measure.read_wrdata(run.folder / "loop.txt", probes)
    half = run.vdd / 2
    rings = measure.crossings(time, columns[loop.RING_PROBE], half, "rise")
    refs = measure.crossings(time, columns[loop.REF_PROBE], half, "rise")
    windows = loop.logic_windows(time, columns, run.vdd)
    print(f"run 1: whole analog deck on transistors, pcl_ctrl in d_cosim, {stop_ns:.2f} ns")
    if not windows:
        raise RuntimeError("the transistor run closed no window")

    first, _ = loop.window_edges(windows[0], refs)
    hertz, error = loop.ring_error(time, columns[loop.RING_PROBE], run.vdd, PRE_WINDOW_SKIP_NS * 1e-9,
                                   refs[first], expected)
    print(f"  ring from {PRE_WINDOW_SKIP_NS:.1f} to {refs[first] * 1e9:.2f} ns: {hertz / 1e9:.5f} GHz")
    prescaler = loop.edge_delay(time, columns, run.vdd, loop.RING_PROBE, loop.JOHNSON_PROBES)
    sampler = loop.edge_delay(time, columns, run.vdd, loop.REF_PROBE, loop.SAMPLE_PROBES)
    counted = loop.count_mismatches(windows, rings + prescaler, refs, early_s=loop.EARLY_S,
                                    late_s=loop.late_margin(sampler))
    print(f"  prescaler delay {prescaler * 1e12:.1f} ps, sampler delay {sampler * 1e12:.1f} ps: a state change "
          f"from {loop.EARLY_S * 1e12:.0f} ps before a reference edge to the sampler's output may fall either side")

    # Ring phase at every sample edge, for the model that starts from it
    edges = [first] + [loop.window_edges(window, refs)[1] for window in windows]

    # The codes hold until the first window closes, three edges after its last sample, so over its
    # samples the ring runs at the preset code with its slow nodes settled further than before it.
    if min(edges) >= 0:
        held, _ = loop.ring_error(time, columns[loop.RING_PROBE], run.vdd, refs[first], refs[edges[1]], expected)
        print(f"  ring over the first window's samples, {refs[first] * 1e9:.2f} to {refs[edges[1]] * 1e9:.2f} ns: "
              f"{held / 1e9:.5f} GHz")
    else:
        held = hertz
    try:
        if min(edges) < 0:
            raise measure.MeasureError("the first window's samples come before the run's first reference edge")
        phases = loop.ring_phases(time, columns, run.vdd, refs[edges])
        print(f"  ring phase at the first sample ({refs[first] * 1e9:.3f} ns): {phases[0]:.4f} cycles, "
              f"Johnson state {int(phases[0]) % 8}")
    except measure.MeasureError as error:
        print(f"  ring phase: {error}")
        phases = None
    signs = loop.wrong_corrections(windows, preset.fine_word / 256, band, preset.step_n16)
    for window in windows:
        print(f"  window closed at {window.close_s * 1e9:.2f} ns: count {window.count}, band {window.band}, "
              f"fine {window.fine:.4f}")
    print(f"pre_window_error_pct = {100 * error:.3f}")
    print(f"transistor_windows = {len(windows)}")
    print(f"transistor_count_misses = {len(counted)}")
    print(f"transistor_sign_misses = {len(signs)}")
    print(f"transistor_cpu_s = {seconds:.1f}")
    print(f"transistor_timepoints = {points}")
    if abs(error) > PRE_WINDOW_LIMIT_PCT / 100:
        misses.append(f"the ring ran {100 * error:+.3f}% off the trim before the first window")
    if len(windows) != args.windows:
        misses.append(f"the transistor run closed {len(windows)} windows, not {args.windows}")
    misses += [f"window at {window.close_s * 1e9:.2f} ns counted {window.count}, the ring gave {truth}"
               for window, truth in counted]
    misses += [f"window at {window.close_s * 1e9:.2f} ns had error {error} and moved "
               f"{'band' if stepped else 'fine'} by {change:+.4f}" for window, error, change, stepped in signs]
    misses += [f"window at {window.close_s * 1e9:.2f} ns left band {band} or codes {loop.FINE_LOW} to "
               f"{loop.FINE_HIGH} (band {window.band}, fine {window.fine:.2f})" for window in windows
               if window.band != band or not loop.FINE_LOW <= window.fine <= loop.FINE_HIGH]

    samples = Samples(time, columns, refs[edges], refs[edges[0]:edges[-1] + 1])
    return windows, preset, band, gain, n16, fine, held, phases, samples


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors and the model, in the two-run form")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--windows", type=int, default=WINDOWS, help="windows of the step on transistors")
    args = parser.parse_args()
    run = loop.setup(args.corner)
    misses = []

    # MODEL FIT BESIDE THE TRANSISTOR RUN
    # The ring law from the fit's ring runs chooses the start codes. The fit's other block runs
    # then take a core of their own while the start codes are searched and the transistor run
    # goes on, which shortens the bench by their time. The fit works in a folder of its own, so
    # the search never starts from one of its reads and gives the same codes however the two
    # threads interleave.
    fitting_run = replace(run, folder=run.folder / "fit")
    try:
        ring_runs = fitting.measure_ring(fitting_run)
        law = fitting.ring_law_fit(fitting_run, ring_runs[0])
    except model.FitError as error:
        print(f"model fit: the ring runs did not fit ({error})")
        ring_runs, law = None, model.development_fit(run.corner)
    with ThreadPoolExecutor(1) as pool:
        fitting_job = pool.submit(corner_fit, fitting_run, ring_runs)
        try:
            windows, preset, band, gain, n16, fine, held, phases, samples = transistor_part(run, args, misses, law)
        finally:
            fit, fitted = fitting_job.result()
    (run.folder / "fit.json").write_text(fit.to_json())
    if not fitted:
        misses.append("the model is the development fit, not fitted to this corner's block benches")
    print(f"model fit: {fit.source or 'block benches at ' + run.corner}; no jitter term")

    # STEP AGREEMENT
    # Each response is the ring's own phase at the sample edges in code units, so a count's
    # quantisation never reaches the time constant. The model runs from every start phase with
    # its frequencies scaled to the transistor ring's over the first window, before any code moves.
    start = preset.fine_word / 256
    scale = held / fit.frequency(band, preset.code)
    scaled = fit.scaled(scale)
    steps = loop.model_phase_steps(scaled, preset, len(windows), model_phases())
    taus = np.array([found.tau_s for found, _ in steps])
    spread = loop.spread_pct(taus)
    print(f"run 2: the same preset and step on the model, {MODEL_PHASES} start phases, every frequency scaled by "
          f"{scale:.5f} to the ring's {held / 1e9:.5f} GHz over the first window; the ring's phase at each "
          f"sample edge in code units")
    print(f"  model: tau {taus.mean() * 1e9:.1f} ns, {taus.min() * 1e9:.1f} to {taus.max() * 1e9:.1f} ns over start "
          f"phases, standard deviation {spread:.2f}%")
    print(f"model_scale = {scale:.5f}")
    print(f"model_tau_ns = {taus.mean() * 1e9:.2f}")
    print(f"agreement_spread_pct = {spread:.2f}")
    if phases is None:
        print("  no ring phase at the sample edges, so there is no step agreement")
    else:
        try:
            transistors = loop.phase_step(phases, preset)
        except measure.MeasureError as error:
            print(f"  transistors: no time constant ({error}), so there is no step agreement")
        else:
            agreement = loop.departure_pct(transistors.tau_s, taus.mean())
            print(f"  transistors: tau {transistors.tau_s * 1e9:.1f} ns, settling to code {transistors.final:.2f}, "
                  f"rms {transistors.rms:.3f} codes")
            print(f"transistor_tau_ns = {transistors.tau_s * 1e9:.2f}")
            print(f"  model less transistors: {agreement:+.2f}%, {agreement / spread:+.1f} standard deviations")
            if fitted:
                print(f"step_agreement_pct = {abs(agreement):.2f}")
            else:
                print(f"  against the development fit the agreement would read {abs(agreement):.2f}%, "
                      f"which is no figure")

    # The figure before the phase was read: fine codes with four fraction bits on the unscaled model
    codes = [[loop.quantised(record.fine_word) for record in loop.model_step(fit, preset, len(windows), phase)]
             for phase in model_phases()]
    try:
        code_taus = np.array([loop.fit_step(response, start, loop.WINDOW_S).tau_s for response in codes])
        code_transistors = loop.fit_step([window.fine for window in windows], start, loop.WINDOW_S)
        print(f"  fine codes, unscaled model: transistors {code_transistors.tau_s * 1e9:.1f} ns, model "
              f"{code_taus.mean() * 1e9:.1f} ns ({code_taus.min() * 1e9:.1f} to {code_taus.max() * 1e9:.1f} ns)")
        print(f"code_agreement_pct = {loop.agreement_pct(code_transistors.tau_s, code_taus.mean()):.2f}")
    except measure.MeasureError as error:
        print(f"  fine codes: no time constant ({error})")
    if phases is not None:
        responses = [loop.step_codes(edges, preset) for _, edges in steps]
        write_rows(run.folder / "step.csv", ["window", "transistor_fine", "transistors"]
                   + [f"model_{index}" for index in range(len(responses))],
                   [[index, window.fine if index else start, f"{code:.4f}"]
                    + [f"{response[index]:.4f}" for response in responses]
                    for index, (window, code) in enumerate(zip([None] + windows, loop.step_codes(phases, preset)))])

    # PHASE AGREEMENT
    # The model starts from the transistor ring's own phase and Johnson state at the first
    # window's first sample, so the two count the same edges.
    if phases is None:
        print("run 2b: no ring phase to start the model from, so every window counts as missed")
        print(f"agreement_windows = {args.windows}")
    else:
        records, reached = loop.matched_step(scaled, preset, len(windows), phases[0])
        found = loop.compare_windows(windows, records, reached[1:] - phases[1:])
        print("run 2b: the model from the transistors' ring phase, scaled as run 2")

        # The model's sampling rule read on the transistor ring's own phase, sample by sample
        delays = fit.sample_delays()
        _, margins = loop.taken_states(samples.time, samples.columns, run.vdd, samples.bounds, delays)
        misreads = loop.sampling_misreads(samples.time, samples.columns, run.vdd, samples.every, delays)
        print(f"  sampling rule on the transistor ring's phase: {len(misreads)} of {samples.every.size} samples "
              f"read otherwise" + "".join(f"; at {at * 1e9:.2f} ns state {rule} against {held}"
                                          for at, rule, held in misreads))
        try:
            matched = loop.phase_step(reached, preset)
            print(f"  model from that phase: tau {matched.tau_s * 1e9:.1f} ns, settling to code {matched.final:.2f}")
            print(f"matched_agreement_pct = "
                  f"{loop.agreement_pct(loop.phase_step(phases, preset).tau_s, matched.tau_s):.2f}")
        except measure.MeasureError as error:
            print(f"  model from that phase: no time constant ({error})")
        for index, (item, margin) in enumerate(zip(found, margins[1:]), 1):
            print(f"  window {index}: transistors count {item.transistor.count} code {item.transistor.fine:.4f}, "
                  f"model count {item.model_count} code {item.model_fine:.4f}, model phase {item.phase_error:+.3f} "
                  f"cycles, a state change {margin:.3f} cycles from the sampler's decision"
                  + (f": {', '.join(item.reasons)}" if item.reasons else ""))
        missed = sum(bool(item.reasons) for item in found) + max(args.windows - len(windows), 0)
        print(f"sampling_misreads = {len(misreads)}")
        if fitted:
            print(f"agreement_phase_cycles = {max(abs(item.phase_error) for item in found):.3f}")
            print(f"agreement_windows = {missed}")
        else:
            print(f"  against the development fit {missed} windows would miss, which is no figure")
        write_rows(run.folder / "agreement.csv", ["window", "transistor_count", "transistor_fine", "model_count",
                                                  "model_fine", "phase_error_cycles"],
                   [[index, item.transistor.count, item.transistor.fine, item.model_count, item.model_fine,
                     f"{item.phase_error:.4f}"] for index, item in enumerate(found, 1)])

    # SETTLING RUN
    # The model from the trimmed band with fine offset by the integrator's answer to a
    # 3-cycle error, N held.
    offset = PHASE_ERROR_CYCLES * 16 * gain / 1024
    settling = loop.Preset(n16, band, max(fine - offset, 0.0), gain, mode=1)
    records = loop.model_settling(fit, settling)
    verdict = loop.judge(records, n16)
    print(f"run 3: settling from a {PHASE_ERROR_CYCLES}-cycle phase error on the model, preset fine "
          f"{settling.fine_word / 256:.3f}, final band {verdict.band} fine {verdict.fine}")
    print(f"settling_lock_ns = {verdict.lock_ns:.1f}")
    print(f"settling_held_ns = {verdict.held_ns:.1f}")
    print(f"settling_span_error_cycles = {verdict.span_error_cycles:.3f}")
    misses += verdict.reasons
    if verdict.band != band:
        misses.append(f"the settling run moved the band from {band} to {verdict.band}")
    write_rows(run.folder / "settling.csv", ["time_ns", "mean_hz", "fine_word", "band", "lock"],
               [[f"{(record.time_s - records[0].time_s) * 1e9:.3f}", f"{record.mean_hz:.1f}", record.fine_word,
                 record.band, record.lock] for record in records])

    for reason in misses:
        print(f"miss: {reason}")
    print(f"bench_cpu_s = {measure.cpu_seconds():.1f}")
    print(f"locked = {int(not misses)}")


if __name__ == "__main__":
    main()
