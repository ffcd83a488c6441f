#!/usr/bin/env python3
import argparse
import resource
import sys
import time
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pcl import model  # noqa: E402
from pcl.model import (BAD_TARGET, BAND, BAND_SEARCH, CODES_REGISTER, COMMAND, CTRL, ENABLE, F_REF, FAIL,  # noqa: E402
                       FALLBACK, FINE, FINE_LONG, FINE_SHORT, FLAGS, GAIN, GO, HOLD_SHORT, HOLDS, IDLE, ILLEGAL,
                       LAST_COUNT, LOCKED, LOL, LOWEST_COUNT, OPEN, OPEN_LOOP, POINT_BAND, POINT_FALLBACK,
                       POINT_FINE, POINT_N, POINT_VALID, PRESET, RELOCK, RESET, START, STATUS, STORE,
                       STORE_REFUSED, SWITCH, TARGET, TRACK)

SEED = 20240611
COLD_CYCLES = 375          # 1.5 us from the start command
RELOCK_CYCLES = 100        # 400 ns from the go command
RELOCK_TOLERANCE = 0.005
ERROR_CYCLES = 250         # 1 us after lock
ERROR_LIMIT = 0.003
LOCK_SPAN = 64
DROOP_V = 0.035
COUNTED_N16 = (144, 146, 171, 247)             # 9, 9 1/8, 10 11/16, 15 7/16
COUNT_OFFSETS = (0.0, 2.5e-4, -3.5e-4)
UNREACHABLE_HZ = 3.9e9     # top of band 31 in the scaled ring
UNREACHABLE_FAST_HZ = 2.1e9  # bottom of band 0 in the scaled ring
SWITCH_ORDER = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)  # every ordered pair of the four points

GAIN_RESET = 73            # gain word before any gain step
HOLD_WINDOWS = 20          # long windows an excursion is held before it is integrated
SPAN_MIN = 4               # counts over the fine range on a long window below which calibration fails
TARGET_LATENCY = 3          # reference edges from a TARGET write to the codes it moves
CAL_TIMEOUT = 768          # reference cycles a calibration may run without lock
LOL_SLOWDOWN = 0.08        # a lasting slow-down far beyond the hold threshold
CALIBRATING = (RESET, BAND_SEARCH, model.GAIN_LOW, model.GAIN_HIGH, model.GAIN_CALC)

SUPPLY_SETTLE = 8          # reference cycles the gate stays closed after the ring's supply changes
GATE_CLOSED = CALIBRATING + (SWITCH,)

STATUS_FAIL, STATUS_BUSY, STATUS_FALLBACK, STATUS_GATE = 2, 4, 8, 16


def status_state(status):
    return status >> 6 & 15


def hertz(n16):
    return n16 / 16 * F_REF


def phases(count, seed):
    return model.start_phases(count, SEED + seed)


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


class Watched(model.Loop):
    """The model loop with the TARGET register read back at every reference edge, and the edges
    at which a command or reset acts, where the record checks stand aside."""

    def cycle(self):
        super().cycle()
        if not hasattr(self, "targets"):
            self.targets = []
            self.unchecked = []
            self.commands = set()
            self.target_writes = set()
        self.targets.extend([self.read(TARGET)] * (len(self.records) - len(self.targets)))

    def write(self, address, data):
        if (address == COMMAND and data & (START | GO | PRESET | TRACK | OPEN_LOOP) and self._ctrl & ENABLE
                or address == CTRL and not data & ENABLE):
            self.commands.add(self.cycle_index + 1)
        if address == TARGET and 128 <= data <= 256 and data != self.read(TARGET):
            self.target_writes.update(range(self.cycle_index + 1, self.cycle_index + 4))
        super().write(address, data)

    def reset(self, cycles=4):
        self.commands.update(range(self.cycle_index, self.cycle_index + cycles + 5))
        super().reset(cycles)


# EXPECTED BEHAVIOUR
# The documented rules, taken from the window records alone: the band trial, the integrator's
# law (the fine code moves against a window's error by gain x error / 1024 codes on a short
# window and / 4096 on a long one, within one LSB of the fine word), the rail rule, the
# excursion hold and loss of lock.

def window_error(record, target):
    """Error of a closed window in sixteenths of a cycle."""
    return 16 * record.window_count - (16 if record.window_long else 4) * target


def law_codes(before, record, target):
    """(fine code the law gives, in codes, before clamping) for the window that record closes."""
    error = max(-2047, min(2047, window_error(record, target)))
    return before.fine_word / 256 - before.gain * error / (4096 if record.window_long else 1024)


def law_holds(before, record, target):
    """The fine word followed the law within one LSB, clamped to the DAC's range."""
    expected = min(max(law_codes(before, record, target), 0.0), 16383 / 256)
    return record.band == before.band and abs(record.fine_word / 256 - expected) <= 1 / 256 + 1e-9


def pushed(before, record, target):
    """(up, down, certain) for a window at a fine rail that the law pushes outward; certain is
    False within one LSB of the rail, where either outcome is accepted."""
    total = law_codes(before, record, target)
    up, down = before.fine == 63 and total > 16383 / 256, before.fine == 0 and total < 0
    certain = not (before.fine == 63 and abs(total - 16383 / 256) <= 1 / 256
                   or before.fine == 0 and abs(total) <= 1 / 256)
    return up, down, certain


def hold_large(record, target):
    """A long window off by more than 1/64 of its target count."""
    return abs(window_error(record, target)) > 16 * target / 64


def span_error(loop, cycle):
    """(cycles, error) of the back-to-back windows that close at edge cycle, up to LOCK_SPAN cycles:
    the cycles they cover and their count less 64 N, in whole cycles."""
    records = loop.records
    windows, cycles, edge = [], 0, cycle
    for earlier in reversed(records[:cycle + 1]):
        if cycles >= LOCK_SPAN or not earlier.window_done:
            continue
        length = 16 if earlier.window_long else 4
        if earlier.cycle != edge:
            break
        windows.append(earlier.window_count)
        cycles += length
        edge -= length
    return cycles, sum(windows) - 4 * loop.targets[cycle - 1]


class Expectation:
    """The hold's state as the documented rule gives it, from the records and the commands."""

    def __init__(self):
        self.armed = False
        self.held = 0              # large windows held in a row
        self.away = False          # a lasting excursion was integrated
        self.away_slow = False     # and it slowed the ring
        self.kept = None           # (band, fine word) from before the excursion
        self.previous = None       # fine word before the last integrated window

    def disarm(self):
        self.armed, self.held, self.away = False, 0, False


def expectation_misses(loop):
    """(name, detail) for every window that breaks the search, law, rail or hold rule, and
    (lol misses, lol events checked) for every rise of lol and fall of lock the rules do not give."""
    records, misses, expect = loop.records, [], Expectation()
    lol_causes, lock_causes = set(), set()
    for record in records[1:]:
        before = records[record.cycle - 1]
        target = loop.targets[record.cycle - 1]
        if record.cycle in loop.commands or record.cycle in loop.target_writes:
            expect.disarm()
            lock_causes.add(record.cycle)
        if record.state == RELOCK and before.state != RELOCK:
            expect.armed, expect.held, expect.away = True, 0, False
            expect.kept, expect.previous = (record.band, record.fine_word), record.fine_word
        if record.lock and not before.lock and not expect.armed:
            expect.armed, expect.kept = True, (record.band, record.fine_word)
        if not record.window_done or record.cycle in loop.commands or record.cycle in loop.target_writes:
            continue
        where = f"{loop.name}: window closed at edge {record.cycle}, count {record.window_count}, N16={target}"
        codes = f"band {before.band} fine word {before.fine_word} gain {before.gain} went to band {record.band} " \
                f"fine word {record.fine_word} state {record.state} lock {record.lock} lol {record.lol}"
        if before.state == BAND_SEARCH:
            trial = (before.band & -before.band).bit_length() - 1
            kept = before.band if window_error(record, target) <= 0 else before.band & ~(1 << trial)
            band = kept | (1 << trial - 1 if trial > 0 else 0)
            if record.band != band:
                misses.append(("search_rule", f"{where}: trial band {before.band} went to {record.band}, "
                                              f"the rule gives {band}"))
            continue
        if before.state not in (FINE_SHORT, FINE_LONG, LOCKED):
            continue

        # Excursion hold
        large = record.window_long and hold_large(record, target)
        if expect.armed and record.window_long and before.state in (FINE_LONG, LOCKED):
            now = (before.band, before.fine_word)
            toward = (window_error(record, target) > 0) == expect.away_slow
            if large and expect.away and toward:
                if (record.band, record.fine_word) != expect.kept:
                    misses.append(("hold_return", f"{where}: {codes}, the codes from before the excursion are "
                                                  f"{expect.kept}"))
                expect.away, expect.held, expect.previous = False, 1, expect.kept[1]
                continue
            if large and not expect.away and expect.held < HOLD_WINDOWS:
                if expect.held == 0:
                    word = expect.previous if expect.previous is not None else before.fine_word
                    expect.kept = (before.band, word)
                else:
                    word = before.fine_word
                if record.band != before.band or record.fine_word != word or record.lol != before.lol \
                        or record.lock != before.lock:
                    misses.append(("hold_rule", f"{where}: {codes}, held window {expect.held + 1} of "
                                                f"{HOLD_WINDOWS} keeps fine word {word}, lock and lol"))
                expect.held += 1
                continue
            if not large and expect.held:
                if record.band != before.band or record.fine_word != before.fine_word:
                    misses.append(("hold_rule", f"{where}: {codes}, the window that ends a hold is not integrated"))
                expect.held = 0
                continue
            if large and expect.held == HOLD_WINDOWS:
                # The error outlasted the hold
                lol_causes.add(record.cycle)
                lock_causes.add(record.cycle)
                expect.held, expect.away = 0, True
                expect.away_slow = window_error(record, target) < 0
                if not (record.lol and not record.lock):
                    misses.append(("lol_rule", f"{where}: {codes}, an error that outlasts the hold drops lock "
                                               f"and raises lol"))

        # Law and rail rule
        up, down, certain = pushed(before, record, target)
        end = (up and before.band == 31) or (down and before.band == 0)
        small = not (record.window_long and hold_large(record, target))
        if not certain:
            ok = record.band == before.band or abs(record.band - before.band) == 1
        elif end and before.state == FINE_SHORT:
            ok = record.cal_fail and record.state == FAIL
        elif end:
            ok = record.lol and not record.lock and record.band == before.band
            lol_causes.add(record.cycle)
            lock_causes.add(record.cycle)
        elif (up or down) and before.state == LOCKED and small:
            # In lock a code at its rail holds there while the window is within the hold threshold.
            ok = record.band == before.band and record.fine_word == (16383 if up else 0)
        elif up or down:
            ok = record.band == before.band + (1 if up else -1) and record.fine_word == 32 << 8
        elif record.state == FINE_SHORT or before.state != FINE_SHORT:
            ok = law_holds(before, record, target)
        else:
            ok = record.band == before.band
        if not ok:
            misses.append(("rail_rule" if up or down else "fine_law", f"{where}: {codes}, the law gives "
                                                                      f"{law_codes(before, record, target):.4f}"))
        if ok and record.window_long:
            expect.previous = record.fine_word if record.band != before.band else before.fine_word

    lol_rises = {r.cycle for r in records[1:] if r.lol and not records[r.cycle - 1].lol}
    lock_falls = {r.cycle for r in records[1:] if records[r.cycle - 1].lock and not r.lock}
    lol = [("lol_rule", f"{loop.name}: lol rose at edge {cycle} with no cause under the rules")
           for cycle in sorted(lol_rises - lol_causes)]
    lol += [("lock_fall", f"{loop.name}: lock fell at edge {cycle} with no cause under the rules")
            for cycle in sorted(lock_falls - lock_causes - loop.commands)]
    return misses, lol, len(lol_rises | lock_falls)


def span_low(loop, record):
    """The count at fine 0 of the gain step whose second window record closes."""
    for earlier in reversed(loop.records[:record.cycle]):
        if earlier.window_done and loop.records[earlier.cycle - 1].state == model.GAIN_LOW:
            return earlier.window_count
    return record.window_count


# STEPS

def error_pct(loop, n16, first, last):
    return 100 * (loop.mean_hz(first, last) / hertz(n16) - 1)


def cold_start(tally, loop, n16, limit=COLD_CYCLES):
    """Start command at n16; the edge of the first lock, or None."""
    loop.write(TARGET, n16)
    loop.control(START)
    begin = loop.last.cycle
    locked = loop.run_until_lock(limit)
    last = loop.last
    tally.check(locked is not None, "cold_start_lock",
                f"{loop.name}: no lock within {limit} cycles of the start, band {last.band} fine {last.fine} "
                f"state {last.state} cal_fail {last.cal_fail}")
    if locked is not None:
        loop.cold_cycles = locked - begin
    return locked


def check_error(tally, loop, n16, first, cycles, name, limit=ERROR_LIMIT):
    error = error_pct(loop, n16, first, first + cycles)
    return tally.check(abs(error) <= 100 * limit, name,
                       f"{loop.name}: mean over {cycles} cycles from edge {first} is {error:+.3f}% off target")


def first_record(loop, begin, test, span):
    for record in loop.records[begin:begin + span]:
        if test(record):
            return record
    return None


def band_moves(loop, begin):
    """(edge, from band, to band, fine code before) for every band change after begin."""
    moves = []
    records = loop.records
    for before, after in zip(records[begin:], records[begin + 1:]):
        if after.band != before.band:
            moves.append((after.cycle, before.band, after.band, before.fine))
    return moves


def recalibrated(loop, begin):
    return any(record.state in CALIBRATING for record in loop.records[begin:])


# REGISTERS AND ILLEGAL CODES

RESET_VALUES = {CTRL: 0, COMMAND: 0, TARGET: 192, GAIN: 0, BAND: 0, FINE: 32 << 8, POINT_N: 0, POINT_BAND: 0,
                POINT_FINE: 0, STATUS: STATUS_GATE, FLAGS: 0, CODES_REGISTER: 32 << 8, ILLEGAL: 0, LAST_COUNT: 0,
                LOWEST_COUNT: 1023, HOLDS: 0}
READ_ONLY = (STATUS, CODES_REGISTER, ILLEGAL, LAST_COUNT, LOWEST_COUNT, HOLDS)


def registers(loop):
    return {address: loop.read(address) for address in RESET_VALUES}


def read_restart(loop, address):
    """A read that holds the bus on the address over one edge, as a driver's read does."""
    value = loop.read(address)
    loop.cycle()
    return value


def readback(tally, loop, address, written, expected=None):
    loop.write(address, written)
    value = loop.read(address)
    expected = written if expected is None else expected
    return tally.check(value == expected, "register_readback",
                       f"address {address} written {written:04x} reads {value:04x}, expected {expected:04x}")


def case_registers(fit, tally):
    loop = tally.loop(fit, phases(1, 1)[0], "registers")
    values = registers(loop)
    tally.check(values == {**RESET_VALUES, CTRL: ENABLE}, "reset_registers", f"{values}")

    # Read and write, with unused bits dropped
    for address, words in ((CTRL, (FALLBACK | HOLD_SHORT, ENABLE)), (COMMAND, (3 << 8, 1 << 8)),
                           (GAIN, (77, 1023)), (BAND, (31, 21)), (FINE, (0x3fff, 45 << 8 | 0x80))):
        for word in words:
            readback(tally, loop, address, word)
    for address, word, expected in ((CTRL, 0xfff9, 1), (COMMAND, 0xfcc0, 0), (GAIN, 0xfc4d, 77), (BAND, 0xffe0, 0),
                                    (FINE, 0xc000 | 45 << 8 | 0x80, 45 << 8 | 0x80), (BAND, 21, 21)):
        readback(tally, loop, address, word, expected)
    tally.check(loop.last.state == IDLE and not loop.read(STATUS) & STATUS_BUSY, "enable_idles",
                f"state {loop.last.state}")

    # Read-only addresses ignore writes
    before = registers(loop)
    for address in READ_ONLY:
        loop.write(address, 0xffff)
    after = registers(loop)
    tally.check(after == before, "read_only", f"{before} became {after}")

    # Target, refused values and the sticky flag
    loop.write(TARGET, 200)
    tally.check(loop.read(TARGET) == 200 and not loop.read(FLAGS), "target_accepted", "200")
    for refused in (127, 257, 300, 0, 0x80c0):
        loop.write(TARGET, refused)
        tally.check(loop.read(TARGET) == 200 and loop.read(FLAGS) == BAD_TARGET, "target_refused",
                    f"{refused}: TARGET reads {loop.read(TARGET)}, FLAGS {loop.read(FLAGS):04x}")
    loop.write(TARGET, 256)
    tally.check(loop.read(TARGET) == 256 and loop.read(FLAGS) == BAD_TARGET, "flag_sticky",
                f"FLAGS {loop.read(FLAGS):04x} after a good target")
    loop.write(FLAGS, 0)
    tally.check(loop.read(FLAGS) == BAD_TARGET, "flag_write_zero_keeps", f"FLAGS {loop.read(FLAGS):04x}")
    loop.write(FLAGS, BAD_TARGET)
    tally.check(loop.read(FLAGS) == 0, "flag_write_one_clears", f"FLAGS {loop.read(FLAGS):04x}")
    loop.write(TARGET, 128)

    # Points written and read by software, each point on its own
    words = {POINT_N: POINT_VALID | POINT_FALLBACK | 200, POINT_BAND: 17 << 10 | 99, POINT_FINE: 0x1234}
    loop.control(0, 3)
    for address, word in words.items():
        readback(tally, loop, address, word)
    loop.control(0, 1)
    tally.check([loop.read(address) for address in words] == [0, 0, 0], "empty_point_readback",
                f"point 1 reads {[hex(loop.read(address)) for address in words]}")
    readback(tally, loop, POINT_FINE, 0x2a5a)
    tally.check(loop.read(POINT_N) == 0 and loop.read(POINT_BAND) == 0, "point_words_apart",
                f"POINT_N {loop.read(POINT_N):04x}, POINT_BAND {loop.read(POINT_BAND):04x}")
    loop.control(0, 3)
    tally.check({address: loop.read(address) for address in words} == words, "point_readback",
                f"point 3 reads {[hex(loop.read(address)) for address in words]}")
    for refused in (POINT_VALID | 127, POINT_VALID | 257, POINT_VALID | 0x1ff):
        loop.write(POINT_N, refused)
        tally.check(loop.read(POINT_N) == words[POINT_N] and loop.read(FLAGS) == BAD_TARGET, "point_refused",
                    f"{refused:04x}: POINT_N reads {loop.read(POINT_N):04x}, FLAGS {loop.read(FLAGS):04x}")
        loop.write(FLAGS, BAD_TARGET)
    readback(tally, loop, POINT_N, 0)
    readback(tally, loop, POINT_N, POINT_FALLBACK | 300)

    # A store out of lock is refused and flagged
    loop.store(2)
    loop.run(2)
    tally.check(loop.read(POINT_N) == 0 and loop.read(FLAGS) == STORE_REFUSED, "store_refused",
                f"POINT_N {loop.read(POINT_N):04x}, FLAGS {loop.read(FLAGS):04x}")
    loop.write(FLAGS, STORE_REFUSED)
    tally.check(loop.read(FLAGS) == 0, "flag_write_one_clears", f"FLAGS {loop.read(FLAGS):04x}")

    # Preset codes with a fraction
    loop.write(GAIN, 77)
    loop.write(BAND, 21)
    loop.write(FINE, 45 << 8 | 0x80)
    loop.hold_short = True
    loop.control(PRESET)
    loop.run(1)
    codes, record = loop.read(CODES_REGISTER), loop.last
    tally.check(codes == 45 << 8 | 0x80 and record.band == 21 and record.fine_word == 45 << 8 | 0x80
                and record.state == FINE_SHORT and loop.read(BAND) == 21, "preset_start",
                f"CODES {codes:04x}, band {record.band}, fine word {record.fine_word:04x}, state {record.state}")
    status = loop.read(STATUS)
    tally.check(status_state(status) == FINE_SHORT and status & STATUS_BUSY and status >> 10 == 21
                and status & STATUS_GATE and record.gain == 77, "status_fields", f"STATUS {status:04x}, gain {record.gain}")
    begin = loop.last.cycle
    loop.run(200)
    tally.check(all(r.state == FINE_SHORT for r in loop.records[begin:]), "hold_short_holds",
                f"states {sorted({r.state for r in loop.records[begin:]})}")
    tally.check(loop.read(CODES_REGISTER) == loop.last.fine_word, "codes_live",
                f"CODES {loop.read(CODES_REGISTER):04x}, fine word {loop.last.fine_word:04x}")

    # Illegal sampled codes
    before = loop.read(ILLEGAL)
    first = loop.last.cycle + 1
    for code in (0x2, 0x5, 0x9):
        loop.force_state(code)
        loop.cycle()
    loop.run(3)
    loop.unchecked.append((first, loop.last.cycle + 40))
    after = loop.read(ILLEGAL)
    tally.check(after - before == 3, "illegal_counted", f"illegal count {before} to {after}")
    begin = loop.last.cycle
    loop.run(60)
    tally.check(sum(r.window_done for r in loop.records[begin:]) >= 10, "windows_after_illegal", "")

    # Gain override cleared, then disable
    loop.write(GAIN, 0)
    loop.run(1)
    tally.check(loop.read(GAIN) == 0 and loop.last.gain == GAIN_RESET, "gain_override_cleared",
                f"GAIN {loop.read(GAIN)}, gain in use {loop.last.gain}")
    loop.write(CTRL, 0)
    loop.run(2)
    tally.check(loop.last.state == IDLE and not loop.last.lock and not loop.read(STATUS) & STATUS_BUSY,
                "disable_idles", f"state {loop.last.state}")


# WINDOW COUNTS AGAINST THE RING
# After a cold start, a gain word of 1 holds the integrator at its preset, so the ring stays at
# a fixed offset from N and the windows slide across every alignment of ring and reference
# edges, first long, then short under hold_short. The ring is scaled so that the preset codes
# give exactly that offset.

def case_counts(fit, tally):
    for n16 in COUNTED_N16:
        target = hertz(n16)
        band = fit.band_for(target)
        code = min(max(round(fit.code_for(band, target)), 6), 57)
        for index, offset in enumerate(COUNT_OFFSETS):
            ring = fit.scaled(target * (1 + offset) / fit.frequency(band, code))
            for seed, start_phase in enumerate(phases(4, 10 * n16 + index)):
                loop = tally.loop(ring, start_phase, f"count N16={n16} offset={offset:+.1e} seed={seed}")
                loop.write(TARGET, n16)
                loop.control(START)
                loop.run(500)
                fixed = loop.last.cycle
                loop.preset(band, code, gain=1)
                loop.run(400)
                loop.preset(band, code, hold_short=True)
                loop.run(340)
                held = loop.records[fixed:]
                short = sum(r.window_done and not r.window_long for r in held)
                long = sum(r.window_done and r.window_long for r in held)
                tally.check(short >= 80 and long >= 20, "window_coverage",
                            f"{loop.name}: {short} short and {long} long windows")


# COLD START
# Every target on the table and on rings 0.75 and 1.35 times as fast, whose bands still cover
# 2.0 to 4.0 GHz, with more start phases at the targets of the counting and review cases.

COLD_SCALES = (1.0, 0.75, 1.35)


def case_cold_starts(fit, tally):
    targets = [(n16, 0, scale) for scale in COLD_SCALES for n16 in range(128, 257)]
    targets += [(n16, seed, 1.0) for n16 in (135, 144, 146, 147, 151, 171, 247, 256) for seed in (1, 2)]
    slowest = (0, None)
    for n16, seed, scale in targets:
        ring = fit if scale == 1.0 else fit.scaled(scale)
        loop = tally.loop(ring, phases(1, 1000 * seed + n16)[0], f"cold N16={n16} seed={seed} scale={scale}")
        locked = cold_start(tally, loop, n16)
        if locked is None:
            continue
        slowest = max(slowest, (loop.cold_cycles, n16))
        loop.run(ERROR_CYCLES + 50)
        check_error(tally, loop, n16, locked, ERROR_CYCLES, "freq_error_after_lock")
        last = loop.last
        tally.check(last.lock and not last.lol and not last.cal_fail, "lock_held",
                    f"{loop.name}: lock {last.lock} lol {last.lol} cal_fail {last.cal_fail}")
    tally.say(f"cold starts: {len(targets)}, slowest {slowest[0]} cycles at N16={slowest[1]}")


def case_droop_in_trial(fit, tally):
    """A droop during the first 16-cycle band trial, which the rail rule must absorb."""
    for n16 in (146, 247):
        loop = tally.loop(fit, phases(1, 77 + n16)[0], f"droop in trial N16={n16}")
        loop.write(TARGET, n16)
        loop.control(START)
        trial = None
        for _ in range(200):
            loop.cycle()
            if loop.last.state == BAND_SEARCH and loop.last.band & 3 == 2:
                trial = loop.last.cycle
                break
        if not tally.check(trial is not None, "droop_trial_found", loop.name):
            continue
        loop.run(6)
        loop.droop(DROOP_V)
        loop.run(10)
        loop.droop(0.0)
        locked = loop.run_until_lock(COLD_CYCLES)
        tally.check(locked is not None, "droop_trial_lock", f"{loop.name}: band {loop.last.band} fine {loop.last.fine}")
        if locked is None:
            continue
        loop.run(ERROR_CYCLES + 10)
        check_error(tally, loop, n16, locked, ERROR_CYCLES, "freq_error_after_lock")
        tally.check(not any(r.cal_fail for r in loop.records), "droop_trial_no_fail", loop.name)


# UNREACHABLE TARGET

def fail_run(tally, loop, n16, band, code):
    loop.write(TARGET, n16)
    loop.control(START)
    locked = False
    for _ in range(1000):
        loop.cycle()
        locked |= bool(loop.last.lock)
        if loop.last.cal_fail:
            break
    last, status = loop.last, loop.read(STATUS)
    detail = (f"{loop.name}: cal_fail {last.cal_fail} lock {int(locked)} band {last.band} fine {last.fine} "
              f"status {status:04x} after {last.cycle} edges")
    tally.check(last.cal_fail and not locked and status & STATUS_FAIL and status_state(status) == FAIL
                and not status & STATUS_BUSY, "cal_fail_set", detail)
    tally.check(last.band == band and last.fine == code, "cal_fail_codes", detail)
    begin = last.cycle
    loop.run(100)
    held = loop.records[begin:]
    tally.check(all(r.state == FAIL and r.cal_fail and r.band == band and not r.window_done and not r.clk_en
                    for r in held[1:]),
                "cal_fail_holds", f"{loop.name}: states {sorted({r.state for r in held})}")


def case_cal_fail(fit, tally):
    slow = fit.scaled(UNREACHABLE_HZ / fit.frequency(31, 63))
    loop = tally.loop(slow, phases(1, 5)[0], "fail slow ring N16=256")
    fail_run(tally, loop, 256, 31, 63)

    # The logic must answer a new start after a failure
    locked = cold_start(tally, loop, 192)
    tally.check(locked is not None and not loop.last.cal_fail, "start_after_fail",
                f"{loop.name}: lock at {locked}, cal_fail {loop.last.cal_fail}")

    fast = fit.scaled(UNREACHABLE_FAST_HZ / fit.frequency(0, 0))
    loop = tally.loop(fast, phases(1, 6)[0], "fail fast ring N16=128")
    fail_run(tally, loop, 128, 0, 0)


# TARGETS REFUSED IN LOCK

def case_bad_target(fit, tally):
    loop = tally.loop(fit, phases(1, 9)[0], "bad target")
    if cold_start(tally, loop, 192) is None:
        return
    loop.run(50)
    for refused in (127, 257):  # 7 15/16 and 16 1/16
        held = loop.last
        loop.write(TARGET, refused)
        begin = loop.last.cycle
        loop.run(LOCK_SPAN)
        status, records = loop.read(FLAGS), loop.records[begin:]
        detail = (f"N16={refused}: TARGET reads {loop.read(TARGET)}, FLAGS {status:04x}, "
                  f"band {held.band} to {sorted({r.band for r in records})}, fine {held.fine} to "
                  f"{min(r.fine for r in records)}..{max(r.fine for r in records)}")
        tally.check(loop.read(TARGET) == 192 and status & BAD_TARGET, "bad_target_refused", detail)
        tally.check(all(r.band == held.band and abs(r.fine - held.fine) <= 1 and r.lock and not r.lol
                        for r in records), "bad_target_codes_kept", detail)
        check_error(tally, loop, 192, begin, LOCK_SPAN, "bad_target_frequency")
    loop.write(TARGET, 192)
    loop.clear_flags(BAD_TARGET)
    tally.check(not loop.read(FLAGS) & BAD_TARGET and loop.last.lock, "bad_target_cleared",
                f"FLAGS {loop.read(FLAGS):04x}, lock {loop.last.lock}")


# RESET AND RESTART IN THE BAND SEARCH

def case_reset_in_search(fit, tally):
    n16 = 171
    loop = tally.loop(fit, phases(1, 11)[0], "reset in search")
    loop.write(TARGET, 200)
    loop.write(POINT_N, POINT_VALID | 200)
    loop.write(TARGET, n16)
    loop.control(START)
    searching = None
    for _ in range(100):
        loop.cycle()
        if loop.last.state == BAND_SEARCH and loop.last.band & 7 == 4:
            searching = loop.last
            break
    if not tally.check(searching is not None, "search_reached", loop.name):
        return
    loop.run(5)
    loop.reset()
    last = loop.last
    values = registers(loop)
    tally.check(last.state == IDLE and last.band == 0 and last.fine_word == 32 << 8 and not last.lock
                and not last.lol and not last.cal_fail and last.clk_en and not last.fallback, "reset_state",
                f"state {last.state} band {last.band} fine word {last.fine_word:04x}")
    tally.check(values == RESET_VALUES, "reset_registers", f"{values}")
    locked = cold_start(tally, loop, n16)
    if locked is not None:
        loop.run(ERROR_CYCLES + 10)
        check_error(tally, loop, n16, locked, ERROR_CYCLES, "freq_error_after_reset")

    # A start command in the middle of the search restarts it from band 0
    loop = tally.loop(fit, phases(1, 12)[0], "restart in search")
    loop.write(TARGET, n16)
    loop.control(START)
    for _ in range(100):
        loop.cycle()
        if loop.last.state == BAND_SEARCH and loop.last.band & 7 == 4:
            break
    loop.control(START)
    loop.run(1)
    restarted = loop.last
    tally.check(restarted.state == RESET and restarted.band == 0 and restarted.fine_word == 32 << 8,
                "restart_state", f"state {restarted.state} band {restarted.band} fine word {restarted.fine_word:04x}")
    begin = loop.last.cycle
    locked = loop.run_until_lock(COLD_CYCLES)
    tally.check(locked is not None, "restart_lock", loop.name)
    trials = [r.band for r in loop.records[begin:] if r.state == BAND_SEARCH]
    tally.check(trials and trials[0] == 16, "restart_search_from_top_bit", f"first trial band {trials[:1]}")
    if locked is not None:
        loop.run(ERROR_CYCLES + 10)
        check_error(tally, loop, n16, locked, ERROR_CYCLES, "freq_error_after_restart")


# STORED POINTS

def store_point(tally, loop, point, n16):
    locked = cold_start(tally, loop, n16)
    if locked is None:
        return None
    loop.run(40)
    loop.store(point)
    loop.run(1)
    at_store = loop.records[-2]
    stored = read_point(loop, point)
    tally.check(stored["valid"] and stored["n16"] == n16 and stored["band"] == at_store.band
                and stored["fine_word"] == at_store.fine_word and stored["gain"] == at_store.gain
                and stored["fallback"] == at_store.fallback == int(loop.fallback) and not loop.read(FLAGS) & STORE_REFUSED,
                "point_stored", f"{loop.name} point {point}: read {stored}, codes at store band {at_store.band} "
                f"fine word {at_store.fine_word} gain {at_store.gain} supply {at_store.fallback}")
    return stored


def read_point(loop, point):
    loop.control(0, point)
    word, fine_word, band_word = loop.read(POINT_N), loop.read(POINT_FINE), loop.read(POINT_BAND)
    return {"n16": word & 0x1ff, "band": band_word >> 10 & 31, "fine_word": fine_word, "gain": band_word & 1023,
            "fallback": word >> 14 & 1, "valid": word >> 15}


def write_point(loop, point, stored):
    loop.control(0, point)
    loop.write(POINT_BAND, stored["band"] << 10 | stored["gain"])
    loop.write(POINT_FINE, stored["fine_word"])
    loop.write(POINT_N, POINT_VALID * stored["valid"] | POINT_FALLBACK * stored["fallback"] | stored["n16"])


def relock(tally, loop, point, stored):
    """go to a stored point; across modes the gate closes, the supply changes behind it and the
    gate opens again, all within the relock bound."""
    loop.go(point)
    command = loop.last.cycle
    across = loop.last.fallback != stored["fallback"]
    loop.run(3)
    detail = f"{loop.name} go {point}"
    if across:
        after = loop.records[command + 1]
        tally.check(after.state == SWITCH and not after.clk_en and after.fallback != stored["fallback"],
                    "switch_gate_first", f"{detail}: state {after.state} clk_en {after.clk_en} at the first edge")
        loop.run(SUPPLY_SETTLE + 4)
    entered = first_record(loop, command, lambda r: r.state == RELOCK, len(loop.records))
    tally.check(entered is not None and entered.band == stored["band"] and entered.fine_word == stored["fine_word"]
                and entered.gain == stored["gain"], "relock_codes",
                f"{detail}: entered {entered and (entered.band, entered.fine_word, entered.gain)}, stored {stored}")
    tally.check(loop.read(TARGET) == stored["n16"], "relock_target", f"{detail}: TARGET {loop.read(TARGET)}")
    loop.run(command + RELOCK_CYCLES - loop.last.cycle)
    check_error(tally, loop, stored["n16"], loop.last.cycle - 16, 16, "relock_400ns", RELOCK_TOLERANCE)
    watched = loop.records[command + 1:command + RELOCK_CYCLES + 1]
    reopened = next((r.cycle for r in watched if r.clk_en), None)
    tally.check(reopened is not None and all(r.clk_en for r in watched if r.cycle >= reopened)
                and all(r.fallback == stored["fallback"] for r in watched[SUPPLY_SETTLE:]), "relock_gate",
                f"{detail}: gate open from edge {reopened and reopened - command} after the command")
    if not loop.last.lock:
        loop.run_until_lock(300)
    locked = first_record(loop, command + 1, lambda r: r.lock, len(loop.records))
    tally.check(locked is not None, "relock_lock", detail)
    if locked is None:
        return None
    tally.check(loop.last.gain == stored["gain"] and loop.last.band == stored["band"], "relock_gain",
                f"{detail}: gain {loop.last.gain} band {loop.last.band} at lock, stored {stored}")
    loop.run(20)
    last = loop.last
    tally.check(last.lock and not last.lol and not last.cal_fail and not recalibrated(loop, command), "relock_held",
                f"{detail}: lock {last.lock} lol {last.lol} cal_fail {last.cal_fail}")
    frequencies = [r.mean_hz for r in loop.records[command + 1:command + RELOCK_CYCLES + 21]]
    settled = model.settle_time(frequencies, hertz(stored["n16"]), RELOCK_TOLERANCE)
    tally.check(settled <= RELOCK_CYCLES * model.REF_PERIOD, "relock_bound",
                f"{detail}: within 0.5% only {settled * 1e9:.0f} ns after the command")
    loop.relock_ns = max(getattr(loop, "relock_ns", 0.0), settled * 1e9)
    return locked.cycle - command


def case_points(fit, tally):
    loop = tally.loop(fit, phases(1, 21)[0], "points")
    stored = [store_point(tally, loop, point, n16) for point, n16 in enumerate(model.STORED_N16)]
    if None in stored:
        return
    times = []
    for previous, point in zip((3,) + SWITCH_ORDER, SWITCH_ORDER):
        loop.name = f"points {previous} to {point}"
        cycles = relock(tally, loop, point, stored[point])
        times.append(cycles)
    known = [cycles for cycles in times if cycles is not None]
    if known:
        tally.say(f"relock between stored points: lock after {min(known)} to {max(known)} cycles")


def case_empty_point(fit, tally):
    loop = tally.loop(fit, phases(1, 23)[0], "empty point")
    loop.write(TARGET, 200)
    loop.go(2)
    command = loop.last.cycle
    loop.run(4)
    tally.check(any(r.state == RESET for r in loop.records[command:]), "empty_point_calibrates",
                f"states {[r.state for r in loop.records[command:]]}")
    locked = loop.run_until_lock(COLD_CYCLES)
    tally.check(locked is not None, "empty_point_lock", loop.name)
    searched = {r.band for r in loop.records[command:] if r.state == BAND_SEARCH}
    tally.check(16 in searched and any(r.state == model.GAIN_CALC for r in loop.records[command:]),
                "empty_point_full_calibration", f"search bands {sorted(searched)}")
    tally.check(loop.read(TARGET) == 200 and loop.read(POINT_N) == 0, "empty_point_kept",
                f"TARGET {loop.read(TARGET)}, POINT_N {loop.read(POINT_N):04x}")
    if locked is not None:
        loop.run(ERROR_CYCLES + 10)
        check_error(tally, loop, 200, locked, ERROR_CYCLES, "freq_error_after_lock")


def case_relock_gain(fit, tally):
    loop = tally.loop(fit, phases(1, 31)[0], "relock gain")
    stored = [store_point(tally, loop, point, n16) for point, n16 in enumerate((256, 128))]
    if None in stored:
        return
    gains = [point["gain"] for point in stored]
    tally.say(f"gain words {gains[0]} at N16=256 and {gains[1]} at N16=128")
    tally.check(max(gains) >= 2 * min(gains), "gain_spread", f"gain words {gains}")
    for previous, point in ((1, 0), (0, 1), (1, 0)):
        loop.name = f"relock gain {previous} to {point}"
        relock(tally, loop, point, stored[point])


# MODES
# A point stored in each mode and go between them both ways. In fallback the ring runs from vclk,
# so a droop of vtile leaves its frequency and the loop alone.

def case_modes(fit, tally):
    loop = tally.loop(fit, phases(1, 131)[0], "modes")
    stored = [store_point(tally, loop, 0, 160)]
    loop.fallback = True
    stored.append(store_point(tally, loop, 1, 224))
    if None in stored:
        return
    tally.check(stored[0]["fallback"] == 0 and stored[1]["fallback"] == 1, "point_modes", f"{stored}")
    for previous, point in ((1, 0), (0, 1), (1, 0), (0, 1)):
        loop.name = f"modes {previous} to {point}"
        relock(tally, loop, point, stored[point])
    tally.say(f"modes: relock across modes within {getattr(loop, 'relock_ns', float('nan')):.0f} ns of go")

    # A droop of vtile in fallback
    loop.name = "modes droop in fallback"
    read_restart(loop, HOLDS)
    loop.run(64)
    before = loop.last.cycle
    loop.droop(DROOP_V)
    loop.run(200)
    loop.droop(0.0)
    records = loop.records[before:]
    shift = 100 * (loop.mean_hz(before + 8, loop.last.cycle) / loop.mean_hz(before - 64, before) - 1)
    tally.check(all(r.lock and r.fallback and not r.lol for r in records) and abs(shift) < 0.3
                and loop.read(HOLDS) == 0, "fallback_ignores_vtile",
                f"{loop.name}: frequency moved {shift:+.3f}%, holds {loop.read(HOLDS)}, "
                f"lock {min(r.lock for r in records)}")


# OPEN LOOP
# Codes from the registers on either supply, with every window counted against the ring.

OPEN_CODES = ((4, 10.5), (16, 32.0), (27, 50.25))


def case_open_loop(fit, tally):
    for fallback in (False, True):
        loop = tally.loop(fit, phases(1, 141 + fallback)[0], f"open loop {'fallback' if fallback else 'adaptive'}")
        loop.fallback = fallback
        if cold_start(tally, loop, 200) is None:
            continue
        loop.run(20)
        for band, fine in OPEN_CODES:
            loop.open_loop(band, fine)
            command = loop.last.cycle
            loop.run(80)
            records = loop.records[command + 2:]
            word = int(round(fine * 256))
            detail = f"{loop.name} at band {band}, fine {fine}"
            tally.check(all(r.state == OPEN and r.band == band and r.fine_word == word and r.clk_en and not r.lock
                            and r.fallback == fallback for r in records), "open_codes",
                        f"{detail}: states {sorted({r.state for r in records})}, bands {sorted({r.band for r in records})}")
            status = loop.read(STATUS)
            tally.check(status_state(status) == OPEN and not status & STATUS_BUSY, "open_status", f"STATUS {status:04x}")
            windows = [r for r in records if r.window_done and r.window_long]
            tally.check(len(windows) >= 4 and loop.read(LAST_COUNT) == loop.true_count(windows[-1]) % 1024,
                        "open_last_count", f"{detail}: LAST_COUNT {loop.read(LAST_COUNT)}, "
                        f"the ring made {windows and loop.true_count(windows[-1])}")

        # Codes follow the registers
        loop.write(FINE, 40 << 8)
        loop.write(BAND, 9)
        loop.run(2)
        tally.check(loop.last.band == 9 and loop.last.fine_word == 40 << 8, "open_follows",
                    f"band {loop.last.band} fine word {loop.last.fine_word:04x}")

        # Short windows under hold_short
        loop.hold_short = True
        loop.enable()
        begin = loop.last.cycle + 20
        loop.run(60)
        short = [r for r in loop.records[begin:] if r.window_done]
        tally.check(len(short) >= 10 and not any(r.window_long or r.lock for r in short), "open_short_windows",
                    f"{loop.name}: {len(short)} windows")
        loop.hold_short = False

        locked = cold_start(tally, loop, 171)
        if locked is not None:
            loop.run(ERROR_CYCLES + 10)
            check_error(tally, loop, 171, locked, ERROR_CYCLES, "freq_error_after_open")


# GATE THROUGH A CALIBRATION

def case_gate(fit, tally):
    for n16, fallback in ((129, False), (150, True), (240, False)):
        loop = tally.loop(fit, phases(1, 151 + n16)[0], f"gate N16={n16} {'fallback' if fallback else 'adaptive'}")
        loop.fallback = fallback
        loop.write(TARGET, n16)
        loop.control(START)
        command = loop.last.cycle
        locked = loop.run_until_lock(COLD_CYCLES)
        records = loop.records[command + 1:]
        calibration = [r for r in records if r.state in CALIBRATING]
        opened = next((r for r in records if r.clk_en), None)
        above = max((r.mean_hz for r in calibration), default=0.0) / hertz(n16) - 1
        detail = (f"{loop.name}: calibration over edges {calibration and calibration[0].cycle - command} to "
                  f"{calibration and calibration[-1].cycle - command}, gate open from "
                  f"{opened and opened.cycle - command}, ring up to {100 * above:+.1f}% while closed")
        tally.say(detail)
        tally.check(locked is not None and bool(calibration) and records[0].state == RESET and not records[0].clk_en,
                    "gate_closes_at_start", detail)
        tally.check(opened is not None and opened.cycle == calibration[-1].cycle + 1 and opened.state == FINE_SHORT,
                    "gate_opens_after_gain_step", detail)
        tally.check(all(r.clk_en for r in loop.records[opened.cycle if opened else -1:]), "gate_stays_open", detail)


# TELEMETRY
# The last long-window count, the smallest since the last read and the number of holds, against
# the model's own ring counts and the excursions applied.

def loop_windows(loop, first, last):
    """True counts of the long windows outside calibration whose records lie in [first, last). A
    window reaches the telemetry at the edge that closes it, the edge of its record."""
    return [loop.true_count(r) for r in loop.records[first:last] if r.window_done and r.window_long
            and loop.records[r.cycle - 1].state not in (BAND_SEARCH, model.GAIN_LOW, model.GAIN_HIGH)]


def case_telemetry(fit, tally):
    n16 = 200
    loop = tally.loop(fit, phases(1, 161)[0], "telemetry")
    if cold_start(tally, loop, n16) is None:
        return
    loop.run(40)
    read_restart(loop, HOLDS)
    read_restart(loop, LOWEST_COUNT)
    first = loop.last.cycle
    excursions = ((0.5e-6, 100e-9, -DROOP_V), (2.5e-6, 200e-9, DROOP_V), (4.5e-6, 400e-9, -DROOP_V))
    for start, length, volts in excursions:
        loop.excursion(loop.last.time_s + start, length, volts)
    loop.run(int(6.5e-6 / model.REF_PERIOD))
    end = loop.last.cycle
    lowest, holds, last = loop.read(LOWEST_COUNT), loop.read(HOLDS), loop.read(LAST_COUNT)
    truths = loop_windows(loop, first, end + 1)
    detail = (f"{loop.name}: LOWEST_COUNT {lowest}, LAST_COUNT {last}, HOLDS {holds}; the ring made "
              f"{min(truths)} to {max(truths)} over {len(truths)} windows, last {truths[-1]}, in {len(excursions)} excursions")
    tally.say(detail)
    tally.check(lowest == min(truths) and lowest < 16 * n16 / 16 * 0.95, "telemetry_lowest", detail)
    tally.check(last == truths[-1], "telemetry_last", detail)
    tally.check(holds == len(excursions), "telemetry_holds", detail)

    # Each read restarts the span
    read_restart(loop, LOWEST_COUNT)
    tally.check(read_restart(loop, HOLDS) == len(excursions) and loop.read(HOLDS) == 0, "telemetry_holds_restart",
                f"HOLDS {loop.read(HOLDS)} after its read")
    first = loop.last.cycle - 1
    loop.run(100)
    lowest, truths = loop.read(LOWEST_COUNT), loop_windows(loop, first, loop.last.cycle + 1)
    tally.check(lowest == min(truths) and lowest >= n16 - 2, "telemetry_lowest_restart",
                f"LOWEST_COUNT {lowest} after its read, the ring made {truths}")


# POINTS LOADED BY SOFTWARE

def case_loaded_point(fit, tally):
    loop = tally.loop(fit, phases(1, 171)[0], "loaded point")
    stored = store_point(tally, loop, 0, 213)
    if stored is None:
        return
    copy, other = dict(stored), dict(stored, fallback=1)
    write_point(loop, 2, copy)
    write_point(loop, 3, other)
    tally.check(read_point(loop, 2) == copy and read_point(loop, 3) == other, "point_loaded",
                f"{read_point(loop, 2)}, {read_point(loop, 3)}")
    if cold_start(tally, loop, 150) is None:
        return
    loop.run(40)
    for point, fields in ((2, copy), (3, other), (2, copy)):
        loop.name = f"loaded point {point}"
        relock(tally, loop, point, fields)

    # A point cleared by software is empty
    write_point(loop, 2, dict(copy, valid=0))
    loop.go(2)
    command = loop.last.cycle
    loop.run(4)
    tally.check(any(r.state == RESET for r in loop.records[command:]) and read_point(loop, 2)["valid"] == 0,
                "cleared_point_calibrates", f"states {[r.state for r in loop.records[command:]]}")


# RAIL RULE

def code_at(fit, band, target, vtile):
    """Fine code (a float) that puts the ring at target in this band at vtile, or -1 or 64 off its ends."""
    if fit.frequency(band, 0, vtile) > target:
        return -1.0
    if fit.frequency(band, 63, vtile) < target:
        return 64.0
    low, high = 0.0, 63.0
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if fit.frequency(band, middle, vtile) < target else (low, middle)
    return (low + high) / 2


def rail_setup(fit, volts):
    """(N16, band) where the loop locks near a fine rail and a lasting supply change of volts pushes
    fine past it, while the next band reaches the target inside codes 6 to 57."""
    step = 1 if volts > 0 else -1
    for n16 in range(128, 257):
        target = hertz(n16)
        for band in range(1, 31):
            start = code_at(fit, band, target, fit.vdd)
            after = code_at(fit, band + step, target, fit.vdd - volts)
            near = 40 <= start <= 58 if step > 0 else 5 <= start <= 23
            railed = code_at(fit, band, target, fit.vdd - volts) in (-1.0, 64.0)
            if near and railed and 6 <= after <= 57:
                return n16, band
    return None


def rail_run(tally, loop, n16, band, volts):
    """Lock at band from a cold start's gain, then hold vtile volts low; the edge of the droop."""
    if cold_start(tally, loop, n16) is None:
        return None
    loop.run(50)
    loop.preset(band, 32)
    begin = loop.last.cycle
    locked = loop.run_until_lock(1000)
    tally.check(locked is not None and loop.last.band == band, "rail_preset_lock",
                f"{loop.name}: lock at {locked}, band {loop.last.band} fine {loop.last.fine}")
    if locked is None:
        return None
    loop.run(150)
    loop.droop(volts)
    return begin


def case_rails(fit, tally):
    for volts, kind in ((DROOP_V, "slow-down"), (-DROOP_V, "speed-up")):
        setup = rail_setup(fit, volts)
        if not tally.check(setup is not None, "rail_setup", f"{kind}: no target sits near a rail in this table"):
            continue
        n16, band = setup
        step = 1 if volts > 0 else -1
        target = hertz(n16)
        loop = tally.loop(fit, phases(1, 41 + step)[0], f"rail {kind} N16={n16} band {band}")
        if rail_run(tally, loop, n16, band, volts) is None:
            continue
        drooped = loop.last.cycle
        held = loop.records[drooped].fine
        loop.run(2000)
        moves = band_moves(loop, drooped)
        rail = 63 if step > 0 else 0
        supply = fit.vdd - volts
        predicted = code_at(fit, band + step, target, supply)
        settled = sum(r.dac_code for r in loop.records[-LOCK_SPAN:]) / LOCK_SPAN
        band_step = abs(rail - code_at(fit, band + step, fit.frequency(band, rail, supply), supply))
        tally.say(f"{loop.name}: fine {held} before the change, band steps "
                  f"{[(c - drooped, a, b, f) for c, a, b, f in moves]}, settled at code {settled:.2f} against "
                  f"{predicted:.2f} from the table, {abs(rail - settled):.1f} codes back from the rail "
                  f"where a band step is {band_step:.1f} codes")
        detail = f"{loop.name}: band moves {moves}, expected one to {band + step}"
        tally.check(len(moves) == 1 and moves[0][2] == band + step, "rail_band_step", detail)
        tally.check(all(fine == (63 if step > 0 else 0) for _, _, _, fine in moves), "rail_step_from_rail", detail)
        tally.check(abs(settled - predicted) <= 2.0, "rail_fine_moved_back",
                    f"{loop.name}: settled at {settled:.2f}, the table puts the target at {predicted:.2f}")
        last = loop.last
        tally.check(last.lock and not last.cal_fail and not recalibrated(loop, drooped), "rail_lock_held",
                    f"{loop.name}: lock {last.lock} lol {last.lol} cal_fail {last.cal_fail}")
        check_error(tally, loop, n16, last.cycle - LOCK_SPAN, LOCK_SPAN, "rail_freq_recovered")


def case_rail_ends(fit, tally):
    """At band 31 a slow-down and at band 0 a speed-up leave no band, so lol is set and held."""
    for volts, band, code, n16 in ((DROOP_V, 31, 60, 256), (-DROOP_V, 0, 3, 128)):
        ring = fit.scaled(hertz(n16) / fit.frequency(band, code))
        rail = 63 if band == 31 else 0
        loop = tally.loop(ring, phases(1, 51 + band)[0], f"rail at band {band} N16={n16}")
        locked = cold_start(tally, loop, n16)
        if locked is None:
            continue
        loop.run(200)
        tally.check(loop.last.band == band, "rail_end_band", f"{loop.name}: searched band {loop.last.band}")
        loop.droop(volts)
        drooped = loop.last.cycle
        loop.run(1500)
        last = loop.last
        detail = (f"{loop.name}: lol {last.lol} lock {last.lock} band {last.band} fine {last.fine} "
                  f"cal_fail {any(r.cal_fail for r in loop.records[drooped:])}")
        tally.say(detail)
        tally.check(last.lol and not last.lock, "rail_end_lol", detail)
        tally.check(last.band == band and last.fine == rail and not any(r.cal_fail for r in loop.records[drooped:])
                    and not recalibrated(loop, drooped), "rail_end_held", detail)


# DROOP AFTER LOCK

def droop_after_lock(tally, loop, n16, volts, cycles):
    locked = cold_start(tally, loop, n16)
    if locked is None:
        return None
    loop.run(100)
    loop.droop(volts)
    drooped = loop.last.cycle
    loop.run(cycles)
    records = loop.records[drooped:]
    moves = band_moves(loop, drooped)
    last = loop.last
    relocked = next((r.cycle for r in records if r.lock and not loop.records[r.cycle - 1].lock), None)
    if all(r.lock for r in records):
        outcome = "held lock"
    elif last.lock:
        outcome = f"relocked {relocked - drooped} cycles after the droop"
    else:
        outcome = "without lock at the end"
    tally.say(f"{loop.name}: {outcome}, lol {last.lol}, band moves {[(c - drooped, a, b) for c, a, b, _ in moves]}, "
              f"fine {records[0].fine} to {last.fine}")
    tally.check(not any(r.cal_fail for r in records), "droop_no_cal_fail", loop.name)
    tally.check(not recalibrated(loop, drooped), "droop_no_recalibration", loop.name)
    tally.check(all(fine in (0, 63) and abs(after - before) == 1 for _, before, after, fine in moves),
                "droop_band_from_rail", f"{loop.name}: {moves}")
    tally.check(last.lock, "droop_lock_at_end", f"{loop.name}: relocked at {relocked}")
    check_error(tally, loop, n16, last.cycle - LOCK_SPAN, LOCK_SPAN, "droop_freq_recovered")
    return last


def case_droop_after_lock(fit, tally):
    for n16 in (128, 256):
        loop = tally.loop(fit, phases(1, 61 + n16)[0], f"droop {DROOP_V * 1e3:.0f} mV after lock N16={n16}")
        droop_after_lock(tally, loop, n16, DROOP_V, 1500)


def case_loss_of_lock(fit, tally):
    """A lasting slow-down at N = 16 that the long loop cannot bring within 8 cycles in four windows."""
    n16 = 256
    volts = LOL_SLOWDOWN / fit.supply_sensitivity(hertz(n16))
    loop = tally.loop(fit, phases(1, 71)[0], f"lol N16={n16}")
    last = droop_after_lock(tally, loop, n16, volts, 800)
    if last is not None:
        tally.check(last.lol and loop.read(FLAGS) == LOL, "lol_sticky", f"{loop.name}: lol {last.lol} at the end")
        loop.clear_flags(0)
        tally.check(loop.last.lol, "lol_write_zero_keeps", f"{loop.name}: lol {loop.last.lol}")
        loop.clear_flags(LOL)
        loop.run(1)
        tally.check(not loop.last.lol and loop.read(FLAGS) == 0, "lol_write_one_clears",
                    f"{loop.name}: lol {loop.last.lol}, FLAGS {loop.read(FLAGS):04x}")


# SUPPLY EXCURSIONS
# The documented bounds after an excursion ends, at both ends of N, locked and within a relock,
# and lock's fall when an error outlasts the hold.

EXCURSION_OVERSHOOT = 0.5      # percent above target after the end
EXCURSION_RECOVERY_S = 300e-9
LASTING_ABOVE_S = 200e-9


def case_excursions(fit, tally):
    for length in model.EXCURSION_LENGTHS_S + (model.LASTING_S,):
        for volts in (-model.EXCURSION_V, model.EXCURSION_V):
            for n16 in model.EXCURSION_N16:
                for relock, offset in ((False, 0.0), (False, 40e-9), (True, 0.0)):
                    name = (f"excursion {volts * 1e3:+.0f} mV for {length * 1e9:.0f} ns N16={n16} "
                            f"{'relock' if relock else f'locked +{offset * 1e9:.0f} ns'}")
                    make = lambda ring, phase, seed=0, name=name: tally.loop(ring, phase, name)
                    try:
                        case, loop, first = model.excursion(fit, n16, volts, length, relock=relock, offset_s=offset,
                                                            start_phase=phases(1, 81 + n16)[0], make_loop=make)
                    except RuntimeError as error:
                        tally.check(False, "excursion_lock", f"{name}: {error}")
                        continue
                    detail = (f"{name}: overshoot {case.overshoot_pct:+.3f}%, recovery {case.recovery_s * 1e9:.0f} ns, "
                              f"above +0.5% {case.above_s * 1e9:.0f} ns, lol {case.lol}")
                    watched = loop.records[first:]
                    if length < model.LASTING_S:
                        tally.check(case.overshoot_pct <= EXCURSION_OVERSHOOT, "excursion_overshoot", detail)
                        tally.check(case.recovery_s <= EXCURSION_RECOVERY_S, "excursion_recovery", detail)
                        tally.check(not case.lol, "excursion_lol", detail)
                        if not relock:
                            tally.check(all(record.lock for record in watched), "excursion_lock_held", detail)
                    else:
                        tally.check(case.above_s <= LASTING_ABOVE_S, "lasting_above", detail)
                        falls = [r.cycle for r in watched[1:] if loop.records[r.cycle - 1].lock and not r.lock]
                        tally.check(relock or (falls and case.lol), "lasting_lock_falls", detail)
                        tally.check(loop.last.lock and not loop.last.cal_fail, "lasting_relocked", detail)


def case_track(fit, tally):
    """A deliberate supply move with the track command, before it and during its hold."""
    n16 = 200
    for when in ("before", "during"):
        loop = tally.loop(fit, phases(1, 91)[0], f"track {when} a move of {-DROOP_V * 1e3:.0f} mV")
        if cold_start(tally, loop, n16) is None:
            continue
        loop.run(64)
        if when == "before":
            loop.track()
            loop.run(4)
        loop.droop(DROOP_V)
        moved = loop.last.cycle
        if when == "during":
            loop.run(100)
            loop.track()
        command = loop.last.cycle
        locked = loop.run_until_lock(COLD_CYCLES)
        detail = f"{loop.name}: lock at {locked} after the command at {command}, lol {loop.last.lol}"
        tally.check(locked is not None and locked - command <= COLD_CYCLES, "track_relock", detail)
        tally.check(not any(r.lol for r in loop.records[moved:]), "track_no_lol", detail)
        after = [r for r in loop.records[command + model.PIPE + 1:] if r.window_done and r.window_long]
        tally.check(bool(after) and after[0].fine_word != loop.records[after[0].cycle - 1].fine_word,
                    "track_ends_hold", f"{detail}: the first window after the command leaves fine where it was")
        if locked is not None:
            loop.run(ERROR_CYCLES + 10)
            check_error(tally, loop, n16, locked, ERROR_CYCLES, "track_freq_error")


# CALIBRATION THAT CANNOT SUCCEED

def case_span_fail(fit, tally):
    """A fine curve that does not rise ends the gain step in cal_fail."""
    shapes = {"flat": ([0, 63], [0.0, 1e-20]), "reversed": ([0, 32, 63], [0.0, -10e-12, -20e-12])}
    for name, (codes, shortening) in shapes.items():
        ring = replace(fit, fine_codes=codes, fine_shortening_s=shortening)
        for n16 in (140, 200, 250):
            loop = tally.loop(ring, phases(1, 101 + n16)[0], f"span {name} N16={n16}")
            loop.write(TARGET, n16)
            loop.control(START)
            begin = loop.last.cycle
            loop.run(COLD_CYCLES)
            failed = first_record(loop, begin, lambda r: r.cal_fail, COLD_CYCLES)
            tally.check(failed is not None and failed.state == FAIL and loop.records[failed.cycle - 1].state
                        == model.GAIN_HIGH and not any(r.lock for r in loop.records[begin:]), "span_cal_fail",
                        f"{loop.name}: cal_fail {failed and failed.cycle - begin} cycles after the start")
            status = loop.read(STATUS)
            tally.check(status & STATUS_FAIL and not status & STATUS_BUSY and not status & STATUS_GATE, "span_status",
                        f"STATUS {status:04x}")


def case_timeout(fit, tally):
    """A loop that never locks (an override gain twenty times too high) ends in fail at the time-out.

    The case runs at N16 = 240, since at N16 = 200 the same gain, 13 times too high, locked from 6 of
    8 start phases on the typical table."""
    loop = tally.loop(fit, phases(1, 111)[0], "time-out")
    loop.write(GAIN, 1023)
    loop.write(TARGET, 240)
    loop.control(START)
    begin = loop.last.cycle
    loop.run(CAL_TIMEOUT + 20)
    failed = first_record(loop, begin, lambda r: r.cal_fail, CAL_TIMEOUT + 20)
    tally.check(not any(r.lock for r in loop.records[begin:]), "timeout_no_lock", loop.name)
    tally.check(failed is not None and CAL_TIMEOUT - 4 <= failed.cycle - begin <= CAL_TIMEOUT + 4
                and failed.state == FAIL, "timeout_fail",
                f"{loop.name}: cal_fail {failed and failed.cycle - begin} cycles after the start")
    loop.write(GAIN, 0)


# TARGET CHANGES

def case_target_change(fit, tally):
    """A new TARGET in lock, during the band search and during the gain step, each locked within
    the cold-start bound: within the band's reach the codes are kept, beyond it the loop relocks
    through a stored point of that N or calibrates again."""
    cases = (("in reach", 200, 203, None), ("stored point", 128, 256, 256), ("recalibrate", 128, 256, None),
             ("in search", 160, 230, BAND_SEARCH), ("in gain step", 160, 230, model.GAIN_HIGH))
    for name, first, second, extra in cases:
        loop = tally.loop(fit, phases(1, 121)[0], f"target {name} {first} to {second}")
        if extra == 256:
            if cold_start(tally, loop, 256) is None:
                continue
            loop.run(20)
            loop.store(3)
        if extra in (BAND_SEARCH, model.GAIN_HIGH):
            loop.write(TARGET, first)
            loop.control(START)
            for _ in range(COLD_CYCLES):
                loop.cycle()
                if loop.last.state == extra:
                    break
            tally.check(loop.last.state == extra, "target_state_reached", loop.name)
        elif cold_start(tally, loop, first) is None:
            continue
        else:
            loop.run(64)
        held = loop.last
        loop.write(TARGET, second)
        command = loop.last.cycle
        loop.run(TARGET_LATENCY)  # the write reaches the sequencer two edges later, and lock falls then
        locked = loop.run_until_lock(COLD_CYCLES - TARGET_LATENCY)
        records = loop.records[command:]
        detail = (f"{loop.name}: lock {locked and locked - command} cycles after the write, states "
                  f"{sorted({r.state for r in records})}, bands {sorted({r.band for r in records})}")
        tally.check(locked is not None, "target_change_lock", detail)
        searched = any(r.state in CALIBRATING for r in records)
        if name == "in reach":
            tally.check(not searched and all(r.band == held.band for r in records), "target_codes_kept", detail)
        elif name == "stored point":
            tally.check(not searched and any(r.state == RELOCK for r in records), "target_point_relock", detail)
        else:
            tally.check(searched and all(not r.lock for r in records[TARGET_LATENCY:-1]), "target_recalibrates", detail)
            tally.check(all(r.busy for r in records[TARGET_LATENCY:-1]), "target_busy", detail)
            closed = next((r.cycle - command for r in records if not r.clk_en), None)
            tally.check(closed is not None and closed <= TARGET_LATENCY + 1, "target_restart_gate",
                        f"{detail}, gate closed {closed} edges after the write")
        if locked is not None:
            loop.run(ERROR_CYCLES + 10)
            check_error(tally, loop, second, locked, ERROR_CYCLES, "target_freq_error")


# COMMANDS AT RANDOM
# Fixed-seed sequences of commands at random edges, with the record checks above throughout.
# Each sequence ends with a start at a reachable target, which must lock as from reset.

STRESS_SEQUENCES = 40
STRESS_COMMANDS = 60


def stress_command(loop, random):
    choice = random.integers(14)
    if choice == 0:
        loop.write(TARGET, int(random.choice([127, 257, 0, 300, *range(128, 257)])))
    elif choice == 1:
        loop.control(START)
    elif choice == 2:
        loop.store(int(random.integers(4)))
    elif choice in (3, 4):
        loop.go(int(random.integers(4)))
    elif choice == 5:
        loop.preset(int(random.integers(32)), float(random.uniform(0, 63.99)))
    elif choice == 6:
        loop.droop(float(random.choice([0.0, 0.0, DROOP_V, -DROOP_V])))
    elif choice == 7:
        loop.reset(int(random.integers(1, 6)))
    elif choice == 8:
        loop.hold_short = bool(random.integers(2))
        loop.control(0, int(random.integers(4)))
    elif choice == 9:
        loop.write(CTRL, 0)
    elif choice == 10:
        loop.write(GAIN, int(random.choice([0, 0, *range(16, 600)])))
    elif choice == 11:
        loop.fallback = not loop.fallback
        loop.enable()
    elif choice == 12:
        loop.open_loop(int(random.integers(32)), float(random.uniform(0, 63.99)))
    else:
        fields = {"n16": int(random.integers(128, 257)), "band": int(random.integers(32)),
                  "fine_word": int(random.integers(1 << 14)), "gain": int(random.integers(16, 600)),
                  "fallback": int(random.integers(2)), "valid": int(random.integers(2))}
        write_point(loop, int(random.integers(4)), fields)
        loop.clear_flags(int(random.integers(8)))
    loop.run(int(random.integers(1, 300)))


def case_command_stress(fit, tally):
    for sequence in range(STRESS_SEQUENCES):
        random = np.random.default_rng(SEED + sequence)
        loop = tally.loop(fit, float(random.uniform(0, 1024)), f"commands seed={sequence}")
        for _ in range(STRESS_COMMANDS):
            stress_command(loop, random)
        loop.droop(0.0)
        loop.hold_short = False
        loop.write(GAIN, 0)
        n16 = int(random.integers(128, 257))
        locked = cold_start(tally, loop, n16)
        if locked is None:
            continue
        loop.run(ERROR_CYCLES + 10)
        check_error(tally, loop, n16, locked, ERROR_CYCLES, "freq_error_after_commands")
        last = loop.last
        tally.check(last.lock and not last.lol and not last.cal_fail, "lock_held",
                    f"{loop.name}: lock {last.lock} lol {last.lol} cal_fail {last.cal_fail}")


CASES = {
    "registers": case_registers,
    "counts": case_counts,
    "cold_starts": case_cold_starts,
    "droop_in_trial": case_droop_in_trial,
    "cal_fail": case_cal_fail,
    "bad_target": case_bad_target,
    "reset_in_search": case_reset_in_search,
    "points": case_points,
    "empty_point": case_empty_point,
    "relock_gain": case_relock_gain,
    "modes": case_modes,
    "open_loop": case_open_loop,
    "gate": case_gate,
    "telemetry": case_telemetry,
    "loaded_point": case_loaded_point,
    "rails": case_rails,
    "rail_ends": case_rail_ends,
    "droop_after_lock": case_droop_after_lock,
    "loss_of_lock": case_loss_of_lock,
    "excursions": case_excursions,
    "track": case_track,
    "span_fail": case_span_fail,
    "timeout": case_timeout,
    "target_change": case_target_change,
    "command_stress": case_command_stress,
}


def run_case(name, fit, tally):
    CASES[name](fit, tally)
    tally.check_records()


# TABLE

def load_table(path):
    """The committed typical table; a missing or garbled table, or one from another corner, fails."""
    path = Path(path)
    fit = model.Fit.load(path)
    if fit.corner != "tt":
        raise model.FitError(f"{path.name} holds a fit at {fit.corner}, not at tt")
    return fit, f"typical table {path.name}"


def main():
    parser = argparse.ArgumentParser(description="pcl_ctrl around the loop model, self-checking")
    parser.add_argument("--corner", default="tt", help="accepted for a uniform command line; the table is typical")
    parser.add_argument("--table", default=str(model.TYPICAL_FIT))
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these cases")
    args = parser.parse_args()

    try:
        fit, source = load_table(args.table)
    except model.FitError as error:
        print(f"miss: {error}")
        return 1
    print(f"ring: {source}: {fit.source}")

    tally = Tally()
    for name in args.case or CASES:
        begin = time.process_time()
        passed, failed, windows = tally.passed, tally.failed, tally.windows
        run_case(name, fit, tally)
        print(f"case {name}: {tally.passed - passed} passed, {tally.failed - failed} failed, "
              f"{tally.windows - windows} windows checked, {time.process_time() - begin:.1f} s", flush=True)

    for name, count in sorted(tally.misses.items()):
        print(f"miss {name}: {count}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"{tally.passed} passed, {tally.failed} failed")
    print(f"failures = {tally.failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
