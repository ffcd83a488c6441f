import json
import math
from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares

from . import fine, jitter, kit, loads, measure, ngspice, ring
from .model import (BANDS, CODES, CORNER_FACTORS, FINE_KNOTS, FIT_BAND, FIT_CODE, JITTER_HZ, Fit, FitError,
                    development_fit, ring_law)

# RING FIT

FINE_TRIALS = (0, 10, 21, 42, 53, 63)   # at FIT_BAND, with FIT_CODE above
END_TRIALS = (0, 4, 8, 24, 28, 31)   # at codes 0 and 63, with band 16: bank bits 2 to 4, the top and both ends
END_CODES = (0, 63)
LOW_TRIALS = (1, 2)   # at code 63 alone: their slow runs cost the most, and reads at code 0 did not help the fit
HELD_OUT = tuple((band, code) for band in (7, 15, 23) for code in END_CODES)  # the carries, never fitted
DROOP_V = 0.035
SUPPLY_TARGETS = (2.0e9, 4.0e9)
SUPPLY_NEAR = 0.03       # a read this close to a supply target serves for it


def linear_guess(band, code, period, knots=FINE_KNOTS):
    """Ring law parameters with no square or inverse term, solved as a linear least-squares problem."""
    columns = [np.ones_like(period)] + [-((band >> k) & 1).astype(float) for k in range(5)]
    for index in range(1, len(knots)):
        unit = np.zeros(len(knots))
        unit[index] = 1.0
        columns.append(-np.interp(code, knots, unit))
    solution, *_ = np.linalg.lstsq(np.array(columns).T, period, rcond=None)
    return np.concatenate([solution[:6], [0.0] * 4, solution[6:]])


def fit_ring(points, knots=FINE_KNOTS, fine_band=FIT_BAND):
    """Ring law fitted to (band, code, Hz) points by least squares on the period.

    Returns (band_period_s, fine_shortening_s at knots, fine_band_scale, worst residual as a fraction),
    the law at code 0 for every band, its fine curve at fine_band, and each band's span at code 63
    against fine_band's."""
    table = np.array(points, float)
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise FitError("ring points must be finite (band, code, Hz) rows with positive frequencies")
    band, code, period = table[:, 0].astype(int), table[:, 1], 1 / table[:, 2]
    unknowns = 10 + len(knots) - 1
    if len(points) < unknowns + 1:
        raise FitError(f"{len(points)} ring points cannot fit {unknowns} parameters and show a residual")
    slowest, fastest = period.max(), period.min()
    guess = np.concatenate([[slowest], (slowest - fastest) / 31 * 2 ** np.arange(5), [0.0] * 4,
                            np.linspace(0, 0.1 * fastest, len(knots))[1:]])
    scale = np.abs(guess) + 1e-13
    scale[6:10] = 0.01

    # Two starts, the better fit kept: from the typical guess alone the fit stopped in a local minimum
    # 2.1% off at ff with two extra points, and the linear law's own solution found 0.28%.
    # A ring whose fine curve falls with the code took 11,386 evaluations to converge.
    def solve(start):
        return least_squares(lambda p: ring_law(p, band, code, knots) / period - 1, start,
                             x_scale=scale, method="lm", max_nfev=50000)

    solutions = [solve(guess), solve(linear_guess(band, code, period, knots))]
    solution = min((found for found in solutions if found.success and np.all(np.isfinite(found.fun))),
                   key=lambda found: found.cost, default=None)
    if solution is None:
        raise FitError(f"the ring fit did not converge: {solutions[0].message}")
    parameters = solution.x
    residual = float(np.max(np.abs(solution.fun)))
    bands = np.arange(BANDS)
    band_period = ring_law(parameters, bands, np.zeros(BANDS), knots)
    spans = band_period - ring_law(parameters, bands, np.full(BANDS, knots[-1]), knots)
    if not np.all(np.isfinite(band_period)) or not np.all(spans > 0):
        raise FitError("the ring law gives a band whose period is not finite or whose fine span is not positive")
    shortening = band_period[fine_band] - ring_law(parameters, fine_band, np.array(knots, float), knots)
    scale = spans / spans[fine_band]
    scale[fine_band] = 1.0
    return ([float(p) for p in band_period], [0.0] + [float(s) for s in shortening[1:]],
            [float(s) for s in scale], residual)


def law_residuals(fit, reads, wanted=HELD_OUT):
    """[(band, code, read Hz, fit Hz, fit / read - 1)] for every {(band, code): Hz} read, which must
    hold each point of wanted."""
    if not isinstance(reads, dict) or not reads:
        raise FitError("no ring reads to judge the fit against")
    missing = [point for point in wanted if point not in reads]
    if missing:
        raise FitError(f"no ring read at band {missing[0][0]} code {missing[0][1]}")
    found = []
    for key, hertz in reads.items():
        if (not isinstance(key, tuple) or len(key) != 2
                or not all(isinstance(value, int) and not isinstance(value, bool) for value in key)
                or not 0 <= key[0] < BANDS or not 0 <= key[1] < CODES):
            raise FitError(f"a ring read at {key!r} names no band and code")
        if isinstance(hertz, bool) or not isinstance(hertz, (int, float)) or not math.isfinite(hertz) or hertz <= 0:
            raise FitError(f"the ring read at band {key[0]} code {key[1]} is {hertz!r}, not a frequency")
        modelled = fit.frequency(*key)
        found.append((*key, float(hertz), modelled, modelled / hertz - 1))
    return sorted(found)


HOP_CODES = 11   # short runs that move the code further, or move it at low bands, can stop with "timestep too small"


def measure_ring(run, log=print):
    """(band, code, Hz) points at this corner with the transistor DAC, codes through the kit cells.

    One settled read anchors the sweep at FIT_BAND and FIT_CODE. Every other point is a short run
    started from the end state of a read at nearby codes, so it has no start-up transient."""
    anchor = ring.settled(run, FIT_BAND, FIT_CODE)
    reads = {(FIT_BAND, FIT_CODE): anchor}
    for code in FINE_TRIALS:
        walk(run, reads, FIT_BAND, code, log)
    for code in END_CODES:
        for band in END_TRIALS:
            walk(run, reads, band, code, log)
    for band in LOW_TRIALS:
        walk(run, reads, band, END_CODES[-1], log)
    log(f"ring anchor at band {FIT_BAND} code {FIT_CODE}: {anchor.hertz / 1e9:.4f} GHz")
    return [(band, code, read.hertz) for (band, code), read in reads.items()], reads


def short_read(run, donor, band, code, name, log=print):
    """A short run at band and code from the end state of a donor read, or a settled read where the
    short run stops.

    The run is sized from the development fit's ratio of the two frequencies, since a hop to a
    slower band would otherwise end before its cycles and a hop to a faster one would take too few
    steps a cycle."""
    guide = development_fit(run.corner if run.corner in CORNER_FACTORS else "tt")
    ratio = guide.frequency(band, code) / guide.frequency(donor.band, donor.code)
    try:
        return ring.hop(run, donor, band, code, name=name, slower=ring.HOP_MARGIN * max(1.0, 1 / ratio),
                        steps=round(ring.STEPS_PER_CYCLE * max(1.0, ratio)))
    except ngspice.SimulationError as error:
        log(f"short run to band {band} code {code} failed ({error}), settled read instead")
        return ring.settled(run, band, code)


def walk(run, reads, band, code, log=print):
    """Read at band and code, reached from the anchor along FIT_BAND in steps of at most HOP_CODES
    codes and then by one change of band at that code. Every read on the way is kept in reads."""
    def hop(previous, to_band, to_code):
        if (to_band, to_code) not in reads:
            read = short_read(run, previous, to_band, to_code, f"fit_b{to_band}_c{to_code}", log)
            reads[to_band, to_code] = read
            log(f"ring band {to_band} code {to_code}: {read.hertz / 1e9:.4f} GHz")
        return reads[to_band, to_code]

    previous, now = reads[FIT_BAND, FIT_CODE], FIT_CODE
    while now != code:
        candidates = [c for (b, c) in reads if b == FIT_BAND and abs(c - now) <= HOP_CODES
                      and abs(c - code) < abs(now - code)]
        now = min(candidates, key=lambda c: abs(c - code)) if candidates else \
            now + max(-HOP_CODES, min(HOP_CODES, code - now))
        previous = hop(previous, FIT_BAND, now)
    return hop(previous, band, code)


def read_held_out(run, reads, points=HELD_OUT, log=print):
    """{(band, code): Hz} of short runs at points that the fit never reads, each one change of band
    from the fit's read at the same code and the nearest band.

    The reads are returned apart from reads, so no fit or refit takes them."""
    taken = [point for point in points if point in reads]
    if taken:
        raise FitError(f"band {taken[0][0]} code {taken[0][1]} is a fit point, so it cannot judge the fit")
    found = {}
    for band, code in points:
        same = [read for (_, other), read in reads.items() if other == code]
        if not same:
            raise FitError(f"no fit read at code {code} to start band {band} from")
        found[band, code] = short_read(run, ring.nearest(same, band, code), band, code,
                                       f"held_b{band}_c{code}", log).hertz
    return found


def measure_supply(run, fit, reads, log=print):
    """d ln f / d vtile at whole codes near 2.0 and 4.0 GHz, from short runs at vdd and 35 mV below.

    The drooped run starts from the nominal run's end state scaled with the supply, so it reads
    the lasting response with every slow node moved in proportion."""
    low = replace(run, vdd=run.vdd - DROOP_V)
    ratio = low.vdd / run.vdd
    table = []
    for target in SUPPLY_TARGETS:
        nearest = min(reads.values(), key=lambda read: abs(read.hertz / target - 1))
        if abs(nearest.hertz / target - 1) <= SUPPLY_NEAR:
            nominal = nearest
        else:
            band = fit.band_for(target)
            nominal = walk(run, reads, band, int(round(fit.code_for(band, target))), log)
        band, code = nominal.band, nominal.code
        scaled = replace(nominal, state={node: volts * ratio for node, volts in nominal.state.items()})
        drooped = ring.hop(low, scaled, band, code, name=f"droop_b{band}_c{code}", slower=1.5 * ring.HOP_MARGIN)
        slope = math.log(drooped.hertz / nominal.hertz) / -DROOP_V
        table.append([nominal.hertz, slope])
        log(f"supply at band {band} code {code}: {nominal.hertz / 1e9:.4f} GHz, "
            f"{100 * (drooped.hertz / nominal.hertz - 1):+.3f}% for -{DROOP_V * 1e3:.0f} mV, {slope:.3f} /V")
    return sorted(table)


# COUNTING FIT

COUNT_CLOCK_HZ = 3.6e9     # 14.4 ring cycles a reference cycle, so most state bits change at each edge
COUNT_STOP_NS = 6.0
COUNT_SKIP_NS = 1.5        # the Johnson counter rejoins its count within five cycles of the start
CLOCK_RESISTANCE = 500

# div_clk's insertion and the counters' clock-to-output come from the flow's final layout, which
# `make flow` writes: its slow corner stands for tt and ss, its fast corner for ff.
FLOW_TIMING = kit.ROOT / "flow" / "timing.json"
FLOW_CORNER = {"tt": "slow", "ss": "slow", "ff": "fast"}


def div_delay(corner):
    try:
        value = json.loads(FLOW_TIMING.read_text())["div_delay_s"][FLOW_CORNER[corner]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FitError(f"{FLOW_TIMING} gives no div_clk delay for {corner}: {error!r}") from error
    if not isinstance(value, (int, float)) or not 0 < value < 2e-9:
        raise FitError(f"{FLOW_TIMING} gives a div_clk delay of {value!r} s for {corner}")
    return float(value)


def counting_deck(run, name):
    period = 1 / COUNT_CLOCK_HZ
    edge = period / 4
    wires = "".join(f"cw_{node} {node} vss {{0.15f*cscale*wire}}\n"
                    for node in ("ring_clk", "j0", "j1", "j2", "div_clk", "ref_clk"))
    return f"""* peptileclock prescaler and sampler delays
.include {run.header}
.include {run.netlist}
.include {kit.ROOT / 'spice' / 'pcl_prescaler.sp'}
.include {kit.ROOT / 'spice' / 'pcl_sampler.sp'}
.param wire=1
.option method=trap rshunt=1e10

* SUPPLY
vsupply supply 0 {run.vdd}
rsupply supply vtile 0.5
vground vss 0 0
vlogic vlogic 0 {run.vdd}

* RING NODE INTO THE TAP BUFFER
vclock clock_source 0 pulse(0 {run.vdd} {period / 2:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})
rclock clock_source ring_node {CLOCK_RESISTANCE}
xtap ring_node ring_clk vtile vss pcl_div_buf

* REFERENCE
vref ref_source 0 pulse(0 {run.vdd} {COUNT_SKIP_NS}n 20p 20p 1.98n 4n)
rref ref_source ref_in 100
xref ref_in ref_clk vtile vss pcl_ref_buf

* COUNTING
xpre ring_clk j0 j1 j2 div_clk vtile vss pcl_prescaler
xsamp ref_clk j0 j1 j2 div_clk s0 s1 s2 s3 vtile vss pcl_sampler

* LOADS
{wires}
* LOGIC INPUTS
{loads.logic_loads("vlogic")}
* The TSPC flops' sub-fF dynamic nodes stop the run with a longer step.
.tran 1p {COUNT_STOP_NS}n 0 1p
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage everything
wrdata {name}.txt v(ring_clk) v(j0) v(j1) v(j2) v(div_clk) v(ref_clk) v(s0) v(s1) v(s2) v(s3)
.endc
.end
"""


def edge_delays(time, columns, vdd, source, targets, after=0.0):
    """Delay from each rising edge of source to the next change of any target, for changes after `after`."""
    half = vdd / 2
    starts = measure.crossings(time, columns[source], half, "rise")
    changes = np.sort(np.concatenate([measure.crossings(time, columns[name], half, edge)
                                      for name in targets for edge in ("rise", "fall")]))
    delays = []
    for change in changes[changes > after]:
        before = starts[starts < change]
        if before.size:
            delays.append(change - before[-1])
    return np.array(delays)


def measure_counting(run, log=print):
    """(prescaler delay, sampler delay) in seconds from one short transistor run."""
    name = "counting"
    ngspice.run(counting_deck(run, name), run.folder, name)
    probes = ["v(ring_clk)", "v(j0)", "v(j1)", "v(j2)", "v(div_clk)", "v(ref_clk)", "v(s0)", "v(s1)", "v(s2)", "v(s3)"]
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", probes)
    skip = COUNT_SKIP_NS * 1e-9
    prescaler = edge_delays(time, columns, run.vdd, "v(ring_clk)", probes[1:5], skip)
    sampler = edge_delays(time, columns, run.vdd, "v(ref_clk)", probes[6:], skip)
    if prescaler.size < 8 or sampler.size < 2:
        raise measure.MeasureError(f"the counting run gave {prescaler.size} prescaler and {sampler.size} sampler edges")
    if np.ptp(prescaler) > 0.5 / COUNT_CLOCK_HZ:
        raise measure.MeasureError("the prescaler's delays spread over more than half a clock period")
    log(f"prescaler delay {np.median(prescaler) * 1e12:.1f} ps over {prescaler.size} edges, "
        f"sampler delay {np.median(sampler) * 1e12:.1f} ps over {sampler.size} edges")
    return float(np.median(prescaler)), float(np.median(sampler))


# DAC FIT

DAC_LONGER = 4      # a step that the DAC bench's run leaves unsettled runs again this many times longer


def measure_dac(run, log=print):
    """(output resistance at every code, load, slow load, slow share) of the DAC with the three fine
    arrays as load and the ring running.

    The resistance comes from the DAC bench's DC deck, and the loads are tau / R at the code of one
    loaded step at FIT_BAND: the DAC bench's step from above into the code of largest resistance
    near mid-scale. Its tail settles through that code's small-signal resistance, as a locked loop's
    small steps do. A step up from below settles slower, because it starts with the switch tree
    weakly on (the DAC bench prints both). A step that the first run leaves too far from its final
    level runs again DAC_LONGER times longer."""
    columns, loaded = fine.dc_sweep(run)
    resistance = fine.output_resistance(columns["v(code)"], columns["v(v_fine)"], loaded)
    levels = fine.code_levels(columns["v(code)"], columns["v(v_fine)"])
    code_from, code_to = fine.steps_into(fine.slowest_code(resistance))[0]
    try:
        result = fine.step_response(run, FIT_BAND, code_from, code_to)
    except measure.Unsettled as error:
        after_ns = DAC_LONGER * fine.AFTER_NS
        log(f"DAC step {code_from} to {code_to} over {fine.AFTER_NS:.0f} ns: {error}; run again over {after_ns:.0f} ns")
        result = fine.step_response(run, FIT_BAND, code_from, code_to, after_ns=after_ns,
                                    name=f"fine_b{FIT_BAND}_c{code_from}_c{code_to}_long")
    share = float(result["slow_share"])
    if share > 0:
        tau, slow_tau = float(result["fast_tau_s"]), float(result["slow_tau_s"])
    else:
        tau, slow_tau = float(result["tau_s"]), 0.0
    ohms = float(resistance[code_to])
    log(f"DAC step {code_from} to {code_to} at band {FIT_BAND}, fine arrays as load: tau {tau * 1e9:.2f} ns, "
        f"slow pole {slow_tau * 1e9:.1f} ns with {100 * share:.1f}% of the step, over {ohms / 1e3:.2f} kOhm; "
        f"output resistance {resistance.min() / 1e3:.2f} to {resistance.max() / 1e3:.2f} kOhm")
    steps = np.diff(levels)
    log(f"DAC levels: DNL {steps.min() - 1:+.3f} to {steps.max() - 1:+.3f} LSB")
    return [float(value) for value in resistance], tau / ohms, slow_tau / ohms, share, [float(v) for v in levels]


# CORNER FIT

RING_RESIDUAL = 0.005

def ring_law_fit(run, points):
    """The development fit with its ring law replaced by one fitted to (band, code, Hz) points of
    this corner, enough to choose bands and codes before the other block runs."""
    band_period, shortening, scale, _ = fit_ring(points)
    return replace(development_fit(run.corner if run.corner in CORNER_FACTORS else "tt"), corner=run.corner,
                   vdd=run.vdd, band_period_s=band_period, fine_codes=list(FINE_KNOTS),
                   fine_shortening_s=shortening, fine_band=FIT_BAND, fine_band_scale=scale,
                   source=f"ring law from {len(points)} ring runs at {run.corner}")


def fit_corner(run, log=print, ring_runs=None, jitter=True):
    """The model's parameters at run's corner, from this corner's own block runs; ring_runs, when
    given, are measure_ring's (points, reads) of this run. Without jitter the jitter term is zero."""
    points, reads = ring_runs or measure_ring(run, log)
    band_period, shortening, scale, residual = fit_ring(points)
    prescaler, sampler = measure_counting(run, log)
    resistance, capacitance, slow_capacitance, share, levels = measure_dac(run, log)
    fit = Fit(corner=run.corner, vdd=run.vdd, band_period_s=band_period, fine_codes=list(FINE_KNOTS),
              fine_shortening_s=shortening, fine_band=FIT_BAND, fine_band_scale=scale, supply_points=[[1e9, 0.0]],
              dac_resistance_ohm=resistance, dac_capacitance_f=capacitance,
              dac_slow_capacitance_f=slow_capacitance, dac_slow_share=share, dac_levels=levels, prescaler_delay_s=prescaler,
              sampler_delay_s=sampler, div_delay_s=div_delay(run.corner),
              source=f"block runs at {run.corner}: ring with the transistor DAC, DAC output resistance and loaded step, "
                     f"prescaler and sampler; div_clk delay from the flow's {FLOW_CORNER[run.corner]} corner")
    supply = measure_supply(run, fit, reads, log)

    # Refit with the reads that the supply runs added on the way
    points = [(band, code, read.hertz) for (band, code), read in reads.items()]
    band_period, shortening, scale, residual = fit_ring(points)
    log(f"ring law over {len(points)} points: worst residual {100 * residual:.3f}%, "
        f"fine span {min(scale):.4f} to {max(scale):.4f} times band {FIT_BAND}'s")
    if residual > RING_RESIDUAL:
        raise FitError(f"the ring law misses a measured point by {100 * residual:.2f}%")
    fit = replace(fit, band_period_s=band_period, fine_shortening_s=shortening, fine_band_scale=scale,
                  supply_points=supply)
    return replace(fit, period_jitter_s=measure_jitter(run, fit, log) if jitter else 0.0)


def measure_jitter(run, fit, log=print):
    """Random period jitter per cycle at JITTER_HZ, an estimate from the jitter bench's method at its
    reduced size, at the whole code nearest that frequency in the fit."""
    band = fit.band_for(JITTER_HZ)
    code = int(round(fit.code_for(band, JITTER_HZ)))
    found = jitter.estimate(run, jitter.REDUCED, codes=(band, code), log=log)
    sigma = found.jitter["total"]
    log(f"period jitter at band {band}, code {code} ({found.hertz / 1e9:.4f} GHz): {sigma * 1e12:.4f} ps rms, "
        "estimate")
    return sigma * math.sqrt(found.hertz / JITTER_HZ)
