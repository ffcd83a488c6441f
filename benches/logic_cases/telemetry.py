from pcl import model
from pcl.model import BAND_SEARCH, HIGHEST_COUNT, HOLDS, LAST_COUNT, LOWEST_COUNT

from .common import DROOP_V, cold_start, phases
from .registers import read_restart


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

    # Highest count since reset, then since its read
    first = loop.last.cycle
    highest, truths = read_restart(loop, HIGHEST_COUNT), loop_windows(loop, 0, first + 1)
    tally.check(highest == max(truths) and highest >= n16, "telemetry_highest",
                f"HIGHEST_COUNT {highest}, the ring made up to {max(truths)} since reset")
    loop.run(100)
    highest, truths = loop.read(HIGHEST_COUNT), loop_windows(loop, first + 1, loop.last.cycle + 1)
    tally.check(highest == max(truths) and highest <= n16 + 2, "telemetry_highest_restart",
                f"HIGHEST_COUNT {highest} after its read, the ring made {truths}")
