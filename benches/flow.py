#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pcl import fitting, loop, model, ring  # noqa: E402
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC_TEMPLATE = FLOW / "pcl_ctrl.sdc"
CORNER_SCRIPT = FLOW / "corner.tcl"
DESIGN = "pcl_ctrl"
SEED = 42
FLOW_THREADS = 2
CORNERS = ("slow", "fast")
STAGES = {"final": "finish", "cts": "cts"}  # the flow's target for each stage the bench times
LIBRARY_TAG = {"slow": "_SS_", "fast": "_FF_"}
WORK_FOLDERS = ("logs", "objects", "reports", "results")

# PHASE RULE
# The ring's top (band 31, code 63) and the sampler's delay into the logic's first cells come
# from short runs of the bench's own at ss for the slow library corner and ff for the fast one.
RING_CORNER = {"slow": "ss", "fast": "ff"}
TOP_BAND, TOP_CODE = 31, 63
CROSSING_BITS = 7

NUMBER = r"-?\d+(?:\.\d+)?"
TIME_UNIT = re.compile(r"(?m)^\s*time\s+1(ps|ns)\s*$")
SLACK = re.compile(rf"(?m)^worst slack (max|min) ({NUMBER})\s*$")
LATENCY = re.compile(rf"(?m)^\s*({NUMBER})\s+({NUMBER})\s+latency\s*$")
LATENCY_EDGES = re.compile(r"(?m)^(rise|fall) -> (rise|fall)\s*$")
ENDPOINT = re.compile(rf"(?m)^(\S+)/D \(\S+\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?: \((?:MET|VIOLATED)\))?\s*$")
SAMPLE_BIT = re.compile(r"(?:^|\.)([ab])_sample\[(\d+)\]")
VIOLATIONS = re.compile(r"(?m)Number of violations = (\d+)\.")
STEP_TIME = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+\.\d+)\[h:\]min:sec\. CPU time: user (\d+\.\d+) sys (\d+\.\d+)")
SECTIONS = ("SLACK", "DIV_CLK LATENCY", "COUNTER CROSSING", "CELLS", "END OF REPORT")


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class CornerTiming:
    corner: str
    setup_ps: float
    hold_ps: float
    insertion_ps: float    # latest div_clk edge at any of its register clock pins
    output_ps: float       # latest counter bit at its sampling flop, from the counter's clock pin
    cells: int
    area_um2: float
    setup_library_ps: float  # the sampling flops' setup as STA applies it, the worst of the crossing bits
    ring_top_hz: float = math.nan
    sampler_ps: float = math.nan

    @property
    def div_delay_ps(self):
        return self.insertion_ps + self.output_ps

    @property
    def margin_ps(self):
        """Two ring cycles at the top, less the counters' path, the sampler and the flop's setup.

        The prescaler's own delay to the div_clk port is left out: it moves div_clk and the
        counters' clock together."""
        return 2e12 / self.ring_top_hz - self.div_delay_ps - self.sampler_ps - self.setup_library_ps


# REPORT PARSING

def section(text, name):
    """The lines between the header name and the next section header."""
    lines = text.splitlines()
    if lines.count(name) != 1:
        raise FlowError(f"the report has {lines.count(name)} sections named {name}")
    start = lines.index(name) + 1
    end = next((index for index in range(start, len(lines)) if lines[index] in SECTIONS), None)
    if end is None:
        raise FlowError(f"the report's section {name} has no end")
    return "\n".join(lines[start:end])


def one(pattern, text, what):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise FlowError(f"the report gives {len(found)} values of {what}")
    return found[0]


def read_corner(text, corner, bound_ps, stage="final"):
    """One corner's figures, in ps, from the report that flow/corner.tcl prints at a stage, with the
    counter crossing bounded by bound_ps; a report of the other corner or stage, or one with a section
    missing or garbled, fails."""
    named = one(r"(?m)^corner = (\w+)\s*$", text, "the corner")
    if named != corner:
        raise FlowError(f"the {corner} report was made at the {named} corner")
    timed = one(r"(?m)^stage = (\w+)\s*$", text, "the stage")
    if timed != stage:
        raise FlowError(f"the {stage} report was made at the {timed} stage")
    libraries = one(r"(?m)^libraries = (.+)$", text, "the libraries").split()
    other = LIBRARY_TAG[next(name for name in CORNERS if name != corner)]
    if not libraries or any(LIBRARY_TAG[corner] not in name or other in name for name in libraries):
        raise FlowError(f"the {corner} report read the libraries {' '.join(libraries)}")
    scale = {"ps": 1.0, "ns": 1000.0}[one(TIME_UNIT, text, "the time unit")]

    # SLACK
    found = SLACK.findall(section(text, "SLACK"))
    slack = dict(found)
    if len(found) != 2 or sorted(slack) != ["max", "min"]:
        raise FlowError(f"the {corner} report lacks a worst setup or hold slack")

    # DIV_CLK INSERTION
    latency = section(text, "DIV_CLK LATENCY")
    if not re.search(r"(?m)^Clock div_clk\s*$", latency):
        raise FlowError(f"the {corner} report has no latency of div_clk")
    edges = LATENCY_EDGES.findall(latency)
    totals = LATENCY.findall(latency)
    if not edges or len(totals) != len(edges):
        raise FlowError(f"the {corner} report gives {len(totals)} div_clk latencies for {len(edges)} edge pairs")
    insertion = max(float(late) for _, late in totals)

    # COUNTER CROSSING
    crossing = section(text, "COUNTER CROSSING")
    rows = ENDPOINT.findall(crossing)
    bits = {match.groups() for match in (SAMPLE_BIT.search(name) for name, *_ in rows) if match}
    expected = {(word, str(bit)) for word in "ab" for bit in range(CROSSING_BITS)}
    if len(rows) != len(expected) or bits != expected:
        raise FlowError(f"the {corner} report times {len(rows)} counter crossings, not the "
                        f"{len(expected)} bits of a_sample and b_sample")
    output = max(float(actual) for _, _, actual, _ in rows)
    setup = bound_ps - min(float(required) for _, required, _, _ in rows) * scale
    if not 0 < setup < bound_ps / 2:  # half the bound or more: a bound the report was not timed with
        raise FlowError(f"the {corner} report's crossing leaves {setup:.1f} ps of setup under a {bound_ps:.1f} ps bound")

    # CELLS
    cells = section(text, "CELLS")
    count = int(one(r"(?m)^cells = (\d+)\s*$", cells, "the cell count"))
    area = float(one(rf"(?m)^logic_area_um2 = ({NUMBER})\s*$", cells, "the logic area"))
    return CornerTiming(corner=corner, setup_ps=float(slack["max"]) * scale, hold_ps=float(slack["min"]) * scale,
                        insertion_ps=insertion * scale, output_ps=output * scale, cells=count, area_um2=area,
                        setup_library_ps=setup)


def route_violations(text):
    """Violations the detailed router left, from its log."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router's log does not reach the end of routing")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    return int(counts[-1])


def slacks(slow, fast):
    """Worst setup and hold slack at each corner, in ns."""
    timings = {"slow": slow, "fast": fast}
    for corner, timing in timings.items():
        if timing.corner != corner:
            raise FlowError(f"the {corner} figures came from the {timing.corner} corner")
    found = {}
    for corner, timing in timings.items():
        found[f"setup_slack_{corner}_ns"] = timing.setup_ps / 1000
        found[f"hold_slack_{corner}_ns"] = timing.hold_ps / 1000
    return found


def placed_figures(slow, fast):
    """The figures of the placed design with its clock tree, in the order printed."""
    return {**slacks(slow, fast), "cells": slow.cells, "logic_area_um2": slow.area_um2}


def figures(violations, slow, fast):
    """The bench's figures from the two corners' timing of the routed layout, in the order printed."""
    found = {"route_violations": violations, **slacks(slow, fast)}
    timings = {"slow": slow, "fast": fast}
    for corner, timing in timings.items():
        found[f"ring_top_{corner}_ghz"] = timing.ring_top_hz / 1e9
        found[f"sampler_{corner}_ps"] = timing.sampler_ps
        found[f"div_insertion_{corner}_ps"] = timing.insertion_ps
        found[f"counter_output_{corner}_ps"] = timing.output_ps
        found[f"library_setup_{corner}_ps"] = timing.setup_library_ps
        found[f"phase_rule_margin_{corner}_ps"] = timing.margin_ps
    found["phase_rule_margin_ps"] = min(timing.margin_ps for timing in timings.values())
    found["cells"] = slow.cells
    found["logic_area_um2"] = slow.area_um2
    return found


def step_times(logs):
    """[(step, wall s, CPU s)] from the flow's step logs."""
    steps = []
    for log in sorted(Path(logs).glob("[1-6]_*.log")):
        found = STEP_TIME.findall(log.read_text(errors="replace"))
        if found:
            hours, minutes, seconds, user, system = found[-1]
            steps.append((log.stem, int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds),
                          float(user) + float(system)))
    return steps


# FLOW

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    return Path(home)


def make(folder, cores, targets, log, environment=None):
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={cores}", f"OR_SEED={SEED}", f"SDC_FILE={folder / 'pcl_ctrl.sdc'}", *targets]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=dict(os.environ, **(environment or {})))
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{' '.join(targets)} exited with {done.returncode}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


# RING AND SAMPLER

def measure_corner(folder, library_corner):
    """(ring top Hz, sampler delay s) at the process corner timed with a library corner: a settled
    read at band 31, code 63 on the ring deck, and the loop model's counting run."""
    run = loop.setup(RING_CORNER[library_corner], folder / "blocks" / library_corner, own=True)
    lines = []
    top = ring.settled(run, TOP_BAND, TOP_CODE).hertz
    sampler = fitting.measure_counting(run, log=lines.append, sweep=False).sampler_delay_s
    return top, sampler


def measured(folder):
    """{library corner: (ring top Hz, sampler delay s)}, the two corners side by side."""
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {corner: pool.submit(measure_corner, folder, corner) for corner in CORNERS}
        return {corner: future.result() for corner, future in runs.items()}


def constraints(tops):
    """(SDC text, crossing bound in ps) from the template with the measured tops and sampler delays.

    div_clk is timed at the fastest top divided by 8, which the band search never exceeds. The
    crossing's bound is two ring cycles at the top less the sampler's delay, the tighter corner's."""
    period_ps = 8e12 / max(top for top, _ in tops.values())
    bound_ps = min(2e12 / top - sampler * 1e12 for top, sampler in tops.values())
    sampler_ps = sorted(sampler * 1e12 for _, sampler in tops.values())
    text = SDC_TEMPLATE.read_text()
    for token, value in (("@DIV_PERIOD_PS@", period_ps), ("@STATE_MIN_PS@", sampler_ps[0]),
                         ("@STATE_MAX_PS@", sampler_ps[-1]), ("@CROSSING_PS@", bound_ps)):
        if token not in text:
            raise FlowError(f"the constraints template has no {token}")
        text = text.replace(token, f"{value:.1f}")
    if re.search(r"@[A-Z_]+@", text):
        raise FlowError("the constraints template holds a token the bench does not fill")
    return text, round(bound_ps, 1)


def run(folder, cores, stage="final"):
    """Run the flow from a clean work folder through a stage and judge its design at each corner."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    logs = folder / "logs" / "asap7" / DESIGN / "base"

    # CONSTRAINTS FROM MEASURED FIGURES
    tops = measured(folder)
    text, bound_ps = constraints(tops)
    (folder / "pcl_ctrl.sdc").write_text(text)

    # RTL TO LAYOUT
    # The flow's lvs target fails as installed, so a full run stops at finish and nothing here reads an LVS.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    make(folder, cores, [STAGES[stage]], folder / "flow.log")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    violations = None
    if stage == "final":
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no {route_log}")
        violations = route_violations(route_log.read_text(errors="replace"))

    # ONE CORNER AT A TIME
    timings = {}
    for corner in CORNERS:
        text = make(folder, cores, ["run", f"RUN_SCRIPT={CORNER_SCRIPT}", f"RUN_LOG_NAME_STEM=sta_{corner}"],
                    folder / f"sta_{corner}.log",
                    {"FLOW_CORNER": corner, "FLOW_STAGE": stage, "FLOW_SDC": str(folder / "pcl_ctrl.sdc")})
        top, sampler = tops[corner]
        timings[corner] = replace(read_corner(text, corner, bound_ps, stage), ring_top_hz=top,
                                  sampler_ps=sampler * 1e12)
    return violations, timings, wall, cpu, step_times(logs)


def write_timing(path, folder, timings):
    folder = Path(folder).resolve()
    data = {
        "generated_by": "make flow, from the flow's run of benches/flow.py; do not edit",
        "run": str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder),
        "seed": SEED,
        "div_delay_s": {corner: round(timing.div_delay_ps * 1e-12, 16) for corner, timing in timings.items()},
        "div_insertion_s": {corner: round(timing.insertion_ps * 1e-12, 16) for corner, timing in timings.items()},
        "counter_output_s": {corner: round(timing.output_ps * 1e-12, 16) for corner, timing in timings.items()},
    }
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def main():
    parser = argparse.ArgumentParser(description="pcl_ctrl through the OpenROAD flow on asap7, timed at each corner")
    parser.add_argument("--corner", default="tt", help="accepted for a uniform command line; the flow sets its own")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--timing", help="write the div_clk delays for the loop model to this JSON file")
    parser.add_argument("--stage", choices=STAGES, default="final",
                        help="time the routed layout (final) or the placed design with its clock tree (cts)")
    args = parser.parse_args()
    if args.timing and args.stage != "final":
        parser.error("the model's div_clk delays come from the routed layout only")
    default = ROOT / "build" / ("flow" if args.stage == "final" else f"flow_{args.stage}")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or default).resolve()
    # The router's CPU grows by about half from two threads to eight (1,097 against 1,702 CPU-seconds
    # for the bench on this tree), and the sign-off runs the flow beside the other benches, so the
    # flow takes at most FLOW_THREADS of the cores that nproc counts.
    cores = os.environ.get("NUM_CORES") or str(min(len(os.sched_getaffinity(0)), FLOW_THREADS))

    try:
        violations, timings, wall, cpu, steps = run(folder, cores, args.stage)
        if args.stage == "final":
            found = figures(violations, timings["slow"], timings["fast"])
        else:
            found = placed_figures(timings["slow"], timings["fast"])
    except FlowError as error:
        print(f"miss: {error}")
        return 1
    if not all(math.isfinite(value) for value in found.values()):
        print("miss: a figure is not finite")
        return 1

    print(f"run {folder}, seed {SEED}, {cores} cores, through {args.stage}")
    for step, step_wall, step_cpu in steps:
        print(f"step {step}: {step_wall:.0f} s wall, {step_cpu:.0f} s CPU")
    if args.timing:
        write_timing(args.timing, folder, timings)
        print(f"wrote {args.timing}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
