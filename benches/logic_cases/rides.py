import math

import numpy as np

from pcl import model
from pcl.model import CARRY, FLAGS, LOL_BAND, LOL_HOLD, PIPE, REF_PERIOD

from .common import DROOP_V, ERROR_CYCLES, ERROR_LIMIT, LOCK_SPAN, cold_start, hertz, phases

LONG_CYCLES = 16
LOCK_ERROR = 16            # sixteenths over the lock span
FINE_SETTLE = 8            # edges between the fine code and the band on a move up

# A supply step shows only when a long window that covers it closes. The excursion may begin just
# after a window opens, with a window too little covered to start a ride before the one that does,
# so the edges up to two windows and the pipeline before a ride starts count as the ride's.
RIDE_PENDING = 2 * LONG_CYCLES + PIPE


# RECORD MEASURES

def window_error(record, n16):
    """Error of a closed window in sixteenths of a cycle."""
    return 16 * record.window_count - (16 if record.window_long else 4) * n16


def codes(record):
    return record.band, record.fine_word


def long_windows(loop, first, last=None):
    return [r for r in loop.records[first:last] if r.window_done and r.window_long]


def ride_spans(records):
    """(first edge, last edge) of each ride, holding high on both; the last is None for a ride
    still going at the end of the records."""
    spans, first, previous = [], None, None
    for record in records:
        if previous is not None and record.cycle != previous.cycle + 1:
            raise ValueError(f"the records jump from edge {previous.cycle} to {record.cycle}")
        if record.holding and first is None:
            first = record.cycle
        elif not record.holding and first is not None:
            spans.append((first, previous.cycle))
            first = None
        previous = record
    if first is not None:
        spans.append((first, None))
    return spans


def lock_truth(records, targets, cycles=ERROR_CYCLES, pending=RIDE_PENDING):
    """(spans, worst) over every span of `cycles` reference cycles whose edges all have lock high,
    no ride and one target: how many there are, and (first edge, error as a fraction) of the span
    whose mean ring frequency from the exact phase is furthest from its target, or None.

    The edges up to `pending` before a ride starts count as riding."""
    count = len(records)
    if count == 0 or len(targets) != count:
        raise ValueError(f"{count} records against {len(targets)} targets")
    edges = np.array([record.cycle for record in records])
    phase = np.array([record.phase for record in records], float)
    if np.any(np.diff(edges) != 1):
        raise ValueError("the records are not one a reference edge")
    if not np.all(np.isfinite(phase)) or np.any(np.diff(phase) < 0):
        raise ValueError("the ring phase is not finite and rising")
    if any(not 128 <= n16 <= 256 for n16 in targets):
        raise ValueError("a target lies outside N16 = 128 to 256")
    riding = np.array([bool(record.holding) for record in records])
    for start in np.flatnonzero(riding[1:] & ~riding[:-1]) + 1:
        riding[max(0, start - pending):start] = True
    good = np.array([bool(record.lock) for record in records]) & ~riding
    spans, worst = 0, None
    index = 0
    while index < count:
        if not good[index]:
            index += 1
            continue
        end = index
        while end + 1 < count and good[end + 1] and targets[end + 1] == targets[index]:
            end += 1
        if end - index >= cycles:
            first = np.arange(index, end - cycles + 1)
            errors = (phase[first + cycles] - phase[first]) / (cycles * REF_PERIOD) / hertz(targets[index]) - 1
            at = int(np.argmax(np.abs(errors)))
            spans += len(first)
            if worst is None or abs(errors[at]) > abs(worst[1]):
                worst = (int(edges[first[at]]), float(errors[at]))
        index = end + 1
    return spans, worst


def ride_cycles(records, first, last):
    """Edges in (first, last] at which a ride held the time-out: holding high at the edge before."""
    held = {record.cycle for record in records if record.holding}
    return sum(1 for edge in range(first + 1, last + 1) if edge - 1 in held)


def lock_earned(loop, edge):
    """(earned, error): the back-to-back windows that close the 64 reference cycles up to edge sum
    within one cycle of their target, in sixteenths."""
    total, covered, close = 0, 0, edge
    for record in reversed(loop.records[:edge + 1]):
        if covered >= LOCK_SPAN:
            break
        if not record.window_done:
            continue
        if record.cycle != close:
            return False, None
        length = LONG_CYCLES if record.window_long else LONG_CYCLES // 4
        total += window_error(record, loop.targets[record.cycle - 1])
        covered += length
        close -= length
    return covered == LOCK_SPAN and abs(total) <= LOCK_ERROR, total


def law_holds(before, record, n16):
    """A window integrated by the law, within one LSB of the fine word."""
    divisor = 16 if record.window_long else 4
    expected = before.fine_word - before.gain * window_error(record, n16) / divisor
    return record.band == before.band and abs(record.fine_word - expected) <= 1


def supply_step(loop, edge, cycles, volts):
    """A supply step of volts over the ring cycles after edge, for cycles of them."""
    loop.excursion(edge * REF_PERIOD, cycles * REF_PERIOD, volts)


def after_window(loop, offset):
    """Run to the next long window's edge, then offset edges on."""
    for _ in range(2 * LONG_CYCLES):
        loop.cycle()
        if loop.last.window_done and loop.last.window_long:
            break
    loop.run(offset)
    return loop.last.cycle


def reference_candidates(loop, edge):
    """Codes the rules allow as the reference for an excursion that starts after edge: those of the
    long window before the excursion's first one, before or after its step."""
    windows = long_windows(loop, 0, None)
    first = next(r for r in windows if r.cycle - PIPE > edge)
    before = [r for r in windows if r.cycle < first.cycle][-1]
    return {codes(loop.records[before.cycle - 1]), codes(before)}


def first_lock_rise(loop, first):
    for record in loop.records[first + 1:]:
        if record.lock and not loop.records[record.cycle - 1].lock:
            return record.cycle
    return None


def check_lock_truth(tally):
    """Every loop of the case: lock high with no ride puts each 1 us within 0.3% of target."""
    for loop in tally.loops:
        try:
            spans, worst = lock_truth(loop.records, loop.targets)
        except ValueError as error:
            tally.check(False, "lock_truth", f"{loop.name}: {error}")
            continue
        detail = (f"{loop.name}: {spans} spans of {ERROR_CYCLES} cycles in lock, the worst from edge "
                  f"{worst and worst[0]} at {worst and 100 * worst[1]:+.3f}%" if worst else f"{loop.name}: no span")
        tally.check(worst is not None and abs(worst[1]) <= ERROR_LIMIT, "lock_truth", detail)


def check_ride(tally, loop, edge, candidates, name):
    """The first ride after edge holds one of the candidate codes from its start to its end;
    (start, end, codes) or None."""
    spans = ride_spans(loop.records[edge:])
    if not tally.check(bool(spans), f"{name}_started", f"{loop.name}: no ride after edge {edge}"):
        return None
    start, end = spans[0]
    held = codes(loop.records[start])
    last = end if end is not None else loop.last.cycle
    moved = [(r.cycle, codes(r)) for r in loop.records[start:last + 1] if codes(r) != held]
    tally.check(held in candidates and not moved, f"{name}_codes",
                f"{loop.name}: ride from edge {start} to {end} holds {held}, the rules allow {sorted(candidates)}, "
                f"moved at {moved[:3]}")
    return start, end, held


# RIDES KEEP THE CODES

RIDE_N16 = (128, 192, 256)
RIDE_CYCLES = (25, 150, 250)          # 100 ns, 600 ns, 1 us
RIDE_OFFSETS = (2, 7, 13)             # edges after a long window
RIDE_WATCH = 16                       # long windows after the ride


def case_ride_codes(fit, tally):
    for n16 in RIDE_N16:
        for volts in (-DROOP_V, DROOP_V):
            loop = tally.loop(fit, phases(1, 201 + n16 + (volts > 0))[0], f"ride codes N16={n16} {volts * 1e3:+.0f} mV")
            if cold_start(tally, loop, n16) is None:
                continue
            loop.run(ERROR_CYCLES + 10)
            for cycles, offset in zip(RIDE_CYCLES, RIDE_OFFSETS):
                edge = after_window(loop, offset)
                supply_step(loop, edge, cycles, volts)
                loop.run(cycles + (RIDE_WATCH + 4) * LONG_CYCLES)
                name = f"{loop.name} for {cycles} cycles"
                ride = check_ride(tally, loop, edge, reference_candidates(loop, edge), "ride")
                tally.check(not any(r.lol for r in loop.records[edge:]), "ride_lol",
                            f"{name}: lol rose at {[r.cycle for r in loop.records[edge:] if r.lol][:1]}")
                if ride is None:
                    continue
                start, end, held = ride
                if not tally.check(end is not None and end >= edge + cycles, "ride_outlasts",
                                   f"{name}: ride from edge {start} to {end}, the supply back at {edge + cycles}"):
                    continue
                integrated = long_windows(loop, end + 1)[:RIDE_WATCH]
                broken = [r.cycle for r in integrated
                          if not law_holds(loop.records[r.cycle - 1], r, n16) or r.holding]
                moving = [r for r in integrated if window_error(r, n16)]
                tally.check(moving and not broken, "ride_integrates_after",
                            f"{name}: after the ride's end at {end}, {len(moving)} of {len(integrated)} windows "
                            f"off target, the law broken at {broken[:3]}")
    check_lock_truth(tally)


# A FAST WINDOW RETURNS TO THE REFERENCE CODES

RETURN_N16 = (128, 192, 256)
RETURN_CYCLES = 1250                  # 5 us, past the hold
RETURN_SETTLE = 50                    # 200 ns
RETURN_TOLERANCE = 0.005
RETURN_WATCH = 400


def case_fast_return(fit, tally):
    for n16 in RETURN_N16:
        loop = tally.loop(fit, phases(1, 221 + n16)[0], f"fast return N16={n16}")
        if cold_start(tally, loop, n16) is None:
            continue
        loop.run(ERROR_CYCLES + 10)
        edge = after_window(loop, 5)
        supply_step(loop, edge, RETURN_CYCLES, -DROOP_V)
        loop.run(RETURN_CYCLES + RETURN_WATCH)
        ride = check_ride(tally, loop, edge, reference_candidates(loop, edge), "return_ride")
        tally.check(loop.read(FLAGS) & (LOL_HOLD | LOL_BAND) == LOL_HOLD, "return_lol_cause",
                    f"{loop.name}: FLAGS {loop.read(FLAGS):05b} after the hold ran out")
        if ride is None:
            continue
        held = ride[2]
        back = edge + RETURN_CYCLES
        fast = next((r for r in long_windows(loop, back + PIPE + 1) if window_error(r, n16) > n16 / 4), None)
        if not tally.check(fast is not None, "return_fast_window",
                           f"{loop.name}: no window fast by 1/64 after edge {back}"):
            continue
        before = loop.records[fast.cycle - 1]
        watched = loop.records[fast.cycle:fast.cycle + 2 * FINE_SETTLE + PIPE]
        if held[0] > before.band:
            # Fine first at the old band, the band later
            moved = next((r.cycle for r in watched if r.band != before.band), None)
            ok = (watched[0].fine_word == held[1] and moved is not None and moved - fast.cycle >= FINE_SETTLE
                  and all(codes(r) == held for r in loop.records[moved:moved + LONG_CYCLES]))
        else:
            ok = held in (codes(watched[0]), codes(watched[1]))
        tally.check(ok, "return_codes",
                    f"{loop.name}: window at edge {fast.cycle} read {window_error(fast, n16):+d} sixteenths with "
                    f"codes {codes(before)}, then {[codes(r) for r in watched[:3]]}, the codes from before the "
                    f"excursion {held}")
        after = [r.mean_hz for r in loop.records[back + 1:back + RETURN_WATCH]]
        settled = model.settle_time(after, hertz(n16), RETURN_TOLERANCE)
        tally.check(settled <= RETURN_SETTLE * REF_PERIOD, "return_settle",
                    f"{loop.name}: within 0.5% {settled / REF_PERIOD:.0f} cycles after the supply came back")
    check_lock_truth(tally)


# CARRIES LAND LOW
# A drift is a staircase of lasting steps of half a millivolt, each 0.15% of the ring's frequency,
# well inside the hold threshold, so the loop integrates it and carries the band at the rails. A
# rise of 35 mV at N16 = 192 stays inside band 24, so that N drifts down twice.

DRIFTS = (                            # N16, volts, reference cycles
    (128, -DROOP_V, 2500),
    (128, DROOP_V, 5000),
    (160, -DROOP_V, 7500),
    (160, DROOP_V, 2500),
    (192, -DROOP_V, 2500),
    (192, -DROOP_V, 7500),
)
DRIFT_STEP_V = 0.0005
CARRY_WATCH = 100
CARRY_LIMIT = 0.005


def carry_edge(loop, moved):
    """The first edge of the carry that moved the band at edge moved, or None."""
    for record in reversed(loop.records[max(0, moved - 2 * FINE_SETTLE - PIPE):moved + 1]):
        if record.state == CARRY and loop.records[record.cycle - 1].state != CARRY:
            return record.cycle
    return None


def case_carry_drift(fit, tally):
    for n16, volts, cycles in DRIFTS:
        loop = tally.loop(fit, phases(1, 241 + n16 + (volts > 0))[0],
                          f"carry drift N16={n16} {volts * 1e3:+.0f} mV over {cycles} cycles")
        if cold_start(tally, loop, n16) is None:
            continue
        loop.run(ERROR_CYCLES + 10)
        edge = loop.last.cycle
        steps = round(abs(volts) / DRIFT_STEP_V)
        step_volts = math.copysign(DRIFT_STEP_V, volts)
        for step in range(steps):
            supply_step(loop, edge + round((step + 1) * cycles / steps), 1.0 / REF_PERIOD, step_volts)
        loop.run(cycles + ERROR_CYCLES + 2 * CARRY_WATCH)
        moves = [(r.cycle, loop.records[r.cycle - 1].band, r.band) for r in loop.records[edge + 1:]
                 if r.band != loop.records[r.cycle - 1].band and r.cycle not in loop.commands]
        tally.check(bool(moves), "carry_drift_moves", f"{loop.name}: the band never moved")
        for moved, old, new in moves:
            carry = carry_edge(loop, moved)
            where = f"{loop.name}: band {old} to {new} at edge {moved}"
            if not tally.check(carry is not None, "carry_state", f"{where} with no carry before it"):
                continue
            watched = loop.records[carry:moved + CARRY_WATCH + 1]
            worst = max(watched, key=lambda r: r.mean_hz)
            tally.check(worst.mean_hz <= hertz(n16) * (1 + CARRY_LIMIT), "carry_landing",
                        f"{where}, carry from edge {carry}: cycle to edge {worst.cycle} at "
                        f"{100 * (worst.mean_hz / hertz(n16) - 1):+.3f}%")
            if new > old:
                rail = loop.records[carry].fine
                fine_moved = next((r.cycle for r in loop.records[carry:moved] if r.fine != rail), None)
                tally.check(fine_moved is not None and moved - fine_moved >= FINE_SETTLE
                            and loop.records[moved].fine == loop.records[moved - 1].fine, "carry_fine_first",
                            f"{where}: fine moved at edge {fine_moved}")
            relocked = first_lock_rise(loop, carry)
            earned, total = lock_earned(loop, relocked) if relocked is not None else (True, None)
            tally.check(not loop.records[carry].lock and earned, "carry_lock",
                        f"{where}: lock {loop.records[carry].lock} at the carry, rose again at edge {relocked} "
                        f"with the lock span {total} sixteenths off")
    check_lock_truth(tally)

