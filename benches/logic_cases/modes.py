from pcl.model import BAND, FINE, FINE_LONG, FINE_SHORT, HOLDS, LAST_COUNT, OPEN, RESET, START, STATUS, TARGET

from .common import (CALIBRATING, COLD_CYCLES, DROOP_V, ERROR_CYCLES, STATUS_BUSY, check_error, cold_start, hertz,
                     phases, status_state)
from .points import relock, store_point
from .registers import read_restart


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
    tally.say(f"modes: relock across modes within {getattr(loop, 'relock_ns', float('nan')):.0f} ns of go, "
              f"the gate open again {getattr(loop, 'gate_ns', float('nan')):.0f} ns after it")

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
        shift = next((r for r in records if r.state == FINE_LONG and loop.records[r.cycle - 1].state == FINE_SHORT),
                     None)
        opened = next((r for r in records if r.clk_en), None)
        above = max((r.mean_hz for r in records if not r.clk_en), default=0.0) / hertz(n16) - 1
        detail = (f"{loop.name}: calibration over edges {calibration and calibration[0].cycle - command} to "
                  f"{calibration and calibration[-1].cycle - command}, gear shift at "
                  f"{shift and shift.cycle - command}, gate open from {opened and opened.cycle - command}, ring up "
                  f"to {100 * above:+.1f}% while closed")
        tally.say(detail)
        tally.check(locked is not None and bool(calibration) and records[0].state == RESET and not records[0].clk_en,
                    "gate_closes_at_start", detail)
        tally.check(opened is not None and shift is not None and opened.cycle == shift.cycle
                    and opened.cycle > calibration[-1].cycle, "gate_opens_at_gear_shift", detail)
        tally.check(all(r.clk_en for r in loop.records[opened.cycle if opened else -1:]), "gate_stays_open", detail)
