import math
import re
import resource
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class Unsettled(MeasureError):
    """A step response that ends too far from its final value to fit; a longer run may serve."""


# WAVEFORMS

def read_wrdata(path, names, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (time, columns), columns being a dict of arrays keyed by the
    requested names. Names are matched without regard to case, as ngspice does.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read wrdata file ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty wrdata file")

    header = [name.lower() for name in lines[0][1]]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated vector name in header {header}")
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    index = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise MeasureError(f"{path}: no vector {name!r} among {header[1:]}")
        index[name] = header.index(name.lower())

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.array(rows)
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 2
        raise MeasureError(f"{path}: time does not increase at data row {row}")

    return time, {name: data[:, column] for name, column in index.items()}


# EDGES

def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ ({t.shape}, {v.shape})")
    if t.size < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge, margin=None):
    """Linearly interpolated times where v crosses level on the given edge.

    A rising crossing counts only once v has been below level - margin since
    the last counted one (a falling one mirrors this), so ringing at the
    threshold gives one edge. The default margin is a tenth of the swing.
    """
    t, v = _check_waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if margin is None:
        margin = 0.1 * (np.max(v) - np.min(v))
    if not math.isfinite(level):
        raise MeasureError(f"level must be finite, not {level}")
    if not margin >= 0:
        raise MeasureError(f"margin must be zero or positive, not {margin}")

    # A falling edge is a rising edge of the mirrored signal.
    if edge == "fall":
        v, level = -v, -level

    armed = v < level - margin
    after = np.flatnonzero((v[:-1] < level) & (v[1:] >= level)) + 1

    # A candidate counts if the signal was armed since the previous candidate,
    # counted or not, because an uncounted one leaves the arming unchanged.
    armed_before = np.concatenate(([0], np.cumsum(armed)))
    since = np.concatenate(([0], after[:-1]))
    after = after[armed_before[after] > armed_before[since]]

    before = after - 1
    return t[before] + (level - v[before]) * (t[after] - t[before]) / (v[after] - v[before])


def frequency(t, v, level, skip=0, cycles=None, margin=None):
    """Mean frequency from rising crossings, the first skip cycles dropped."""
    if skip < 0 or (cycles is not None and cycles < 1):
        raise MeasureError(f"bad skip {skip} or cycles {cycles}")
    rises = crossings(t, v, level, "rise", margin)[skip:]
    if cycles is not None:
        if rises.size < cycles + 1:
            raise MeasureError(f"{cycles} cycles asked for, {max(rises.size - 1, 0)} found")
        rises = rises[:cycles + 1]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} usable rising crossings, at least 2 needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


# COUNTS

def true_counts(ring_rises, ref_edges, window):
    """Ring rising edges in [ref[k - window], ref[k]) for k = window .. len(ref) - 1.

    Entry j of the result belongs to reference edge k = j + window. An edge at
    exactly ref[k] goes to the next window, as a flop sampling at ref[k] still
    sees the state before it.
    """
    ring_rises = np.asarray(ring_rises, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if int(window) != window or window < 1:
        raise MeasureError(f"window must be a positive integer, not {window}")
    window = int(window)
    for name, edges in (("ring", ring_rises), ("reference", ref_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise MeasureError(f"{name} edges must be a finite 1-D list")
        if np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edges do not increase")
    if ref_edges.size <= window:
        raise MeasureError(f"{ref_edges.size} reference edges, window {window} needs more")

    position = np.searchsorted(ring_rises, ref_edges, side="left")
    return (position[window:] - position[:-window]).astype(int)


def check_counts(reported, expected):
    """Mismatches as a list of (index, reported, expected)."""
    reported = np.asarray(reported)
    expected = np.asarray(expected)
    if reported.ndim != 1 or expected.ndim != 1:
        raise MeasureError("counts must be 1-D lists")
    if reported.size == 0 or expected.size == 0:
        raise MeasureError("no counts to compare")
    if reported.size != expected.size:
        raise MeasureError(f"{reported.size} reported counts, {expected.size} expected")
    return [(int(index), reported[index].item(), expected[index].item())
            for index in np.flatnonzero(reported != expected)]


# SIMULATOR COST

def _log_figure(log_text, labels):
    for label in labels:
        pattern = re.compile(rf"^\s*{re.escape(label)}\s*=\s*(\S*)\s*$", re.MULTILINE)
        found = pattern.findall(log_text)
        if found:
            # rusage can be called more than once, and the last call covers the run.
            try:
                value = float(found[-1])
            except ValueError as error:
                raise MeasureError(f"log line '{label} = {found[-1]}' is not a number") from error
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"log line '{label} = {found[-1]}' is not positive")
            return value
    raise MeasureError(f"log has none of {labels} (run rusage all after the analysis)")


def cpu_cost(log_text, devices):
    """Simulator seconds per device per time step from an ngspice log."""
    if int(devices) != devices or devices < 1:
        raise MeasureError(f"device count must be a positive integer, not {devices}")
    steps = _log_figure(log_text, ("Transient timepoints", "Accepted timepoints"))
    seconds = _log_figure(log_text, ("Transient analysis time", "Total analysis time (seconds)"))
    return seconds / (devices * steps)


def analysis(log_text):
    """(analysis seconds, time points) of a transient run from its ngspice log."""
    seconds = _log_figure(log_text, ("Total analysis time (seconds)", "Transient analysis time"))
    points = _log_figure(log_text, ("Transient timepoints", "Accepted timepoints"))
    return seconds, int(points)


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


# NETLIST

def _logical_lines(netlist_text):
    lines = []
    for raw in netlist_text.splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _instance_target(line):
    # Drop parameter groups and assignments, then the model is the last word.
    line = re.sub(r"\{[^}]*\}", "", line)
    line = re.sub(r"\s*=\s*", "=", line)
    words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
    if len(words) < 2:
        raise MeasureError(f"subcircuit instance without a subcircuit name: {line!r}")
    return words[-1].lower()


def subcircuits(netlist_text):
    """({name: body lines}, top-level lines) of a netlist whose includes are already in the text.

    Names are in lower case, continuations joined, comments dropped, and reading stops at .end."""
    definitions = {}
    top_lines = []
    stack = []
    for line in _logical_lines(netlist_text):
        word = line.split()[0].lower()
        if word == ".end":
            break
        if word == ".subckt":
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"subcircuit without a name: {line!r}")
            name = fields[1].lower()
            if name in definitions:
                raise MeasureError(f"subcircuit {name} defined twice")
            definitions[name] = []
            stack.append(name)
        elif word == ".ends":
            if not stack:
                raise MeasureError(".ends without .subckt")
            stack.pop()
        elif stack:
            definitions[stack[-1]].append(line)
        else:
            top_lines.append(line)
    if stack:
        raise MeasureError(f"subcircuit {stack[-1]} has no .ends")
    return definitions, top_lines


def hierarchy_total(definitions, lines, weigh, zero=0, strict=False, path=()):
    """Sum of weigh(line) over the lines, flattened through the hierarchy.

    weigh gives a line's share, or None for an X instance whose subcircuit's own total
    stands in its place. An X instance of a subcircuit not defined adds zero, or fails
    when strict is set."""
    totals = {}

    def total(lines, path):
        result = zero
        for line in lines:
            share = weigh(line)
            if share is not None:
                result = result + share
                continue
            target = _instance_target(line)
            if target in path:
                raise MeasureError(f"subcircuit {target} instantiates itself")
            if target in definitions:
                if target not in totals:
                    totals[target] = total(definitions[target], path + (target,))
                result = result + totals[target]
            elif strict:
                raise MeasureError(f"subcircuit {target} is not defined")
        return result

    return total(lines, tuple(path))


def count_devices(netlist_text, top=None, strict=False):
    """Transistor instances (N or M lines) in a flattened SPICE netlist.

    Counting starts from the top-level lines, or from subcircuit top if given.
    An X instance of a subcircuit not defined in the text counts nothing, or
    fails when strict is set.
    """
    definitions, top_lines = subcircuits(netlist_text)

    def weigh(line):
        letter = line[0].lower()
        return None if letter == "x" else int(letter in "nm")

    if top is None:
        return hierarchy_total(definitions, top_lines, weigh, strict=strict)
    if top.lower() not in definitions:
        raise MeasureError(f"subcircuit {top} is not defined")
    return hierarchy_total(definitions, definitions[top.lower()], weigh, strict=strict, path=(top.lower(),))


# RUNNING AVERAGES

def cycle_averages(t, clock, level, signals, after=None):
    """{name: mean} of each signal over the whole clock cycles that start after the given time.

    The span runs from the first to the last rising crossing of clock, so a ripple at the
    clock's frequency or its harmonics averages out exactly."""
    rises = crossings(t, clock, level, "rise")
    if after is not None:
        rises = rises[rises >= after]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings in the averaging span, at least 2 needed")
    if not signals:
        raise MeasureError("no signals to average")
    t = np.asarray(t, dtype=float)
    start, stop = rises[0], rises[-1]
    averages = {}
    for name, values in signals.items():
        t_checked, values = _check_waveform(t, values)
        inside = (t_checked > start) & (t_checked < stop)
        span_t = np.concatenate(([start], t_checked[inside], [stop]))
        span_v = np.concatenate(([np.interp(start, t_checked, values)], values[inside],
                                 [np.interp(stop, t_checked, values)]))
        averages[name] = float(np.trapezoid(span_v, span_t) / (stop - start))
    return averages


# SUPPLY DROOP

def cycle_stretch(t, v, level, edge_s, cycles=3, before=8, guard_s=0.0, margin=None):
    """Stretch in percent of each of the first whole cycles after edge_s, against the mean period before it.

    Periods run between rising crossings. Cycle one starts at the first rising crossing no earlier
    than a quarter period before edge_s, so an edge placed on a rising crossing starts it there.
    The mean is taken over the last `before` whole cycles that end by edge_s - guard_s.
    Returns (stretches, mean period)."""
    if int(cycles) != cycles or cycles < 1 or int(before) != before or before < 1:
        raise MeasureError(f"bad cycles {cycles} or before {before}")
    if not (math.isfinite(edge_s) and math.isfinite(guard_s) and guard_s >= 0):
        raise MeasureError(f"bad edge time {edge_s} or guard {guard_s}")
    t, v = _check_waveform(t, v)
    if not t[0] < edge_s < t[-1]:
        raise MeasureError(f"edge at {edge_s:.4g} s lies outside the waveform")
    rises = crossings(t, v, level, "rise", margin)

    quiet = rises[rises <= edge_s - guard_s]
    if quiet.size < before + 1:
        raise MeasureError(f"{max(quiet.size - 1, 0)} whole cycles before the edge, {before} needed")
    mean = float(np.mean(np.diff(quiet[-before - 1:])))

    after = rises[rises >= edge_s - mean / 4]
    if after.size < cycles + 1:
        raise MeasureError(f"{max(after.size - 1, 0)} whole cycles after the edge, {cycles} needed")
    periods = np.diff(after[:cycles + 1])
    return 100 * (periods / mean - 1), mean


def worst_stretch(stretches):
    """(least stretch, its index) over runs, since the droop row is a minimum."""
    values = np.asarray(stretches, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no stretches to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"non-finite stretch among {values.tolist()}")
    index = int(np.argmin(values))
    return float(values[index]), index


def stretches_within(t, v, level, edge_s, span_s, before=8, guard_s=0.0, margin=None):
    """Stretch in percent of every whole cycle after edge_s that starts within span_s of it, against
    the mean period before it, as cycle_stretch counts them. The waveform must cover the last one."""
    if not (math.isfinite(span_s) and span_s > 0):
        raise MeasureError(f"bad span {span_s}")
    rises = crossings(t, v, level, "rise", margin)
    _, mean = cycle_stretch(t, v, level, edge_s, 1, before, guard_s, margin)
    starts = rises[rises >= edge_s - mean / 4]
    inside = int(np.count_nonzero(starts <= edge_s + span_s))
    if starts.size < inside + 1 or starts[-1] < edge_s + span_s:
        raise MeasureError(f"the waveform ends {(t[-1] - edge_s) * 1e9:.3f} ns after the edge, before the "
                           f"last cycle starting within {span_s * 1e9:.3f} ns of it ends")
    return cycle_stretch(t, v, level, edge_s, inside, before, guard_s, margin)


def largest_change(changes):
    """(signed change of largest magnitude, its index), for a row bound on both sides."""
    values = np.asarray(changes, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no changes to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"non-finite change among {values.tolist()}")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


# SUPPLY POWER

def whole_cycles(t, clock, level, after_s, cycles):
    """(start, stop) of `cycles` whole clock cycles from the first rising crossing at or after after_s."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles}")
    rises = crossings(t, clock, level, "rise")
    rises = rises[rises >= after_s]
    if rises.size < cycles + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole cycles after {after_s:.4g} s, {cycles} needed")
    return float(rises[0]), float(rises[int(cycles)])


def window_mean(t, v, start, stop):
    """Mean of v from start to stop, the ends interpolated."""
    t, v = _check_waveform(t, v)
    if not (math.isfinite(start) and math.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"span {start:.4g} to {stop:.4g} s is not inside {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    span = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(span, t, v), span) / (stop - start))


def average_power(t, volts, amps, start, stop):
    """Mean of volts times amps from start to stop."""
    t, volts = _check_waveform(t, volts)
    t, amps = _check_waveform(t, amps)
    return window_mean(t, volts * amps, start, stop)


# TUNING

def _finite_line(values, name, least):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} holds a value that is not a number") from error
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name} must be a list of at least {least} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def band_overlaps(bottoms, tops):
    """Overlap of each band with the next, (top of b - bottom of b + 1) over the larger of their spans.

    bottoms and tops are each band's frequency at the lowest and highest fine code, slowest band first."""
    bottoms = _finite_line(bottoms, "band bottoms", 2)
    tops = _finite_line(tops, "band tops", 2)
    if bottoms.size != tops.size:
        raise MeasureError(f"{bottoms.size} band bottoms and {tops.size} band tops")
    spans = tops - bottoms
    if np.any(spans <= 0):
        raise MeasureError(f"band {int(np.argmax(spans <= 0))} does not rise over its fine range")
    return (tops[:-1] - bottoms[1:]) / np.maximum(spans[:-1], spans[1:])


def segment_gains(codes, hertz):
    """Fine gain in Hz a code over each segment between neighbouring measured codes."""
    codes = _finite_line(codes, "codes", 2)
    hertz = _finite_line(hertz, "frequencies", 2)
    if codes.size != hertz.size:
        raise MeasureError(f"{codes.size} codes and {hertz.size} frequencies")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("codes do not increase")
    return np.diff(hertz) / np.diff(codes)


def gain_ratio(codes, hertz):
    """Largest over smallest segment gain; a gain that is not positive fails."""
    gains = segment_gains(codes, hertz)
    if gains.size < 2:
        raise MeasureError("a gain ratio needs at least two segments")
    if np.any(gains <= 0):
        raise MeasureError(f"fine gain is not positive over segment {int(np.argmax(gains <= 0))}")
    return float(gains.max() / gains.min())


def worst(values, largest=False):
    """(index, value) of the least value, or of the largest one."""
    values = _finite_line(values, "values", 1)
    index = int(np.argmax(values) if largest else np.argmin(values))
    return index, float(values[index])


# FINE CONTROL

def cycle_series(t, clock, level, value, start=None, stop=None):
    """(centres, means, swings) of value over each whole clock cycle that lies between start and stop.

    A cycle runs between rising crossings of clock, so its mean drops every harmonic of the clock
    and its swing is the peak-to-peak ripple within that cycle."""
    t, value = _check_waveform(t, value)
    rises = crossings(t, clock, level, "rise")
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if rises.size < 2:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole clock cycles in the span, at least 1 needed")
    centres, means, swings = [], [], []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = (t > first) & (t < last)
        span = np.concatenate(([first], t[inside], [last]))
        values = np.interp(span, t, value)
        centres.append(0.5 * (first + last))
        means.append(np.trapezoid(values, span) / (last - first))
        swings.append(np.ptp(values))
    return np.array(centres), np.array(means), np.array(swings)


def ripple(t, clock, level, value, start, stop, cycles=2):
    """Largest peak-to-peak swing of value within one clock cycle, over the whole cycles from start to stop."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles}")
    _, _, swings = cycle_series(t, clock, level, value, start, stop)
    if swings.size < cycles:
        raise MeasureError(f"{swings.size} whole cycles from {start:.4g} to {stop:.4g} s, {cycles} needed")
    return float(swings.max())


def _exponentials(x, fast_share, fast_tau, slow_share, stretch):
    return fast_share * np.exp(-x / fast_tau) + slow_share * np.exp(-x / (fast_tau * stretch))


def settling(times, values, step_s, final, least=8):
    """Settling of a step response towards a known final value, fitted by least squares.

    The error from final, normalised to its first sample, is fitted once with a single exponential
    (tau_s) and once with a fast and a slow one of the same sign, the slow one at least twice as
    long (fast_tau_s, slow_tau_s, and slow_share of the slow one in the step). A response that
    covers less than 1 - 1/e^2 of the step (Unsettled), or that both fits miss by over 5%, fails."""
    from scipy.optimize import curve_fit

    times, values = _check_waveform(times, values)
    if not (math.isfinite(step_s) and math.isfinite(final)):
        raise MeasureError(f"bad step time {step_s} or final value {final}")
    after = times > step_s
    if np.count_nonzero(after) < least:
        raise MeasureError(f"{np.count_nonzero(after)} samples after the step, at least {least} needed")
    x, error = times[after] - step_s, values[after] - final
    if error[0] == 0:
        raise MeasureError("the response starts at its final value")
    error = error / error[0]
    if error[-1] > math.exp(-2):
        raise Unsettled(f"the response covers only {100 * (1 - error[-1]):.0f}% of the step, "
                        f"too little to fit a time constant")

    # Time in units of the span, so the fit's parameters share one scale.
    span = x[-1]
    x = x / span

    def rms(model, parameters):
        return float(np.sqrt(np.mean((error - model(x, *parameters)) ** 2)))

    single = lambda x, share, tau: share * np.exp(-x / tau)
    try:
        (share, tau), _ = curve_fit(single, x, error, p0=(1.0, 0.25), bounds=((0, 1e-4), (10, 100)))
        pairs = [curve_fit(_exponentials, x, error, p0=start, bounds=((0, 1e-4, 0, 2.0), (10, 100, 10, 1e3)))[0]
                 for start in ((0.9, tau * 0.7, 0.1, 4.0), (0.5, tau * 0.5, 0.5, 3.0), (0.2, tau * 0.3, 0.8, 2.5))]
    except (RuntimeError, ValueError) as failure:
        raise MeasureError(f"settling fit failed: {failure}") from failure
    one = rms(single, (share, tau))
    pair = min(pairs, key=lambda parameters: rms(_exponentials, parameters))
    two = rms(_exponentials, pair)
    if min(one, two) > 0.05:
        raise MeasureError(f"one exponential misses the response by {100 * one:.1f}% of the step "
                           f"and two by {100 * two:.1f}%")

    # A slow pole counts only where one exponential misses by over 0.1% of the step and the pair
    # halves that, and always where one misses by over 5%.
    if one <= 0.05 and (one < 1e-3 or two > 0.5 * one):
        return dict(tau_s=float(tau * span), fast_tau_s=float(tau * span), slow_tau_s=float(tau * span),
                    slow_share=0.0, residual=one)
    fast_share, fast_tau, slow_share, stretch = pair
    return dict(tau_s=float(tau * span), fast_tau_s=float(fast_tau * span), slow_tau_s=float(fast_tau * stretch * span),
                slow_share=float(slow_share / (fast_share + slow_share)), residual=one)


# DEVICE VOLTAGES

def cycle_extremes(t, clock, level, signals, skip=0):
    """{name: (least, largest)} of each signal over the whole clock cycles after the first skip rising crossings.

    The span runs from a rising crossing of clock to its last one, its ends interpolated, so the
    start of a run and its tail past the last edge are left out."""
    if int(skip) != skip or skip < 0:
        raise MeasureError(f"skip must be a whole number of crossings, not {skip}")
    if not signals:
        raise MeasureError("no signals to measure")
    t, clock = _check_waveform(t, clock)
    rises = crossings(t, clock, level, "rise")[int(skip):]
    if rises.size < 2:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole clock cycles after the first {skip} rising crossings, "
                           f"at least 1 needed")
    start, stop = rises[0], rises[-1]
    span = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    found = {}
    for name, values in signals.items():
        _, values = _check_waveform(t, values)
        values = np.interp(span, t, values)
        found[name] = (float(values.min()), float(values.max()))
    return found


def terminal_peak(t, clock, level, columns, devices, skip=0):
    """(volts, device, pair) of the largest drain-to-source or drain-to-gate voltage, as a magnitude,
    over every device and the whole clock cycles after the first skip rising crossings.

    devices maps each device to the names of its drain, gate and source waveforms in columns."""
    if not devices:
        raise MeasureError("no devices to measure")
    differences = {}
    for device, terminals in devices.items():
        if len(terminals) != 3:
            raise MeasureError(f"{device}: {len(terminals)} terminals given, drain, gate and source needed")
        missing = [name for name in terminals if name not in columns]
        if missing:
            raise MeasureError(f"{device}: no waveform {missing[0]!r}")
        drain, gate, source = (_check_waveform(t, columns[name])[1] for name in terminals)
        differences[device, "drain to source"] = drain - source
        differences[device, "drain to gate"] = drain - gate
    extremes = cycle_extremes(t, clock, level, differences, skip)
    (device, pair), (least, largest) = max(extremes.items(), key=lambda item: max(-item[1][0], item[1][1]))
    return max(-least, largest), device, pair
