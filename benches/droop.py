#!/usr/bin/env python3
import argparse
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
PROBES = ("v(clk_out)", "v(vtile)")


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
                     start=start, kick=False)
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

    # STEPPED RUNS
    thirds, droops = [], []
    for kind, edge_mid_s in edges.items():
        stop_ns = (edge_mid_s + (AFTER + 2) * period * 1.1) * 1e9
        time, clock, pin = simulate(run, band, code, start, stop_ns, f"droop_{label}_{kind}", edge_mid_s)
        stretches, mean = measure.cycle_stretch(time, clock, 0.0, edge_mid_s, cycles=AFTER, before=BEFORE,
                                                guard_s=EDGE / 2)

        # Supply reached at the pin, and drift of the period before the edge
        rises = measure.crossings(time, clock, 0.0, "rise")
        quiet = rises[rises <= edge_mid_s - EDGE / 2][-BEFORE - 1:]
        third = rises[rises >= edge_mid_s - mean / 4][AFTER - 1:AFTER + 1]
        resting = measure.window_mean(time, pin, quiet[0], quiet[-1])
        reached = resting - measure.window_mean(time, pin, third[0], third[1])
        ten, ninety = (measure.crossings(time, pin, resting - share * reached, "fall")[0] for share in (0.1, 0.9))
        drift = np.diff(quiet[BEFORE // 2:]).mean() / np.diff(quiet[:BEFORE // 2 + 1]).mean() - 1

        print(f"  edge at a {kind} output edge, {edge_mid_s * 1e9:.4f} ns: {1e-9 / mean:.4f} GHz before, "
              f"cycles 1 to {AFTER} stretched " + ", ".join(f"{value:.3f}%" for value in stretches)
              + f", {reached * 1e3:.2f} mV at the pin in cycle {AFTER} with a {(ninety - ten) * 1e12:.0f} ps "
              f"edge (10-90%), period drift before the edge {100 * drift:+.3f}%")
        thirds.append(stretches[AFTER - 1])
        droops.append(reached)
    worst, index = measure.worst_stretch(thirds)
    print(f"  worst at the {list(edges)[index]} edge; CPU {before_droop - before_search:.1f} s for the search "
          f"and settled read, {children_cpu() - before_droop:.1f} s for the droop runs")
    return worst, min(droops)


def main():
    parser = argparse.ArgumentParser(description="period stretch from a 35 mV supply droop at the locked codes")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    args = parser.parse_args()
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / "droop" / args.corner).resolve())
    print(f"corner {run.corner}: {DROOP * 1e3:.0f} mV source step with a {EDGE * 1e12:.0f} ps edge through "
          f"{GRID_RESISTANCE} Ohm and {GRID_INDUCTANCE}H to vtile, {DECOUPLING}F decoupling at vtile")

    figures = {label: droop_case(run, label, hertz) for label, hertz in TARGETS.items()}

    print(f"cpu_s = {children_cpu():.1f}")
    for label, (worst, droop) in figures.items():
        print(f"pin_droop_{label}_mv = {droop * 1e3:.2f}")
        print(f"stretch_{label}_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
