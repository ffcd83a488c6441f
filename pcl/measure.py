import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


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


def count_devices(netlist_text, top=None, strict=False):
    """Transistor instances (N or M lines) in a flattened SPICE netlist.

    Counting starts from the top-level lines, or from subcircuit top if given.
    An X instance of a subcircuit not defined in the text counts nothing, or
    fails when strict is set.
    """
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

    totals = {}

    def count(lines, path):
        total = 0
        for line in lines:
            letter = line[0].lower()
            if letter in "nm":
                total += 1
            elif letter == "x":
                target = _instance_target(line)
                if target in path:
                    raise MeasureError(f"subcircuit {target} instantiates itself")
                if target in definitions:
                    if target not in totals:
                        totals[target] = count(definitions[target], path + (target,))
                    total += totals[target]
                elif strict:
                    raise MeasureError(f"subcircuit {target} is not defined")
        return total

    if top is None:
        return count(top_lines, ())
    if top.lower() not in definitions:
        raise MeasureError(f"subcircuit {top} is not defined")
    return count(definitions[top.lower()], (top.lower(),))
