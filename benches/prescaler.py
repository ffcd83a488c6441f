#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pcl import kit  # noqa: E402
from pcl.johnson import DecodeError, bits, check_sequence, entry_cycle, parse_state, sample_states  # noqa: E402

CORNERS = kit.bench_corners()
LOG_ERRORS = ("timestep too small", "error", "aborted", "no such", "non-existent")


def netlist(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    subprocess.run(["make", "-s", "-C", str(ROOT), f"build/netlist/{cell}.spice"], check=True,
                   stdout=subprocess.DEVNULL)
    if not path.is_file():
        raise RuntimeError(f"no netlist for {cell}")
    return path


def initial_conditions(state, vdd):
    # Clock is low at the start, so stage 1 holds ~D, stage 2 is precharged and stage 3 holds ~Q.
    j = [(state >> k) & 1 for k in range(4)]
    d = [(1 - j[3]) & (j[1] | (1 - j[2])), j[0], j[1], j[2]]
    lines = []
    for k in range(4):
        flop = f"xdut.xstage{k}."
        levels = {flop + "n1": 1 - d[k], flop + "n2": 1, flop + "n3": 1 - j[k], flop + "mid3": 0,
                  f"j{k}": j[k], f"xdut.qb{k}": 1 - j[k]}
        lines.append(".ic " + " ".join(f"v({node})={vdd * level:g}" for node, level in levels.items()))
    return lines


def deck(state, freq, corner, cycles, wire, data_file, max_step=1e-12):
    c = CORNERS[corner]
    vdd, period = c["vdd"], 1.0 / freq
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{c['process']}.pm"
    if not models.is_file():
        raise RuntimeError(f"model file {models} is missing")
    div_buf = ROOT / "cells" / "pcl_div_buf.sch"
    includes = [netlist("pcl_tspc_dff")]
    if div_buf.is_file():
        includes.append(netlist("pcl_div_buf"))
        clock = ["Rclk src clk_in {1k*rscale}", "Xbuf clk_in clk vtile 0 pcl_div_buf"]
        source = "pcl_div_buf"
    else:
        clock = ["Rclk src clk {1k*rscale}"]
        source = "source through 1 kOhm"
    stop = (cycles + 1.5) * period
    edge = 10e-12
    lines = [
        f"prescaler from {bits(state)} at {freq / 1e9:g} GHz, {corner}",
        f".include {models}",
        *[f".include {path}" for path in includes],
        f".include {ROOT / 'spice' / 'pcl_prescaler.sp'}",
        f".param rscale={c['scale']} cscale={c['scale']} wire={wire}",
        f".temp {c['temp']}",
        # At -40 C the off stacks leave nodes with almost no conductance and the operating point
        # ends in NaN; 10 GOhm to ground fixes it and discharges 0.5 fF over microseconds, far
        # beyond any half period here.
        ".option method=trap rshunt=1e10",
        f"Vdd vtile 0 {vdd}",
        f"Vclk src 0 PULSE(0 {vdd} {period / 2:.6g} {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        *clock,
        "Xdut clk j0 j1 j2 j3 vtile 0 pcl_prescaler",
        # sampler input and the wire to it
        *[f"Cload{k} j{k} 0 {{0.5f*cscale}}" for k in range(4)],
        *initial_conditions(state, vdd),
        # Steps of a fiftieth of a period end in "timestep too small" at the clock node on
        # this kit, so the step is held to 1 ps at most.
        f".tran 1p {stop:.6g} 0 {min(period / 50, max_step):.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data_file} v(clk) v(j0) v(j1) v(j2) v(j3)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", source


def run_one(state, freq, corner, cycles, wire, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    tag = f"prescaler_{corner}_{freq / 1e9:g}g_{bits(state)}"
    data = run_dir / f"{tag}.dat"
    log = run_dir / f"{tag}.log"
    data.unlink(missing_ok=True)
    text, source = deck(state, freq, corner, cycles, wire, data)
    (run_dir / f"{tag}.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "spiceinit"))
    try:
        done = subprocess.run(["ngspice", "-b", str(run_dir / f"{tag}.sp")], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        return dict(state=state, source=source, states=[], failures=[f"ngspice did not run: {error}"])
    log.write_text(done.stdout + done.stderr)
    failures = []
    if done.returncode != 0:
        failures.append(f"ngspice exit code {done.returncode}")
    for line in (done.stdout + done.stderr).lower().splitlines():
        if any(word in line for word in LOG_ERRORS):
            failures.append(f"ngspice log: {line.strip()}")
    states = []
    if not failures:
        try:
            table = np.loadtxt(data, skiprows=1)
            states = sample_states(table[:, 0], table[:, 1], [table[:, 2 + k] for k in range(4)],
                                   CORNERS[corner]["vdd"], cycles)
            failures += check_sequence(states, start=state)
        except (OSError, ValueError, IndexError) as error:
            failures.append(f"waveform: {error}")
    return dict(state=state, source=source, states=states, failures=failures)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--state", action="append", help="start state J3J2J1J0, or 'all'")
    parser.add_argument("--freq", type=float, required=True, help="clock frequency in Hz")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--cycles", type=int, default=16)
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "prescaler")
    args = parser.parse_args()

    names = args.state or ["all"]
    starts = list(range(16)) if "all" in names else [parse_state(name) for name in names]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = list(pool.map(lambda s: run_one(s, args.freq, args.corner, args.cycles, args.wire,
                                                  args.run_dir), starts))

    print(f"corner {args.corner}, clock {args.freq / 1e9:g} GHz from {results[0]['source']}, "
          f"wire x{args.wire:g}")
    failed = 0
    for result in results:
        sequence = " ".join(bits(s) for s in result["states"]) or "-"
        entry = entry_cycle(result["states"]) if result["states"] else None
        verdict = "FAIL" if result["failures"] else "pass"
        print(f"{bits(result['state'])}: {verdict} legal after {entry} cycles: {sequence}")
        for failure in result["failures"]:
            print(f"    {failure}")
        failed += bool(result["failures"])
    print(f"failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
