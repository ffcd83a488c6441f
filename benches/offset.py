#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcl import jitter, kit, loop, measure, ngspice, ring  # noqa: E402

# The stored 4.0 GHz codes of each corner: the fastest ring swings its fine-array gates most often,
# so a start there pulls the most charge through the gate feeds.
CODES = jitter.CODES_4G  # the 4.0 GHz codes of each corner
STOP_NS = {"tt": 130, "ss": 160, "ff": 90}

TOLERANCE = 0.5e-3
WINDOW = 40e-9  # the settled level is the mean of the cycles in the run's last 40 ns
# The window's halves may differ by STILL at most, so a run too short for its tail fails.
STILL = 5e-6
LEAST = 16  # cycles in the window

NODES = ("v_offa", "v_offb")
CURRENT = "@r.xoff.r1[i]"
PROBES = ("v(ring_clk)", "v(vring)", "v(v_offa)", "v(v_offb)", CURRENT)


# MEASUREMENT

def settling(centres, means, start_s, tolerance=TOLERANCE, window_s=WINDOW, still=STILL, least=LEAST):
    """(excursion, settle time, level) of a node from its cycle means after a ring start.

    The level is the mean of the cycle means centred in the last window_s of the series. The
    excursion is the signed largest departure from it after start_s, and the settle time runs from
    start_s to where the node last comes back within tolerance, interpolated between cycles, or 0
    if it never leaves. A window of fewer than least cycles, one whose halves differ by more than
    still, or a node that leaves the band inside the window fails, since the run is too short."""
    centres = np.asarray(centres, dtype=float)
    means = np.asarray(means, dtype=float)
    if centres.ndim != 1 or centres.shape != means.shape:
        raise measure.MeasureError(f"cycle centres and means differ in shape ({centres.shape}, {means.shape})")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(means))):
        raise measure.MeasureError("a cycle centre or mean is not finite")
    if centres.size < 2 or np.any(np.diff(centres) <= 0):
        raise measure.MeasureError("cycle centres do not increase")
    if not (np.isfinite(start_s) and start_s < centres[-1]):
        raise measure.MeasureError(f"start {start_s:.4g} s lies outside the cycles")
    if not (tolerance > 0 and window_s > 0 and still > 0):
        raise measure.MeasureError(f"bad tolerance {tolerance}, window {window_s} or stillness {still}")

    # SETTLED LEVEL
    inside = np.flatnonzero(centres > centres[-1] - window_s)
    if inside.size < least:
        raise measure.MeasureError(f"{inside.size} cycles in the settled window, at least {least} needed")
    halves = np.array_split(means[inside], 2)
    drift = halves[1].mean() - halves[0].mean()
    if abs(drift) > still:
        raise measure.MeasureError(f"the node still moves {drift * 1e3:+.4f} mV across the settled window; "
                                   f"run longer")
    level = float(means[inside].mean())

    # EXCURSION
    after = centres >= start_s
    times, deviation = centres[after], means[after] - level
    excursion = float(deviation[np.argmax(np.abs(deviation))])

    # SETTLE TIME
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return excursion, 0.0, level
    last = outside[-1]
    if times[last] >= centres[inside[0]]:
        raise measure.MeasureError(f"the node is {deviation[last] * 1e3:+.3f} mV off at {times[last]:.4g} s, "
                                   f"inside the settled window; run longer")
    high, low = abs(deviation[last]), abs(deviation[last + 1])
    crossing = times[last] + (high - tolerance) / (high - low) * (times[last + 1] - times[last])
    return excursion, float(crossing - start_s), level


def node_settling(time, clock, threshold, value, **limits):
    """settling() of one probed node, its cycles taken between the clock's rising crossings from the first."""
    rises = measure.crossings(time, clock, threshold, "rise")
    if rises.size < 2:
        raise measure.MeasureError(f"{rises.size} rising clock edges, at least 2 needed")
    centres, means, _ = measure.cycle_series(time, clock, threshold, value)
    return settling(centres, means, float(rises[0]), **limits)


def worse(settle_times):
    """(name, settle time) of the node that settles last."""
    if not settle_times:
        raise measure.MeasureError("no settle times to compare")
    values = np.asarray(list(settle_times.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise measure.MeasureError(f"bad settle time among {values.tolist()}")
    index = int(np.argmax(values))
    return list(settle_times)[index], float(values[index])


# BENCH

def cold_start(run, band, code, stop_ns):
    """Figures of both offsets after the ring starts from rest with every slow node at its DC level."""
    name = f"offset_b{band}_c{code}"
    text = ring.deck(run, band, code, stop_ns, name=name, probes=PROBES, kick=True)
    ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", list(PROBES))
    clock, threshold = columns["v(ring_clk)"], run.vdd / 2
    figures = {node: node_settling(time, clock, threshold, columns[f"v({node})"]) for node in NODES}

    # Divider power over the settled window
    rises = measure.crossings(time, clock, threshold, "rise")
    window = rises[rises >= rises[-1] - WINDOW]
    power = measure.average_power(time, columns["v(vring)"], columns[CURRENT], window[0], window[-1])
    if not power > 0:
        raise measure.MeasureError(f"the divider draws {power:.4g} W")
    hertz = (window.size - 1) / (window[-1] - window[0])
    return figures, power, hertz, float(rises[0])


def main():
    parser = argparse.ArgumentParser(description="offset divider settling after a cold ring start at 4.0 GHz")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    parser.add_argument("--stop-ns", type=float, help="run length in place of the corner's own")
    args = parser.parse_args()
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / "offset" / args.corner).resolve())
    if run.corner not in CODES:
        raise SystemExit(f"no stored 4.0 GHz codes for corner {run.corner}")
    band, code = CODES[run.corner]
    stop_ns = args.stop_ns or STOP_NS[run.corner]
    print(f"corner {run.corner}: band {band}, fine {code} (the stored 4.0 GHz codes), {stop_ns:g} ns from rest; "
          f"settled level over the last {WINDOW * 1e9:g} ns, band {TOLERANCE * 1e3:g} mV, on cycle means")

    figures, power, hertz, first = cold_start(run, band, code, stop_ns)
    for node, (excursion, settle, level) in figures.items():
        print(f"  {node}: settled at {level:.5f} V, largest excursion {excursion * 1e3:+.3f} mV, "
              f"within {TOLERANCE * 1e3:g} mV from {settle * 1e9:.1f} ns after the first edge at {first * 1e12:.0f} ps")
    node, settle = worse({node: values[1] for node, values in figures.items()})
    last = f"{node} settles last" if settle > 0 else "neither offset leaves the band"
    print(f"  ring at {hertz / 1e9:.4f} GHz over the settled window; {last}")

    print(f"cpu_s = {measure.cpu_seconds():.1f}")
    print(f"offa_dip_mv = {abs(figures['v_offa'][0]) * 1e3:.3f}")
    print(f"offb_dip_mv = {abs(figures['v_offb'][0]) * 1e3:.3f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"divider_uw = {power * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
