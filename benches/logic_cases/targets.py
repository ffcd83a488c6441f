from pcl import model
from pcl.model import BAND_SEARCH, RELOCK, START, TARGET

from .common import CALIBRATING, COLD_CYCLES, ERROR_CYCLES, check_error, cold_start, phases


# TARGET CHANGES

TARGET_LATENCY = 3          # reference edges from a TARGET write to the codes it moves
TARGET_TAKEN = 2            # edges from a TARGET write to the edge that takes its change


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
        loop.run(TARGET_LATENCY)
        locked = loop.run_until_lock(COLD_CYCLES - TARGET_LATENCY)
        records = loop.records[command:]
        detail = (f"{loop.name}: lock {locked and locked - command} cycles after the write, states "
                  f"{sorted({r.state for r in records})}, bands {sorted({r.band for r in records})}")
        tally.check(locked is not None, "target_change_lock", detail)
        if held.lock:
            tally.check(not records[0].lock, "target_lock_falls", f"{detail}: lock high on the write's own edge")
        searched = any(r.state in CALIBRATING for r in records)
        if name == "in reach":
            tally.check(not searched and all(r.band == held.band for r in records), "target_codes_kept", detail)
        elif name == "stored point":
            tally.check(not searched and any(r.state == RELOCK for r in records), "target_point_relock", detail)
        else:
            tally.check(searched and all(not r.lock for r in records[:-1]), "target_recalibrates", detail)
            tally.check(all(r.busy for r in records[TARGET_TAKEN:-1]), "target_busy", detail)
            closed = next((r.cycle - command for r in records if not r.clk_en), None)
            tally.check(closed is not None and closed <= TARGET_TAKEN, "target_restart_gate",
                        f"{detail}, gate closed {closed} edges after the write")
        if locked is not None:
            loop.run(ERROR_CYCLES + 10)
            check_error(tally, loop, second, locked, ERROR_CYCLES, "target_freq_error")
