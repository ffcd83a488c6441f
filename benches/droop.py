#!/usr/bin/env python3
import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcl import kit, loop, measure, ngspice, ring  # noqa: E402

TARGETS = {"2g": 2.0e9, "4g": 4.0e9}
DROOP = 35e-3
EDGE = 100e-12

# Tile grid seen from the clock's supply pin, with the local decoupling beside it. The network is
# just over critically damped, so the pin follows the source's edge without overshoot.
GRID_RESISTANCE = 0.5
GRID_INDUCTANCE = "1p"
DECOUPLING = "20p"

LEAD = 2  # cycles after the start that the mean leaves out
BEFORE = 8  # whole cycles in the mean period before the edge
AFTER = 3
SPAN = 20e-9  # fallback: every cycle that starts this long after the edge
PROBES = ("v(clk_out)", "v(vtile)")
# Third-cycle stretches with vring tied to vtile and no switch (droop.py --bare at each corner on
# this tree), against which a run with the switch prints its ratio.
BARE = Path(__file__).resolve().with_name("droop_bare.json")


def clock_supply(vdd):
    """vclk behind a grid of its own like the tile's, which never moves."""
    return (f"vclock clock_supply 0 {vdd}\n"
            f"rclock clock_supply clock_grid {GRID_RESISTANCE}\n"
            f"lclock clock_grid vclk {GRID_INDUCTANCE}\n"
            f"cclock vclk vss {DECOUPLING}\n")


def supply(vdd, edge_mid_s=None):
    if edge_mid_s is None:
        source = f"vsupply supply 0 {vdd}"
    else:
        start, stop = edge_mid_s - EDGE / 2, edge_mid_s + EDGE / 2
        source = f"vsupply supply 0 pwl(0 {vdd} {start:.6e} {vdd} {stop:.6e} {vdd - DROOP:.6f})"
    return (f"{source}\n"
            f"rgrid supply grid {GRID_RESISTANCE}\n"
            f"lgrid grid vtile {GRID_INDUCTANCE}\n"
            f"cdecoupling vtile vss {DECOUPLING}\n")


def simulate(run, band, code, start, stop_ns, name, edge_mid_s=None):
    text = ring.deck(run, band, code, stop_ns, name=name, supply=supply(run.vdd, edge_mid_s), probes=PROBES,
                     start=start, kick=False, clock_supply=clock_supply(run.vdd))
    log = ngspice.run(text, run.folder, name)
    if "non-existent" in log:
        raise ngspice.SimulationError(f"{name}: an initial condition names a node the deck lacks")
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", list(PROBES))
    # The spine's threshold follows the tile supply, so the clock is read against half of it.
    return time, columns["v(clk_out)"] - columns["v(vtile)"] / 2, columns["v(vtile)"]


def edge_times(time, clock, after_s):
    """The first rising output crossing after after_s, and the falling crossing after it."""
    rising = measure.crossings(time, clock, 0.0, "rise")
    rising = rising[rising > after_s]
    if rising.size == 0:
        raise measure.MeasureError(f"no rising output edge after {after_s:.4g} s")
    falling = measure.crossings(time, clock, 0.0, "fall")
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise measure.MeasureError(f"no falling output edge after {rising[0]:.4g} s")
    return {"rising": float(rising[0]), "falling": float(falling[0])}


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def droop_case(run, label, target_hz):
    """(third-cycle stretch, least pin droop, largest change within SPAN or None) at one target.

    The adaptive ring is read with the edge at a rising and at a falling output edge, worst of the
    two. In fallback one rising edge serves, since the ring does not follow the droop, and the run
    goes on for SPAN after it."""
    before_search = children_cpu()
    band, fine, per_code = ring.search(run, target_hz)
    code = int(fine)  # the logic truncates its fine word to the DAC's code

    # Every ring node, coupling capacitor and slow node starts where a settled run left them,
    # so the mean before the edge carries no start-up drift.
    settled = ring.settled(run, band, code)
    start = settled.state
    print(f"{label}: target {target_hz / 1e9:.3f} GHz, band {band}, fine {fine:.3f} "
          f"({per_code / 1e6:.2f} MHz a code), DAC at code {code}, settled at {settled.hertz / 1e9:.4f} GHz")

    before_droop = children_cpu()

    # EDGE TIMES FROM A QUIET RUN
    period = 1 / settled.hertz
    pick_s = (LEAD + BEFORE + 0.5) * period
    time, clock, _ = simulate(run, band, code, start, (pick_s + 1.5 * period) * 1e9, f"droop_{label}_quiet")
    edges = edge_times(time, clock, pick_s)
    fallback = run.mode == "fallback"
    if fallback:
        edges = {"rising": edges["rising"]}

    # STEPPED RUNS
    thirds, droops, spans = [], [], []
    for kind, edge_mid_s in edges.items():
        tail_s = SPAN + 2 * period if fallback else (AFTER + 2) * period * 1.1
        time, clock, pin = simulate(run, band, code, start, (edge_mid_s + tail_s) * 1e9, f"droop_{label}_{kind}",
                                    edge_mid_s)
        stretches, mean = measure.cycle_stretch(time, clock, 0.0, edge_mid_s, cycles=AFTER, before=BEFORE,
                                                guard_s=EDGE / 2)

        # Supply reached at the pin, and drift of the period before the edge
        rises = measure.crossings(time, clock, 0.0, "rise")
        quiet = rises[rises <= edge_mid_s - EDGE / 2][-BEFORE - 1:]
        third = rises[rises >= edge_mid_s - mean / 4][AFTER - 1:AFTER + 1]
        resting = measure.window_mean(time, pin, quiet[0], quiet[-1])
        reached = resting - measure.window_mean(time, pin, third[0], third[1])
        # A tile grid that carries no ring current sits still, so the margin is set from the droop.
        ten, ninety = (measure.crossings(time, pin, resting - share * reached, "fall", 0.05 * reached)[0]
                       for share in (0.1, 0.9))
        drift = np.diff(quiet[BEFORE // 2:]).mean() / np.diff(quiet[:BEFORE // 2 + 1]).mean() - 1

        print(f"  edge at a {kind} output edge, {edge_mid_s * 1e9:.4f} ns: {1e-9 / mean:.4f} GHz before, "
              f"cycles 1 to {AFTER} stretched " + ", ".join(f"{value:.3f}%" for value in stretches)
              + f", {reached * 1e3:.2f} mV at the pin in cycle {AFTER} with a {(ninety - ten) * 1e12:.0f} ps "
              f"edge (10-90%), period drift before the edge {100 * drift:+.3f}%")
        thirds.append(stretches[AFTER - 1])
        droops.append(reached)
        if fallback:
            changes, _ = measure.stretches_within(time, clock, 0.0, edge_mid_s, SPAN, before=BEFORE,
                                                  guard_s=EDGE / 2)
            largest, index = measure.largest_change(changes)
            print(f"  {changes.size} cycles start within {SPAN * 1e9:.0f} ns of the edge: largest change "
                  f"{largest:+.3f}% in cycle {index + 1}, mean of the last ten {changes[-10:].mean():+.3f}%")
            spans.append(largest)
    if fallback:
        worst, index = thirds[0], 0
    else:
        worst, index = measure.worst_stretch(thirds)
    print(f"  worst at the {list(edges)[index]} edge; CPU {before_droop - before_search:.1f} s for the search "
          f"and settled read, {children_cpu() - before_droop:.1f} s for the droop runs")
    return worst, min(droops), (spans[0] if spans else None)


def bare_stretches(corner, path=BARE):
    """{label: third-cycle stretch} without the switch at this corner, from the committed table."""
    table = json.loads(Path(path).read_text())
    found = table.get(corner)
    if not isinstance(found, dict) or set(found) != set(TARGETS):
        raise RuntimeError(f"{Path(path).name} has no stretches at {', '.join(TARGETS)} for corner {corner}")
    return {label: float(value) for label, value in found.items()}


def main():
    parser = argparse.ArgumentParser(description="period stretch from a 35 mV supply droop at the locked codes")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--fallback", action="store_true",
                       help="ring core on vclk: the period change in the third cycle and over the 20 ns after the edge")
    modes.add_argument("--bare", action="store_true",
                       help="vring tied to vtile with no switch, the reference of the stretch ratio")
    args = parser.parse_args()
    mode = "fallback" if args.fallback else "bare" if args.bare else "adaptive"
    bench = {"adaptive": "droop", "fallback": "droop_fallback", "bare": "droop_bare"}[mode]
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / bench / args.corner).resolve())
    run.mode = mode
    bare = bare_stretches(run.corner) if mode == "adaptive" else None
    print(f"corner {run.corner}, {mode} mode: {DROOP * 1e3:.0f} mV source step with a {EDGE * 1e12:.0f} ps edge "
          f"through {GRID_RESISTANCE} Ohm and {GRID_INDUCTANCE}H to vtile, {DECOUPLING}F decoupling at vtile; "
          f"vclk steady behind the same network of its own")

    figures = {label: droop_case(run, label, hertz) for label, hertz in TARGETS.items()}

    print(f"cpu_s = {children_cpu():.1f}")
    prefix = "fallback_" if mode == "fallback" else ""
    for label, (worst, droop, _) in figures.items():
        print(f"pin_droop_{label}_mv = {droop * 1e3:.2f}")
        print(f"{prefix}stretch_{label}_pct = {worst:.3f}")
        if bare:
            print(f"stretch_ratio_{label} = {worst / bare[label]:.4f}")
    if mode == "fallback":
        largest, _ = measure.largest_change([span for _, _, span in figures.values()])
        print(f"fallback_stretch_worst_pct = {largest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
