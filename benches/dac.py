#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pcl import kit  # noqa: E402

CORNERS = kit.bench_corners()
LOG_ERRORS = ("timestep too small", "error", "aborted", "no such", "non-existent")
CODES = 64
EDGE = 10e-12


class BenchError(RuntimeError):
    pass


def code_sequence():
    # Full-scale steps both ways, then every code reached from near its mirror code.
    sequence = [0, 63, 0]
    for low in range(1, 32):
        sequence += [low, 63 - low]
    return sequence + [31, 32]


def header(corner, wire, load):
    c = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{c['process']}.pm"
    if not models.is_file():
        raise BenchError(f"model file {models} is missing")
    subprocess.run(["make", "-s", "-C", str(ROOT), "build/netlist/pcl_dac6.spice"], check=True,
                   stdout=subprocess.DEVNULL)
    return [
        f".include {models}",
        f".include {ROOT / 'build' / 'netlist' / 'pcl_dac6.spice'}",
        f".param rscale={c['scale']} cscale={c['scale']} wire={wire}",
        f".temp {c['temp']}",
        # Off stacks at -40 C leave nodes without conductance, and the operating point fails.
        ".option method=trap rshunt=1e10",
        f"Vdd vtile 0 {c['vdd']}",
        "Xdut d0 d1 d2 d3 d4 d5 v_fine vtile 0 pcl_dac6",
        f"Cload v_fine 0 {load:g}",
    ]


def dc_deck(corner, wire, load, data_file):
    vdd = CORNERS[corner]["vdd"]
    bits = [f"Bd{k} d{k} 0 V = {vdd} * (floor((v(code) + 0.25) / {2 ** k}) "
            f"- 2 * floor((v(code) + 0.25) / {2 ** (k + 1)}))" for k in range(6)]
    return "\n".join([f"dac codes at dc, {corner}", *header(corner, wire, load),
                      "Vcode code 0 0", *bits, f".dc Vcode 0 {CODES - 1} 1",
                      ".control", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata {data_file} v(v_fine) i(Vdd)", ".endc", ".end"]) + "\n"


def tran_deck(corner, wire, load, hold, data_file):
    vdd = CORNERS[corner]["vdd"]
    sequence = code_sequence()
    lines = [f"dac code steps, {corner}", *header(corner, wire, load)]
    for k in range(6):
        points = []
        level = (sequence[0] >> k) & 1
        points.append(f"0 {vdd * level:g}")
        for index, code in enumerate(sequence[1:], start=1):
            new = (code >> k) & 1
            start = index * hold
            points.append(f"{start:.6g} {vdd * level:g} {start + EDGE:.6g} {vdd * new:g}")
            level = new
        lines.append(f"Vd{k} d{k} 0 PWL({' '.join(points)})")
    stop = len(sequence) * hold
    lines += [f".tran 10p {stop:.6g} 0 {hold / 400:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} v(v_fine)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck_text, tag, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    data = run_dir / f"{tag}.dat"
    data.unlink(missing_ok=True)
    deck_path = run_dir / f"{tag}.sp"
    deck_path.write_text(deck_text.replace("DATA_FILE", str(data)))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "spiceinit"))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{tag}: ngspice did not run: {error}")
    (run_dir / f"{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{tag}: ngspice exit code {done.returncode}")
    for line in (done.stdout + done.stderr).lower().splitlines():
        if any(word in line for word in LOG_ERRORS):
            raise BenchError(f"{tag}: ngspice log: {line.strip()}")
    try:
        return np.loadtxt(data, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{tag}: {error}")


def dc_figures(table, vdd):
    if table.shape[0] != CODES or table.shape[1] < 3:
        raise BenchError(f"dc table is {table.shape}, expected {CODES} codes")
    codes = np.rint(table[:, 0]).astype(int)
    if not np.array_equal(codes, np.arange(CODES)):
        raise BenchError("dc sweep did not visit codes 0 to 63 in order")
    volts = table[:, 1]
    steps = np.diff(volts)
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    ideal = volts[0] + lsb * np.arange(CODES)
    return dict(volts=volts, low=volts[0], high=volts[-1], lsb=lsb,
                monotonic=bool(np.all(steps > 0)),
                dnl_min=float(steps.min() / lsb - 1), dnl_max=float(steps.max() / lsb - 1),
                inl=float(np.max(np.abs(volts - ideal)) / lsb),
                power_uw=float(np.max(np.abs(table[:, 2])) * vdd * 1e6))


def settling(table, dc_volts, hold):
    time, volts = table[:, 0], table[:, 1]
    sequence = code_sequence()
    rows = []
    for index in range(1, len(sequence)):
        start = index * hold
        code, previous = sequence[index], sequence[index - 1]
        window = (time >= start) & (time <= start + hold)
        if np.count_nonzero(window) < 10:
            raise BenchError(f"segment {index} has too few points")
        t, v = time[window] - start, volts[window]
        v0, target = float(np.interp(start, time, volts)), dc_volts[code]
        span = target - v0
        error = (v - target) / span
        outside = np.nonzero(np.abs(error) > math.exp(-1))[0]
        if outside.size == 0:
            tau = 0.0
        elif outside[-1] + 1 >= t.size:
            tau = math.inf
        else:
            last = outside[-1]
            e0, e1 = abs(error[last]), abs(error[last + 1])
            tau = float(t[last] + (e0 - math.exp(-1)) / (e0 - e1) * (t[last + 1] - t[last]))
        rows.append(dict(previous=previous, code=code, tau=tau,
                         residual=float(v[-1] - target)))
    return rows


def bench(corner, wire, load, hold, run_dir):
    vdd = CORNERS[corner]["vdd"]
    dc = dc_figures(run(dc_deck(corner, wire, load, "DATA_FILE"), f"dac_dc_{corner}", run_dir), vdd)
    tran = run(tran_deck(corner, wire, load, hold, "DATA_FILE"), f"dac_tran_{corner}", run_dir)
    return dc, settling(tran, dc["volts"], hold)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--load", type=float, default=0.0, help="extra capacitance on v_fine, F")
    parser.add_argument("--hold", type=float, default=100e-9, help="time on each code, s")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "dac")
    args = parser.parse_args()
    corners = args.corner or ["tt"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {c: pool.submit(bench, c, args.wire, args.load, args.hold, args.run_dir) for c in corners}
    failures = 0
    for corner, job in jobs.items():
        try:
            dc, rows = job.result()
        except (BenchError, subprocess.CalledProcessError) as error:
            print(f"{corner}: FAIL {error}")
            failures += 1
            continue
        lsb = dc["lsb"]
        full_up = next(r for r in rows if (r["previous"], r["code"]) == (0, 63))
        full_down = next(r for r in rows if (r["previous"], r["code"]) == (63, 0))
        slowest = max(rows, key=lambda r: r["tau"])
        worst_residual = max(rows, key=lambda r: abs(r["residual"]))
        settled = abs(worst_residual["residual"]) < 0.1 * lsb
        print(f"corner {corner}, load {args.load * 1e15:g} fF, wire x{args.wire:g}, "
              f"{args.hold * 1e9:g} ns a code")
        print(f"  code 0 = {dc['low'] * 1e3:.2f} mV, code 63 = {dc['high'] * 1e3:.2f} mV, "
              f"lsb = {lsb * 1e3:.3f} mV")
        print(f"  monotonic = {int(dc['monotonic'])}, dnl {dc['dnl_min']:+.3f} to {dc['dnl_max']:+.3f} lsb, "
              f"inl = {dc['inl']:.3f} lsb, power_uw = {dc['power_uw']:.2f}")
        print(f"  tau_full_up_ns = {full_up['tau'] * 1e9:.2f}, tau_full_down_ns = {full_down['tau'] * 1e9:.2f}, "
              f"tau_max_ns = {slowest['tau'] * 1e9:.2f} ({slowest['previous']} -> {slowest['code']})")
        print(f"  worst residual at end of hold = {worst_residual['residual'] * 1e3:+.3f} mV "
              f"({worst_residual['previous']} -> {worst_residual['code']}), settled = {int(settled)}")
        failures += (not dc["monotonic"]) + (not settled)
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
