from collections import defaultdict

from pcl import model
from pcl.model import FAIL, FINE_SHORT, IDLE, RELOCK, RESET

from .common import CAL_TIMEOUT, GATE_CLOSED, LOCK_SPAN, SPAN_MIN, SUPPLY_SETTLE, Watched
from .expectations import expectation_misses, span_error, span_low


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
            self.check_gate(loop)
            misses, lol, events = expectation_misses(loop)
            self.passed += sum(record.window_done for record in loop.records) - len(misses)
            self.passed += events - len(lol)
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

    def check_gate(self, loop):
        """clk_out is gated through a calibration and a change of supply, and the supply changes
        only behind a closed gate, which stays closed for the settling time."""
        records = loop.records
        changed = None
        for record in records[1:]:
            before = records[record.cycle - 1]
            if record.state in GATE_CLOSED:
                self.check(not record.clk_en, "gate_closed",
                           f"{loop.name}: clk_en high at edge {record.cycle} in state {record.state}")
            if record.cycle in loop.commands and record.state in (IDLE, RESET):
                changed = None
                continue
            if record.fallback != before.fallback:
                changed = record.cycle
                self.check(not before.clk_en and not record.clk_en, "gate_supply",
                           f"{loop.name}: the supply changed at edge {record.cycle} with clk_en high")
            elif record.clk_en and not before.clk_en and changed is not None:
                self.check(record.cycle - changed >= SUPPLY_SETTLE, "gate_settle",
                           f"{loop.name}: the gate opened {record.cycle - changed} edges after the supply changed")
                changed = None

    def check_fail_codes(self, loop):
        """cal_fail rises only at a fine rail at band 0 or 31, on a gain step whose span is under
        its minimum, or when a calibration has run CAL_TIMEOUT cycles without lock."""
        records, started = loop.records, None
        for record in records[1:]:
            before = records[record.cycle - 1]
            if record.lock or record.state in (RELOCK, IDLE, FINE_SHORT) and record.cycle in loop.commands:
                started = None
            if record.state == RESET and before.state != RESET:
                started = record.cycle
            if not record.cal_fail or before.cal_fail:
                continue
            rail = (record.band, record.fine) in ((31, 63), (0, 0))
            span = before.state == model.GAIN_HIGH and record.window_done and record.window_count - span_low(loop, record) < SPAN_MIN
            timeout = started is not None and record.cycle - started >= CAL_TIMEOUT
            self.check(record.state == FAIL and (rail or span or timeout), "cal_fail_cause",
                       f"{loop.name}: cal_fail rose at edge {record.cycle} in state {record.state}, band {record.band} "
                       f"fine {record.fine}, {record.cycle - started if started else 'no'} cycles into a calibration")
