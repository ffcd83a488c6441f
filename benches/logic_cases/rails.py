from pcl.model import CARRY, FLAGS, LOL, LOL_BAND

from .common import DROOP_V, LOCK_SPAN, band_moves, carries, check_error, cold_start, hertz, phases, recalibrated
from .expectations import landing_holds, landing_word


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
        carried = carries(loop, drooped)
        detail = f"{loop.name}: band moves {moves}, carries {carried}, expected one to {band + step}"
        tally.check(len(moves) == 1 and moves[0][2] == band + step, "rail_band_step", detail)
        tally.check(len(carried) == 1 and all(fine == rail for _, _, fine in carried), "rail_step_from_rail", detail)
        for edge, carried_band, _ in carried:
            gain = loop.records[edge].gain
            landed = next(r for r in loop.records[edge + 1:] if r.state != CARRY).fine_word
            word = landing_word(step > 0, carried_band, n16, gain)
            tally.check(landing_holds(landed, word, gain), "rail_landing",
                        f"{loop.name}: the carry at edge {edge} landed on fine word {landed}, the table gives "
                        f"{word:.0f}")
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
        flags = loop.read(FLAGS)
        tally.check(flags & (LOL | LOL_BAND) == LOL | LOL_BAND, "rail_end_cause", f"{detail}, FLAGS {flags:#06x}")
        tally.check(last.band == band and last.fine == rail and not any(r.cal_fail for r in loop.records[drooped:])
                    and not recalibrated(loop, drooped), "rail_end_held", detail)
