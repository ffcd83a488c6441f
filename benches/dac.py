#!/usr/bin/env python3
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pcl import fine, kit, loop, measure, ngspice, ring  # noqa: E402

TARGET_HZ = 4.0e9
CODES = 64
# The steps run at the model fit's band, where the search's first read gives them a start. The band
# barely moves the load: 48 to 32 at band 16 and 53 to 37 in the 4 GHz band give the same tau / R at
# tt, 0.75 pF before junctions (design review, fourth review, finding 42).
STEP_BAND = 16
LONGER = 2


# DC TRANSFER

def dc_figures(run):
    columns, loaded = fine.dc_sweep(run)
    figures = transfer(columns["v(code)"], columns["v(v_fine)"], columns["i(vsupply)"], run.vdd)
    resistance = fine.output_resistance(columns["v(code)"], columns["v(v_fine)"], loaded)
    return figures, resistance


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


# LOADED RIPPLE AND STEPS

def loaded(run, resistance):
    """Ripple at the 4 GHz codes, then both steps into the code of largest output resistance near
    mid-scale at STEP_BAND."""
    band, fine_code, hz_per_code = ring.search(run, TARGET_HZ)
    ripple = fine.ripple(run, band, int(round(fine_code)))
    steps = fine.steps_into(fine.slowest_code(resistance))
    with ThreadPoolExecutor(len(steps)) as pool:
        stepped = list(pool.map(lambda step: step_from_read(run, STEP_BAND, *step), steps))
    return ripple, stepped, fine_code, hz_per_code


def step_from_read(run, band, code_from, code_to):
    """A step whose settled start hops from the nearest earlier read instead of a kick from rest,
    run again LONGER times longer where the first run ends too far from the final level to fit."""
    ring.settled(run, band, code_from, donor=ring.nearest(ring.earlier_reads(run), band, code_from))
    try:
        return fine.step_response(run, band, code_from, code_to)
    except measure.Unsettled as error:
        print(f"step {code_from} to {code_to} over {fine.AFTER_NS:.0f} ns: {error}; "
              f"run again over {LONGER * fine.AFTER_NS:.0f} ns")
        return fine.step_response(run, band, code_from, code_to, after_ns=LONGER * fine.AFTER_NS,
                                  name=f"fine_b{band}_c{code_from}_c{code_to}_long")


def slowest(steps):
    """The step that settles slowest, by its single time constant."""
    if not steps:
        raise measure.MeasureError("no loaded step to judge")
    return max(steps, key=lambda step: step["tau_s"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.corners()), default="tt")
    parser.add_argument("--folder", type=Path, help="run folder when the sign-off command gives none")
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "fine_control" / "dac" / args.corner
    run = loop.setup(args.corner, folder)

    try:
        dc, resistance = dc_figures(run)
        ripple, steps, fine_code, hz_per_code = loaded(run, resistance)
        worst = slowest(steps)
    except (ngspice.SimulationError, measure.MeasureError, RuntimeError, ValueError) as error:
        print(f"dac bench failed at {run.corner}: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"corner {run.corner}: DAC alone, then loaded by the three fine arrays with the ring running, "
          f"at the 4 GHz codes (band {ripple['band']}, fine {fine_code:.2f} applied as code {ripple['code']}) "
          f"for the ripple, and at band {STEP_BAND} for both steps into code {worst['code_to']}, the largest "
          f"output resistance from code {fine.MIDDLE_CODES[0]} to {fine.MIDDLE_CODES[-1]}")
    print("output resistance (kOhm): " + " ".join(f"{code}:{ohms / 1e3:.2f}" for code, ohms in enumerate(resistance)))
    for step in steps:
        print(f"step {step['code_from']} to {step['code_to']}: tau {step['tau_s'] * 1e9:.3f} ns, "
              f"fast {step['fast_tau_s'] * 1e9:.3f} ns, slow {step['slow_tau_s'] * 1e9:.3f} ns "
              f"with {100 * step['slow_share']:.1f}%, {step['step_cpu_s']:.1f} CPU-s")
    print(f"monotonic = {int(dc['monotonic'])}")
    print(f"dnl_min_lsb = {dc['dnl_min']:.4f}")
    print(f"dnl_min_code = {dc['dnl_code']}")
    print(f"dnl_max_lsb = {dc['dnl_max']:.4f}")
    print(f"inl_lsb = {dc['inl']:.4f}")
    print(f"lsb_mv = {dc['lsb'] * 1e3:.4f}")
    print(f"power_uw = {dc['power_uw']:.3f}")
    print(f"resistance_kohm = {resistance[worst['code_to']] / 1e3:.3f}")
    print(f"band = {ripple['band']}")
    print(f"code = {ripple['code']}")
    print(f"f_ghz = {ripple['hertz'] / 1e9:.5f}")
    print(f"mhz_per_code = {hz_per_code / 1e6:.3f}")
    print(f"ripple_lsb = {ripple['ripple_lsb']:.4f}")
    print(f"tau_from_code = {worst['code_from']}")
    print(f"tau_to_code = {worst['code_to']}")
    for step in steps:
        side = "above" if step["code_from"] > step["code_to"] else "below"
        print(f"tau_from_{side}_ns = {step['tau_s'] * 1e9:.4f}")
    print(f"tau_ns = {worst['tau_s'] * 1e9:.4f}")
    print(f"fast_tau_ns = {worst['fast_tau_s'] * 1e9:.4f}")
    print(f"slow_tau_ns = {worst['slow_tau_s'] * 1e9:.4f}")
    print(f"slow_share = {worst['slow_share']:.4f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0 if dc["monotonic"] else 1


if __name__ == "__main__":
    sys.exit(main())
