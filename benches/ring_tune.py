#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pcl import kit  # noqa: E402
LEAVES = ["pcl_ring_inv", "pcl_band_bank", "pcl_fine_array", "pcl_offset_div", "pcl_div_buf", "pcl_out_buf"]
CORNERS = kit.bench_corners()
LOG_ERRORS = re.compile(r"(?i)timestep too small|error|aborted|no such|failed")
RESULT = re.compile(r"(?m)^POINT (\S+) (\S+) (\S+) (\S+)$")
USAGE = re.compile(r"(?m)^(Transient timepoints|Accepted timepoints|Rejected timepoints|"
                   r"Total analysis time \(seconds\)|Transient analysis time)\s*=\s*(\S+)")
INSTANCE = re.compile(r"(?m)^x\S*\s.*\s(\S+)$")

PRESCALER_LOAD = 15e-15
SPINE_LOAD = 20e-15
SETTLE_CYCLES = 5
COUNT_CYCLES = 8
STEPS_PER_CYCLE = 50
FAST_MARGIN = 1.6


class BenchError(RuntimeError):
    pass


def dac_top(vdd):
    return 63 / 64 * vdd


def period_guess(band, corner):
    # Deliberately long guess, so the run always holds enough cycles.
    slow = {"tt": 1.0, "ss": 1.8, "ff": 0.75}[corner]
    return slow * (0.95e-9 - 23e-12 * band)


def netlists():
    paths = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
    missing = [p.name for p in paths if not p.is_file()]
    if missing:
        raise BenchError(f"missing netlists {missing}: run make netlist")
    return paths + [ROOT / "spice" / "pcl_ring.sp"]


def transistor_count():
    inside = {leaf: len(re.findall(r"(?m)^N\S*\s", (ROOT / "build" / "netlist" / f"{leaf}.spice").read_text()))
              for leaf in LEAVES}
    body = (ROOT / "spice" / "pcl_ring.sp").read_text()
    return sum(inside[cell] for cell in INSTANCE.findall(body) if cell in inside)


def ring_level(split_buffers):
    text = (ROOT / "spice" / "pcl_ring.sp").read_text()
    if not split_buffers:
        return text
    # Buffers on their own supply port, so the ring's own current can be read.
    text = text.replace("ring_clk clk_out vtile vss\n", "ring_clk clk_out vtile vss vbuf\n", 1)
    return re.sub(r"(?m)^(x(div|out|dummy) \S+ \S+) vtile ", r"\1 vbuf ", text)


def deck(corner, band, fine_points, wire=1, split_buffers=False):
    c = CORNERS[corner]
    vdd, pdk = c["vdd"], os.environ.get("PDK_ROOT", "/opt/pdk")
    period = period_guess(band, corner)
    lines = [f"* ring tuning {corner} band {band}",
             f".include {pdk}/asap7/models/ngspice/7nm_{c['process']}.pm",
             f".temp {c['temp']}",
             f".param rscale={c['scale']} cscale={c['scale']} wire={wire}"]
    lines += [f".include {p}" for p in netlists()[:-1]]
    lines.append(ring_level(split_buffers))

    # SUPPLIES AND CODES
    lines.append(f"vtile vtile 0 {vdd}")
    buffer_supply = "vbuf"
    if split_buffers:
        lines.append(f"vbuf vbuf 0 {vdd}")
    else:
        buffer_supply = ""
    lines.append(f"vfine v_fine 0 {fine_points[0]}")
    for k in range(5):
        on = not (band >> k) & 1
        lines.append(f"vsw{k} sw{k} 0 {vdd if on else 0}")
    lines.append("xoff vtile v_offa v_offb 0 pcl_offset_div")
    lines.append(f"xring sw0 sw1 sw2 sw3 sw4 v_fine v_offa v_offb ring_clk clk_out vtile 0 {buffer_supply} pcl_ring")
    lines.append(f"cpre ring_clk 0 {{{PRESCALER_LOAD:g}*cscale}}")
    lines.append(f"cspine clk_out 0 {{{SPINE_LOAD:g}*cscale}}")

    # START-UP
    # The operating point leaves the ring at its balanced point with every coupling capacitor
    # at its running bias, and a short kick into n1 starts it. An initial condition on n1
    # would precharge the fine and bank capacitors 0.35 V off and bias the first 10 ns.
    lines.append("ikick 0 xring.n1 pulse(0 200u 10p 5p 5p 20p 1)")

    cycles = SETTLE_CYCLES + COUNT_CYCLES + 4
    step = period / FAST_MARGIN / STEPS_PER_CYCLE
    lines += [".option method=trap",
              f".tran {step:.4g} {cycles * period:.4g} 0 {step:.4g}"]

    # Measures sit in the control block, since results of netlist .meas lines are not
    # vectors there and the supply average needs the crossing times.
    lines.append(".control")
    for v in fine_points:
        lines += [f"alter vfine dc={v:.6f}", "run",
                  f"meas tran tstart when v(xring.n1)={vdd / 2} rise={SETTLE_CYCLES}",
                  f"meas tran tstop when v(xring.n1)={vdd / 2} rise={SETTLE_CYCLES + COUNT_CYCLES}",
                  "meas tran iring avg i(vtile) from=$&tstart to=$&tstop"]
        if split_buffers:
            lines.append("meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop")
        lines += [f"let freq = {COUNT_CYCLES}/(tstop-tstart)",
                  f"let pring = -iring*{vdd}",
                  f"let pbuf = {'-ibuf*' + str(vdd) if split_buffers else '0'}",
                  f"echo POINT {v:.6f} $&freq $&pring $&pbuf",
                  "destroy all"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, band, fine_points, folder, wire=1, split_buffers=False):
    folder.mkdir(parents=True, exist_ok=True)
    name = f"ring_{corner}_w{wire}_b{band:02d}{'_split' if split_buffers else ''}"
    path = folder / f"{name}.sp"
    path.write_text(deck(corner, band, fine_points, wire, split_buffers))
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "spiceinit"))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if LOG_ERRORS.search(line) and "Model issue" not in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"{path}: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    points = [(float(v), float(f), float(p), float(b)) for v, f, p, b in RESULT.findall(log)]
    if len(points) != len(fine_points):
        raise BenchError(f"{path}: {len(points)} of {len(fine_points)} points measured")
    usage = {key: float(value) for key, value in USAGE.findall(log)}
    return dict(band=band, corner=corner, points=points, usage=usage, devices=transistor_count())


def gain_ratio(points, vtop):
    # Slope over each sixteenth of the DAC range, worst ratio among those centred in 10-90%.
    v = [p[0] for p in points]
    f = [p[1] for p in points]
    slopes = [((f[k + 1] - f[k]) / (v[k + 1] - v[k]), (v[k] + v[k + 1]) / 2) for k in range(len(v) - 1)]
    inner = [s for s, mid in slopes if 0.1 * vtop <= mid <= 0.9 * vtop]
    if len(inner) < 2 or min(inner) <= 0:
        return float("inf"), slopes
    return max(inner) / min(inner), slopes


def main():
    parser = argparse.ArgumentParser(description="ring frequency against band and fine voltage")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--bands", default="0,15,16,31")
    parser.add_argument("--steps", type=int, default=1, help="fine intervals from 0 to the DAC's top")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--split", action="store_true", help="read buffer power apart from the ring")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--folder", default=str(ROOT / "build" / "ring_tune"))
    args = parser.parse_args()

    vdd = CORNERS[args.corner]["vdd"]
    vtop = dac_top(vdd)
    fine_points = [vtop * k / args.steps for k in range(args.steps + 1)]
    bands = [int(b) for b in args.bands.split(",")]
    folder = Path(args.folder)
    with ThreadPoolExecutor(args.jobs) as pool:
        runs = list(pool.map(lambda b: simulate(args.corner, b, fine_points, folder, args.wire, args.split), bands))

    failures = 0
    print(f"corner {args.corner} vdd {vdd} wire {args.wire} dac top {vtop:.4f} V")
    for run in runs:
        for v, f, p, b in run["points"]:
            extra = f" buffers {b * 1e3:.4f} mW" if args.split else ""
            print(f"band {run['band']:2d} v_fine {v:.4f} V  f {f / 1e9:.4f} GHz  supply {p * 1e3:.4f} mW{extra}")
        if len(fine_points) > 2:
            ratio, slopes = gain_ratio(run["points"], vtop)
            print(f"band {run['band']:2d} gain GHz/V " + " ".join(f"{s / 1e9:.3f}" for s, _ in slopes)
                  + f"  ratio 10-90% {ratio:.3f}")
        f = [p[1] for p in run["points"]]
        if any(b <= a for a, b in zip(f, f[1:])):
            print(f"band {run['band']:2d} FAIL frequency does not rise with v_fine")
            failures += 1
    for a, b in zip(runs, runs[1:]):
        if b["band"] > a["band"] and b["points"][0][1] <= a["points"][0][1]:
            print(f"FAIL band {b['band']} is not faster than band {a['band']}")
            failures += 1
        if b["band"] == a["band"] + 1:
            low, high = a["points"], b["points"]
            span = max(low[-1][1] - low[0][1], high[-1][1] - high[0][1])
            step = high[0][1] - low[0][1]
            overlap = (low[-1][1] - high[0][1]) / span
            print(f"bands {a['band']:2d}/{b['band']:2d} step {step / 1e6:.1f} MHz  overlap {100 * overlap:.1f} %")
    usage = runs[0]["usage"]
    print(f"cpu: band {runs[0]['band']} {usage.get('Total analysis time (seconds)', float('nan')):.3f} s analysis, "
          f"{usage.get('Accepted timepoints', 0):.0f} accepted timepoints over {len(fine_points)} runs, "
          f"{runs[0]['devices']} transistors in pcl_ring")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ring_tune: {error}", file=sys.stderr)
        sys.exit(1)
