import math

import numpy as np

LEGAL_CYCLE = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000)
REJOIN_CYCLES = 5


class DecodeError(ValueError):
    pass


def next_state(state):
    j0, j1, j2, j3 = ((state >> k) & 1 for k in range(4))
    d0 = (1 - j3) & (j1 | (1 - j2))
    return ((state << 1) & 0b1110) | d0


def start_levels(state, prescaler, outputs):
    """{node: level as a share of the supply} that holds pcl_prescaler in state with its clock low.

    prescaler is the instance path with its dot, outputs the nets on j0..j3. Stage 1 holds ~D,
    stage 2 is precharged and stage 3 holds ~Q. The parent's names must be used for q and qb,
    since an .ic on the flop's own port names is ignored."""
    j = [(state >> k) & 1 for k in range(4)]
    d = [(1 - j[3]) & (j[1] | (1 - j[2])), j[0], j[1], j[2]]
    levels = {}
    for k in range(4):
        flop = f"{prescaler}xstage{k}."
        levels.update({flop + "n1": 1 - d[k], flop + "n2": 1, flop + "n3": 1 - j[k], flop + "mid3": 0,
                       outputs[k]: j[k], f"{prescaler}qb{k}": 1 - j[k]})
    return levels


def legal_successor(state):
    return LEGAL_CYCLE[(LEGAL_CYCLE.index(state) + 1) % len(LEGAL_CYCLE)]


def bits(state):
    return format(state, "04b")


def parse_state(text):
    if len(text) != 4 or set(text) - {"0", "1"}:
        raise ValueError(f"state {text!r} is not four binary digits J3J2J1J0")
    return int(text, 2)


def _array(name, values):
    if values is None:
        raise DecodeError(f"waveform {name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise DecodeError(f"waveform {name} is empty")
    if not np.all(np.isfinite(array)):
        raise DecodeError(f"waveform {name} holds non-finite values")
    return array


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_states(time, clk, j, vdd, cycles, margin=0.2):
    """States J[3:0] just before each rising clock edge; j is the list j0..j3.

    Entry 0 is the state before the first edge. Each bit is read at 0.1 and
    0.3 of a period ahead of the edge, and both reads must sit within margin*vdd
    of the same rail.
    """
    time = _array("time", time)
    clk = _array("clk", clk)
    if j is None or len(j) != 4:
        raise DecodeError("need exactly four bit waveforms j0..j3")
    j = [_array(f"j{k}", wave) for k, wave in enumerate(j)]
    for name, wave in [("clk", clk)] + [(f"j{k}", w) for k, w in enumerate(j)]:
        if wave.size != time.size:
            raise DecodeError(f"waveform {name} has {wave.size} points, time has {time.size}")
    if np.any(np.diff(time) <= 0):
        raise DecodeError("time is not strictly increasing")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise DecodeError(f"supply {vdd} is not a positive voltage")

    edges = rising_edges(time, clk, vdd / 2)
    if edges.size < cycles + 1:
        raise DecodeError(f"found {edges.size} rising clock edges, need {cycles + 1}")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) - period) > 0.1 * period):
        raise DecodeError("clock edges are not evenly spaced")

    states = []
    for edge in edges[:cycles + 1]:
        state = 0
        for k, wave in enumerate(j):
            reads = np.interp([edge - 0.1 * period, edge - 0.3 * period], time, wave)
            if np.all(reads > (1 - margin) * vdd):
                state |= 1 << k
            elif not np.all(reads < margin * vdd):
                raise DecodeError(
                    f"j{k} before the edge at {edge:.4g} s reads {reads[0]:.3f} V and "
                    f"{reads[1]:.3f} V, not settled at one rail")
        states.append(state)
    return states


def check_sequence(states, start=None, rejoin=REJOIN_CYCLES, hold=len(LEGAL_CYCLE)):
    """Failures of a decoded state sequence; an empty list is a pass."""
    failures = []
    if len(states) < rejoin + hold + 1:
        return [f"{len(states)} states decoded, need {rejoin + hold + 1}"]
    if start is not None and states[0] != start:
        failures.append(f"started in {bits(states[0])}, not {bits(start)}")
    for k, (now, after) in enumerate(zip(states, states[1:])):
        if after != next_state(now):
            failures.append(f"cycle {k + 1}: {bits(now)} -> {bits(after)}, "
                            f"logic gives {bits(next_state(now))}")
    entry = next((k for k, s in enumerate(states) if s in LEGAL_CYCLE), None)
    if entry is None or entry > rejoin:
        failures.append(f"not in the legal cycle within {rejoin} cycles")
    else:
        for now, after in zip(states[entry:], states[entry + 1:]):
            if after != legal_successor(now):
                failures.append(f"left the legal cycle at {bits(now)} -> {bits(after)}")
                break
    return failures


def entry_cycle(states):
    return next((k for k, s in enumerate(states) if s in LEGAL_CYCLE), None)
