#!/usr/bin/env python3
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcl import kit, loads, loop, measure, ngspice, ring  # noqa: E402
from pcl.johnson import (LEGAL_CYCLE, bits, check_sequence, entry_cycle, parse_state, sample_states,  # noqa: E402
                         start_levels)

FASTEST_BAND, FASTEST_CODE = 31, 63
CYCLES = 16
MAX_STEP = "1p"
CLOCK_RESISTANCE = 500
CLOCK_EDGE = 0.3  # of a period, 0 to 100%, so 10-90% takes a quarter period as on a ring node
SAMPLER_INPUT = "0.3f"  # d input of pcl_sample_dff, 0.29 fF at tt
JOBS = 2


def initial_conditions(state, vdd):
    levels = start_levels(state, "xdut.", [f"j{k}" for k in range(4)])
    return ".ic " + " ".join(f"v({node})={vdd * level:g}" for node, level in levels.items())


def deck(run, state, hertz, name):
    period = 1 / hertz
    edge = CLOCK_EDGE * period
    high = period / 2 - edge
    stop = (CYCLES + 1.5) * period
    sampler = "".join(f"csample{k} j{k} vss {{{SAMPLER_INPUT}*cscale}}\ncw_j{k} j{k} vss {{0.15f*cscale*wire}}\n"
                      for k in range(4))
    return f"""* peptileclock prescaler from {bits(state)} at {hertz / 1e9:.4f} GHz
.include {run.header}
.include {run.netlist}
.include {kit.ROOT / 'spice' / 'pcl_prescaler.sp'}
.param wire=1
* Off stacks float at -40 C without a shunt, and 10 GOhm discharges 0.5 fF over microseconds.
.option method=trap rshunt=1e10

vsupply vtile 0 {run.vdd}
vground vss 0 0
vlogic vlogic 0 {run.vdd}

* CLOCK
* A ring node's slow edges through a source resistance into the ring's own tap buffer
vclock clock_source 0 pulse(0 {run.vdd} {period / 2:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})
rclock clock_source ring_node {CLOCK_RESISTANCE}
xtap ring_node ring_clk vtile vtile vss pcl_div_buf
cw_ring ring_clk vss {{0.15f*cscale*wire}}

xdut ring_clk j0 j1 j2 j3 vtile vss pcl_prescaler

* LOADS
{sampler}{loads.div_clk_load("j3", "vlogic")}
{initial_conditions(state, run.vdd)}
* The TSPC flops' sub-fF dynamic nodes stop the run with a longer step.
.tran 1p {stop:.6g} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage everything
wrdata {name}.txt v(ring_clk) v(j0) v(j1) v(j2) v(j3)
.endc
.end
"""


def from_state(run, state, hertz):
    name = f"prescaler_{bits(state)}"
    log = ngspice.run(deck(run, state, hertz, name), run.folder, name)
    for line in log.splitlines():
        if "non-existent" in line.lower() or "not found" in line.lower():
            raise ngspice.SimulationError(f"{name}: {line.strip()}")
    names = ["v(ring_clk)"] + [f"v(j{k})" for k in range(4)]
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", names)
    states = sample_states(time, columns["v(ring_clk)"], [columns[f"v(j{k})"] for k in range(4)], run.vdd, CYCLES)
    # Allow every cycle the run has room for, so a slow rejoin prints its count for the row to judge.
    failures = check_sequence(states, start=state, rejoin=CYCLES - len(LEGAL_CYCLE))
    return states, failures


def main():
    parser = argparse.ArgumentParser(description="Johnson prescaler from each of its 16 states at the fastest band")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    parser.add_argument("--state", action="append", help="start state J3J2J1J0 (default: all 16)")
    parser.add_argument("--freq", type=float, help="clock in Hz instead of the ring's fastest band")
    args = parser.parse_args()
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / "prescaler" / args.corner).resolve())
    starts = [parse_state(text) for text in args.state] if args.state else list(range(16))

    # CLOCK FROM THE RING
    if args.freq:
        hertz, source = args.freq, "the --freq option"
    else:
        hertz = ring.frequency(run, FASTEST_BAND, FASTEST_CODE)
        source = f"the ring at band {FASTEST_BAND}, code {FASTEST_CODE}"
    print(f"corner {run.corner}: clock {hertz / 1e9:.4f} GHz from {source}, "
          f"{CLOCK_RESISTANCE} Ohm and {CLOCK_EDGE:g}-period edges into pcl_div_buf")

    # START STATES
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda state: from_state(run, state, hertz), starts))

    entries, failed = [], 0
    for state, (states, failures) in zip(starts, results):
        entry = entry_cycle(states)
        entries.append(entry)
        print(f"{bits(state)}: {'FAIL' if failures else 'pass'}, in the count after {entry} cycles: "
              + " ".join(bits(s) for s in states))
        for failure in failures:
            print(f"    {failure}")
        failed += bool(failures)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"clock_ghz = {hertz / 1e9:.4f}")
    print(f"failures = {failed}")
    if None not in entries:
        print(f"worst_recovery_cycles = {int(np.max(entries))}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
