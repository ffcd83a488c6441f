from pcl import model
from pcl.model import FLAGS, LOL, LOL_HOLD

from .common import (COLD_CYCLES, DROOP_V, ERROR_CYCLES, LOCK_SPAN, MOVE_SETTLE, band_moves, carries, check_error,
                     cold_start, hertz, phases, recalibrated)
from .expectations import rule_events


# DROOP AFTER LOCK

LOL_SLOWDOWN = 0.08        # a lasting slow-down far beyond the hold threshold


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
    tally.check(all(moved_by_rule(loop, drooped, move) for move in moves), "droop_band_from_rail",
                f"{loop.name}: band moves {moves}, carries {carries(loop, drooped)}")
    tally.check(last.lock, "droop_lock_at_end", f"{loop.name}: relocked at {relocked}")
    check_error(tally, loop, n16, last.cycle - LOCK_SPAN, LOCK_SPAN, "droop_freq_recovered")
    return last


def moved_by_rule(loop, begin, move):
    """A band move ends a carry from a fine rail one band away, or a ride's return to the reference codes."""
    edge, before, after, _ = move
    span = range(edge - 2 * MOVE_SETTLE, edge + 1)
    carried = any(at in span and band == before and fine in (0, 63) and abs(after - before) == 1
                  for at, band, fine in carries(loop, begin))
    returned = any(at in span and rule in ("ride", "return") for at, rule in rule_events(loop))
    return carried or returned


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
        tally.check(last.lol and loop.read(FLAGS) == LOL | LOL_HOLD, "lol_sticky",
                    f"{loop.name}: lol {last.lol} at the end, FLAGS {loop.read(FLAGS):#06x}")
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
                    fired = [rule for edge, rule in rule_events(loop) if edge >= first]
                    if not relock:
                        # A ride ends on two windows within; one that outlasts the hold goes away and back
                        lasting = length >= model.LASTING_S
                        tally.check("ride" in fired and ("outlast" in fired) == lasting
                                    and ("away_end" in fired if lasting else "ride_end" in fired), "excursion_hold",
                                    f"{detail}, rules fired {fired}")
                    if length < model.LASTING_S:
                        tally.check(case.overshoot_pct <= EXCURSION_OVERSHOOT, "excursion_overshoot", detail)
                        tally.check(case.recovery_s <= EXCURSION_RECOVERY_S, "excursion_recovery", detail)
                        tally.check(not case.lol, "excursion_lol", detail)
                        if not relock:
                            # Lock may fall only to a four-window sum beyond the hold threshold, and is back by the end
                            lost = {edge for edge, rule in rule_events(loop) if rule == "lock_lost"}
                            falls = {r.cycle for r in watched[1:] if loop.records[r.cycle - 1].lock and not r.lock}
                            tally.check(falls <= lost and loop.last.lock, "excursion_lock_held",
                                        f"{detail}, lock fell at edges {sorted(falls)}, the sums give {sorted(lost)}")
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
