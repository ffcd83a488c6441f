#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("pcl_ctrl.sv", "pcl_counter.sv", "pcl_regs.sv", "pcl_sequencer.sv", "pcl_divider.sv")
TESTBENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
FIGURE = re.compile(r"(?m)^(unknown_before_reset|samples|unknown_samples|unknown_outputs) = (\d+)$")
COMPLETE = "reset test complete"
# Icarus prints this for every constant part-select in an always_comb, which is harmless here.
SORRY = re.compile(r"sorry: constant selects in always_\* processes are not fully supported")


class ResetError(RuntimeError):
    pass


def run_reset(rtl, folder):
    """Compile the reset testbench with the RTL in rtl, run it, and return its figures and notes."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    sources = [Path(rtl) / name for name in SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or not TESTBENCH.is_file():
        raise ResetError(f"missing sources: {', '.join(missing) or TESTBENCH}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # COMPILE
    # The testbench goes first, so its timescale also covers the RTL files.
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "tb_reset", str(TESTBENCH)]
                              + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                if line.strip() and not SORRY.search(line)]
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not (folder / "reset.vvp").is_file():
        raise ResetError("iverilog failed:\n" + "\n".join(messages[-30:]))

    # SIMULATE
    simulated = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = simulated.stdout + simulated.stderr
    (folder / "reset.log").write_text(log)
    if simulated.returncode != 0:
        raise ResetError(f"vvp exited with {simulated.returncode}:\n{log[-2000:]}")
    if COMPLETE not in log:
        raise ResetError(f"the simulation ended before its report:\n{log[-2000:]}")
    figures = {name: int(value) for name, value in FIGURE.findall(log)}
    absent = [name for name in ("unknown_before_reset", "samples", "unknown_outputs") if name not in figures]
    if absent:
        raise ResetError(f"the log lacks {', '.join(absent)}")

    # A 4-state start shows every port unknown before reset. If none is, the check sees nothing.
    if figures["unknown_before_reset"] == 0:
        raise ResetError("no output was unknown before reset, so unknowns are not being simulated")
    if figures["samples"] == 0:
        raise ResetError("no output sample was taken after reset")
    notes = [line for line in log.splitlines() if line.startswith(("unknown output", "unknown read", "after"))]
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of pcl_ctrl")
    parser.add_argument("--corner", default="tt", help="accepted for a uniform command line; the test has no corner")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder holding the controller's sources")
    parser.add_argument("--folder", help="run folder")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "reset")

    try:
        figures, notes = run_reset(args.rtl, folder)
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"miss: {error}")
        return 1

    for line in notes:
        print(line)
    print(f"output samples after reset: {figures['samples']}, unknown bits in them: {figures['unknown_samples']}")
    print(f"unknown_before_reset = {figures['unknown_before_reset']}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.2f}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
