#!/usr/bin/env python3
import argparse
import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcl import gate, kit, loop, measure, ngspice, ring  # noqa: E402

TARGET_HZ = 4.0e9
EDGE = 10e-12
BEFORE_NS = 4.0  # adaptive, before the change to fallback
HOLD_NS = 24.0  # in each mode after its change
WINDOW = 4e-9  # the settled level and frequency are read over the last WINDOW of each mode
TOLERANCE = 1e-3  # vring within this of its settled level
STILL = TOLERANCE / 10  # the settled window's halves may differ by this much
SENSE_V = 35e-3  # rail step of the lasting supply sensitivities
GATE_LEAD_NS = 2.0  # the gate closes this long before a change
GATE_WAIT_NS = 6.0  # and reopens this long after it
PROBES = ("v(ring_clk)", "v(vring)", "v(vtile)", "v(vclk)", "v(xsupply.gate_tile)", "v(xsupply.gate_clk)",
          "v(clk_out)")


def offset_bench():
    spec = importlib.util.spec_from_file_location("offset_bench", Path(__file__).with_name("offset.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fallback_source(vdd, to_fallback_s, to_adaptive_s):
    points = [(0, 0), (to_fallback_s - EDGE / 2, 0), (to_fallback_s + EDGE / 2, vdd),
              (to_adaptive_s - EDGE / 2, vdd), (to_adaptive_s + EDGE / 2, 0)]
    return "vfallback fallback_source 0 pwl(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")\n"


def enable_source(vdd, changes_s):
    """The clock enable's source: low from GATE_LEAD_NS before each change to GATE_WAIT_NS after it."""
    points = [(0, vdd)]
    for change in changes_s:
        for time, volts in ((change - GATE_LEAD_NS * 1e-9, vdd), (change - GATE_LEAD_NS * 1e-9 + EDGE, 0),
                            (change + GATE_WAIT_NS * 1e-9, 0), (change + GATE_WAIT_NS * 1e-9 + EDGE, vdd)):
            points.append((time, volts))
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")"


def both_above(time, first, second, level):
    """Total time during which both waveforms sit above level (both switches off)."""
    above = (np.asarray(first) > level) & (np.asarray(second) > level)
    return float(np.sum(np.diff(time)[above[:-1] & above[1:]]))


def both_below(time, first, second, level):
    """Total time during which both waveforms sit below level (both switches on)."""
    below = (np.asarray(first) < level) & (np.asarray(second) < level)
    return float(np.sum(np.diff(time)[below[:-1] & below[1:]]))


def mode_figures(time, columns, vdd, change_s, end_s, settling):
    """(settle time, excursion, level, frequency) of vring and the ring in one mode, from change_s to end_s."""
    keep = (time >= change_s - 1e-9) & (time <= end_s)
    span_t = time[keep]
    clock = columns["v(ring_clk)"][keep]
    centres, means, _ = measure.cycle_series(span_t, clock, vdd / 2, columns["v(vring)"][keep])
    excursion, settle, level = settling(centres, means, change_s, tolerance=TOLERANCE, window_s=WINDOW, least=12,
                                         still=STILL)
    rises = measure.crossings(span_t, clock, vdd / 2, "rise")
    last = rises[rises >= end_s - WINDOW]
    hertz = (last.size - 1) / (last[-1] - last[0])
    periods = np.diff(rises[rises >= change_s - 2e-9])
    return settle, excursion, level, hertz, periods


def sensitivity(run, read, mode):
    """d ln f / d V of the ring's rail in a mode, from a hop with vtile and vclk SENSE_V low and, in
    fallback, vtile held at its nominal level, so that only vclk moves."""
    low = replace(run, vdd=run.vdd - SENSE_V, mode=mode)
    scaled = replace(read, state={node: volts * low.vdd / run.vdd for node, volts in read.state.items()})
    supply = f"vsupply supply 0 {run.vdd}\nrsupply supply vtile {ring.SUPPLY_RESISTANCE}\n" if mode == "fallback" else None
    moved = ring.hop(low, scaled, read.band, read.code, name=f"sense_{mode}", slower=1.5 * ring.HOP_MARGIN,
                     supply=supply)
    return math.log(moved.hertz / read.hertz) / -SENSE_V


def main():
    parser = argparse.ArgumentParser(description="one change of the ring's supply to fallback and back at 4.0 GHz")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    args = parser.parse_args()
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / "mode_change" / args.corner).resolve())
    settling = offset_bench().settling

    # ADAPTIVE CODES AND START
    band, fine, _ = ring.search(run, TARGET_HZ)
    code = int(fine)
    adaptive = ring.settled(run, band, code)
    print(f"corner {run.corner}: band {band}, fine {fine:.3f}, DAC at code {code}, "
          f"adaptive ring deck settled at {adaptive.hertz / 1e9:.4f} GHz")

    # ONE RUN: ADAPTIVE, FALLBACK, ADAPTIVE
    to_fallback = BEFORE_NS * 1e-9
    to_adaptive = to_fallback + HOLD_NS * 1e-9
    stop = to_adaptive + HOLD_NS * 1e-9
    name = "mode_change"
    text = ring.deck(run, band, code, stop * 1e9, name=name, probes=PROBES, start=adaptive.state, kick=False,
                     fallback=fallback_source(run.vdd, to_fallback, to_adaptive),
                     enable=enable_source(run.vdd, (to_fallback, to_adaptive)))
    log = ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", list(PROBES))
    print(f"change run: {ring.analysis_seconds(log):.1f} s of analysis")

    half = run.vdd / 2
    gates = columns["v(xsupply.gate_tile)"], columns["v(xsupply.gate_clk)"]
    print(f"both switches below half their gate swing (on) for {both_below(time, *gates, half) * 1e12:.1f} ps, "
          f"both above (off) for {both_above(time, *gates, half) * 1e12:.1f} ps over the two changes")
    # GATED CLOCK AROUND THE CHANGES
    # The spine's threshold follows the tile supply, so the clock is read against half of it.
    starts, ends = gate.pulses(time, columns["v(clk_out)"] - columns["v(vtile)"] / 2)
    period = 1 / adaptive.hertz
    widths = (ends - starts) / period
    gated = [(change - GATE_LEAD_NS * 1e-9 + 3 * period, change + GATE_WAIT_NS * 1e-9) for change in (to_fallback, to_adaptive)]
    inside = sum(int(np.sum((starts > low) & (starts < high))) for low, high in gated)
    reopened = [starts[starts > high][0] for _, high in gated]
    print(f"clk_out: shortest pulse {100 * widths.min():.1f}% of the adaptive period over {widths.size} pulses, "
          f"{inside} pulses while the gate is shut around a change, first pulses "
          + ", ".join(f"{(start - high) * 1e9:.2f} ns" for start, (_, high) in zip(reopened, gated))
          + " after the enable rises")
    settles = []
    for mode, start_s, end_s in (("fallback", to_fallback, to_adaptive), ("adaptive", to_adaptive, stop)):
        settle, excursion, level, hertz, periods = mode_figures(time, columns, run.vdd, start_s, end_s, settling)
        worst = 100 * (periods * hertz - 1)
        slow = worst[np.argmax(np.abs(worst))]
        settles.append(settle)
        print(f"to {mode} at {start_s * 1e9:.2f} ns: vring settles at {level:.5f} V, largest excursion "
              f"{excursion * 1e3:+.2f} mV, within {TOLERANCE * 1e3:g} mV after {settle * 1e9:.2f} ns; "
              f"ring at {hertz / 1e9:.4f} GHz over the last {WINDOW * 1e9:g} ns, "
              f"{100 * (hertz / adaptive.hertz - 1):+.3f}% from the adaptive read at the same codes; "
              f"largest period change {slow:+.2f}% of the settled period")

    # LASTING SENSITIVITIES
    for mode in ("adaptive", "fallback"):
        moded = replace(run, mode=mode)
        read = ring.settled(moded, band, code)
        slope = sensitivity(moded, read, mode)
        rail = "vclk" if mode == "fallback" else "vtile"
        print(f"{mode}: {read.hertz / 1e9:.4f} GHz settled, d ln f / d {rail} = {slope:.3f} /V, "
              f"{slope * 1e-3 / read.hertz * 1e12:.4f} ps of period a mV")

    print(f"cpu_s = {measure.cpu_seconds():.1f}")
    print(f"settle_ns = {max(settles) * 1e9:.2f}")
    print(f"gated_min_pulse_pct = {100 * widths.min():.1f}")
    print(f"gated_runts = {inside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
