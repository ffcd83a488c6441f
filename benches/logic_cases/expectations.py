from pcl import model
from pcl.model import BAND_SEARCH, FAIL, FINE_LONG, FINE_SHORT, LOCKED, RELOCK

from .common import HOLD_WINDOWS, LOCK_SPAN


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
