#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pcl import fine, kit, loop, measure, ngspice, ring  # noqa: E402

TARGET_HZ = 4.0e9
CODES = 64


# DC TRANSFER

def dc_deck(run):
    vdd = run.vdd
    bits = [f"bd{k} d{k} 0 v = {vdd} * (floor((v(code) + 0.25) / {2 ** k}) "
            f"- 2 * floor((v(code) + 0.25) / {2 ** (k + 1)}))" for k in range(6)]
    return "\n".join([
        "* peptileclock fine DAC transfer",
        f".include {Path(run.header).resolve()}",
        f".include {Path(run.netlist).resolve()}",
        ".param wire=1",
        # Off stacks at -40 C leave nodes without conductance, and the operating point fails.
        ".option rshunt=1e10",
        f"vsupply vtile 0 {vdd}",
        "xdac d0 d1 d2 d3 d4 d5 v_fine vtile 0 pcl_dac6",
        "vcode code 0 0",
        *bits,
        f".dc vcode 0 {CODES - 1} 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata dac_dc.txt v(code) v(v_fine) i(vsupply)",
        ".endc",
        ".end",
    ]) + "\n"


def dc_figures(run):
    ngspice.run(dc_deck(run), run.folder, "dac_dc")
    _, columns = measure.read_wrdata(Path(run.folder) / "dac_dc.txt", ["v(code)", "v(v_fine)", "i(vsupply)"])
    return transfer(columns["v(code)"], columns["v(v_fine)"], columns["i(vsupply)"], run.vdd)


def transfer(codes, volts, amps, vdd):
    """Monotonicity, DNL and INL in LSB (end points define the LSB) and the string's power."""
    codes, volts, amps = (np.asarray(values, dtype=float) for values in (codes, volts, amps))
    if not (codes.shape == volts.shape == amps.shape == (CODES,)):
        raise measure.MeasureError(f"the DC table holds {codes.size} codes, {CODES} expected")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise measure.MeasureError("the DC table holds a value that is not finite")
    if not np.array_equal(np.rint(codes).astype(int), np.arange(CODES)):
        raise measure.MeasureError("the DC sweep did not visit codes 0 to 63 in order")
    steps = np.diff(volts)
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    if not lsb > 0:
        raise measure.MeasureError("code 63 does not sit above code 0")
    ideal = volts[0] + lsb * np.arange(CODES)
    return dict(low=float(volts[0]), high=float(volts[-1]), lsb=float(lsb),
                monotonic=bool(np.all(steps > 0)), dnl_min=float(steps.min() / lsb - 1),
                dnl_max=float(steps.max() / lsb - 1), dnl_code=int(np.argmin(steps)) + 1,
                inl=float(np.max(np.abs(volts - ideal)) / lsb),
                power_uw=float(np.max(np.abs(amps)) * vdd * 1e6))


# LOADED STEP AT 4 GHZ

def loaded(run):
    band, fine_code, hz_per_code = ring.search(run, TARGET_HZ)
    code = int(round(fine_code))
    return fine.step_response(run, band, code, fine.step_target(code)), fine_code, hz_per_code


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.corners()), default="tt")
    parser.add_argument("--folder", type=Path, help="run folder when the sign-off command gives none")
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "fine_control" / "dac" / args.corner
    run = loop.setup(args.corner, folder)

    try:
        dc = dc_figures(run)
        step, fine_code, hz_per_code = loaded(run)
    except (ngspice.SimulationError, measure.MeasureError, RuntimeError, ValueError) as error:
        print(f"dac bench failed at {run.corner}: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"corner {run.corner}: DAC alone, then loaded by the three fine arrays with the ring "
          f"at the 4 GHz codes (band {step['band']}, fine {fine_code:.2f} applied as code {step['code_from']}), "
          f"stepped to code {step['code_to']}")
    print(f"monotonic = {int(dc['monotonic'])}")
    print(f"dnl_min_lsb = {dc['dnl_min']:.4f}")
    print(f"dnl_min_code = {dc['dnl_code']}")
    print(f"dnl_max_lsb = {dc['dnl_max']:.4f}")
    print(f"inl_lsb = {dc['inl']:.4f}")
    print(f"lsb_mv = {dc['lsb'] * 1e3:.4f}")
    print(f"power_uw = {dc['power_uw']:.3f}")
    print(f"band = {step['band']}")
    print(f"code = {step['code_from']}")
    print(f"f_ghz = {step['hertz'] / 1e9:.5f}")
    print(f"mhz_per_code = {hz_per_code / 1e6:.3f}")
    print(f"ripple_lsb = {step['ripple_lsb']:.4f}")
    print(f"ripple_stepped_lsb = {step['ripple_after_lsb']:.4f}")
    print(f"tau_ns = {step['tau_s'] * 1e9:.4f}")
    print(f"fast_tau_ns = {step['fast_tau_s'] * 1e9:.4f}")
    print(f"slow_tau_ns = {step['slow_tau_s'] * 1e9:.4f}")
    print(f"slow_share = {step['slow_share']:.4f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0 if dc["monotonic"] else 1


if __name__ == "__main__":
    sys.exit(main())
