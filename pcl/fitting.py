import json
import math
from dataclasses import dataclass, field, replace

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
DROOP_SLOWER = 1.15   # the drooped ring runs 8 to 10% slower at every corner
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
    # A fine curve that falls with the code (a reversed DAC) is fitted too, so the loop can show it.
    if not np.all(np.isfinite(band_period)) or not (np.all(spans > 0) or np.all(spans < 0)):
        raise FitError("the ring law gives a band whose period is not finite or a fine span that is zero "
                       "or changes sign between bands")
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
# A short read takes four cycles: on the same runs they read within 0.03% of six at every corner.
# At ff the ring's period alternates by 0.15% from cycle to cycle, which an even count cancels.
READ_CYCLES = 4
# The guide's ratios were within 12% of the runs' at every corner, so the first run takes no margin.
READ_SLOWER = (1.0, 1.5)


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

    The run's step and length are sized from the donor's frequency times the development fit's
    ratio of the two frequencies. A hop to a slower band then does not end before its cycles, and
    a hop to a faster one takes enough steps a cycle without running on past its cycles. The run
    stops one cycle after its last, which leaves room for a ratio 20% off, and a run that still
    ends before its cycles runs again longer."""
    guide = development_fit(run.corner if run.corner in CORNER_FACTORS else "tt")
    period = 1 / (donor.hertz * guide.frequency(band, code) / guide.frequency(donor.band, donor.code))
    try:
        for attempt, slower in enumerate(READ_SLOWER):
            try:
                return ring.hop(run, donor, band, code, name=f"{name}_r{attempt}" if attempt else name,
                                cycles=READ_CYCLES, period=period, slower=slower)
            except measure.MeasureError as error:
                if "cycles after the first" not in str(error) or attempt == len(READ_SLOWER) - 1:
                    raise
                log(f"short run to band {band} code {code} ended before its cycles, run again longer")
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
        drooped = ring.hop(low, scaled, band, code, name=f"droop_b{band}_c{code}", slower=DROOP_SLOWER * ring.HOP_MARGIN)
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
REFERENCE_NS = (COUNT_SKIP_NS, 4.0)   # first rise, period
REFERENCE_EDGE_S = 20e-12
LINES = ("v(j0)", "v(j1)", "v(j2)", "v(div_clk)")
SAMPLES = ("v(s0)", "v(s1)", "v(s2)", "v(s3)")
PROBES = ("v(ring_clk)",) + LINES + ("v(ref_clk)",) + SAMPLES

# SAMPLER SWEEP
# Each sweep run puts one reference edge ahead of a change into every Johnson state, three ring
# cycles apart, at an offset chosen from the runs before, and so halves each state's bracket of
# the sampler's decision. The decision is taken a state each, because the lines differ: at tt the
# sampler still takes j0 to j2 14 ps after ref_clk when they rise and 21 ps when they fall, and
# div_clk, whose edges are slower, 8.5 ps when it rises and 28 ps when it falls.
SWEEP_BRACKET_S = (-8e-12, 56e-12)   # from a line change to ref_clk; 6.2 to 41.4 ps measured over the corners
SWEEP_RUNS = 7
SWEEP_CYCLES = 3
# The sampler's first decision after the start comes about 3 ps late at tt, so one reference edge
# between line changes goes ahead of the sweep's.
SWEEP_WARM_UP = 1
SWEEP_READ_S = 300e-12     # from a reference rise to the read of the sampled state
SWEEP_REACH_S = 100e-12    # a line change this close to a reference rise is sampled across
SWEEP_STOP_S = SWEEP_READ_S + 2 * SWEEP_REACH_S   # after the last source rise, which ref_clk follows by 37 ps at tt
DECISION_GAP_S = 1.2e-12   # widest bracket accepted between a change taken and one missed
COUNTING_OPTIONS = "method=trap klu rshunt=1e10"   # the closed-loop deck's own
TIGHT_OPTIONS = "method=trap rshunt=1e10"
TIGHT_STEP = "1p"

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


@dataclass
class Counting:
    prescaler_delay_s: float      # median over every line change
    sampler_delay_s: float
    line_delays_s: list           # into each Johnson state, state 0 first
    sampler_decisions_s: list = field(default_factory=list)   # empty without the sweep


def reference_pwl(vdd, rises, high_s):
    """PWL reference source with a rise centred at each of rises, high for high_s."""
    half = REFERENCE_EDGE_S / 2
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - half, 0.0), (rise + half, vdd), (rise + high_s - half, vdd), (rise + high_s + half, 0.0)]
    lines = [" ".join(f"{time * 1e9:.6f}n {volts:g}" for time, volts in points[i:i + 8]) for i in range(0, len(points), 8)]
    return "vref ref_source 0 pwl(" + "\n+ ".join(lines) + ")\n"


def counting_deck(run, name, rises=None, stop_ns=COUNT_STOP_NS, tight=False):
    """The prescaler and sampler on a ring clock of COUNT_CLOCK_HZ; rises, when given, are the
    reference source's rises in seconds instead of a 250 MHz clock.

    The deck runs at the closed-loop deck's options, so the delays are those its transistors
    show; tight takes a 1 ps step at the default solver instead."""
    period = 1 / COUNT_CLOCK_HZ
    edge = period / 4
    if rises is None:
        first, every = REFERENCE_NS
        reference = (f"vref ref_source 0 pulse(0 {run.vdd} {first}n {REFERENCE_EDGE_S * 1e12:g}p "
                     f"{REFERENCE_EDGE_S * 1e12:g}p {every / 2 - REFERENCE_EDGE_S * 1e9:g}n {every}n)\n")
    else:
        reference = reference_pwl(run.vdd, rises, SWEEP_CYCLES * period / 2)
    wires = "".join(f"cw_{node} {node} vss {{0.15f*cscale*wire}}\n"
                    for node in ("ring_clk", "j0", "j1", "j2", "div_clk", "ref_clk"))
    step = (f"* The TSPC flops' sub-fF dynamic nodes once stopped the run with a longer step.\n"
            f".tran {TIGHT_STEP} {stop_ns:.6g}n 0 {TIGHT_STEP}" if tight else f".tran 5p {stop_ns:.6g}n")
    return f"""* peptileclock prescaler and sampler delays
.include {run.header}
.include {run.netlist}
.include {kit.ROOT / 'spice' / 'pcl_prescaler.sp'}
.include {kit.ROOT / 'spice' / 'pcl_sampler.sp'}
.param wire=1
.option {TIGHT_OPTIONS if tight else COUNTING_OPTIONS}

* SUPPLY
vsupply supply 0 {run.vdd}
rsupply supply vtile 0.5
vground vss 0 0
vlogic vlogic 0 {run.vdd}

* RING NODE INTO THE TAP BUFFER
vclock clock_source 0 pulse(0 {run.vdd} {period / 2:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})
rclock clock_source ring_node {CLOCK_RESISTANCE}
xtap ring_node ring_clk vtile vtile vss pcl_div_buf

* REFERENCE
{reference}rref ref_source ref_in 100
xref ref_in ref_clk vtile vss pcl_ref_buf

* COUNTING
xpre ring_clk j0 j1 j2 div_clk vtile vss pcl_prescaler
xsamp ref_clk j0 j1 j2 div_clk s0 s1 s2 s3 vtile vss pcl_sampler

* LOADS
{wires}
* LOGIC INPUTS
{loads.logic_loads("vlogic")}
{step}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage everything
wrdata {name}.txt {' '.join(PROBES)}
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


def entered_state(line, edge):
    """Johnson state that a change of line `line` (0 to 3, J3 being div_clk) enters."""
    return line + 1 if edge == "rise" else (line + 5) % 8


def line_changes(time, columns, vdd, lines=LINES, after=0.0):
    """(time, entered state) of every change of the Johnson lines after `after`, in time order."""
    found = [(change, entered_state(line, edge)) for line, name in enumerate(lines) for edge in ("rise", "fall")
             for change in measure.crossings(time, columns[name], vdd / 2, edge) if change > after]
    return sorted(found)


def line_delays(time, columns, vdd, clock, lines=LINES, after=0.0, spread_s=10e-12):
    """Median delay from a rise of clock to the line change that enters each Johnson state, state 0 first.

    Each change is taken from the last rise before it. Changes that do not step through the
    states in order (a swapped or stuck line), a state that never comes, or one whose changes
    spread over more than spread_s, fail."""
    rises = measure.crossings(time, columns[clock], vdd / 2, "rise")
    changes = line_changes(time, columns, vdd, lines, after)
    states = [state for _, state in changes]
    if any((later - earlier) % 8 != 1 for earlier, later in zip(states, states[1:])):
        raise measure.MeasureError(f"the Johnson lines enter states {states}, not one state after another")
    delays = [[] for _ in range(8)]
    for change, state in changes:
        before = rises[rises < change]
        if before.size:
            delays[state].append(change - before[-1])
    for state, values in enumerate(delays):
        if not values:
            raise measure.MeasureError(f"no line change enters Johnson state {state} after a rise of {clock}")
        if np.ptp(values) > spread_s:
            raise measure.MeasureError(f"the changes into Johnson state {state} spread over "
                                       f"{np.ptp(values) * 1e12:.1f} ps")
    return [float(np.median(values)) for values in delays]


def sampler_takes(time, columns, vdd, reference, lines=LINES, samples=SAMPLES, after=0.0,
                  reach=SWEEP_REACH_S, read=SWEEP_READ_S):
    """(offset, state, taken) for each line change within reach of a reference rise after `after`:
    its time less the rise's, the Johnson state it enters, and whether the sampler took its new level.

    Each sample is read `read` after its rise. A line with no change within reach must be read at
    its own level, so a swapped, stuck or missing probe fails."""
    half = vdd / 2
    for name in (reference,) + tuple(lines) + tuple(samples):
        if name not in columns:
            raise measure.MeasureError(f"the waveform has no column {name}")
    rises = measure.crossings(time, columns[reference], half, "rise")
    rises = rises[rises > after]
    changes = [{edge: measure.crossings(time, columns[name], half, edge) for edge in ("rise", "fall")}
               for name in lines]
    found = []
    for index, rise in enumerate(rises):
        until = rises[index + 1] if index + 1 < rises.size else time[-1]
        if rise + read >= until:
            raise measure.MeasureError(f"the sample after the reference rise at {rise * 1e9:.3f} ns is not "
                                       f"held for {read * 1e12:.0f} ps")
        for line, (name, sample) in enumerate(zip(lines, samples)):
            taken = bool(np.interp(rise + read, time, columns[sample]) > half)
            near = [(change, edge) for edge, times in changes[line].items() for change in times
                    if abs(change - rise) <= reach]
            if len(near) > 1:
                raise measure.MeasureError(f"{name} changes {len(near)} times within {reach * 1e12:.0f} ps of "
                                           f"the reference rise at {rise * 1e9:.3f} ns")
            if near:
                change, edge = near[0]
                found.append((float(change - rise), entered_state(line, edge), taken == (edge == "rise")))
            elif taken != bool(np.interp(rise, time, columns[name]) > half):
                raise measure.MeasureError(f"{sample} took a level that {name} did not have at the reference "
                                           f"rise at {rise * 1e9:.3f} ns")
    return found


def decision_point(takes, gap_s=DECISION_GAP_S):
    """Latest offset of a line change after the reference rise that the sampler still takes, halfway
    between the last change taken and the first one missed, from sampler_takes' (offset, state, taken)."""
    offsets = np.array([take[0] for take in takes], dtype=float)
    taken = np.array([take[2] for take in takes], dtype=bool)
    if not taken.any() or taken.all():
        raise measure.MeasureError("the sweep does not bracket the sampler's decision")
    last, first = offsets[taken].max(), offsets[~taken].min()
    if last >= first:
        raise measure.MeasureError(f"the sampler took a change {last * 1e12:.1f} ps after the reference rise and "
                                   f"missed one at {first * 1e12:.1f} ps")
    if first - last > gap_s:
        raise measure.MeasureError(f"the sweep leaves {(first - last) * 1e12:.1f} ps between the last change taken "
                                   f"and the first missed")
    return float((last + first) / 2)


def sweep_rises(time, columns, vdd, delays, after, offsets):
    """Reference source rises for a sweep run, from the first run's waveform and its line delays:
    one ahead of a change into each Johnson state by offsets[state] and the source-to-ref_clk
    delay, each SWEEP_CYCLES ring cycles after the one before."""
    period = 1 / COUNT_CLOCK_HZ
    clock = measure.crossings(time, columns["v(ring_clk)"], vdd / 2, "rise")
    reference = measure.crossings(time, columns["v(ref_clk)"], vdd / 2, "rise")
    source = REFERENCE_NS[0] * 1e-9 + REFERENCE_EDGE_S / 2
    reference = reference[reference > source]
    clock = clock[clock > after]
    if not reference.size or not clock.size:
        raise measure.MeasureError("the first counting run has no ring_clk or ref_clk rise to place the sweep by")
    changes = line_changes(time, columns, vdd, after=clock[0])
    if not changes:
        raise measure.MeasureError("the first counting run has no line change after its first ring_clk rise")
    first = changes[0][1]    # entered at clock[0]
    rises = []
    for index in range(SWEEP_WARM_UP + 8):
        cycles = SWEEP_CYCLES * (index + 1)
        state = (first + cycles) % 8
        ahead = -period / 2 if index < SWEEP_WARM_UP else offsets[state]
        rises.append(clock[0] + cycles * period + delays[state] - ahead - (reference[0] - source))
    return rises


def run_counting(run, name, rises=None, stop_ns=COUNT_STOP_NS, log=print):
    """(time, columns) of a counting deck, run again at the tight settings if the default ones
    stop with "timestep too small"."""
    try:
        ngspice.run(counting_deck(run, name, rises, stop_ns), run.folder, name)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        log(f"{name}: timestep too small, run again with a {TIGHT_STEP} step")
        ngspice.run(counting_deck(run, name, rises, stop_ns, tight=True), run.folder, name)
    return measure.read_wrdata(run.folder / f"{name}.txt", PROBES)


def sweep_decisions(run, time, columns, delays, log=print):
    """The sampler's decision for each Johnson state, by bisection over sweep runs, with every
    (offset, state, taken) they gave."""
    skip = COUNT_SKIP_NS * 1e-9
    low, high = [SWEEP_BRACKET_S[0]] * 8, [SWEEP_BRACKET_S[1]] * 8
    bias = [0.0] * 8
    takes = []
    for index in range(SWEEP_RUNS):
        targets = [(below + above) / 2 for below, above in zip(low, high)]
        asked = [target - shift for target, shift in zip(targets, bias)]
        rises = sweep_rises(time, columns, run.vdd, delays, skip, asked)
        name = f"counting_sweep{index}"
        found = sampler_takes(*run_counting(run, name, rises, (max(rises) + SWEEP_STOP_S) * 1e9, log),
                              run.vdd, "v(ref_clk)", after=skip)
        if sorted(state for _, state, _ in found) != list(range(8)):
            raise measure.MeasureError(f"{name} sampled changes into states {[state for _, state, _ in found]}, "
                                       f"not one into each")
        for offset, state, taken in found:
            bias[state] = offset - asked[state]
            if taken:
                low[state] = max(low[state], offset)
            else:
                high[state] = min(high[state], offset)
        takes += found
        if all(above - below <= DECISION_GAP_S for below, above in zip(low, high)):
            break
    return [decision_point([take for take in takes if take[1] == state]) for state in range(8)], takes


def measure_counting(run, log=print, sweep=True):
    """Delays of the prescaler and the sampler from short transistor runs.

    The first run gives the prescaler's delay to each line and the sampler's delay to its outputs;
    with sweep, sweep runs place reference edges across line changes and find the instant the
    sampler decides for each state."""
    time, columns = run_counting(run, "counting", log=log)
    skip = COUNT_SKIP_NS * 1e-9
    prescaler = edge_delays(time, columns, run.vdd, "v(ring_clk)", LINES, skip)
    sampler = edge_delays(time, columns, run.vdd, "v(ref_clk)", SAMPLES, skip)
    if prescaler.size < 8 or sampler.size < 2:
        raise measure.MeasureError(f"the counting run gave {prescaler.size} prescaler and {sampler.size} sampler edges")
    if np.ptp(prescaler) > 0.5 / COUNT_CLOCK_HZ:
        raise measure.MeasureError("the prescaler's delays spread over more than half a clock period")
    delays = line_delays(time, columns, run.vdd, "v(ring_clk)", after=skip)
    log(f"prescaler delay {np.median(prescaler) * 1e12:.1f} ps over {prescaler.size} edges, "
        f"sampler delay {np.median(sampler) * 1e12:.1f} ps over {sampler.size} edges")
    log("line delays into states 0 to 7: " + ", ".join(f"{delay * 1e12:.1f}" for delay in delays) + " ps")
    found = Counting(float(np.median(prescaler)), float(np.median(sampler)), delays)
    if not sweep:
        return found
    decisions, takes = sweep_decisions(run, time, columns, delays, log)
    log(f"sampler decisions after ref_clk for states 0 to 7 over {len(takes)} sampled changes: "
        + ", ".join(f"{decision * 1e12:.1f}" for decision in decisions) + " ps")
    return replace(found, sampler_decisions_s=decisions)


# DAC FIT

# The step's fit reads its time constant within 0.6% of the DAC bench's 40 ns run at every corner
# (the same runs cut short), and takes one pole from 20 ns on.
DAC_AFTER_NS = 25.0
DAC_LONGER = 4      # a step that the DAC bench's run leaves unsettled runs again this many times longer


def measure_dac(run, log=print, reads=None):
    """(output resistance at every code, load, slow load, slow share) of the DAC with the three fine
    arrays as load and the ring running; reads, when given, are ring reads of this run, the nearest
    of which starts the step's settled read.

    The resistance comes from the DAC bench's DC deck, and the loads are tau / R at the code of one
    loaded step at FIT_BAND: the DAC bench's step from above into the code of largest resistance
    near mid-scale. Its tail settles through that code's small-signal resistance, as a locked loop's
    small steps do. A step up from below settles slower, because it starts with the switch tree
    weakly on (the DAC bench prints both). A step that the first run leaves too far from its final
    level runs again over DAC_LONGER times the DAC bench's run."""
    columns, loaded = fine.dc_sweep(run)
    resistance = fine.output_resistance(columns["v(code)"], columns["v(v_fine)"], loaded)
    levels = fine.code_levels(columns["v(code)"], columns["v(v_fine)"])
    code_from, code_to = fine.steps_into(fine.slowest_code(resistance))[0]
    if reads:
        ring.settled(run, FIT_BAND, code_from, donor=ring.nearest(reads.values(), FIT_BAND, code_from))
    try:
        result = fine.step_response(run, FIT_BAND, code_from, code_to, after_ns=DAC_AFTER_NS)
    except measure.Unsettled as error:
        after_ns = DAC_LONGER * fine.AFTER_NS
        log(f"DAC step {code_from} to {code_to} over {DAC_AFTER_NS:.0f} ns: {error}; run again over {after_ns:.0f} ns")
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


def fit_corner(run, log=print, ring_runs=None, jitter=True, residual_limit=RING_RESIDUAL, decisions=True):
    """The model's parameters at run's corner, from this corner's own block runs; ring_runs, when
    given, are measure_ring's (points, reads) of this run. Without jitter the jitter term is zero,
    and without decisions the sampler takes a state when its line changes before the reference edge.
    A ring law that misses its own points by more than residual_limit is refused; None leaves the
    law to a check of its own against reads it was not fitted to."""
    points, reads = ring_runs or measure_ring(run, log)
    band_period, shortening, scale, residual = fit_ring(points)
    counting = measure_counting(run, log, sweep=decisions)
    resistance, capacitance, slow_capacitance, share, levels = measure_dac(run, log, reads)
    fit = Fit(corner=run.corner, vdd=run.vdd, band_period_s=band_period, fine_codes=list(FINE_KNOTS),
              fine_shortening_s=shortening, fine_band=FIT_BAND, fine_band_scale=scale, supply_points=[[1e9, 0.0]],
              dac_resistance_ohm=resistance, dac_capacitance_f=capacitance,
              dac_slow_capacitance_f=slow_capacitance, dac_slow_share=share, dac_levels=levels,
              prescaler_delay_s=counting.prescaler_delay_s, sampler_delay_s=counting.sampler_delay_s,
              line_delays_s=counting.line_delays_s, sampler_decisions_s=counting.sampler_decisions_s,
              div_delay_s=div_delay(run.corner),
              source=f"block runs at {run.corner}: ring with the transistor DAC, DAC output resistance and loaded step, "
                     f"prescaler lines{' and sampler decisions' if decisions else ''}; div_clk delay from the flow's "
                     f"{FLOW_CORNER[run.corner]} corner")
    supply = measure_supply(run, fit, reads, log)

    # Refit with the reads that the supply runs added on the way
    points = [(band, code, read.hertz) for (band, code), read in reads.items()]
    band_period, shortening, scale, residual = fit_ring(points)
    log(f"ring law over {len(points)} points: worst residual {100 * residual:.3f}%, "
        f"fine span {min(scale):.4f} to {max(scale):.4f} times band {FIT_BAND}'s")
    if residual_limit is not None and residual > residual_limit:
        raise FitError(f"the ring law misses a measured point by {100 * residual:.2f}%")
    fit = replace(fit, band_period_s=band_period, fine_shortening_s=shortening, fine_band_scale=scale,
                  supply_points=supply)
    return replace(fit, period_jitter_s=measure_jitter(run, fit, log, reads) if jitter else 0.0)


def measure_jitter(run, fit, log=print, reads=None):
    """Random period jitter per cycle at JITTER_HZ, an estimate from the jitter bench's method at its
    reduced size, at the whole code nearest that frequency in the fit.

    reads, when given, are ring reads of this run. The estimate's settled read then starts from a
    read at its codes, walked to from them on a copy, so no fit or held-out read sees the walk."""
    band = fit.band_for(JITTER_HZ)
    code = int(round(fit.code_for(band, JITTER_HZ)))
    if reads:
        ring.settled(run, band, code, donor=walk(run, dict(reads), band, code, log))
    found = jitter.estimate(run, jitter.REDUCED, codes=(band, code), log=log)
    sigma = found.jitter["total"]
    log(f"period jitter at band {band}, code {code} ({found.hertz / 1e9:.4f} GHz): {sigma * 1e12:.4f} ps rms, "
        "estimate")
    return sigma * math.sqrt(found.hertz / JITTER_HZ)
