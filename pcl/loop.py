import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from . import kit, loads, measure, model, ngspice

F_REF = 250e6
BENCH_N16 = 247  # N = 15 7/16
STEP = "5p"  # about 50 steps a cycle at 4 GHz
LEVELS = ("pcl_ring", "pcl_prescaler", "pcl_sampler", "pcl_analog")
KIT_CELLS = ("INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R")


@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    runs: list = field(default_factory=list)
    loads: str = ""  # deck lines every ring deck adds, such as an estimated route
    mode: str = "adaptive"  # the ring core's rail: adaptive (vtile), fallback (vclk) or bare (no switch)


def setup(corner=None, folder=None, own=False):
    """Use the sign-off command's header and cells where it gave them, else (or with own) build both
    from this tree."""
    if os.environ.get("SIGNOFF_HEADER") and not own:
        return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    folder = Path(folder or kit.ROOT / "build" / "loop" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(kit.header(corner))
    cells = sorted((kit.ROOT / "build" / "netlist").glob("pcl_*.spice"))
    if len(cells) < 10:
        raise RuntimeError("build/netlist lacks leaf cells: run `make netlist` first")
    netlist.write_text("".join(path.read_text() for path in cells) + kit.cell_netlist(KIT_CELLS + loads.CELLS))
    return Setup(corner, kit.corners()[corner]["vdd"], folder, header, netlist)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# REFERENCE
# The register master needs ten reference edges from reset to the preset. They come at
# 2 GHz, so the first window opens about 9 ns into the run; every edge from the one that
# takes the preset onward is 4 ns from the last, so every window spans exactly 16 ns.

PREAMBLE_EDGES = 10
PREAMBLE_PERIOD_NS = 0.5
REFERENCE_PERIOD_NS = 1e9 / F_REF
FIRST_EDGE_NS = 0.25
RESET_RELEASE_NS = 0.5  # between the first and second edges
EDGE_NS = 0.02
PRESET_EDGE = PREAMBLE_EDGES        # index of the edge at which the logic takes the preset
FIRST_CLOSE_EDGE = PRESET_EDGE + 7  # three edges of pause, then a 4-cycle window
READ_DELAY_NS = 0.5


def edge_time_ns(index, last_sample=None):
    """Time of reference edge index. Past last_sample, edges come at the preamble's rate."""
    if last_sample is not None and index > last_sample:
        return edge_time_ns(last_sample) + PREAMBLE_PERIOD_NS * (index - last_sample)
    if index < PREAMBLE_EDGES:
        return FIRST_EDGE_NS + PREAMBLE_PERIOD_NS * index
    return FIRST_EDGE_NS + PREAMBLE_PERIOD_NS * (PREAMBLE_EDGES - 1) + REFERENCE_PERIOD_NS * (index - PREAMBLE_EDGES + 1)


def reference_source(vdd, stop_ns, last_sample=None):
    """PWL reference. With last_sample, the edges that only carry the last window's count out
    of the logic's pipeline come at 2 GHz, and the reference stops low after the closing edge
    so the logic's outputs hold for the read."""
    edges = []
    while not edges or edges[-1] < stop_ns:
        if last_sample is not None and len(edges) > last_sample + WINDOW_DELAY:
            break
        edges.append(edge_time_ns(len(edges), last_sample))
    points = [(0.0, 0.0)]
    for index, rise in enumerate(edges):
        high = (edge_time_ns(index + 1, last_sample) - rise) / 2
        points += [(rise - EDGE_NS / 2, 0.0), (rise + EDGE_NS / 2, vdd),
                   (rise + high - EDGE_NS / 2, vdd), (rise + high + EDGE_NS / 2, 0.0)]
    lines = [" ".join(f"{time:.4f}n {volts:g}" for time, volts in points[i:i + 8]) for i in range(0, len(points), 8)]
    return "vref ref_source 0 pwl(" + "\n+ ".join(lines) + ")\n"


def run_length_ns(windows, last_sample=None):
    """Stop time that shows the first `windows` windows of the preset start."""
    return edge_time_ns(FIRST_CLOSE_EDGE + 4 * (windows - 1), last_sample) + READ_DELAY_NS + 0.5


def last_sample_edge(windows):
    """Index of the reference edge that takes the last sample of the first `windows` windows."""
    return PRESET_EDGE + 4 * windows


# PRESET AND STEP

FINE_MIDDLE = 31.5
FINE_LOW, FINE_HIGH = 6, 57  # 10 to 90% of the DAC's range
CODE_MARGIN = 1.0
STEP_CYCLE = 6  # the master's first cycle after its COMMAND write, so the new target lands with the preset


@dataclass
class Preset:
    n16: int
    band: int
    fine: float
    gain: int
    mode: int = 2  # preset start with hold_short
    step_n16: int = None

    @property
    def fine_word(self):
        return min(int(round(self.fine * 256)), 0x3fff)

    @property
    def code(self):
        """Whole code the DAC receives, since the logic truncates the fine word."""
        return self.fine_word >> 8

    def words(self):
        words = [self.mode, self.n16, self.band, self.fine_word, self.gain]
        if self.step_n16 is not None:
            words += [STEP_CYCLE, self.step_n16]
        return words


def step_n16(n16, fine):
    """One whole N toward the middle of the fine range."""
    return n16 - 16 if fine >= FINE_MIDDLE else n16 + 16


def start_shift(start_code, final_code):
    """Codes to move the start by so that the start and the settled code of the step both sit
    inside the fine gain's range with a code to spare, 0 when they already do."""
    low, high = min(start_code, final_code), max(start_code, final_code)
    if high - low > FINE_HIGH - FINE_LOW - 2 * CODE_MARGIN:
        raise ValueError(f"the step moves fine from {start_code:.2f} to {final_code:.2f}, "
                         f"wider than codes {FINE_LOW} to {FINE_HIGH}")
    if high > FINE_HIGH - CODE_MARGIN:
        return FINE_HIGH - CODE_MARGIN - high
    if low < FINE_LOW + CODE_MARGIN:
        return FINE_LOW + CODE_MARGIN - low
    return 0.0


MODEL_MARGIN = 3.0  # codes, for the model's own offset from the transistor ring
N16_RANGE = (128, 256)


def start_n16(fit, n16=BENCH_N16, reach=48):
    """The N16 nearest to n16 whose start and stepped codes both sit inside the fine gain's
    range on the model, with MODEL_MARGIN to spare, so the search on transistors lands there."""
    for candidate in sorted(range(n16 - reach, n16 + reach + 1), key=lambda value: (abs(value - n16), value)):
        target = candidate / 16 * F_REF
        band = fit.band_for(target)
        start = fit.code_for(band, target)
        stepped = step_n16(candidate, start)
        if not (N16_RANGE[0] <= candidate <= N16_RANGE[1] and N16_RANGE[0] <= stepped <= N16_RANGE[1]):
            continue
        final = fit.code_for(band, stepped / 16 * F_REF)
        if FINE_LOW + MODEL_MARGIN <= min(start, final) and max(start, final) <= FINE_HIGH - MODEL_MARGIN:
            return candidate
    raise ValueError(f"no N16 within {reach} of {n16} keeps the step inside codes {FINE_LOW} to {FINE_HIGH}")


def short_gain(per_code_hz, loop_gain):
    """Gain word: 1024 times the fine codes moved per 1/16 cycle of short-window error."""
    codes_per_sixteenth = loop_gain / (16 * (4 / F_REF) * per_code_hz)
    return max(1, min(1023, round(1024 * codes_per_sixteenth)))


# CLOSED LOOP ON TRANSISTORS

COSIM = kit.ROOT / "build" / "cosim" / "pcl_cosim.so"
INPUTS = ["ref_clk", "div_clk", "rst_n", "s3", "s2", "s1", "s0"]
OUTPUTS = ([f"band{i}" for i in reversed(range(5))] + [f"fine{i}" for i in reversed(range(6))] + ["lock", "lol", "cal_fail"]
           + ["window_long", "window_toggle"] + [f"count{i}" for i in reversed(range(10))] + [f"fraction{i}" for i in range(7, 3, -1)])
VECTOR_TAIL = ["fallback", "clk_en"]  # last in the co-simulation's output vector
BRIDGED = OUTPUTS + VECTOR_TAIL
STAGES = (1, 2, 3)
SLOW_NODES = (["v_offa", "v_offb", "v_fine"] + [f"xring.xf{stage}.gate_{side}" for stage in STAGES for side in "ab"]
              + [f"xring.xb{stage}.bot{bit}" for stage in STAGES for bit in range(5)])
RING_PROBE = "v(xana.ring_clk)"
REF_PROBE = "v(ref_clk)"
JOHNSON_PROBES = ["v(xana.j0)", "v(xana.j1)", "v(xana.j2)", "v(div_clk)"]
SAMPLE_PROBES = ["v(s0)", "v(s1)", "v(s2)", "v(s3)"]
PORT_NODES = ("clk_out", "vtile")  # nets of pcl_analog's ports carry the top level's names


def start_conditions(vdd, band, code, averages, state=None):
    """.ic lines: slow nodes at their running averages, code lines at their levels, and the ring
    nodes and fine-array gates at one instant of a settled ring run, so the ring runs on at once.

    Without state the ring starts at mid-rail with a kick."""
    missing = [node for node in SLOW_NODES if node not in averages]
    if missing:
        raise ValueError(f"no running average for {', '.join(missing)}")
    volts = {node: float(value) for node, value in averages.items()}
    volts["vtile"] = vdd
    volts.update({f"d{i}": vdd * bit for i, bit in enumerate(bits(code, 6))})
    volts.update({f"sw{i}": vdd * (1 - bit) for i, bit in enumerate(bits(band, 5))})
    if state:
        volts.update({node: float(value) for node, value in state.items()})
        kick = ""
    else:
        volts.update({f"xring.n{stage}": vdd / 2 for stage in STAGES})
        kick = "ikick 0 xana.xring.n1 pulse(0 200u 10p 5p 5p 20p 1)\n"
    names = {node: node if node in PORT_NODES else f"xana.{node}" for node in volts}
    return ".ic " + " ".join(f"v({names[node]})={value:.6f}" for node, value in volts.items()) + "\n" + kick


# The default truncation tolerances take about a third of the time points of the tight set and
# move the ring by under 0.06% and the prescaler and sampler delays by under 1 ps on the same
# stimulus. A run that stops with "timestep too small" is run again with the tight set, since
# the prescaler's sub-fF dynamic nodes once stopped every run at the defaults.
OPTIONS = "method=trap klu rshunt=1e10"
TIGHT_OPTIONS = "method=trap klu trtol=1 chgtol=1e-16 rshunt=1e10"
TOO_SMALL = re.compile(r"(?i)timestep too small")


def closed_loop(run, preset, stop_ns, averages, state=None, name="loop", *, options=OPTIONS, last_sample=None,
                log=print):
    """Whole analog deck on transistors with pcl_ctrl in d_cosim; returns (log, probes).

    last_sample is passed to reference_source."""
    try:
        return _closed_loop(run, preset, stop_ns, averages, state, name, options, last_sample)
    except ngspice.SimulationError as error:
        if options == TIGHT_OPTIONS or not TOO_SMALL.search(str(error)):
            raise
        (run.folder / f"{name}.log").rename(run.folder / f"{name}.loose.log")
        log(f"{name}: timestep too small at the default tolerances, run again with {TIGHT_OPTIONS}")
        return _closed_loop(run, preset, stop_ns, averages, state, name, TIGHT_OPTIONS, last_sample)


def _closed_loop(run, preset, stop_ns, averages, state, name, options, last_sample):
    if not COSIM.is_file():
        raise RuntimeError(f"no {COSIM.relative_to(kit.ROOT)}: run `make cosim` first")
    (run.folder / "pcl_preset.hex").write_text("".join(f"{word:x}\n" for word in preset.words()))
    high, threshold = run.vdd, run.vdd / 2
    levels = "\n".join(f".include {kit.ROOT / 'spice' / level}.sp" for level in LEVELS)
    probes = ([RING_PROBE, REF_PROBE] + JOHNSON_PROBES + SAMPLE_PROBES + [
               "v(xana.v_fine)", "v(xana.v_offa)", "v(xana.v_offb)"] + [f"v({line})" for line in OUTPUTS])
    deck = f"""* peptileclock closed loop at N16 = {preset.n16}, stepped to {preset.step_n16}
.include {run.header}
.include {run.netlist}
{levels}
.param wire=1
* The prescaler's off stacks float at -40 C. SPARSE takes about 11 Newton iterations a
* time point on the kit cells that sit static, KLU about 3.
.option {options}

* SUPPLY AND REFERENCE
vsupply supply 0 {run.vdd}
rsupply supply vtile 0.5
vclock clock_supply 0 {run.vdd}
rclock clock_supply vclk 0.5
vground vss 0 0
{reference_source(high, stop_ns, last_sample)}rref ref_source ref_in 100
vreset reset_source 0 pwl(0 0 {RESET_RELEASE_NS - 0.01:.2f}n 0 {RESET_RELEASE_NS + 0.01:.2f}n {high})
rreset reset_source rst_n 100
creset rst_n vss {{1f*cscale}}

* ANALOG
xana ref_in band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fallback
+ clk_en ref_clk div_clk s0 s1 s2 s3 clk_out vtile vclk vss pcl_analog
cspine clk_out vss {{20f*cscale}}

* CONTROLLER
.model to_logic adc_bridge(in_low={threshold - 0.05 * high:.4f} in_high={threshold + 0.05 * high:.4f} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={high} out_undef={threshold} t_rise=10p t_fall=10p)
* The outputs follow each reference edge by 10 ps rather than d_cosim's default of 1 ns.
.model control d_cosim(delay=10p simulation="{COSIM}")
abridge_in [{' '.join(INPUTS)}] [{' '.join(f'd_{line}' for line in INPUTS)}] to_logic
actrl [{' '.join(f'd_{line}' for line in INPUTS)}] [{' '.join(f'd_{line}' for line in OUTPUTS + VECTOR_TAIL)}] control
abridge_out [{' '.join(f'd_{line}' for line in BRIDGED)}] [{' '.join(BRIDGED)}] from_logic
{''.join(f"cload_{line} {line} vss {{0.15f*cscale*wire}}{chr(10)}" for line in OUTPUTS[11:])}
* LOGIC INPUTS
* The bridges take no charge, so the logic's first cells and their wires load the analog outputs.
vlogic vlogic 0 {run.vdd}
{loads.logic_loads("vlogic")}
* START
* The operating point is solved with these nodes held. A uic start would begin every OSDI
* device with zero charge, and each fine-array gate would jump by about 0.35 V.
{start_conditions(run.vdd, preset.band, preset.code, averages, state)}
.save {' '.join(probes)}
.tran {STEP} {stop_ns:g}n
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage everything
wrdata {name}.txt {' '.join(probes)}
.endc
.end
"""
    log = ngspice.run(deck, run.folder, name)
    if "non-existent" in log:
        raise ngspice.SimulationError(f"an .ic line of {name}.sp names a node the deck lacks")
    return log, probes


# WINDOWS

WINDOW_DELAY = 3  # reference edges from a window's last sample to the edge that closes it


@dataclass
class Window:
    close_s: float
    count: int
    long: bool
    fine: float  # integrator code with four fraction bits, after this window's correction
    band: int


def word(columns, prefix, bits_read, index, half):
    return sum(int(columns[f"v({prefix}{bit})"][index] > half) << bit for bit in bits_read)


def logic_windows(time, columns, vdd, read_delay_s=READ_DELAY_NS * 1e-9):
    """Every window the logic closed, read a little after its toggle flips."""
    half = vdd / 2
    toggle = columns["v(window_toggle)"] > half
    flips = np.flatnonzero(toggle[1:] != toggle[:-1]) + 1
    found = []
    for flip in flips:
        index = int(np.searchsorted(time, time[flip] + read_delay_s))
        if index >= time.size:
            raise measure.MeasureError(f"the run ends within {read_delay_s * 1e9:.1f} ns of the window "
                                       f"closed at {time[flip] * 1e9:.2f} ns")
        fine = word(columns, "fine", range(6), index, half) + (word(columns, "fraction", range(4, 8), index, half) >> 4) / 16
        found.append(Window(float(time[flip]), word(columns, "count", range(10), index, half),
                            bool(columns["v(window_long)"][index] > half), fine, word(columns, "band", range(5), index, half)))
    return found


def window_edges(window, ref_rises, delay=WINDOW_DELAY):
    """(first, last) reference edge indices of the samples that bound a window."""
    closing = int(np.searchsorted(ref_rises, window.close_s)) - 1
    last = closing - delay
    return last - (16 if window.long else 4), last


def edge_delay(time, columns, vdd, source, targets):
    """Median delay from a rising edge of source to each following change of any target line."""
    half = vdd / 2
    starts = measure.crossings(time, columns[source], half, "rise")
    changes = np.sort(np.concatenate([measure.crossings(time, columns[name], half, edge)
                                      for name in targets for edge in ("rise", "fall")]))
    before = np.searchsorted(starts, changes) - 1
    delays = changes[before >= 0] - starts[before[before >= 0]]
    if not delays.size:
        raise measure.MeasureError(f"no edge of {', '.join(targets)} follows {source}")
    return float(np.median(delays))


EARLY_S = 5e-12
# The sampler's measured delay widens the count check's margin, so a delay far beyond the
# flop's own (50 to 130 ps over the corners into the logic's flops) is not taken as margin: a
# sampler clocked on the wrong edge measures about 2 ns and would hide its own miscounts.
LATE_LIMIT_S = 200e-12


def late_margin(sampler_delay_s):
    """The margin after a reference edge that the count check allows, from the sampler's delay."""
    return min(sampler_delay_s, LATE_LIMIT_S)


def count_mismatches(windows, ring_rises, ref_rises, delay=WINDOW_DELAY, early_s=0.0, late_s=0.0):
    """(window, truth) for each logic count that differs from the ring's own edges between the
    same reference edges; truth is None where the run does not reach back that far.

    ring_rises should be the times at which the prescaler's state moves. A sampling flop decides
    between its clock edge and its output's change, so an edge from early_s before a reference
    edge to late_s after it may be counted on either side."""
    misses = []
    for window in windows:
        first, last = window_edges(window, ref_rises, delay)
        if first < 0:
            misses.append((window, None))
            continue
        start, stop = ref_rises[first], ref_rises[last]
        truth = int(np.searchsorted(ring_rises, stop) - np.searchsorted(ring_rises, start))
        low = int(np.searchsorted(ring_rises, stop - early_s) - np.searchsorted(ring_rises, start + late_s))
        high = int(np.searchsorted(ring_rises, stop + late_s) - np.searchsorted(ring_rises, start - early_s))
        if not any(count % 1024 == window.count for count in range(low, high + 1)):
            misses.append((window, truth))
    return misses


def wrong_corrections(windows, start_fine, start_band, n16):
    """Windows whose correction does not oppose their count error (16 count - M N16).

    A band step at a fine rail is judged by the band's direction, since fine then moves back."""
    wrong, fine_before, band_before = [], start_fine, start_band
    for window in windows:
        error = 16 * window.count - (16 if window.long else 4) * n16
        stepped = window.band != band_before
        change = window.band - band_before if stepped else window.fine - fine_before
        if error and not change * error < 0:
            wrong.append((window, error, change, stepped))
        fine_before, band_before = window.fine, window.band
    return wrong


def ring_error(time, ring, vdd, start_s, stop_s, expected_hz):
    """(Hz, relative error) of the ring's mean frequency between two times."""
    keep = (time >= start_s) & (time <= stop_s)
    hertz = measure.frequency(time[keep], ring[keep], vdd / 2)
    return hertz, hertz / expected_hz - 1


# STEP RESPONSE

MIN_FIT_WINDOWS = 3
TAU_RANGE = (0.1, 100.0)  # in windows


@dataclass
class StepFit:
    tau_s: float
    final: float  # settled code
    rms: float    # codes
    windows: int


def fit_step(fines, start, window_s):
    """Least-squares time constant of a step response sampled once a window.

    fines[k] is the code after window k + 1, start the code before the step; the model is
    final + (start - final) exp(-t / tau), with final solved exactly for each tau."""
    fines = np.asarray(fines, dtype=float)
    if fines.ndim != 1 or fines.size < MIN_FIT_WINDOWS:
        raise measure.MeasureError(f"a step fit needs at least {MIN_FIT_WINDOWS} windows, not {fines.size}")
    if not (np.all(np.isfinite(fines)) and math.isfinite(start) and window_s > 0):
        raise measure.MeasureError("the step response holds a value that is not a finite number")
    times = window_s * np.arange(1, fines.size + 1)

    def solve(log_tau):
        decay = np.exp(-times / math.exp(log_tau))
        rest = 1 - decay
        final = float(np.dot(rest, fines - start * decay) / np.dot(rest, rest))
        return final, fines - final - (start - final) * decay

    def cost(log_tau):
        return float(np.sum(solve(log_tau)[1] ** 2))

    # A coarse scan first, so the bounded search starts in the right valley.
    low, high = (math.log(window_s * bound) for bound in TAU_RANGE)
    grid = np.linspace(low, high, 121)
    best = int(np.argmin([cost(value) for value in grid]))
    if best in (0, grid.size - 1):
        raise measure.MeasureError("the response does not settle like a step")
    found = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded")
    final, residual = solve(found.x)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if abs(start - final) < 4 * max(rms, 1 / 16):
        raise measure.MeasureError(f"the step of {start - final:.2f} codes is lost in {rms:.2f} codes of residual")
    return StepFit(math.exp(found.x), final, rms, int(fines.size))


def departure_pct(transistors_s, model_s):
    """Model less transistors, as a signed share of the transistors' time constant."""
    if not (transistors_s > 0 and model_s > 0):
        raise measure.MeasureError(f"time constants must be positive, not {transistors_s} and {model_s}")
    return 100 * (model_s - transistors_s) / transistors_s


def agreement_pct(transistors_s, model_s):
    """Model against transistors, as a share of the transistors' time constant."""
    return abs(departure_pct(transistors_s, model_s))


def phase_codes(phases, start, gain, n16):
    """The ring's phase at the sample edges that bound short windows, in fine codes: the start code
    less the integrator's gain times the phase's departure from the target's.

    phases[0] is the phase at the first window's first sample. The integrator holds the same sum
    with each count taken in whole cycles, so this is its code without the count's quantisation."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise measure.MeasureError("the phases at the sample edges must be at least two finite numbers")
    if not (gain > 0 and n16 > 0 and math.isfinite(start)):
        raise measure.MeasureError(f"a gain word {gain}, N16 {n16} and start code {start} give no code")
    target = SHORT_CYCLES * n16 / 16 * np.arange(phases.size)
    return start - 16 * gain / 1024 * (phases - phases[0] - target)


def step_codes(phases, preset):
    """The ring's phase at the sample edges of the preset's step, in code units."""
    return phase_codes(phases, preset.fine_word / 256, preset.gain, preset.step_n16)


def phase_step(phases, preset):
    """Time constant of the step from the ring's phase at the sample edges, in code units."""
    return fit_step(step_codes(phases, preset)[1:], preset.fine_word / 256, WINDOW_S)


def quantised(fine_word):
    """The integrator's code with the four fraction bits the transistor run shows."""
    return (int(fine_word) >> 4) / 16


# MODEL RUNS

SHORT_CYCLES = 4  # reference cycles of a short window
WINDOW_S = SHORT_CYCLES / F_REF
# Over five windows the model's time constant spreads 2.7 to 4.7% over start phase against 1.3 to
# 1.8% over eight, while one cycle more of latency and a DAC pole twice as slow move it three times
# as far, and the model's phase has less time to drift from the ring's.
STEP_WINDOWS = 5


def stepped_loop(fit, preset, windows, start_phase=0.0, make_loop=None):
    """(loop, records) of the same preset and step on the model, records being those of the first
    `windows` windows after the step. make_loop(fit, start_phase) builds the loop."""
    loop = (make_loop or model.Loop)(fit, start_phase)
    loop.write(model.TARGET, preset.n16)
    loop.preset(preset.band, preset.fine_word / 256, gain=preset.gain, hold_short=True, settled=True)
    loop.write(model.TARGET, preset.step_n16)
    first = loop.last.cycle
    loop.run(4 * windows + 8)
    found = [record for record in loop.records if record.cycle >= first and record.window_done]
    if len(found) < windows:
        raise RuntimeError(f"the model closed {len(found)} windows after the step, not {windows}")
    return loop, found[:windows]


def model_step(fit, preset, windows, start_phase=0.0, make_loop=None):
    """Fine codes after each of the first `windows` windows of the same preset and step, on the model."""
    return stepped_loop(fit, preset, windows, start_phase, make_loop)[1]


def sample_edges(records):
    """Model edge indices of the samples that bound the windows, from the first window's first."""
    edges = [records[0].cycle - model.PIPE - 4]
    for record in records:
        if record.window_long or record.cycle - model.PIPE - 4 != edges[-1]:
            raise RuntimeError(f"the model's window closed at edge {record.cycle} is not the short window "
                               f"after the one before it")
        edges.append(record.cycle - model.PIPE)
    return edges


def step_phases(fit, preset, windows, start_phase=0.0, make_loop=None):
    """(records, ring phases at the sample edges) of model_step from start_phase."""
    loop, records = stepped_loop(fit, preset, windows, start_phase, make_loop)
    return records, np.array([loop.records[edge].phase for edge in sample_edges(records)])


def model_phase_steps(fit, preset, windows, start_phases, make_loop=None):
    """(phase fit, phases at the sample edges) of the step on the model from each start phase."""
    found = []
    for start in start_phases:
        phases = step_phases(fit, preset, windows, start, make_loop)[1]
        found.append((phase_step(phases, preset), phases))
    return found


def spread_pct(taus_s):
    """Standard deviation of time constants over start phases, as a share of their mean."""
    taus_s = np.asarray(taus_s, dtype=float)
    if taus_s.size < 2 or not np.all(np.isfinite(taus_s) & (taus_s > 0)):
        raise measure.MeasureError("a spread needs at least two positive time constants")
    return float(100 * np.std(taus_s, ddof=1) / np.mean(taus_s))


def matched_step(fit, preset, windows, phase, make_loop=None):
    """(records, ring phases at the sample edges) of model_step with the ring at `phase`, in ring
    cycles, at the first window's first sample.

    Up to that sample the logic shows the ring codes that do not depend on a count, so the model's
    phase there is its start phase plus a fixed advance, which a first run finds."""
    loop, records = stepped_loop(fit, preset, windows, 0.0, make_loop)
    opening = sample_edges(records)[0]
    start = (phase - loop.records[opening].phase) % 8
    records, phases = step_phases(fit, preset, windows, start, make_loop)
    if abs((phases[0] - phase + 4) % 8 - 4) > 1e-6:
        raise RuntimeError(f"the model's ring reached phase {phases[0]:.6f} at the first sample, not {phase:.6f} "
                           f"modulo 8, so its start moved it")
    return records, phases - phases[0] + phase


# TRANSISTOR RING PHASE

JOHNSON_CHECK_CYCLES = 8


def ring_phases(time, columns, vdd, times):
    """The transistor ring's phase at each of `times` (ascending) in ring cycles, as model.Loop
    counts it: whole cycles at ring_clk's rises, and the integer part at the first time modulo 8
    the Johnson state after the last rise before it.

    The state is read halfway between rises. The prescaler's lines switch 15 to 78 ps after a rise
    over the corners, inside that half cycle (130 ps at the loop bench's 3.85 GHz), so the read is
    the state that the earlier rise made."""
    half = vdd / 2
    for name in [RING_PROBE] + JOHNSON_PROBES:
        if name not in columns:
            raise measure.MeasureError(f"the waveform has no column {name}")
    rises = measure.crossings(time, columns[RING_PROBE], half, "rise")
    times = np.asarray(times, dtype=float)
    if not (times.size and np.all(np.isfinite(times)) and np.all(np.diff(times) >= 0)):
        raise measure.MeasureError("the times to read the ring's phase at must be finite and ascending")
    last = int(np.searchsorted(rises, times[0], side="right")) - 1
    if last < JOHNSON_CHECK_CYCLES - 1 or times[-1] >= rises[-1]:
        raise measure.MeasureError(f"the ring's {rises.size} rises do not span {times[0] * 1e9:.2f} to "
                                   f"{times[-1] * 1e9:.2f} ns with {JOHNSON_CHECK_CYCLES} cycles before")

    # JOHNSON STATE
    # Eight cycles that step once a rise through every legal state tell a good read from a
    # swapped, stuck or missing probe.
    states = []
    for index in range(last - JOHNSON_CHECK_CYCLES + 1, last + 1):
        middle = (rises[index] + rises[index + 1]) / 2
        code = sum(int(np.interp(middle, time, columns[name]) > half) << bit for bit, name in enumerate(JOHNSON_PROBES))
        if code not in model.JOHNSON:
            raise measure.MeasureError(f"the Johnson probes read {code:04b} at {middle * 1e9:.3f} ns, "
                                       f"not a legal state")
        states.append(model.JOHNSON.index(code))
    if any((later - earlier) % 8 != 1 for earlier, later in zip(states, states[1:])):
        raise measure.MeasureError(f"the Johnson states {states} before {times[0] * 1e9:.3f} ns do not step "
                                   f"once a ring cycle")

    return np.interp(times, rises, np.arange(rises.size, dtype=float)) + states[-1] - last


# SAMPLING RULE ON TRANSISTORS

SAMPLE_READ_S = 300e-12  # from a reference rise to the read of the sampler's outputs


def taken_states(time, columns, vdd, times, sample_delays):
    """The model's sampling rule on the transistor ring: for each reference rise in times, the
    last ring edge whose state the sampler takes, and the distance in ring cycles from that
    decision to the nearest state change on either side."""
    times = np.asarray(times, dtype=float)
    phases = {delay: ring_phases(time, columns, vdd, times - delay) for delay in set(sample_delays)}
    taken, margins = [], []
    for index in range(times.size):
        at = [phases[delay][index] for delay in sample_delays]
        low, high = math.floor(min(at)) - 1, math.floor(max(at)) + 1
        states = [state for state in range(low, high + 1) if at[state % 8] >= state]
        taken.append(max(states))
        margins.append(min(abs(at[state % 8] - state) for state in range(low, high + 1)))
    return np.array(taken), np.array(margins)


def sampled_states(time, columns, vdd, times, read_s=SAMPLE_READ_S):
    """The Johnson state the sampler's outputs hold read_s after each reference rise in times,
    None where they hold no legal state."""
    for name in SAMPLE_PROBES:
        if name not in columns:
            raise measure.MeasureError(f"the waveform has no column {name}")
    if np.max(times) + read_s > time[-1]:
        raise measure.MeasureError("the run ends before the last sample can be read")
    found = []
    for at in times:
        code = sum(int(np.interp(at + read_s, time, columns[name]) > vdd / 2) << bit
                   for bit, name in enumerate(SAMPLE_PROBES))
        found.append(model.JOHNSON.index(code) if code in model.JOHNSON else None)
    return found


def sampling_misreads(time, columns, vdd, times, sample_delays):
    """(time, state by the rule, state the sampler took) at every reference rise in times where the
    model's sampling rule on the transistor ring's own phase reads another state than the sampler."""
    taken, _ = taken_states(time, columns, vdd, times, sample_delays)
    return [(float(at), int(rule % 8), held) for at, rule, held in zip(times, taken, sampled_states(time, columns, vdd, times))
            if held != rule % 8]


# WINDOW AGREEMENT
# The model runs the same RTL from the same preset words, so while the windows count the same
# its integrator holds the same word to the bit. The ring fit's residuals reach the code only
# through a count, and one count moves it by 16 gain / 1024 codes (0.92 to 1.05 codes here), so
# a code may differ by nothing but the read: half the 1/16 code that four fraction bits resolve.
CODE_TOLERANCE = 1 / 32


@dataclass
class WindowAgreement:
    transistor: Window
    model_count: int
    model_fine: float
    phase_error: float  # ring cycles, model less transistors, at the window's last sample
    reasons: list


def compare_windows(windows, records, phase_errors=None, tolerance=CODE_TOLERANCE):
    """One WindowAgreement a transistor window against the model's window of the same index;
    reasons is empty where the counts are equal and the codes within tolerance."""
    if len(records) < len(windows):
        raise measure.MeasureError(f"{len(records)} model windows for {len(windows)} transistor windows")
    if phase_errors is None:
        phase_errors = [math.nan] * len(windows)
    found = []
    for window, record, error in zip(windows, records, phase_errors):
        fine = quantised(record.fine_word)
        reasons = []
        if record.window_count != window.count:
            reasons.append(f"count {record.window_count} against {window.count}")
        if not abs(fine - window.fine) <= tolerance:
            reasons.append(f"code {fine:.4f} against {window.fine:.4f}")
        if record.band != window.band:
            reasons.append(f"band {record.band} against {window.band}")
        found.append(WindowAgreement(window, record.window_count, fine, float(error), reasons))
    return found


SETTLING_CYCLES = 256


def model_settling(fit, preset, start_phase=0.0, cycles=SETTLING_CYCLES):
    """Records of the model from a preset start, from the edge that takes the preset."""
    loop = model.Loop(fit, start_phase)
    loop.write(model.TARGET, preset.n16)
    loop.preset(preset.band, preset.fine_word / 256, gain=preset.gain, settled=True)
    first = loop.last.cycle + 1
    loop.run(cycles)
    return [record for record in loop.records if record.cycle >= first]


# LOCK JUDGEMENT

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


def judge(records, n16):
    """Lock must rise once and stay up for HOLD_NS with lol and cal_fail low, and the ring's
    own edges over every 64-cycle span after lock must be within one cycle of 64 N.

    Times are from the first record."""
    if len(records) < 2:
        raise measure.MeasureError(f"{len(records)} records, a settling run needs more")
    start_s = records[0].time_s
    last = records[-1]
    lock = np.array([record.lock for record in records], dtype=bool)
    if not lock.any():
        return Verdict(0, math.nan, 0.0, math.nan, last.band, last.fine, ["lock never rose"])
    reasons = []
    if not lock[-1]:
        reasons.append("lock is low at the end")
    lows = np.flatnonzero(~lock)
    held_from = lows[-1] + 1 if lows.size else 0
    first = int(np.flatnonzero(lock)[0])
    lock_ns = (records[min(held_from, len(records) - 1)].time_s - start_s) * 1e9
    if first < held_from:
        reasons.append(f"lock rose at {(records[first].time_s - start_s) * 1e9:.1f} ns and fell again")
    held_ns = (last.time_s - records[min(held_from, len(records) - 1)].time_s) * 1e9
    if held_ns < HOLD_NS:
        reasons.append(f"lock held {held_ns:.0f} ns, less than {HOLD_NS:.0f} ns")
    for flag in ("lol", "cal_fail"):
        if any(getattr(record, flag) for record in records):
            reasons.append(f"{flag} was set")

    edges = np.array([record.edges for record in records])
    worst = math.nan
    if edges.size - held_from > SPAN:
        errors = edges[held_from + SPAN:] - edges[held_from:-SPAN] - SPAN * n16 / 16
        worst = float(errors[np.argmax(np.abs(errors))])
        if abs(worst) > 1:
            reasons.append(f"a {SPAN}-cycle span after lock counted {worst:+.2f} cycles off {SPAN} N")
    else:
        reasons.append(f"fewer than {SPAN} reference cycles after lock")
    return Verdict(int(not reasons), lock_ns, held_ns, worst, last.band, last.fine, reasons)
