from pcl import model
from pcl.model import (BAND_SEARCH, FLAGS, POINT_BAND, POINT_FALLBACK, POINT_FINE, POINT_N, POINT_VALID, RELOCK, RESET,
                       STORE_REFUSED, SWITCH, TARGET)

from .common import (COLD_CYCLES, ERROR_CYCLES, MOVE, RELOCK_SETTLE, SUPPLY_SETTLE, check_error, cold_start, first_record,
                     hertz, phases, recalibrated)


# STORED POINTS

RELOCK_CYCLES = 100        # 400 ns from the go command
RELOCK_TOLERANCE = 0.005
SWITCH_ORDER = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)  # every ordered pair of the four points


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
    tally.check(loop.read(TARGET) == stored["n16"], "relock_target", f"{detail}: TARGET {loop.read(TARGET)}")
    loop.run(command + RELOCK_CYCLES - loop.last.cycle)
    entered = first_record(loop, command, lambda r: r.state == RELOCK, RELOCK_CYCLES)
    tally.check(entered is not None and entered.band == stored["band"] and entered.fine_word == stored["fine_word"]
                and entered.gain == stored["gain"], "relock_codes",
                f"{detail}: entered {entered and (entered.band, entered.fine_word, entered.gain)}, stored {stored}")
    moved = [r for r in loop.records[command + 1:entered.cycle if entered else command + 1] if r.state == MOVE]
    if entered is not None and stored["band"] > loop.records[command].band and not across:
        tally.check(bool(moved) and moved[0].fine_word == stored["fine_word"]
                    and all(r.band == loop.records[command].band for r in moved)
                    and len(moved) >= RELOCK_SETTLE, "relock_fine_first",
                    f"{detail}: {len(moved)} edges with the fine word moved ahead of the band")
    check_error(tally, loop, stored["n16"], loop.last.cycle - 16, 16, "relock_400ns", RELOCK_TOLERANCE)
    watched = loop.records[command + 1:command + RELOCK_CYCLES + 1]
    reopened = next((r.cycle for r in watched if r.clk_en), None)
    tally.check(reopened is not None and all(r.clk_en for r in watched if r.cycle >= reopened)
                and all(r.fallback == stored["fallback"] for r in watched[SUPPLY_SETTLE:]), "relock_gate",
                f"{detail}: gate open from edge {reopened and reopened - command} after the command")
    opened_ns = (reopened - command) * model.REF_PERIOD * 1e9 if reopened is not None else float("inf")
    loop.gate_ns = max(getattr(loop, "gate_ns", 0.0), opened_ns)
    if not loop.last.lock:
        loop.run_until_lock(300)
    locked = first_record(loop, command + 1, lambda r: r.lock, len(loop.records))
    tally.check(locked is not None, "relock_lock", detail)
    if locked is None:
        return None
    windows = [r for r in loop.records[command + 1:locked.cycle + 1] if r.window_done]
    tally.check(bool(windows) and all(r.window_long for r in windows), "relock_long_windows",
                f"{detail}: window lengths {[16 if r.window_long else 4 for r in windows]} before lock")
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
