import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, measure, ngspice

F_REF = 250e6
BENCH_N16 = 247  # N = 15 7/16
STEP = "5p"  # about 50 steps a cycle at 4 GHz
TRIM_STEPS = 4
PRESCALER_CLOCK_LOAD = "2f"  # four TSPC clock inputs, 36 fins
LEVELS = ("pcl_ring", "pcl_prescaler", "pcl_sampler", "pcl_analog")
KIT_CELLS = ("INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")


@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    runs: list = field(default_factory=list)


def setup(corner=None, folder=None):
    """Use the sign-off command's header and cells where it gave them, else build both from this tree."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    folder = Path(folder or kit.ROOT / "build" / "loop" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(kit.header(corner))
    cells = sorted((kit.ROOT / "build" / "netlist").glob("pcl_*.spice"))
    if len(cells) < 10:
        raise RuntimeError("build/netlist lacks leaf cells: run `make netlist` first")
    netlist.write_text("".join(path.read_text() for path in cells) + kit.cell_netlist(KIT_CELLS))
    return Setup(corner, kit.corners()[corner]["vdd"], folder, header, netlist)


def preamble(run, title):
    levels = "\n".join(f".include {kit.ROOT / 'spice' / level}.sp" for level in LEVELS)
    return f"""* {title}
.include {run.header}
.include {run.netlist}
{levels}
.param wire=1
* The prescaler's sub-fF dynamic nodes abort the run at the default truncation tolerance,
* and its off stacks float at -40 C.
.option method=trap trtol=1 chgtol=1e-16 rshunt=1e10
vsupply supply 0 {run.vdd}
rsupply supply vtile 0.5
vground vss 0 0
vref ref_source 0 pulse(0 {run.vdd} 20p 20p 20p 1.98n 4n)
rref ref_source ref_in 100
xana ref_in band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ ref_clk div_clk s0 s1 s2 s3 clk_out vtile vss pcl_analog
cspine clk_out vss {{20f*cscale}}
"""


def start_conditions(vdd, band, fine):
    """Slow nodes start at their running values and the ring at mid-rail, and a kick starts it.

    The operating point is not used: with the prescaler's dynamic nodes it fails at some bands and corners."""
    volts = {"xana.v_offa": 0.2 * vdd, "xana.v_offb": 690 / 700 * vdd, "xana.v_fine": vdd * int(fine) / 64,
             "vtile": vdd, "xana.xring.n1": vdd / 2, "xana.xring.n2": vdd / 2, "xana.xring.n3": vdd / 2}
    for stage in (1, 2, 3):
        volts[f"xana.xring.xf{stage}.gate_a"] = volts["xana.v_offa"]
        volts[f"xana.xring.xf{stage}.gate_b"] = volts["xana.v_offb"]
        for bit in range(5):
            volts[f"xana.xring.xb{stage}.bot{bit}"] = vdd * ((band >> bit) & 1)
    return (".ic " + " ".join(f"v({node})={value:.4f}" for node, value in volts.items()) + "\n"
            "ikick 0 xana.xring.n1 pulse(0 200u 10p 5p 5p 20p 1)\n")


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# TRIM

def ring_frequency(run, band, fine, stop_ns=6.0):
    """Mean ring frequency at fixed codes, the band through the kit inverters and v_fine at the DAC's tap.

    The ring stands alone here, since the fine array's bias nodes and the DAC output take about
    40 ns to recover from the whole deck's start-up (see the design notes). The operating point
    sets every slow node, and a kick starts the ring."""
    name = f"trim_b{band}_f{fine}"
    sources = [f"vband{i} band{i} 0 {bit * run.vdd}" for i, bit in enumerate(bits(band, 5))]
    sources += [f"xbinv{i} vss vtile band{i} sw{i} INVx1_ASAP7_75t_R" for i in range(5)]
    deck = f"""* peptileclock ring at band {band} fine {fine}
.include {run.header}
.include {run.netlist}
.include {kit.ROOT / 'spice' / 'pcl_ring.sp'}
.param wire=1
.option method=trap
vsupply vtile 0 {run.vdd}
vground vss 0 0
vfine v_fine 0 {run.vdd * fine / 64:.6f}
xoff vtile v_offa v_offb vss pcl_offset_div
xring sw0 sw1 sw2 sw3 sw4 v_fine v_offa v_offb ring_clk clk_out vtile vss pcl_ring
cprescaler ring_clk vss {{{PRESCALER_CLOCK_LOAD}*cscale}}
cspine clk_out vss {{20f*cscale}}
ikick 0 xring.n1 pulse(0 200u 10p 5p 5p 20p 1)
""" + "\n".join(sources) + f"""
.save v(ring_clk)
.tran {STEP} {stop_ns}n
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {name}.txt v(ring_clk)
.endc
.end
"""
    ngspice.run(deck, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", ["v(ring_clk)"])
    keep = time > 2e-9
    frequency = measure.frequency(time[keep], columns["v(ring_clk)"][keep], run.vdd / 2)
    run.runs.append((band, fine, frequency))
    return frequency


def trim(run, target_hz):
    """Band by the logic's rule (keep a bit when the ring is at or below target), then fine by interpolation."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if ring_frequency(run, trial, 32) <= target_hz:
            band = trial
    low, high = both(run, band, 0, 63)
    if high <= low:
        raise RuntimeError(f"fine control does not raise the frequency at band {band}: {low:.4g} to {high:.4g} Hz")
    if not low <= target_hz <= high:
        raise RuntimeError(f"band {band} spans {low:.4g} to {high:.4g} Hz and misses the target {target_hz:.4g} Hz")

    # Secant steps on the measured curve until two neighbouring codes straddle the target.
    for _ in range(TRIM_STEPS):
        measured = {fine: hertz for trial, fine, hertz in run.runs if trial == band}
        below = max(fine for fine, hertz in measured.items() if hertz <= target_hz)
        above = min(fine for fine, hertz in measured.items() if hertz > target_hz and fine > below)
        if above == below + 1:
            f_below, f_above = measured[below], measured[above]
            return band, below + (target_hz - f_below) / (f_above - f_below), f_above - f_below
        guess = below + (target_hz - measured[below]) / (measured[above] - measured[below]) * (above - below)
        first = min(max(int(guess), below), above - 2) if above - below > 2 else below
        both(run, band, *sorted({first, first + 1} - set(measured)) or (first,))
    raise RuntimeError(f"no two neighbouring fine codes straddle {target_hz:.4g} Hz after {TRIM_STEPS} steps")


def both(run, band, *codes):
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda fine: ring_frequency(run, band, fine), codes))


# CLOSED LOOP

COSIM = kit.ROOT / "build" / "cosim" / "pcl_cosim.so"
INPUTS = ["ref_clk", "div_clk", "rst_n", "s3", "s2", "s1", "s0"]
OUTPUTS = ([f"band{i}" for i in reversed(range(5))] + [f"fine{i}" for i in reversed(range(6))] + ["lock", "lol", "cal_fail"]
           + ["window_long", "window_toggle"] + [f"count{i}" for i in reversed(range(10))] + [f"fraction{i}" for i in range(7, 3, -1)])


def closed_loop(run, preset, stop_ns):
    """Transistor deck with pcl_ctrl in d_cosim; preset holds the register master's words."""
    if not COSIM.is_file():
        raise RuntimeError(f"no {COSIM.relative_to(kit.ROOT)}: run `make cosim` first")
    (run.folder / "pcl_preset.hex").write_text("".join(f"{word:x}\n" for word in preset.words()))
    high, threshold = run.vdd, run.vdd / 2
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    analog_out = " ".join(OUTPUTS)
    deck = preamble(run, f"peptileclock closed loop at N16 = {preset.n16}")
    deck += f"""vreset reset_source 0 pwl(0 0 2n 0 2.02n {high})
rreset reset_source rst_n 100
creset rst_n vss {{1f*cscale}}
.model to_logic adc_bridge(in_low={threshold - 0.05 * high:.4f} in_high={threshold + 0.05 * high:.4f} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={high} out_undef={threshold} t_rise=10p t_fall=10p)
.model control d_cosim(simulation="{COSIM}")
abridge_in [{' '.join(INPUTS)}] [{digital_in}] to_logic
actrl [{digital_in}] [{digital_out}] control
abridge_out [{digital_out}] [{analog_out}] from_logic
"""
    deck += "".join(f"cload_{name} {name} vss {{0.15f*cscale*wire}}\n" for name in OUTPUTS[11:])
    deck += start_conditions(run.vdd, preset.band, preset.fine)
    probes = "v(xana.ring_clk) v(ref_clk) v(div_clk) v(s0) v(s1) v(s2) v(s3) " + " ".join(f"v({name})" for name in OUTPUTS)
    deck += f""".save {probes}
.tran {STEP} {stop_ns}n uic
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage everything
wrdata loop.txt {probes}
.endc
.end
"""
    text = ngspice.run(deck, run.folder, "loop")
    return text, probes.split()


def short_gain(per_code_hz, loop_gain):
    """Gain word: 1024 times the fine codes moved per 1/16 cycle of short-window error."""
    codes_per_sixteenth = loop_gain / (16 * (4 / F_REF) * per_code_hz)
    return max(1, min(1023, round(1024 * codes_per_sixteenth)))


@dataclass
class Preset:
    n16: int
    band: int
    fine: float
    gain: int
    mode: int = 1

    def words(self):
        return [self.mode, self.n16, self.band, int(round(self.fine * 256)), self.gain]


# BEHAVIOURAL LOOP

@dataclass
class Fit:
    """Ring and dividers as the transistor runs of this corner measured them."""
    band: int
    fine_points: list      # (code, Hz) at the trimmed band, rising codes
    band_step_hz: float
    prescaler_delay_s: float
    sampler_delay_s: float
    dac_tau_s: float = 5e-9


def fit(run, band, prescaler_delay_s, sampler_delay_s):
    points = sorted({fine: hertz for trial, fine, hertz in run.runs if trial == band}.items())
    searched = sorted({trial: hertz for trial, fine, hertz in run.runs if fine == 32}.items())
    if len(points) < 2 or len(searched) < 2:
        raise RuntimeError("the trim left too few points to fit the ring")
    slope = np.polyfit([trial for trial, _ in searched], [hertz for _, hertz in searched], 1)[0]
    return Fit(band, points, float(slope), prescaler_delay_s, sampler_delay_s)


def behavioural_loop(run, preset, stop_ns, model):
    """The same logic around the fitted ring (piecewise linear in fine, linear in band), DAC pole,
    Johnson counter and sampler."""
    if not COSIM.is_file():
        raise RuntimeError(f"no {COSIM.relative_to(kit.ROOT)}: run `make cosim` first")
    (run.folder / "pcl_preset.hex").write_text("".join(f"{word:x}\n" for word in preset.words()))
    high, threshold = run.vdd, run.vdd / 2
    band_sum = " + ".join(f"v(band{i})*{1 << i}" for i in range(5))
    fine_sum = " + ".join(f"v(fine{i})*{1 << i}" for i in range(6))
    table = ", ".join(f"{code}, {hertz / 1e9:.6f}" for code, hertz in model.fine_points)
    flop_delay = f"{model.prescaler_delay_s * 1e12:.1f}p"
    sample_delay = f"{model.sampler_delay_s * 1e12:.1f}p"
    deck = f"""* peptileclock behavioural loop at N16 = {preset.n16}
vref ref_source 0 pulse(0 {high} 20p 20p 20p 1.98n 4n)
vreset rst_n 0 pwl(0 0 2n 0 2.02n {high})
.model to_logic adc_bridge(in_low={threshold - 0.05 * high:.4f} in_high={threshold + 0.05 * high:.4f} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={high} out_undef={threshold} t_rise=10p t_fall=10p)
.model control d_cosim(simulation="{COSIM}")
.model flop d_dff(clk_delay={flop_delay} set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model sample d_dff(clk_delay={sample_delay} set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model oscillator d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
abridge_in [ref_source rst_n] [d_ref_clk d_rst_n] to_logic

* ring in GHz, fine through the DAC pole
* The codes read 0 until the logic's first event, so the control is held above 0.5 GHz.
bfine fine_code 0 v = ({fine_sum})/{high}
rdac fine_code fine_filtered {model.dac_tau_s * 1e12:.1f}
cdac fine_filtered 0 1p
bcontrol control_ghz 0 v = max(0.5, pwl(v(fine_filtered), {table}) + (({band_sum})/{high} - {model.band})*{model.band_step_hz / 1e9:.6f})
aring control_ghz d_ring oscillator

* Johnson counter, self-correcting
aj0 d_d0 d_ring NULL NULL d_j0 d_j0b flop
aj1 d_j0 d_ring NULL NULL d_j1 d_j1b flop
aj2 d_j1 d_ring NULL NULL d_j2 d_j2b flop
aj3 d_j2 d_ring NULL NULL d_div_clk d_j3b flop
aor [d_j1 d_j2b] d_rescue gate_or
aand [d_j3b d_rescue] d_d0 gate_and

* sampler
as0 d_j0 d_ref_clk NULL NULL d_s0 NULL sample
as1 d_j1 d_ref_clk NULL NULL d_s1 NULL sample
as2 d_j2 d_ref_clk NULL NULL d_s2 NULL sample
as3 d_div_clk d_ref_clk NULL NULL d_s3 NULL sample

actrl [{' '.join(f'd_{name}' for name in INPUTS)}] [{' '.join(f'd_{name}' for name in OUTPUTS)}] control
abridge_out [{' '.join(f'd_{name}' for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] from_logic
abridge_ring [d_ring] [ring_clk] from_logic
.ic v(fine_filtered)={int(preset.fine)}
.tran 5p {stop_ns}n
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata settling.txt v(ring_clk) v(ref_source) {' '.join(f'v({name})' for name in OUTPUTS)}
.endc
.end
"""
    text = ngspice.run(deck, run.folder, "behavioural")
    return text, ["v(ring_clk)", "v(ref_source)"] + [f"v({name})" for name in OUTPUTS]


# JUDGEMENT

HOLD_NS = 128.0
SPAN = 64  # reference cycles of the lock rule


@dataclass
class Verdict:
    locked: int
    lock_ns: float
    held_ns: float
    span_error_cycles: float
    band: int
    fine: int
    reasons: list


def code(columns, prefix, width, index, half):
    return sum(int(columns[f"v({prefix}{bit})"][index] > half) << bit for bit in range(width))


def judge(time, columns, n16, vdd, ring="v(xana.ring_clk)", ref="v(ref_clk)"):
    """Lock must rise once and stay up for HOLD_NS, with lol and cal_fail low, and the ring's own
    edge count over every 64-cycle span after lock within one cycle of 64 N."""
    half = vdd / 2
    band, fine = code(columns, "band", 5, -1, half), code(columns, "fine", 6, -1, half)
    lock = columns["v(lock)"] > half
    if not lock.any():
        return Verdict(0, math.nan, 0.0, math.nan, band, fine, ["lock never rose"])
    reasons = []
    if not lock[-1]:
        reasons.append("lock is low at the end")
    last_low = np.flatnonzero(~lock)
    start = last_low[-1] + 1 if last_low.size else 0
    lock_s = time[min(start, time.size - 1)]
    first_s = time[np.flatnonzero(lock)[0]]
    if first_s < lock_s:
        reasons.append(f"lock rose at {first_s * 1e9:.1f} ns and fell again")
    held_ns = (time[-1] - lock_s) * 1e9
    if held_ns < HOLD_NS:
        reasons.append(f"lock held {held_ns:.0f} ns, less than {HOLD_NS:.0f} ns")
    for flag in ("lol", "cal_fail"):
        if (columns[f"v({flag})"] > half).any():
            reasons.append(f"{flag} was set")

    rings = measure.crossings(time, columns[ring], half, "rise")
    refs = measure.crossings(time, columns[ref], half, "rise")
    after = refs[refs >= lock_s]
    worst = math.nan
    if after.size > SPAN:
        errors = measure.true_counts(rings, after, SPAN) - SPAN * n16 / 16
        worst = float(errors[np.argmax(np.abs(errors))])
        if abs(worst) > 1:
            reasons.append(f"a {SPAN}-cycle span after lock counted {worst:+.2f} cycles off {SPAN} N")
    else:
        reasons.append(f"fewer than {SPAN} reference cycles after lock")
    return Verdict(int(not reasons), lock_s * 1e9, held_ns, worst, band, fine, reasons)


# WINDOW COUNTS

def logic_windows(time, columns, vdd):
    """(close time, count, long, fine, band) of every window the logic closed, read where its toggle flips.

    fine is the integrator's code with four of its fraction bits, after this window's correction."""
    half = vdd / 2
    toggle = columns["v(window_toggle)"] > half
    flips = np.flatnonzero(toggle[1:] != toggle[:-1]) + 1
    found = []
    for index in flips:
        def word(prefix, bits):
            return sum(int(columns[f"v({prefix}{bit})"][index] > half) << bit for bit in bits)
        count = word("count", range(10))
        fine = word("fine", range(6)) + (word("fraction", range(4, 8)) >> 4) / 16
        found.append((time[index], count, bool(columns["v(window_long)"][index] > half), fine, word("band", range(5))))
    return found


def wrong_corrections(windows, start_fine, start_band, n16):
    """Windows whose correction does not oppose their count error (16 count - M N16).

    A band step at a fine rail is judged by the band's direction, since fine then moves back."""
    wrong, fine_before, band_before = [], start_fine, start_band
    for close, count, long_window, fine, band in windows:
        error = 16 * count - (16 if long_window else 4) * n16
        change = band - band_before if band != band_before else fine - fine_before
        if error and not change * error < 0:
            wrong.append((close, error, change, band != band_before))
        fine_before, band_before = fine, band
    return wrong


def edge_delay(time, columns, vdd, source, targets):
    """Mean delay from a rising edge of source to the next change of any target line."""
    half = vdd / 2
    starts = measure.crossings(time, columns[source], half, "rise")
    changes = np.sort(np.concatenate([measure.crossings(time, columns[name], half, edge)
                                      for name in targets for edge in ("rise", "fall")]))
    delays = []
    for change in changes:
        before = starts[starts < change]
        if before.size:
            delays.append(change - before[-1])
    if not delays:
        raise measure.MeasureError(f"no edge of {', '.join(targets)} follows {source}")
    return float(np.median(delays))


WINDOW_DELAY = 4  # reference edges from a window's last sample to its toggle


def count_mismatches(windows, ring_rises, ref_rises, delay=WINDOW_DELAY):
    """Each logic count against the ring's own edges over the same reference edges.

    A window that closes at reference edge k spans edges k - delay - M to k - delay, with M = 4 or 16."""
    misses = []
    for close, count, long_window, *_ in windows:
        closing = int(np.searchsorted(ref_rises, close)) - 1
        span = 16 if long_window else 4
        last = closing - delay
        if last - span < 0:
            misses.append((close, count, None))
            continue
        truth = int(np.searchsorted(ring_rises, ref_rises[last]) - np.searchsorted(ring_rises, ref_rises[last - span]))
        if truth % 1024 != count:
            misses.append((close, count, truth))
    return misses
