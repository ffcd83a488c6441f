from dataclasses import replace

from pcl import model
from pcl.model import (BAD_TARGET, BAND_SEARCH, FAIL, FLAGS, GAIN, IDLE, POINT_N, POINT_VALID, RESET, START, STATUS,
                       TARGET)

from .common import (CAL_TIMEOUT, COLD_CYCLES, DROOP_V, ERROR_CYCLES, LOCK_SPAN, STATUS_BUSY, STATUS_FAIL, STATUS_GATE,
                     check_error, cold_start, first_record, phases, status_state)
from .registers import RESET_VALUES, registers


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

UNREACHABLE_HZ = 3.9e9     # top of band 31 in the scaled ring
UNREACHABLE_FAST_HZ = 2.1e9  # bottom of band 0 in the scaled ring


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
