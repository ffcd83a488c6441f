#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossings.toml"
ROW_FILES = [ROOT / "signoff" / "peptileclock.limits.toml", ROOT / "signoff" / "peptileclock.toml"]
OUT = ROOT / "build" / "crossings"
BENCHES = ["dac", "prescaler", "droop", "gate", "power", "tuning", "counting"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CrossingsError(RuntimeError):
    pass


# CASES AND ROWS

def corners(config=CONFIG):
    return tomllib.loads(Path(config).read_text())["corner"]


def cases(config=CONFIG):
    return [corner["name"] for corner in corners(config)]


def rows(files=ROW_FILES):
    """{figure: [row, ...]} over every [[spec]] of the sign-off configuration and its limits."""
    found = {}
    for path in files:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "figure" not in row or ("min" not in row and "max" not in row):
                raise CrossingsError(f"{Path(path).name}: row {row.get('name')!r} has no figure or limit")
            found.setdefault(row["figure"], []).append(row)
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    return f"{text} ({row['name']})"


def judge(value, row, case):
    """Verdict of one value against one row at a case."""
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    verdict = "met" if met else "missed"
    if row.get("stretch"):
        return f"stretch, {verdict}"
    if "corners" in row and case not in row["corners"]:
        return f"{verdict}, binds at {', '.join(row['corners'])} only"
    return verdict


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def binding_miss(verdict):
    return verdict in ("missed", "failed", "missing", "garbled", "not run")


# FIGURES

def figures(log_text):
    """Every `name = number` line of a bench's output, in order, and the `name = ...` lines that hold no number."""
    values, garbled = [], []
    for line in log_text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, text = found[1].lower(), found[2]
        if NUMBER.fullmatch(text) and math.isfinite(float(text)):
            values.append((name, float(text)))
        else:
            garbled.append((name, text))
    return values, garbled


def lines(record, all_rows):
    """Table lines (figure, value, limit, verdict) for one bench at one case."""
    bench, case = record["bench"], record["case"]
    if record["status"] == "not run":
        return [("", "", "", "not run")]
    out = []
    if record["status"] == "failed":
        out.append(("", "", "", f"failed: {record['reason']}"))
    printed = set()
    for name, value in record["figures"]:
        printed.add(name)
        bench_rows = all_rows.get(f"{bench}.{name}", [])
        if not bench_rows:
            out.append((name, f"{value:.6g}", "", "no row"))
        for row in bench_rows:
            out.append((name, f"{value:.6g}", limit_text(row), judge(value, row, case)))
    for name, text in record["garbled"]:
        printed.add(name)
        out.append((name, text, "", "garbled"))
    for figure, bench_rows in all_rows.items():
        owner, _, name = figure.partition(".")
        if owner == bench and name not in printed:
            out += [(name, "", limit_text(row), "missing") for row in bench_rows]
    return out


# TABLE

def grid(records, case_names, bench_names):
    """Every case and bench in order, with a "not run" record where none was made."""
    by_key = {(record["case"], record["bench"]): record for record in records}
    for case in case_names:
        for bench in bench_names:
            yield by_key.get((case, bench), dict(case=case, bench=bench, status="not run"))


def misses(found):
    return sum(1 for *_, verdict in found if binding_miss(verdict.split(":")[0]))


def case_table(config=CONFIG):
    out = ["| Case | Process | Supply (V) | Temperature (C) | rscale | cscale |", "|---|---|---|---|---|---|"]
    for corner in corners(config):
        params = corner.get("params", {})
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                   f"| {params.get('rscale', 1):g} | {params.get('cscale', 1):g} |")
    return out


def table(records, all_rows, case_names, bench_names, config=CONFIG):
    summary = ["| Case | Bench | Status | Binding misses | CPU (s) |", "|---|---|---|---|---|"]
    detail = ["| Case | Bench | Figure | Value | Limit | Met or missed | CPU (s) |",
              "|---|---|---|---|---|---|---|"]
    for record in grid(records, case_names, bench_names):
        case, bench = record["case"], record["bench"]
        cpu = f"{record['cpu_s']:.0f}" if record.get("cpu_s") is not None else ""
        found = lines(record, all_rows)
        summary.append(f"| {case} | {bench} | {record['status']} | {misses(found)} | {cpu} |")
        detail += [f"| {case} | {bench} | {cell(name)} | {cell(value)} | {cell(limit)} | {cell(verdict)} | {cpu} |"
                   for name, value, limit, verdict in found]
    return "\n".join(["# Range crossings", "", *case_table(config), "", *summary, "", *detail]) + "\n"


def total_misses(records, all_rows, case_names, bench_names):
    return sum(misses(lines(record, all_rows)) for record in grid(records, case_names, bench_names))


# RUNS

def run_folder(case, bench):
    return ROOT / "build" / "signoff" / f"crossings-{case}.sim.{bench}" / "spec" / bench / case


def failure_reason(output, log_text, returncode):
    for line in output.splitlines():
        if "exited with" in line or "timed out" in line or "time-out" in line:
            return line.split(":", 1)[-1].strip()
    tail = [line for line in log_text.splitlines() if line.strip()]
    if tail:
        return tail[-1].strip()
    return f"signoff sim exited with {returncode}"


def simulate(case, bench, niceness):
    started = time.time()
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", case, "-D", f"case={case}"]
    try:
        process = subprocess.Popen(["nice", "-n", str(niceness), *command], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return dict(case=case, bench=bench, status="failed", reason=f"could not start signoff: {error}",
                    figures=[], garbled=[], cpu_s=0.0, wall_s=0.0, log="", command=" ".join(command))
    output = process.stdout.read()
    process.stdout.close()

    # Reap the child here, so its rusage holds the bench and every ngspice run under it.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = run_folder(case, bench) / "command.log"
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    values, garbled = figures(log_text)
    record = dict(case=case, bench=bench, status="ran", reason="", figures=values, garbled=garbled,
                  cpu_s=usage.ru_utime + usage.ru_stime, wall_s=time.time() - started,
                  log=str(log.relative_to(ROOT)), command=" ".join(command))
    if process.returncode != 0 or not log_text:
        record["status"] = "failed"
        record["reason"] = failure_reason(output, log_text, process.returncode)
    elif not values:
        record["status"] = "failed"
        record["reason"] = "the bench printed no figure"
    return record


def save(record, folder=OUT):
    path = Path(folder) / "runs" / record["case"] / f"{record['bench']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(folder=OUT):
    return [json.loads(path.read_text()) for path in sorted((Path(folder) / "runs").glob("*/*.json"))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=BENCHES)
    parser.add_argument("--case", nargs="+", help="cases of the crossings configuration; default every one")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once, one ngspice each")
    parser.add_argument("--nice", type=int, default=10)
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the recorded runs")
    args = parser.parse_args()
    case_names = cases()
    chosen = args.case or case_names
    unknown = sorted(set(chosen) - set(case_names))
    if unknown:
        parser.error(f"no case {', '.join(unknown)} in {CONFIG.name}")
    all_rows = rows()

    lock = threading.Lock()

    def one(job):
        case, bench = job
        print(f"{case} {bench}: started", flush=True)
        record = simulate(case, bench, args.nice)
        with lock:
            save(record)
            (OUT / "results.md").write_text(table(load(), all_rows, case_names, BENCHES))
        print(f"{case} {bench}: {record['status']} {record['reason']} ({record['cpu_s']:.0f} s CPU)", flush=True)

    OUT.mkdir(parents=True, exist_ok=True)
    if not args.table_only:
        jobs = [(case, bench) for bench in args.bench for case in chosen]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(one, jobs))

    (OUT / "results.md").write_text(table(load(), all_rows, case_names, BENCHES))
    misses = total_misses(load(), all_rows, case_names, BENCHES)
    print(f"{misses} binding misses, failures or runs not made; table in {(OUT / 'results.md').relative_to(ROOT)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
