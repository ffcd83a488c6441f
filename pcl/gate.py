import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .measure import MeasureError

EDGE_S = 10e-12  # enable source's edge
CLOSE_CYCLES = 3  # ring periods from the enable's fall to the last pulse that may start
OPEN_CYCLES = 3  # ring periods from the enable's rise to the first pulse that must start


# TOGGLE PLAN

def phases(count, rng):
    """count phases in [0, 1), one in each of count equal slots of the cycle, in a random order."""
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a whole number from 1 up, not {count!r}")
    return rng.permutation((np.arange(count) + rng.uniform(size=count)) / count)


@dataclass
class Plan:
    closes: np.ndarray  # times at which the enable source falls, mid-edge
    opens: np.ndarray  # times at which it rises again
    stop_s: float


def plan(start_s, period_s, close_phases, open_phases, low_cycles, high_cycles):
    """Toggle k closes at close_phases[k] of cycle k (low_cycles + high_cycles) after start_s and
    opens at open_phases[k] of the cycle low_cycles later. The run ends high_cycles and one more after
    the last open, so its last pulse ends inside the record."""
    close_phases, open_phases = np.asarray(close_phases, float), np.asarray(open_phases, float)
    if close_phases.shape != open_phases.shape or close_phases.ndim != 1 or close_phases.size == 0:
        raise ValueError("close and open phases must be two lists of the same length")
    if not np.all((close_phases >= 0) & (close_phases < 1) & (open_phases >= 0) & (open_phases < 1)):
        raise ValueError("every phase must lie in [0, 1)")
    if not (period_s > 0 and low_cycles > CLOSE_CYCLES and high_cycles > OPEN_CYCLES):
        raise ValueError(f"a positive period and more than {CLOSE_CYCLES} low and {OPEN_CYCLES} high cycles needed")
    slots = start_s + np.arange(close_phases.size) * (low_cycles + high_cycles) * period_s
    closes = slots + close_phases * period_s
    opens = slots + (low_cycles + open_phases) * period_s
    return Plan(closes, opens, float(opens[-1] + (high_cycles + 1) * period_s))


def source(high, toggles):
    """ngspice pwl text of an enable that starts high and falls at each close and rises at each open."""
    points = [(0.0, high)]
    for close, reopen in zip(toggles.closes, toggles.opens):
        for mid, level in ((close, 0.0), (reopen, high)):
            points += [(mid - EDGE_S / 2, points[-1][1]), (mid + EDGE_S / 2, level)]
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


# PULSES

def pulses(time, clock):
    """(starts, ends) of every high pulse of clock around zero that starts and ends inside the record.

    Every crossing counts, with no hysteresis, so a runt that only just crosses is a pulse."""
    time, clock = measure._check_waveform(time, clock)
    rises = measure.crossings(time, clock, 0.0, "rise", margin=0.0)
    falls = measure.crossings(time, clock, 0.0, "fall", margin=0.0)
    if rises.size == 0:
        return rises, rises
    falls = falls[falls > rises[0]]
    if rises.size == falls.size + 1:
        rises = rises[:-1]
    if rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError("rising and falling crossings do not alternate")
    return rises, falls


@dataclass
class Reading:
    shortest: float  # shortest pulse as a share of the period, 0 where the gate failed to open
    runts: int  # pulses that start after the gate must be closed and before the enable rises
    pulses: int
    missed_opens: int  # toggles after which no pulse starts within OPEN_CYCLES
    widths: np.ndarray  # every pulse as a share of the period
    latest_close: float  # latest start of a pulse after a close, in periods after it


def judge(time, clock, closes, opens, period_s):
    """Pulses of clock (the output less half its supply) against the enable's toggles."""
    time, clock = measure._check_waveform(time, clock)
    closes, opens = np.asarray(closes, float), np.asarray(opens, float)
    if not (math.isfinite(period_s) and period_s > 0):
        raise MeasureError(f"period must be positive, not {period_s}")
    if closes.ndim != 1 or closes.shape != opens.shape or closes.size == 0:
        raise MeasureError("closes and opens must be two lists of the same length")
    if not (np.all(np.isfinite(closes)) and np.all(np.isfinite(opens))):
        raise MeasureError("non-finite toggle time")
    order = np.column_stack([closes, opens]).ravel()
    if np.any(np.diff(order) <= 0):
        raise MeasureError("closes and opens must alternate, starting with a close")
    if closes[0] <= time[0] or opens[-1] + (OPEN_CYCLES + 1) * period_s > time[-1]:
        raise MeasureError("the record must begin before the first close and run a pulse past the last open")

    starts, ends = pulses(time, clock)
    if starts.size == 0:
        raise MeasureError("no whole pulse in the record")
    widths = (ends - starts) / period_s
    runts, missed, latest = 0, 0, 0.0
    for close, reopen in zip(closes, opens):
        shut = close + CLOSE_CYCLES * period_s
        runts += int(np.count_nonzero((starts >= shut) & (starts < reopen)))
        after = starts[(starts >= close) & (starts < reopen)]
        if after.size:
            latest = max(latest, float(after[-1] - close) / period_s)
        if not np.any((starts >= reopen) & (starts < reopen + OPEN_CYCLES * period_s)):
            missed += 1
    shortest = 0.0 if missed else float(widths.min())
    return Reading(shortest, runts, int(starts.size), missed, widths, latest)


def ring_phases(rises, times):
    """Phase of each time within the ring cycle that holds it, from the ring's rising crossings."""
    rises, times = np.asarray(rises, float), np.asarray(times, float)
    if rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise MeasureError("at least two increasing ring crossings needed")
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise MeasureError("a toggle lies outside the ring's crossings")
    return (times - rises[index]) / (rises[index + 1] - rises[index])
