from collections import defaultdict

from pcl import model
from pcl.model import FAIL, FINE_LONG, FINE_SHORT, HOLD_SHORT, IDLE, LOCKED, RELOCK, RESET, SWITCH

from .common import CAL_TIMEOUT, CARRY, GATE_CLOSED, LOCK_SPAN, MOVE, SPAN_MIN, SUPPLY_SETTLE, Watched
from .expectations import (ACQUIRED_LIMIT, Expectation, command_kind, ONE_COUNT, clamped, expectation_misses,
                           gate_bound, gate_credit, law_holds, span_error, span_low, window_error)


# CHECK RECORD

class Tally:
    def __init__(self, echo=True):
        self.passed = 0
        self.failed = 0
        self.misses = defaultdict(int)
        self.loops = []
        self.windows = 0
        self.echo = echo
        self.lines = []

    def check(self, ok, name, detail=""):
        if ok:
            self.passed += 1
            return True
        self.failed += 1
        self.misses[name] += 1
        if self.misses[name] <= 5:
            self.say(f"FAIL {name} {detail}")
        return False

    def say(self, text):
        self.lines.append(text)
        if self.echo:
            print(text, flush=True)

    def loop(self, fit, start_phase, name):
        """A model loop whose records are checked at the end of the case."""
        loop = Watched(fit, start_phase)
        loop.name = name
        self.loops.append(loop)
        return loop

    def check_records(self):
        for loop in self.loops:
            self.check_windows(loop)
            self.check_lock_spans(loop)
            self.check_fail_codes(loop)
            expect = Expectation(loop).walk()
            self.check_gate(loop, expect.events, expect.boost_ends, expect.step_values)
            misses, lol, events = expectation_misses(loop, expect)
            self.passed += max(0, sum(record.window_done for record in loop.records) - len(misses))
            self.passed += max(0, events - len(lol))
            for name, detail in misses + lol:
                self.check(False, name, detail)
        self.loops = []

    def check_windows(self, loop):
        for record in loop.records:
            if not record.window_done:
                continue
            length = 16 if record.window_long else 4
            end = record.cycle - model.PIPE
            begin = end - length
            if begin < 0 or any(first <= end and begin <= last for first, last in loop.unchecked):
                continue
            truth = loop.true_count(record)
            self.windows += 1
            self.check(record.window_count == truth % 1024, "window_count",
                       f"{loop.name}: window of {length} ending at edge {end} counted {record.window_count}, "
                       f"the ring made {truth}")

    def check_lock_spans(self, loop):
        """Each rise of lock closes 64 reference cycles of back-to-back windows within one cycle of 64 N."""
        records = loop.records
        for record in records[1:]:
            if not record.lock or records[record.cycle - 1].lock:
                continue
            cycles, error = span_error(loop, record.cycle)
            target = loop.targets[record.cycle - 1]
            self.check(cycles == LOCK_SPAN and abs(error) <= 1, "lock_span",
                       f"{loop.name}: lock rose at edge {record.cycle} after {cycles} cycles of back-to-back "
                       f"windows, {error:+d} cycles against 64 N at N16={target}")

    def check_gate(self, loop, events=(), ends=(), step_values=None):
        """clk_out is gated through a calibration and a change of supply, and the supply changes
        only behind a closed gate, which stays closed for the settling time. A calibration from cold
        opens it at the gear shift (at the gain step under hold_short), and a go up or across modes
        keeps it closed until a long window shows the ring at most 0.5% above target, or lock: its
        error, alone or summed with up to three windows before it in a row at the same codes, within
        gate_bound, with no step taken on it but a step up of at most a count, and within a count
        while the acquisition's steps go on. A step down that the window shows within gate_bound with gate_credit opens the
        gate three edges later. events are the rule model's, for the TARGET changes it takes and its
        steps, ends the edges where its acquisition's steps end, and step_values its steps' sums."""
        records = loop.records
        changed = None
        closed = None              # (cause, edge, [(edge, error) of windows at the same codes], steps on)
        targets = {edge: rule for edge, rule in events if rule in ("jump", "target")}
        targets.update((edge, "boost_end") for edge in ends)
        self.stepped = {edge for edge, rule in events if rule == "step"}
        self.step_values, self.soon = step_values or {}, None
        self.small_up = {edge for edge, rule in events if rule == "small_step_up"}
        self.small_down = {edge for edge, rule in events if rule == "small_step_down"}
        resets = {edge for first, last in loop.resets for edge in range(first, last + 1)}
        for record in records[1:]:
            before = records[record.cycle - 1]
            if record.state in GATE_CLOSED:
                self.check(not record.clk_en, "gate_closed",
                           f"{loop.name}: clk_en high at edge {record.cycle} in state {record.state}")
            if record.cycle in loop.commands and record.state in (IDLE, RESET):
                changed = None
            elif record.fallback != before.fallback:
                changed = record.cycle
                self.check(not before.clk_en and not record.clk_en, "gate_supply",
                           f"{loop.name}: the supply changed at edge {record.cycle} with clk_en high")
            elif record.clk_en and not before.clk_en and changed is not None:
                self.check(record.cycle - changed >= SUPPLY_SETTLE, "gate_settle",
                           f"{loop.name}: the gate opened {record.cycle - changed} edges after the supply changed")
                changed = None
            closed = self.gate_episode(loop, record, before, closed, resets, targets)

    def gate_episode(self, loop, record, before, closed, resets, targets):
        edge = record.cycle
        if edge in resets:
            return None
        if edge in loop.issued:
            kind = command_kind(loop.issued[edge], loop.points.get(edge))
            if kind == "start":
                return ("cold", edge, 0, False)
            if kind == "go":
                point = loop.points[edge]
                up = (point["band"], point["fine_word"]) > (before.band, before.fine_word)
                if up or point["fallback"] != before.fallback:
                    self.check(not record.clk_en, "gate_go_up",
                               f"{loop.name}: the gate stays open at a go up at edge {edge}")
                    return ("go", edge, [], True)
                return None
            if kind == "track" and closed is not None:
                return closed[:3] + (False,)
            return None if kind in ("preset", "open", "disable") else closed
        if edge not in loop.commands and not record.window_done:
            if record.state == RESET and before.state != RESET:
                return ("cold", edge, 0, False)
            if (record.state in (RELOCK, MOVE) and before.state in (FINE_SHORT, FINE_LONG, LOCKED, RELOCK)
                    and (record.band, record.fine_word) > (before.band, before.fine_word)):
                return ("go", edge, [], True)
        if closed is None:
            return None
        cause, began, same, steps = closed
        if record.state == FAIL or record.cycle in loop.commands:
            return None
        if cause == "cold":
            hold_short = loop.ctrl_at(edge) & HOLD_SHORT
            if hold_short:
                opens = before.state == model.GAIN_CALC and record.state == FINE_SHORT
                where = "the gain step"
            else:
                opens = before.state == FINE_SHORT and record.state == FINE_LONG and record.window_done
                where = "the gear shift"
        else:
            stepping = steps
            steps = self.steps_after(loop, record, before, steps, targets.get(edge))
            shown = False
            if record.window_done and record.window_long and before.state in (FINE_LONG, LOCKED):
                target = loop.targets[edge - 1]
                error = window_error(record, target)
                same = same if self.same_codes(loop, same, edge) else []
                sums = [clamped(error)]
                for _, earlier in reversed(same[-3:]):
                    sums.append(sums[-1] + max(-ACQUIRED_LIMIT, min(ACQUIRED_LIMIT, earlier)))
                shown = (any(total <= gate_bound(k + 1, target) for k, total in enumerate(sums))
                         and (edge not in self.stepped or edge in self.small_up)
                         and not (stepping and abs(error) > ONE_COUNT))
                step = self.step_values.get(edge, 0)
                if (not shown and step > 0 and not (stepping and abs(error) > ONE_COUNT)
                        and any(total <= gate_bound(k + 1, target) + gate_credit(k + 1, step)
                                for k, total in enumerate(sums))):
                    self.soon = edge + 3
                same = same + [(edge, error)] if edge not in self.stepped or edge in self.small_down else []
            if edge == self.soon:
                # A step that the fine rail clamped at 0 cancels the opening
                shown = record.state in (FINE_LONG, LOCKED) and loop.records[edge - 2].fine_word != 0
            opens = shown or record.lock
            where = ("a long window that shows the ring at most 0.5% above target alone or with up to three before "
                     "it at the same codes, or lock")
        if opens:
            self.check(record.clk_en, "gate_opens",
                       f"{loop.name}: the gate stays closed at edge {edge} after {where}, from edge {began}")
            return None
        self.check(not record.clk_en, "gate_early",
                   f"{loop.name}: the gate opened at edge {edge} in state {record.state}, {edge - began} edges "
                   f"after the {'calibration' if cause == 'cold' else 'go'} began and before {where}")
        return cause, began, same, steps

    def same_codes(self, loop, same, edge):
        """The window closing at edge ran back to back with the last of `same`, at the codes that
        window left, which were its own, the long law's step from them or a step down of at most a
        count on the next edge."""
        if not same or same[-1][0] != edge - 16:
            return False
        last = same[-1][0]
        records = loop.records
        before, after = records[last - 1], records[last]
        if after.band != before.band or after.state not in (FINE_LONG, LOCKED):
            return False
        if after.fine_word != before.fine_word and not law_holds(before, after, loop.targets[last - 1]):
            return False
        if last in self.small_down:
            after = records[last + 1]
            last += 1
        return all((r.band, r.fine_word) == (after.band, after.fine_word) for r in records[last:edge])

    @staticmethod
    def steps_after(loop, record, before, steps, taken):
        """Whether the acquisition's steps go on after this edge. They start with the acquisition of a
        relock, a carry (not under hold_short) or a TARGET jump, and end where the rule model lets the
        long law take a window (boost_end), at a track command and at a TARGET change taken without a
        jump."""
        if taken == "jump" or before.state == RELOCK and record.state == FINE_LONG:
            return True
        if taken in ("target", "boost_end"):
            return False
        if before.state == CARRY:
            return not loop.ctrl_at(record.cycle) & HOLD_SHORT
        return steps

    def check_fail_codes(self, loop):
        """cal_fail rises only at a fine rail at band 0 or 31 in the short loop, on a gain step whose
        span is under its minimum, or when a calibration or a relock has run CAL_TIMEOUT cycles
        outside rides without lock."""
        records, started, counted = loop.records, None, 0
        for record in records[1:]:
            before = records[record.cycle - 1]
            edge = record.cycle
            if started is not None and not before.holding:
                counted += 1
            if record.lock or edge in loop.commands and record.state not in (RESET, RELOCK, MOVE, SWITCH):
                started = None
            if (record.state == RESET and before.state != RESET
                    or edge in loop.issued and record.state in (RELOCK, MOVE, SWITCH)
                    or record.state in (RELOCK, MOVE) and before.state in (FINE_SHORT, FINE_LONG, LOCKED)
                    and not record.window_done):
                started, counted = edge, 0
            if not record.cal_fail or before.cal_fail:
                continue
            rail = (record.band, record.fine) in ((31, 63), (0, 0)) and before.state == FINE_SHORT
            span = before.state == model.GAIN_HIGH and record.window_done and record.window_count - span_low(loop, record) < SPAN_MIN
            timeout = started is not None and counted >= CAL_TIMEOUT - 2
            self.check(record.state == FAIL and (rail or span or timeout), "cal_fail_cause",
                       f"{loop.name}: cal_fail rose at edge {edge} in state {record.state}, band {record.band} "
                       f"fine {record.fine}, {counted if started else 'no'} cycles outside rides into a calibration")
