import bisect
import itertools
import math
from dataclasses import dataclass, field
from functools import partial

import numpy as np

from . import model

SPAN = model.ERROR_CYCLES       # 1 us of reference cycles
SETTLE = 64                     # cycles after lock before a measured case starts
LASTING = 1.0                   # seconds: a step that outlasts any run
GATE_MARGIN = 1.005

EXCURSION_LONG_S = (model.LASTING_S, 20e-6)
RELOCK_DROOP_S = 2e-6
MODES = (False, True)           # ride off, ride on

STEP_MV = (2, 4, 5, 6, 7, 7.5, 10, 20, 35)
STEP_N16 = (128, 192, 256)
STEP_WATCH = 1000               # 4 us

DRIFT_V = 0.035
DRIFT_S = 30e-6
DRIFT_STAIRS = 140
DRIFT_N16 = (128, 160, 192, 224, 256)
SUPPLY_RANGE = (0.665, 0.735)   # vtile, 0.7 V +-5%; a drift that ends outside it is printed, not bound

CARRY_LANDING = 32
CARRY_BACK = 150
CARRY_TOLERANCE = 0.003
CARRY_GATE = 100

OFFSET_V = 0.010
OFFSET_WATCH = 600              # 2.4 us, so a relock held as an excursion still reads a time
OFFSET_SWEEP_MV = (2, 3.5, 5, 7, 10, 15, 20, 25, 30, 35)
OFFSET_SMALL_MV = 10            # the sweep's part that relock_offset_small binds
OFFSET_PAIRED_MV = (0, 2, 3.5, 5, 7, 10)   # gos from the far end and between stored points
OFFSET_PHASES = (0.0, 0.25, 0.5, 0.75)     # ring cycles at power-up
POINT_N16 = tuple(range(128, 257))         # a point stored at every N
POINT_MV = (2, 3.5, 5, 7, 10)
POINT_PHASES = (0.0, 0.5)                  # where one direction of offset is within the tolerance
POINT_WATCH = 250              # 1 us, then on until lock or cal_fail
LOCK_WATCH = 800               # past the logic's calibration time-out of 768 cycles
RELOCK_BOUND_S = 400e-9
# The top of band 31 at ss against slow_cold (-40 C), schematic: 4.3287 GHz (tuning at ss) over
# 5.152 GHz (crossings). A point stored cold and used hot sits that far slow, which the sweep
# stands in for by the supply offset that moves the ring as much at 4 GHz.
TEMPERATURE_RATIO = 4.3287 / 5.152

SMALL_STEP_V = 0.004
SMALL_STEP_S = 3e-6


# LOOP

@dataclass
class Command:
    cycle: int
    kind: str               # start, go, preset or target
    before: int             # N16 before the command
    after: int              # N16 it asks for


class Commands(list):
    """The commands written to a loop from now on, with the N16 each leaves behind.

    A go's N16 is the one its point was stored at; points stored before the log began are given."""

    def __init__(self, loop, points=None):
        super().__init__()
        self.points = dict(points or {})
        self.target = loop.target
        write = loop.write

        def logged(address, data):
            write(address, data)
            self.note(loop.last.cycle, address, data)

        # An instance attribute, so the loop's own methods write through the log too
        loop.write = logged

    def note(self, cycle, address, data):
        before = self.target
        if address == model.TARGET and 128 <= data <= 256:
            self.target = data
            self.append(Command(cycle, "target", before, data))
        elif address == model.COMMAND:
            point = data >> 8 & 3
            if data & model.STORE:
                self.points[point] = self.target
            if data & model.START:
                self.append(Command(cycle, "start", before, self.target))
            elif data & model.GO:
                self.target = self.points.get(point, self.target)
                self.append(Command(cycle, "go", before, self.target))
            elif data & model.PRESET:
                self.append(Command(cycle, "preset", before, self.target))


class SupplyLoop(model.Loop):
    """The model's loop with its commands logged, the ride bit set before any lock when asked, and
    its supply read from a table of the excursions.

    A drift is a staircase of many lasting steps, and the model's sum over every step at every
    substep would more than double the cost of a cycle, so the sum is taken once between each pair of
    step edges."""

    def __init__(self, fit, start_phase=0.0, *, seed=0, ride=False):
        self._tabulated = -1
        self._edges, self._levels = [], [0]
        super().__init__(fit, start_phase, seed=seed)
        self.commands = Commands(self)
        if ride:
            self.ride = True
            self.enable()

    def _tabulate(self):
        self._edges = sorted({time for start, end, _ in self.excursions for time in (start, end)})
        self._levels = [0] + [sum(volts for start, end, volts in self.excursions if start <= time < end)
                              for time in self._edges]
        self._tabulated = len(self.excursions)

    def supply(self, time):
        if len(self.excursions) != self._tabulated:
            self._tabulate()
        return self.vtile + self._levels[bisect.bisect_right(self._edges, time)]


def target_hz(n16):
    return n16 / 16 * model.F_REF


def settled_loop(fit, n16, start_phase, *, seed=0, ride=False):
    loop = model.locked_loop(fit, n16, start_phase, seed=seed, make_loop=partial(SupplyLoop, ride=ride))
    loop.run(SETTLE)
    return loop


# MEASUREMENTS

def _index(records, cycle):
    if not records:
        raise ValueError("no records")
    index = cycle - records[0].cycle
    if not 0 <= index < len(records) or records[index].cycle != cycle:
        raise ValueError(f"no record of reference edge {cycle}")
    return index


def _consecutive(records, least=2):
    if len(records) < least:
        raise ValueError(f"{len(records)} records, fewer than the {least} needed")
    cycles = np.fromiter((record.cycle for record in records), float, len(records))
    if np.any(np.diff(cycles) != 1):
        raise ValueError("the records are not consecutive reference edges")


def _series(records, name):
    values = np.fromiter((getattr(record, name) for record in records), float, len(records))
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the records hold a {name} that is not finite")
    return values


def _hertz(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"target {value!r} is not a positive frequency")
    return float(value)


def locked_span_error(records, target, span=SPAN):
    """Signed mean error in % over the span of `span` reference cycles, every one with lock high
    and no ride, that lies furthest from target; None when no such span exists.

    The lock and holding of an edge's record hold over the cycle after it, so a span from edge i
    to edge i + span takes records i to i + span - 1."""
    target = _hertz(target)
    _consecutive(records, span + 1)
    phase, time = _series(records, "phase"), _series(records, "time_s")
    good = np.array([record.lock == 1 and not record.holding for record in records], int)
    bad_before = np.concatenate([[0], np.cumsum(1 - good)])
    starts = np.arange(len(records) - span)
    clean = bad_before[starts + span] - bad_before[starts] == 0
    if not clean.any():
        return None
    starts = starts[clean]
    errors = (phase[starts + span] - phase[starts]) / (time[starts + span] - time[starts]) / target - 1
    return float(100 * errors[np.argmax(np.abs(errors))])


def mean_error(records, first, cycles, target):
    """Mean error in % of the ring from edge `first` over `cycles` reference cycles, from the exact phase."""
    target = _hertz(target)
    start = _index(records, first)
    if cycles < 1 or start + cycles >= len(records):
        raise ValueError(f"{cycles} cycles from edge {first} run past the records")
    taken = records[start:start + cycles + 1]
    _consecutive(taken)
    phase, time = _series(taken, "phase"), _series(taken, "time_s")
    return float(100 * ((phase[-1] - phase[0]) / (time[-1] - time[0]) / target - 1))


def unlocked_cycles(records, first, cycles):
    """Cycles without lock from edge `first` over `cycles` reference cycles."""
    start = _index(records, first)
    if cycles < 1 or start + cycles > len(records):
        raise ValueError(f"{cycles} cycles from edge {first} run past the records")
    return sum(1 for record in records[start:start + cycles] if record.lock != 1)


def first_lock(records, after):
    """Edge of the first record with lock high after edge `after`, or None."""
    for record in records[_index(records, after) + 1:]:
        if record.lock == 1:
            return record.cycle
    return None


def band_changes(records, after):
    """Edges after edge `after` at which the band differs from the edge before."""
    start = _index(records, after)
    _consecutive(records[start:])
    return [records[i].cycle for i in range(start + 1, len(records)) if records[i].band != records[i - 1].band]


def _following(records, cycle, cycles):
    start = _index(records, cycle)
    if start + cycles >= len(records):
        raise ValueError(f"fewer than {cycles} cycles follow edge {cycle}")
    following = records[start + 1:start + cycles + 1]
    _consecutive(following, 1)
    return _series(following, "mean_hz")


def carry_landing(records, cycle, target, cycles=CARRY_LANDING):
    """Lowest cycle mean error in % over the cycles after a band change at edge `cycle`."""
    target = _hertz(target)
    return float(100 * (_following(records, cycle, cycles).min() / target - 1))


def carry_back(records, cycle, target, cycles=CARRY_BACK, tolerance=CARRY_TOLERANCE):
    """Seconds from a band change at edge `cycle` until every later cycle of `cycles` is within
    tolerance; inf when the last is not."""
    target = _hertz(target)
    return model.settle_time(list(_following(records, cycle, cycles)), target, tolerance)


# GATE

@dataclass
class Window:
    first: int              # edge that opens the first counted cycle
    last: int               # edge that opens the first cycle not counted
    bound_hz: float


def _lock_rises(records, start, end):
    """Index of the first record from start + 1 to end at which lock rises, or end."""
    for i in range(start + 1, end):
        if records[i].lock == 1 and records[i - 1].lock != 1:
            return i
    return end


def _gate_opens(records, start, end):
    """Index from which a cold start's gate counts: where clk_en rises after it fell, or start when
    it never fell; end when it fell and stayed low."""
    fell = False
    for i in range(start + 1, end):
        if records[i].clk_en != 1:
            fell = True
        elif fell:
            return i
    return end if fell else start


def cold_start_window(records, n16):
    """The cycles of a cold start from the gate's opening after the gain step to lock, its command
    among the first records."""
    end = _lock_rises(records, 0, len(records) - 1)
    opens = _gate_opens(records, 0, end)
    return Window(records[opens].cycle, records[end].cycle, GATE_MARGIN * target_hz(n16))


def command_windows(records, commands):
    """Each command's window: a start's from the gate's opening to lock; a go's, preset's or
    TARGET write's from its edge until lock rises again, with the bound at the higher of the
    targets before and after it. A window ends at the next command at the latest. A TARGET write
    of the N16 in force moves nothing and has no window."""
    windows = []
    edges = [_index(records, command.cycle) for command in commands] + [len(records) - 1]
    for command, start, following in zip(commands, edges, edges[1:]):
        if command.kind == "target" and command.before == command.after:
            continue
        end = _lock_rises(records, start, following)
        if command.kind == "start":
            opens = _gate_opens(records, start, end)
            windows.append(Window(records[opens].cycle, records[end].cycle, GATE_MARGIN * target_hz(command.after)))
        else:
            bound = GATE_MARGIN * target_hz(max(command.before, command.after))
            windows.append(Window(records[start].cycle, records[end].cycle, bound))
    return windows


def carry_windows(records, carries, n16, cycles=CARRY_GATE):
    """The `cycles` cycles after each carry, bound by the present target."""
    last = records[-1].cycle
    return [Window(cycle, min(cycle + cycles, last), GATE_MARGIN * target_hz(n16)) for cycle in carries]


def gate_overshoot(records, windows, skip=()):
    """Cycles in the windows with clk_en high and the ring above the window's bound, leaving out
    cycles that overlap an excursion (start s, end s, volts) of `skip`. A window ends where an
    excursion of `skip` starts inside it, since what follows is the excursion's, which its own rows
    bound.

    The gate's level in an edge's record holds over the cycle that the next record's mean covers."""
    count = 0
    for window in windows:
        start, end = _index(records, window.first), _index(records, window.last)
        bound = _hertz(window.bound_hz)
        cut = min((begin for begin, _, _ in skip if begin >= records[start].time_s), default=math.inf)
        for i in range(start, end):
            before, after = records[i], records[i + 1]
            if after.cycle != before.cycle + 1 or not math.isfinite(after.mean_hz):
                raise ValueError(f"the records at edge {before.cycle} are not consecutive or not finite")
            if before.time_s >= cut:
                break
            if before.clk_en != 1 or after.mean_hz <= bound:
                continue
            if any(begin < after.time_s and finish > before.time_s for begin, finish, _ in skip):
                continue
            count += 1
    return count


def loop_gate(loop, skip=()):
    return gate_overshoot(loop.records, command_windows(loop.records, loop.commands), skip)


# EXCURSIONS IN BOTH MODES

@dataclass
class ModeExcursion:
    ride: bool
    case: model.Excursion
    gate_cycles: int


def mode_excursion(fit, n16, volts, length_s, *, ride, relock=False, offset_s=0.0, start_phase=0.0):
    case, loop, _ = model.excursion(fit, n16, volts, length_s, relock=relock, offset_s=offset_s,
                                    start_phase=start_phase, make_loop=partial(SupplyLoop, ride=ride))
    return ModeExcursion(ride, case, loop_gate(loop, loop.excursions))


def short_excursions(fit, start_phase=0.0, offsets=model.EXCURSION_OFFSETS_S):
    """model.excursions' short cases in the default mode and in the ride mode."""
    found = []
    for ride in MODES:
        for length in model.EXCURSION_LENGTHS_S:
            for volts in (-model.EXCURSION_V, model.EXCURSION_V):
                for n16 in model.EXCURSION_N16:
                    for offset in offsets:
                        found.append(mode_excursion(fit, n16, volts, length, ride=ride, offset_s=offset,
                                                    start_phase=start_phase))
                    found.append(mode_excursion(fit, n16, volts, length, ride=ride, relock=True,
                                                start_phase=start_phase))
    return found


def lasting_excursions(fit, start_phase=0.0, offsets=(0.0,)):
    """Excursions that outlast the hold: +-35 mV of 5 us at each offset and of 20 us at the first,
    locked, and a droop of 2 us that starts within a relock, in each mode."""
    found = []
    for ride in MODES:
        for length, taken in zip(EXCURSION_LONG_S, (offsets, offsets[:1])):
            for volts in (-model.EXCURSION_V, model.EXCURSION_V):
                for n16 in model.EXCURSION_N16:
                    for offset in taken:
                        found.append(mode_excursion(fit, n16, volts, length, ride=ride, offset_s=offset,
                                                    start_phase=start_phase))
        for n16 in model.EXCURSION_N16:
            found.append(mode_excursion(fit, n16, -model.EXCURSION_V, RELOCK_DROOP_S, ride=ride, relock=True,
                                        start_phase=start_phase))
    return found


# LASTING STEPS

@dataclass
class Step:
    n16: int
    volts: float
    truth_pct: float        # worst locked span's mean error, nan without a locked span
    unlocked: int           # cycles without lock after the step
    gate_cycles: int


def lasting_step(fit, n16, volts, start_phase=0.0):
    """A step of the supply that stays, from a settled lock, watched for STEP_WATCH cycles."""
    loop = settled_loop(fit, n16, start_phase)
    loop.excursion(loop.last.time_s, LASTING, volts)
    first = loop.last.cycle
    loop.run(STEP_WATCH)
    truth = locked_span_error(loop.records, target_hz(n16))
    return Step(n16, volts, math.nan if truth is None else truth, unlocked_cycles(loop.records, first, STEP_WATCH),
                loop_gate(loop, loop.excursions))


def lasting_steps(fit, start_phase=0.0, steps_mv=STEP_MV, targets=STEP_N16):
    return [lasting_step(fit, n16, sign * millivolts / 1000, start_phase)
            for n16 in targets for millivolts in steps_mv for sign in (-1, 1)]


# DRIFTS

@dataclass
class Carry:
    cycle: int
    band_from: int
    band_to: int
    low_pct: float          # lowest cycle within CARRY_LANDING cycles after
    back_s: float           # until every later cycle of CARRY_BACK is within CARRY_TOLERANCE


@dataclass
class Drift:
    n16: int
    volts: float
    error_pct: float        # over the 1 us after the ramp ends
    unlocked: int           # cycles of that 1 us without lock
    truth_pct: float        # worst locked span over the whole run, nan without one
    carries: list = field(default_factory=list)
    gate_cycles: int = 0    # from the cold start
    carry_gate_cycles: int = 0
    locked_at_end: int = 1  # lock at the last cycle of the 1 us after the ramp
    bound: bool = True      # the ramp ends within the supply's tolerance


def drift(fit, n16, volts, start_phase=0.0, length_s=DRIFT_S, stairs=DRIFT_STAIRS):
    """A ramp of the supply by volts over length_s from a settled lock, as a staircase of lasting
    steps, then held for 1 us and the carries' watch.

    Carries are taken up to the end of the 1 us after the ramp, so each has its full watch."""
    loop = settled_loop(fit, n16, start_phase)
    begin = loop.last.time_s
    for stair in range(stairs):
        loop.excursion(begin + (stair + 1) * length_s / stairs, LASTING, volts / stairs)
    ramp_end = begin + length_s
    loop.run(int(math.ceil((ramp_end - begin) / model.REF_PERIOD)))
    end = next(record.cycle for record in reversed(loop.records) if record.time_s <= ramp_end)
    loop.run(end + SPAN + CARRY_BACK - loop.last.cycle)
    records, target = loop.records, target_hz(n16)
    start = next(command.cycle for command in reversed(loop.commands) if command.kind == "start")
    locked = first_lock(records, start)
    changes = [cycle for cycle in band_changes(records, locked) if cycle <= end + SPAN]
    carries = [Carry(cycle, records[_index(records, cycle) - 1].band, records[_index(records, cycle)].band,
                     carry_landing(records, cycle, target), carry_back(records, cycle, target)) for cycle in changes]
    truth = locked_span_error(records, target)
    last = records[_index(records, end) + SPAN - 1]
    low, high = SUPPLY_RANGE
    return Drift(n16, volts, mean_error(records, end, SPAN, target), unlocked_cycles(records, end, SPAN),
                 math.nan if truth is None else truth, carries, loop_gate(loop),
                 gate_overshoot(records, carry_windows(records, changes, n16)), last.lock,
                 low - 1e-9 <= fit.vdd + volts <= high + 1e-9)


def drifts(fit, start_phase=0.0, targets=DRIFT_N16):
    return [drift(fit, n16, sign * DRIFT_V, start_phase) for sign in (1, -1) for n16 in targets]


# RELOCK TO OFFSET POINTS

@dataclass
class OffsetRelock:
    n16: int
    volts: float            # supply against nominal when the point was stored
    from_n16: int
    settle_s: float         # from go until every later cycle of OFFSET_WATCH is within tolerance
    gate_cycles: int        # from the point's store start, the far start and the go
    clk_out_s: float = math.nan   # from go until clk_out runs for good within tolerance
    start_phase: float = 0.0
    paired: bool = False    # a go from another stored point, not from a cold start


def _watched_go(loop, point, n16, volts, from_n16, start_phase, paired, watch=OFFSET_WATCH, until_lock=False):
    """A go to point watched for watch cycles, as an OffsetRelock without its gate count; with
    until_lock the watch goes on until lock or cal_fail, up to past the calibration's time-out, and
    a go that never locks has no clk_out time (inf)."""
    loop.go(point)
    command = _index(loop.records, loop.last.cycle)
    loop.run(watch)
    if until_lock and not any(record.lock for record in loop.records[command:]):
        loop.run_until_lock(LOCK_WATCH)
        loop.run(1)
    watched = loop.records[command:]
    if not all(math.isfinite(record.mean_hz) for record in watched[1:]):
        raise ValueError("a cycle frequency after the go is not finite")
    target = target_hz(n16)
    clk_out = model.clk_out_time(watched, target)
    if until_lock and not any(record.lock for record in watched):
        clk_out = math.inf      # never locked: cal_fail follows
    return OffsetRelock(n16, volts, from_n16, model.settle_time([record.mean_hz for record in watched[1:]], target),
                        0, clk_out, start_phase, paired)


def offset_relocks(fit, volts, start_phase=0.0, targets=model.STORED_N16, left_out=None, pairs=False,
                   watch=OFFSET_WATCH, until_lock=False):
    """Points calibrated and stored with vtile volts off nominal, each reached by a go from a cold
    start at the far end of the range of N at nominal supply, and with pairs by a go between every
    ordered pair of them after (go to the first, lock, SETTLE cycles, go to the second). Each go
    is watched as _watched_go watches it.

    A point that the ring cannot reach at a store supply outside the supply's tolerance is left
    out and its N16 appended to left_out; within the tolerance it raises."""
    if len(targets) > 4:
        raise ValueError(f"{len(targets)} targets for four points")
    loop = SupplyLoop(fit, start_phase)
    loop.droop(-volts)
    stored = {}
    low, high = SUPPLY_RANGE
    for point, n16 in enumerate(targets):
        first = loop.last.cycle
        loop.start(n16)
        if loop.run_until_lock(model.COLD_LIMIT) is None:
            if left_out is None or low - 1e-9 <= fit.vdd + volts <= high + 1e-9:
                raise RuntimeError(f"no lock at N16 = {n16} with vtile {volts * 1e3:+.0f} mV off nominal")
            left_out.append(n16)
            continue
        loop.run(16)
        loop.store(point)
        loop.run(2)
        stored[point] = (first, loop.last.cycle)
    loop.droop(0.0)
    found = []      # (case, spans whose gate windows count for it)
    for point, n16 in enumerate(targets):
        if point not in stored:
            continue
        first = loop.last.cycle
        other = 256 if n16 - 128 < 256 - n16 else 128
        loop.start(other)
        if loop.run_until_lock(model.COLD_LIMIT) is None:
            raise RuntimeError(f"no lock at N16 = {other}")
        loop.run(SETTLE)
        case = _watched_go(loop, point, n16, volts, other, start_phase, False, watch, until_lock)
        found.append((case, [stored[point], (first, loop.last.cycle)]))
    for before, after in itertools.permutations(sorted(stored), 2) if pairs else ():
        first = loop.last.cycle
        loop.go(before)
        if loop.run_until_lock(model.COLD_LIMIT) is None:
            raise RuntimeError(f"no lock after go to N16 = {targets[before]}")
        loop.run(SETTLE)
        case = _watched_go(loop, after, targets[after], volts, targets[before], start_phase, True, watch, until_lock)
        found.append((case, [(first, loop.last.cycle)]))
    windows = command_windows(loop.records, loop.commands)
    for case, spans in found:
        taken = [window for window in windows if any(first < window.first <= last for first, last in spans)]
        case.gate_cycles = gate_overshoot(loop.records, taken)
    return [case for case, _ in found]


def temperature_offset_v(fit):
    """Supply offset at the store that leaves the ring TEMPERATURE_RATIO of its target at 4 GHz."""
    sensitivity = _finite(fit.supply_sensitivity(4e9), "supply sensitivity")
    if sensitivity <= 0:
        raise ValueError(f"supply sensitivity {sensitivity} /V does not raise the ring with its supply")
    return (1 / TEMPERATURE_RATIO - 1) / sensitivity


def offset_sweep(fit, start_phase=0.0, sweep_mv=OFFSET_SWEEP_MV):
    """offset_relocks at each offset of the sweep either way and at the temperature offset;
    returns (cases, {volts: N16 left out})."""
    offsets = [sign * millivolts / 1000 for millivolts in sweep_mv for sign in (1, -1)] + [temperature_offset_v(fit)]
    cases, left_out = [], {}
    for volts in offsets:
        missing = []
        cases += offset_relocks(fit, volts, start_phase, left_out=missing)
        if missing:
            left_out[volts] = missing
    return cases, left_out


def offset_phases(fit, phases=OFFSET_PHASES, offsets_mv=OFFSET_PAIRED_MV):
    """offset_relocks with pairs at each offset either way and each start phase."""
    offsets = sorted({sign * millivolts / 1000 for millivolts in offsets_mv for sign in (1, -1)})
    return [case for phase in phases for volts in offsets
            for case in offset_relocks(fit, volts, phase, pairs=True)]


def point_offsets(fit, offsets_mv=POINT_MV):
    """The offsets either way whose store supply lies within the supply's tolerance."""
    low, high = SUPPLY_RANGE
    offsets = sorted(sign * millivolts / 1000 for millivolts in offsets_mv for sign in (1, -1))
    return [volts for volts in offsets if low - 1e-9 <= fit.vdd + volts <= high + 1e-9]


def point_relocks(fit, phases=POINT_PHASES, offsets_mv=POINT_MV, targets=POINT_N16):
    """offset_relocks to a point stored at every N16 of targets, four a loop, at each offset of
    point_offsets, each go watched until lock or cal_fail: at each start phase where one direction
    of offset lies within the tolerance, and at the first alone where both do, so every corner
    runs as many gos."""
    offsets = point_offsets(fit, offsets_mv)
    if len(offsets) == 2 * len(offsets_mv):
        phases = phases[:1]
    return [case for phase in phases for volts in offsets
            for first in range(0, len(targets), 4)
            for case in offset_relocks(fit, volts, phase, targets[first:first + 4], watch=POINT_WATCH,
                                       until_lock=True)]


def worst_relock(cases, limit_mv=None):
    """The case of longest settle over the cases whose offset is within limit_mv, a relock that never
    settles (inf) the longest; None for none."""
    for case in cases:
        if math.isnan(case.settle_s) or math.isnan(case.volts):
            raise ValueError(f"relock to N16 = {case.n16} has no settle time or offset")
    taken = [case for case in cases if limit_mv is None or abs(case.volts) * 1e3 <= limit_mv + 1e-6]
    return max(taken, key=lambda case: case.settle_s) if taken else None


def over_relock_bound(seconds):
    """A relock time beyond RELOCK_BOUND_S; a time of whole reference cycles that equals it in
    floating point (100 cycles) is not over."""
    if math.isnan(seconds):
        raise ValueError("a relock time is not a number")
    return seconds > RELOCK_BOUND_S * (1 + 1e-9)


def worst_clk_out(cases):
    """The case of longest clk_out time, a gate or ring that never settles (inf) the longest."""
    if not cases:
        raise ValueError("no cases")
    for case in cases:
        if math.isnan(case.clk_out_s):
            raise ValueError(f"relock to N16 = {case.n16} has no clk_out time")
    return max(cases, key=lambda case: case.clk_out_s)


# SMALL STEP

@dataclass
class SmallStep:
    n16: int
    volts: float
    peak_pct: float         # highest cycle above target after the step is removed
    above_s: float          # time above +0.5% after it is removed
    gate_cycles: int


def small_steps(fit, start_phase=0.0, targets=model.EXCURSION_N16):
    found = []
    for n16 in targets:
        case, loop, _ = model.excursion(fit, n16, -SMALL_STEP_V, SMALL_STEP_S, start_phase=start_phase,
                                        make_loop=SupplyLoop)
        found.append(SmallStep(n16, -SMALL_STEP_V, case.overshoot_pct, case.above_s, loop_gate(loop, loop.excursions)))
    return found


# STORED-POINT RELOCKS AND COLD STARTS

def relock_gate(points, targets=model.STORED_N16, span=model.RELOCK_SPAN):
    """model.relock_times on a loop from model.store_points, with the gate counted over its gos."""
    commands = Commands(points, dict(enumerate(targets)))
    times = model.relock_times(points, targets, span)
    return times, gate_overshoot(points.records, command_windows(points.records, commands))


def cold_start_gate(records, n16):
    """Gate cycles above the bound in a cold start of model.cold_start."""
    return gate_overshoot(records, [cold_start_window(records, n16)])


# FIGURES

def _finite(value, name):
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise ValueError(f"{name} {value!r} is not a number")
    return value


def worst_truth(cases):
    """(|mean error| %, case) of the locked span furthest off over cases with a truth_pct; None
    when no case had a locked span."""
    if not cases:
        raise ValueError("no cases")
    spanned = [case for case in cases if not math.isnan(case.truth_pct)]
    if not spanned:
        return None
    case = max(spanned, key=lambda case: abs(case.truth_pct))
    return abs(case.truth_pct), case


def drift_figure(case):
    """|Mean error| % over the 1 us after the ramp, or 100 when lock is low at its end.

    A carry near the ramp's end may still be settling early in that 1 us; its cycles count in the
    mean, and the drift must end with lock high."""
    error = abs(_finite(case.error_pct, "drift error"))
    return error if case.locked_at_end == 1 else 100.0


def worst_drift(drifts):
    """The worst figure over the drifts that end within the supply's tolerance."""
    bound = [case for case in drifts if case.bound]
    if not bound:
        raise ValueError("no drift ends within the supply's tolerance")
    case = max(bound, key=drift_figure)
    return drift_figure(case), case


def worst_carries(drifts):
    """((lowest landing %, drift, carry), (longest time back s, drift, carry)) over every carry of
    the drifts; None when they made none."""
    if not drifts:
        raise ValueError("no drifts")
    carries = [(drift, carry) for drift in drifts for carry in drift.carries]
    if not carries:
        return None
    for drift, carry in carries:
        _finite(carry.low_pct, "carry landing")
        _finite(carry.back_s, "carry time back")
    low = min(carries, key=lambda pair: pair[1].low_pct)
    back = max(carries, key=lambda pair: pair[1].back_s)
    return (low[1].low_pct, *low), (back[1].back_s, *back)
