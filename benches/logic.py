#!/usr/bin/env python3
import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from logic_cases.calibration import (case_bad_target, case_cal_fail, case_cold_starts,  # noqa: E402
                                     case_droop_in_trial, case_reset_in_search, case_span_fail, case_timeout)
from logic_cases.counts import case_counts  # noqa: E402
from logic_cases.modes import case_gate, case_modes, case_open_loop  # noqa: E402
from logic_cases.points import case_empty_point, case_loaded_point, case_points, case_relock_gain  # noqa: E402
from logic_cases.rails import case_rail_ends, case_rails  # noqa: E402
from logic_cases.registers import case_registers  # noqa: E402
from logic_cases.ride_commands import (case_bad_points, case_highest_count, case_lol_cause, case_ride_mode,  # noqa: E402
                                       case_store_race, case_target_steps)
from logic_cases.rides import case_carry_drift, case_fast_return, case_ride_codes  # noqa: E402
from logic_cases.stress import case_command_stress  # noqa: E402
from logic_cases.supply import case_droop_after_lock, case_excursions, case_loss_of_lock, case_track  # noqa: E402
from logic_cases.tally import Tally  # noqa: E402
from logic_cases.targets import case_target_change  # noqa: E402
from logic_cases.telemetry import case_telemetry  # noqa: E402
from pcl import model  # noqa: E402


CASES = {
    "registers": case_registers,
    "counts": case_counts,
    "cold_starts": case_cold_starts,
    "droop_in_trial": case_droop_in_trial,
    "cal_fail": case_cal_fail,
    "bad_target": case_bad_target,
    "reset_in_search": case_reset_in_search,
    "points": case_points,
    "empty_point": case_empty_point,
    "relock_gain": case_relock_gain,
    "modes": case_modes,
    "open_loop": case_open_loop,
    "gate": case_gate,
    "telemetry": case_telemetry,
    "loaded_point": case_loaded_point,
    "rails": case_rails,
    "rail_ends": case_rail_ends,
    "droop_after_lock": case_droop_after_lock,
    "loss_of_lock": case_loss_of_lock,
    "excursions": case_excursions,
    "track": case_track,
    "span_fail": case_span_fail,
    "timeout": case_timeout,
    "target_change": case_target_change,
    "command_stress": case_command_stress,
    "ride_codes": case_ride_codes,
    "fast_return": case_fast_return,
    "carry_drift": case_carry_drift,
    "ride_mode": case_ride_mode,
    "store_race": case_store_race,
    "bad_points": case_bad_points,
    "target_steps": case_target_steps,
    "lol_cause": case_lol_cause,
    "highest_count": case_highest_count,
}


def run_case(name, fit, tally):
    CASES[name](fit, tally)
    tally.check_records()


# TABLE

def load_table(path):
    """The committed typical table; a missing or garbled table, or one from another corner, fails."""
    path = Path(path)
    fit = model.Fit.load(path)
    if fit.corner != "tt":
        raise model.FitError(f"{path.name} holds a fit at {fit.corner}, not at tt")
    return fit, f"typical table {path.name}"


def main():
    parser = argparse.ArgumentParser(description="pcl_ctrl around the loop model, self-checking")
    parser.add_argument("--corner", default="tt", help="accepted for a uniform command line; the table is typical")
    parser.add_argument("--table", default=str(model.TYPICAL_FIT))
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these cases")
    args = parser.parse_args()

    try:
        fit, source = load_table(args.table)
    except model.FitError as error:
        print(f"miss: {error}")
        return 1
    print(f"ring: {source}: {fit.source}")

    tally = Tally()
    for name in args.case or CASES:
        begin = time.process_time()
        passed, failed, windows = tally.passed, tally.failed, tally.windows
        run_case(name, fit, tally)
        print(f"case {name}: {tally.passed - passed} passed, {tally.failed - failed} failed, "
              f"{tally.windows - windows} windows checked, {time.process_time() - begin:.1f} s", flush=True)

    for name, count in sorted(tally.misses.items()):
        print(f"miss {name}: {count}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"{tally.passed} passed, {tally.failed} failed")
    print(f"failures = {tally.failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
