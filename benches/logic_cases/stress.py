import numpy as np

from pcl.model import CTRL, GAIN, START, TARGET

from .common import DROOP_V, ERROR_CYCLES, SEED, check_error, cold_start
from .points import write_point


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
