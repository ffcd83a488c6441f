#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcl import gate, kit, loop, measure, ngspice, ring  # noqa: E402

BAND, CODE = 31, 63  # the fastest point, where the ring's half period is shortest
TOGGLES = 24
SEED = 2024
LEAD_CYCLES = 4
LOW_CYCLES = 5
HIGH_CYCLES = 4
STEPS_PER_CYCLE = 60
PROBES = ("v(clk_out)", "v(vtile)", "v(ring_clk)")


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    parser = argparse.ArgumentParser(description="clock gate toggled at seeded phases of the ring's fastest cycle")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    args = parser.parse_args()
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / "gate" / args.corner).resolve())

    read = ring.settled(run, BAND, CODE)
    period = 1 / read.hertz
    print(f"corner {run.corner}: band {BAND}, code {CODE}, settled at {read.hertz / 1e9:.4f} GHz")
    before_toggles = children_cpu()

    # TOGGLED RUN
    rng = np.random.default_rng(SEED)
    toggles = gate.plan(LEAD_CYCLES * period, period, gate.phases(TOGGLES, rng), gate.phases(TOGGLES, rng),
                        LOW_CYCLES, HIGH_CYCLES)
    step = min(period / STEPS_PER_CYCLE, ring.STEP_LIMIT)
    text = ring.deck(run, BAND, CODE, toggles.stop_s * 1e9, name="gate", probes=PROBES, start=read.state, kick=False,
                     step=f"{step * 1e12:.4f}p", enable=gate.source(run.vdd, toggles))
    log = ngspice.run(text, run.folder, "gate")
    if "non-existent" in log:
        raise ngspice.SimulationError("gate: an initial condition names a node the deck lacks")
    time, columns = measure.read_wrdata(run.folder / "gate.txt", list(PROBES))

    # PULSES AT THE SPINE'S THRESHOLD
    # The spine's threshold follows the tile supply, so the clock is read against half of it.
    rises = measure.crossings(time, columns["v(ring_clk)"], run.vdd / 2, "rise")
    ring_period = float(np.diff(rises).mean())
    reading = gate.judge(time, columns["v(clk_out)"] - columns["v(vtile)"] / 2, toggles.closes, toggles.opens,
                         ring_period)
    closes, opens = gate.ring_phases(rises, toggles.closes), gate.ring_phases(rises, toggles.opens)
    gaps = [np.diff(np.sort(np.append(found, found.min() + 1))).max() for found in (closes, opens)]

    print(f"{TOGGLES} toggles over {toggles.stop_s / period:.1f} cycles, ring at {1e-9 / ring_period:.4f} GHz "
          f"in the run; widest gap between toggle phases {gaps[0]:.3f} (closing), {gaps[1]:.3f} (opening)")
    print(f"{reading.pulses} pulses, {100 * reading.widths.min():.2f} to {100 * reading.widths.max():.2f}% "
          f"of the period; last pulse after a close starts {reading.latest_close:.2f} cycles after it; "
          f"{reading.missed_opens} opens with no pulse within {gate.OPEN_CYCLES} cycles")
    worst = int(np.argmin(reading.widths))
    print(f"shortest pulse is number {worst + 1} of the run")
    print(f"CPU {before_toggles:.1f} s for the settled read, {children_cpu() - before_toggles:.1f} s for the toggled run")

    print(f"cpu_s = {children_cpu():.1f}")
    print(f"min_pulse_pct = {100 * reading.shortest:.2f}")
    print(f"runts = {reading.runts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
