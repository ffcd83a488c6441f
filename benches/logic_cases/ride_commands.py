from pcl import model
from pcl.model import (BAND_SEARCH, FAIL, FLAGS, HIGHEST_COUNT, LOCKED, LOL, LOL_BAND, LOL_HOLD, REF_PERIOD, RELOCK,
                       STORE_REFUSED, TARGET)

from .common import (CAL_TIMEOUT, CALIBRATING, COLD_CYCLES, DROOP_V, ERROR_CYCLES, HOLD_WINDOWS, cold_start, hertz,
                     phases)
from .points import read_point, write_point
from .registers import read_restart
from .rides import (after_window, check_lock_truth, check_ride, codes, first_lock_rise, lock_earned, long_windows,
                    reference_candidates, ride_cycles, supply_step)


# RIDE MODE

RIDE_MODE_STEPS = (                   # N16, volts
    (160, -0.010),
    (224, 0.010),
    (192, -DROOP_V),
    (192, DROOP_V),
)
RIDE_MODE_CYCLES = 1250               # 5 us
RIDE_MODE_WATCH = 500
TRACKS = (                            # N16, volts of a lasting step, edges into it of the track command
    (192, -DROOP_V, 150),
    (192, DROOP_V, 480),
)
TRACK_MOVE = 512                      # fine-word LSBs, two codes


def ride_mode_loop(tally, fit, seed, name, n16):
    loop = tally.loop(fit, phases(1, seed)[0], name)
    loop.ride = True
    loop.enable()
    if cold_start(tally, loop, n16) is None:
        return None
    loop.run(ERROR_CYCLES + 10)
    return loop


def case_ride_mode(fit, tally):
    for n16, volts in RIDE_MODE_STEPS:
        name = f"ride mode N16={n16} {volts * 1e3:+.0f} mV"
        loop = ride_mode_loop(tally, fit, 261 + n16 + (volts > 0), name, n16)
        if loop is None:
            continue
        edge = after_window(loop, 9)
        supply_step(loop, edge, RIDE_MODE_CYCLES, volts)
        loop.run(RIDE_MODE_CYCLES + RIDE_MODE_WATCH)
        back = edge + RIDE_MODE_CYCLES
        ride = check_ride(tally, loop, edge, reference_candidates(loop, edge), "ride_mode")
        if ride is None:
            continue
        start, end, held = ride
        tally.check(end is not None and end >= back, "ride_mode_held",
                    f"{loop.name}: ride from edge {start} to {end}, the supply back at {back}")
        windows = long_windows(loop, start)
        rises = [r.cycle for r in loop.records[start:] if r.lol and not loop.records[r.cycle - 1].lol]
        due = windows[HOLD_WINDOWS].cycle if len(windows) > HOLD_WINDOWS else None
        tally.check(due is not None and rises == [due], "ride_mode_lol",
                    f"{loop.name}: lol rose at {rises}, the 20th window after the ride's first at edge {start} "
                    f"closed at {due}")
        fell = due is not None and loop.records[due - 1].lock and not loop.records[due].lock
        tally.check(fell, "ride_mode_lock_falls", f"{loop.name}: lock did not fall at edge {due}")
        flags = loop.read(FLAGS)
        tally.check(flags & (LOL_HOLD | LOL_BAND) == LOL_HOLD, "ride_mode_cause", f"{loop.name}: FLAGS {flags:05b}")
        relocked = first_lock_rise(loop, back)
        at = loop.records[relocked] if relocked is not None else None
        earned = lock_earned(loop, relocked)[0] if relocked is not None else False
        tally.check(at is not None and earned and at.band == held[0] and abs(at.fine_word - held[1]) <= 256,
                    "ride_mode_relock", f"{loop.name}: lock again at edge {relocked} with codes {at and codes(at)}, "
                                        f"the ride held {held}")

    # Track integrates a lasting step
    for n16, volts, into in TRACKS:
        name = f"ride mode track N16={n16} {volts * 1e3:+.0f} mV after {into}"
        loop = ride_mode_loop(tally, fit, 281 + into, name, n16)
        if loop is None:
            continue
        edge = after_window(loop, 3)
        supply_step(loop, edge, 1.0 / REF_PERIOD, volts)
        loop.run(into)
        held = codes(loop.last)
        loop.track()
        command = loop.last.cycle
        loop.run(COLD_CYCLES + ERROR_CYCLES + 10)
        relocked = first_lock_rise(loop, command)
        moved = next((codes(r) for r in loop.records[command:command + COLD_CYCLES]
                      if r.band != held[0] or abs(r.fine_word - held[1]) >= TRACK_MOVE), None)
        tally.check(moved is not None, "track_integrates",
                    f"{loop.name}: the codes stayed within two codes of {held} after the command")
        tally.check(relocked is not None and relocked - command <= COLD_CYCLES and lock_earned(loop, relocked)[0],
                    "track_lock", f"{loop.name}: lock {relocked and relocked - command} edges after the command")
    check_lock_truth(tally)


# TARGET AND STORE RACE
# Offsets count edges from the TARGET write to the store command's write, less one; -1 writes the
# store first, so that it acts on the TARGET write's own edge.

RACE_N16, RACE_TO = 192, 195
RACE_OFFSETS = (-1, 0, 1, 2, 3, 4)
RACE_POINT = 1
RACE_SAVED = {"n16": 150, "band": 5, "fine_word": 0x1234, "gain": 33, "fallback": 0, "valid": 1}


def case_store_race(fit, tally):
    loop = tally.loop(fit, phases(1, 301)[0], f"store race N16={RACE_N16} to {RACE_TO}")
    if cold_start(tally, loop, RACE_N16) is None:
        return
    loop.run(ERROR_CYCLES + 10)
    for offset in RACE_OFFSETS:
        name = f"{loop.name}, store {offset:+d}"
        write_point(loop, RACE_POINT, RACE_SAVED)
        loop.clear_flags(STORE_REFUSED)
        loop.run(20)
        if not tally.check(loop.last.lock, "race_locked", f"{name}: no lock before the write"):
            return
        if offset < 0:
            loop.store(RACE_POINT)
            loop.write(TARGET, RACE_TO)
            written, acting = loop.last.cycle, loop.last.cycle
        else:
            loop.write(TARGET, RACE_TO)
            written = loop.last.cycle
            loop.run(offset)
            loop.store(RACE_POINT)
            acting = loop.last.cycle + 1
        loop.run(2)
        refused = bool(loop.read(FLAGS) & STORE_REFUSED)
        stored = read_point(loop, RACE_POINT)
        old = loop.records[acting - 1]
        taken = dict(RACE_SAVED, n16=RACE_N16, band=old.band, fine_word=old.fine_word, gain=old.gain)
        detail = (f"{name}: TARGET written at edge {written}, the store acting at {acting}, refused {refused}, "
                  f"point {stored}")
        before, after = loop.records[written - 1].lock, loop.records[written].lock
        tally.check(before and not after, "race_lock_falls", f"{name}: lock {before} to {after} at the write's edge")
        tally.check(stored == RACE_SAVED if refused else stored == taken and acting <= written, "race_store",
                    f"{detail}, codes before the store {taken}")
        tally.check(stored["n16"] != RACE_TO, "race_never_new", detail)
        if acting > written:
            tally.check(refused, "race_refused_after_write", detail)
        loop.clear_flags(STORE_REFUSED)
        loop.write(TARGET, RACE_N16)
        tally.check(loop.run_until_lock(COLD_CYCLES) is not None, "race_relock", f"{name}: no lock back at {RACE_N16}")
    check_lock_truth(tally)


# RELOCK TO A BAD POINT

BAD_POINTS = (                        # name, N16, band (None: the locked one), code offset, gain (None: the locked one)
    ("band 0", 256, 0, 0, None),
    ("gain 0 and a code 25 below", 192, None, -25, 0),
)
BAD_WATCH = 4 * CAL_TIMEOUT


def case_bad_points(fit, tally):
    for name, n16, band, offset, gain in BAD_POINTS:
        loop = tally.loop(fit, phases(1, 311 + n16)[0], f"bad point {name} N16={n16}")
        if cold_start(tally, loop, n16) is None:
            continue
        loop.run(ERROR_CYCLES + 10)
        locked = loop.last
        point = {"n16": n16, "band": locked.band if band is None else band,
                 "fine_word": (locked.fine + offset) << 8, "gain": locked.gain if gain is None else gain,
                 "fallback": 0, "valid": 1}
        write_point(loop, 2, point)
        loop.go(2)
        command = loop.last.cycle
        for _ in range(BAD_WATCH):
            loop.cycle()
            if loop.last.lock or loop.last.cal_fail:
                break
        end = loop.last
        riding = ride_cycles(loop.records, command + 1, end.cycle)
        counted = end.cycle - command - 1 - riding
        detail = (f"{loop.name}: point {point}, {'lock' if end.lock else 'cal_fail' if end.cal_fail else 'busy'} "
                  f"{end.cycle - command} edges after the go, {riding} of them riding, state {end.state}")
        tally.say(detail)
        # A relock ends within the time-out, not counting its rides: in lock, or in fail, which shows on the
        # edge after the time-out's last cycle
        tally.check(end.lock and counted <= CAL_TIMEOUT
                    or end.cal_fail and end.state == FAIL and counted <= CAL_TIMEOUT + 1, "bad_point_end", detail)
        tally.check(end.state in (LOCKED, FAIL), "bad_point_not_busy", detail)
        expected = locked.gain if point["gain"] == 0 else point["gain"]
        gains = sorted({r.gain for r in loop.records[command + 1:]})
        tally.check(gains == [expected], "bad_point_gain",
                    f"{loop.name}: gains {gains} after the go, {expected} expected")
    check_lock_truth(tally)


# TARGET STEPS IN REACH

TARGET_STEPS = (                      # N16 before, after
    (200, 175),
    (175, 200),
    (240, 212),
    (212, 240),
    (160, 135),
    (135, 160),
    (256, 230),
)
REACH_MARGIN = 4                      # codes inside the fine range's ends


def case_target_steps(fit, tally):
    loop = None
    for first, second in TARGET_STEPS:
        if loop is None or loop.read(TARGET) != first or not loop.last.lock:
            loop = tally.loop(fit, phases(1, 321 + first)[0], f"target steps from {first}")
            if cold_start(tally, loop, first) is None:
                loop = None
                continue
            loop.run(ERROR_CYCLES + 10)
        held = loop.last
        reach = fit.frequency(held.band, REACH_MARGIN) <= hertz(second) <= fit.frequency(held.band, 63 - REACH_MARGIN)
        loop.write(TARGET, second)
        written = loop.last.cycle
        locked = loop.run_until_lock(COLD_CYCLES)
        records = loop.records[written:]
        detail = (f"{loop.name}: {first} to {second} from band {held.band} code {held.fine} "
                  f"({'in' if reach else 'beyond'} its reach), lock {locked and locked - written} edges after the "
                  f"write, states {sorted({r.state for r in records})}, bands {sorted({r.band for r in records})}")
        tally.say(detail)
        tally.check(locked is not None, "target_step_lock", detail)
        if reach:
            tally.check(all(r.band == held.band and r.state not in CALIBRATING + (RELOCK,) for r in records),
                        "target_step_codes_kept", detail)
        loop.run(ERROR_CYCLES + 10)
    check_lock_truth(tally)


# LOL CAUSE
# The ring scaled so that N16 = 256 sits at band 31 near the top of fine, where a droop of 35 mV
# leaves no band to carry to.

CAUSE_N16 = 256
CAUSE_CODE = 60
CAUSE_CYCLES = 750                    # 3 us
CAUSE_DELAY = 5                       # edges from the go to the droop
CAUSE_WATCH = 600


def case_lol_cause(fit, tally):
    ring = fit.scaled(hertz(CAUSE_N16) / fit.frequency(31, CAUSE_CODE))
    loop = tally.loop(ring, phases(1, 331)[0], f"lol cause band end N16={CAUSE_N16}")
    if cold_start(tally, loop, CAUSE_N16) is None:
        return
    loop.run(ERROR_CYCLES + 10)
    locked = loop.last
    tally.check(locked.band == 31, "cause_band", f"{loop.name}: locked at band {locked.band}")
    write_point(loop, 3, {"n16": CAUSE_N16, "band": 31, "fine_word": 16383, "gain": locked.gain, "fallback": 0,
                          "valid": 1})
    loop.go(3)
    command = loop.last.cycle
    supply_step(loop, command + CAUSE_DELAY, CAUSE_CYCLES, -DROOP_V)
    loop.run(CAUSE_DELAY + CAUSE_CYCLES + CAUSE_WATCH)
    flags = loop.read(FLAGS)
    watched = loop.records[command + 1:]
    rises = [r.cycle for r in watched if r.lol and not loop.records[r.cycle - 1].lol]
    detail = (f"{loop.name}: FLAGS {flags:05b}, lol rose at {rises}, cal_fail at "
              f"{[r.cycle for r in watched if r.cal_fail][:1]}, bands {sorted({r.band for r in watched})}")
    tally.say(detail)
    tally.check(bool(flags & LOL) and bool(flags & LOL_BAND), "cause_band_end", detail)
    tally.check(not any(r.cal_fail or r.state == FAIL for r in watched), "cause_no_cal_fail", detail)
    loop.clear_flags(LOL)
    loop.run(1)
    tally.check(not loop.last.lol and loop.read(FLAGS) & (LOL | LOL_HOLD | LOL_BAND) == 0, "cause_cleared",
                f"{loop.name}: lol {loop.last.lol}, FLAGS {loop.read(FLAGS):05b} after writing one to bit 0")
    check_lock_truth(tally)


# HIGHEST COUNT

HIGHEST_N16 = 200
HIGHEST_CYCLES = 100                  # 400 ns
HIGHEST_WATCH = 400


def loop_counts(loop, first, last):
    """True counts of the long windows outside calibration whose records lie in [first, last]."""
    return [loop.true_count(r) for r in loop.records[first:last + 1] if r.window_done and r.window_long
            and loop.records[r.cycle - 1].state not in (BAND_SEARCH, model.GAIN_LOW, model.GAIN_HIGH)]


def case_highest_count(fit, tally):
    loop = tally.loop(fit, phases(1, 341)[0], f"highest count N16={HIGHEST_N16}")
    if cold_start(tally, loop, HIGHEST_N16) is None:
        return
    loop.run(ERROR_CYCLES + 10)
    read_restart(loop, HIGHEST_COUNT)
    first = loop.last.cycle
    supply_step(loop, first + 40, HIGHEST_CYCLES, DROOP_V)
    loop.run(HIGHEST_WATCH)
    highest, counts = loop.read(HIGHEST_COUNT), loop_counts(loop, first, loop.last.cycle)
    detail = (f"{loop.name}: HIGHEST_COUNT {highest}, the ring made {min(counts)} to {max(counts)} "
              f"over {len(counts)} windows")
    tally.say(detail)
    tally.check(highest == max(counts) and highest > HIGHEST_N16 * 1.05, "highest_count", detail)

    # A read restarts it
    read_restart(loop, HIGHEST_COUNT)
    first = loop.last.cycle
    loop.run(HIGHEST_WATCH)
    highest, counts = loop.read(HIGHEST_COUNT), loop_counts(loop, first, loop.last.cycle)
    tally.check(highest == max(counts) and highest <= HIGHEST_N16 + 2, "highest_count_restart",
                f"{loop.name}: HIGHEST_COUNT {highest} after its read, the ring made {counts}")
    check_lock_truth(tally)
