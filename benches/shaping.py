#!/usr/bin/env python3
"""Locked period spread with the DAC on the whole code against first-order shaping of the fraction."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pcl import model  # noqa: E402

TARGETS = (128, 148, 171, 192, 224, 256)
PHASES = 4
PHASE_SEED = 1
SETTLE = 20         # cycles dropped at the start of a replay, while the DAC leaves its preset level


def shaped(words):
    """Whole codes from 14-bit fine words, the fraction carried into the code by a first-order
    accumulator at the reference rate."""
    codes, accumulator = [], 0
    for word in words:
        accumulator += word & 0xff
        codes.append(min(model.CODES - 1, (word >> 8) + (accumulator >> 8)))
        accumulator &= 0xff
    return codes


def replay(fit, band, codes):
    """Ring period a reference cycle, in seconds, with the fitted DAC driven by codes."""
    dac, step = model.Dac(fit, codes[0]), model.REF_PERIOD / model.SUBSTEPS
    dac.settle(codes[0])
    periods = []
    for code in codes:
        cycles = 0.0
        for _ in range(model.SUBSTEPS):
            cycles += fit.frequency(band, dac.peek(code, step / 2)) * step
            dac.advance(code, step)
        periods.append(model.REF_PERIOD / cycles)
    return np.array(periods[SETTLE:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", help="a fit table in JSON (default: the committed typical table)")
    arguments = parser.parse_args()
    fit = model.Fit.load(Path(arguments.fit)) if arguments.fit else model.typical_fit()
    print(f"fit at {fit.corner}: {fit.source}")
    print(f"random period jitter at 4 GHz: {fit.period_jitter_s * 1e12:.4f} ps rms (estimate)")
    print("N16  band  codes   whole rms, pp (ps)   shaped rms, pp (ps)")
    for n16 in TARGETS:
        worst = None
        for phase in model.start_phases(PHASES, PHASE_SEED):
            start, loop = model.cold_start(fit, n16, phase)
            if start.lock_ns == float("inf"):
                raise SystemExit(f"no lock at N16 = {n16} from phase {phase:.3f}")
            first = next(index for index, record in enumerate(loop.records) if record.lock)
            records = loop.records[first + 1:first + 1 + model.ERROR_CYCLES]
            if len({record.band for record in records}) != 1:
                continue
            words = [record.fine_word for record in records]
            band = records[0].band
            whole = replay(fit, band, [word >> 8 for word in words])
            carried = replay(fit, band, shaped(words))
            found = (whole.std(), np.ptp(whole), carried.std(), np.ptp(carried), band,
                     sorted({word >> 8 for word in words}))
            if worst is None or found[0] > worst[0]:
                worst = found
        if worst is None:
            raise SystemExit(f"no start at N16 = {n16} stayed in one band after lock")
        print(f"{n16:3d}  {worst[4]:4d}  {str(worst[5]):8s} {worst[0] * 1e12:7.3f}, {worst[1] * 1e12:.3f}"
              f"        {worst[2] * 1e12:7.3f}, {worst[3] * 1e12:.3f}")


if __name__ == "__main__":
    main()
