import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, loads, measure, ngspice

STEP = "5p"
# Longer steps stop some runs with "timestep too small" at a ring_clk edge (7 ps at ff, band 0).
STEP_LIMIT = 5e-12
SUPPLY_RESISTANCE = 0.5
MODES = ("adaptive", "fallback", "bare")
CODE_RESISTANCE = 100
SPINE_LOAD = "20f"
KICK_NS = 4.0
KICK_TRIES = 3
SHAPE_CYCLES = 3
HOP_CYCLES = 6
HOP_MARGIN = 1.15  # a hop may land this much slower
DONOR_SHAPE_CYCLES = 2
DONOR_TAIL = 0.3
DONOR_RETRIES = 2
HOLD_SHARE = 0.5  # an off bank node's level against the supply
BAND_STEP = 1.06  # mean frequency step from one band to the next
CODE_STEP = 1.0025  # mean frequency step from one fine code to the next
STEPS_PER_CYCLE = 60
SEARCH_CODE = 32
SEARCH_STEPS = 4
# A band trial's short read runs 0.02 to 0.13% slow against a settled read after a step of one or two
# bands and up to 0.51% after eight (band 16 to 24, tt).
TRIAL_MARGIN = 0.015
WORKERS = 2

STAGES = (1, 2, 3)
SLOW_NODES = (["v_offa", "v_offb", "v_fine"]
              + [f"xring.xf{stage}.gate_{side}" for stage in STAGES for side in "ab"]
              + [f"xring.xb{stage}.bot{bit}" for stage in STAGES for bit in range(5)])
GATE_NODES = (["ck", "ckb", "ckd", "enb"]
              + [f"{node}{flop}" for flop in (1, 2) for node in ("m", "mb", "mf", "s", "q", "sf")])
RING_NODES = (["xring.n1", "xring.n2", "xring.n3", "ring_clk", "clk_out", "xring.spare", "xring.gated"]
              + [f"xring.x{stage}.mid_{side}" for stage in STAGES for side in "pn"]
              + [f"xring.x{tap}.mid" for tap in ("div", "out", "dummy")]
              + [f"xring.xgate.{node}" for node in GATE_NODES])
# The gate's latches as they hold with the enable high. A run from rest guesses them, since an operating
# point that has to find four latches' states on its own takes gmin stepping and several times as long.
GATE_OPEN = {"m1": 1, "mb1": 0, "mf1": 1, "s1": 0, "q1": 1, "sf1": 0,
             "m2": 1, "mb2": 0, "mf2": 1, "s2": 0, "q2": 1, "sf2": 0, "enb": 0}
STATE_NODES = RING_NODES + SLOW_NODES
STATE_PROBES = [f"v({node})" for node in STATE_NODES]
BANK_SWITCHES = {f"xring.xb{stage}.n{bit + 1}": (f"xring.xb{stage}.bot{bit}", f"sw{bit}", "vss")
                 for stage in STAGES for bit in range(5)}  # drain, gate, source
BANK_PROBES = [f"v({node})" for node in [f"sw{bit}" for bit in range(5)] + ["vss"]]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def check_codes(band, code):
    if int(band) != band or not 0 <= band <= 31:
        raise ValueError(f"band must be a whole number from 0 to 31, not {band!r}")
    if int(code) != code or not 0 <= code <= 63:
        raise ValueError(f"fine code must be a whole number from 0 to 63, not {code!r}")


# DECK

def rails(run, clock_supply=None, fallback=None):
    """Deck lines from vtile and vclk to vring: the ring supply's switches in the run's mode, or in
    the bare mode vring tied to vtile, the ring before it had a switch.

    clock_supply replaces the ideal source and 0.5 Ohm in front of vclk, and fallback the
    ideal source that holds the mode input."""
    mode = getattr(run, "mode", "adaptive")
    if mode not in MODES:
        raise ValueError(f"mode must be one of {', '.join(MODES)}, not {mode!r}")
    if clock_supply is None:
        clock_supply = f"vclock clock_supply 0 {run.vdd}\nrclock clock_supply vclk {SUPPLY_RESISTANCE}\n"
    if mode == "bare":
        return clock_supply + "vbare vtile vring 0\n"
    if fallback is None:
        fallback = f"vfallback fallback_source 0 {run.vdd if mode == 'fallback' else 0}\n"
    return (f"{clock_supply}{fallback}rfallback fallback_source fallback {CODE_RESISTANCE}\n"
            "xsupply fallback vtile vclk vring vss pcl_ring_supply\n"
            "cw_vring vring vss {0.15f*cscale*wire}\n")


def deck(run, band, code, stop_ns, *, wire=1, name=None, supply=None, probes=("v(ring_clk)",), extra="",
         start=None, kick=True, step=STEP, enable=None, clock_supply=None, fallback=None):
    """The ring with the transistor DAC and offset divider at fixed codes, as one ngspice deck.

    supply replaces the ideal source and 0.5 Ohm in front of vtile, and clock_supply and fallback
    are passed to rails. start maps node names to volts held during the operating point, so the
    run begins near its running state. enable is the value of the source behind the clock enable's
    kit buffer, held high unless given."""
    check_codes(band, code)
    name = name or f"ring_b{band}_c{code}_w{wire:g}"
    vdd = run.vdd
    if supply is None:
        supply = f"vsupply supply 0 {vdd}\nrsupply supply vtile {SUPPLY_RESISTANCE}\n"
    codes = [f"vband{i} band_source{i} 0 {bit * vdd}\nrband{i} band_source{i} band{i} {CODE_RESISTANCE}\n"
             f"xbinv{i} vss vring band{i} sw{i} INVx1_ASAP7_75t_R\n" for i, bit in enumerate(bits(band, 5))]
    codes += [f"vfine{i} fine_source{i} 0 {bit * vdd}\nrfine{i} fine_source{i} fine{i} {CODE_RESISTANCE}\n"
              f"xfbuf{i} vss vtile fine{i} d{i} BUFx2_ASAP7_75t_R\n" for i, bit in enumerate(bits(code, 6))]
    codes.append(f"venable enable_source 0 {vdd if enable is None else enable}\n"
                 f"renable enable_source clk_en {CODE_RESISTANCE}\nxenbuf vss vtile clk_en en BUFx2_ASAP7_75t_R\n")
    wires = ([f"sw{i}" for i in range(5)] + [f"d{i}" for i in range(6)]
             + ["v_fine", "v_offa", "v_offb", "ring_clk", "en"])
    opened = ""
    if not any(node.startswith("xring.xgate.") for node in (start or {})):
        opened = ".nodeset " + " ".join(f"v(xring.xgate.{node})={level * vdd:g}"
                                        for node, level in GATE_OPEN.items()) + "\n"
    held = ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in (start or levels(run, code)).items()) + "\n"
    return f"""* peptileclock ring at band {band} fine {code}
.include {Path(run.header).resolve()}
.include {Path(run.netlist).resolve()}
.include {kit.ROOT / 'spice' / 'pcl_ring.sp'}
.param wire={wire:g}
.option method=trap rshunt=1e10 klu

* SUPPLY
{supply}vground vss 0 0
{rails(run, clock_supply, fallback)}
* CODES AND ENABLE
{''.join(codes)}
* FINE CONTROL AND OSCILLATOR
xdac d0 d1 d2 d3 d4 d5 v_fine vring vss pcl_dac6
xoff vring v_offa v_offb vss pcl_offset_div
xring sw0 sw1 sw2 sw3 sw4 v_fine v_offa v_offb en ring_clk clk_out vring vtile vss pcl_ring

* LOADS
cprescaler ring_clk vss {{{loads.PRESCALER_CLOCK_LOAD}*cscale}}
cspine clk_out vss {{{SPINE_LOAD}*cscale}}
{''.join(f"cw_{node} {node} vss {{0.15f*cscale*wire}}{chr(10)}" for node in wires)}
{run.loads}* START
* From rest the ring sits balanced and a short kick starts it. An .ic on one ring node alone
* would precharge the coupling capacitors 0.35 V off, so a running start holds every ring node.
{"ikick 0 xring.n1 pulse(0 200u 10p 5p 5p 20p 1)" if kick else ""}
{opened}{held}{extra}
.save {' '.join(probes)}
.tran {step} {stop_ns:g}n 0 {step}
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


def simulate(run, band, code, stop_ns, *, wire=1, name=None, probes=("v(ring_clk)",), start=None, kick=True, extra=""):
    """Run the deck and return (time, columns, log)."""
    name = name or f"ring_b{band}_c{code}_w{wire:g}"
    text = deck(run, band, code, stop_ns, wire=wire, name=name, probes=probes, start=start, kick=kick, extra=extra)
    log = ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", list(probes))
    return time, columns, log


# START

_dividers = {}
_lock = threading.RLock()


def divider(run):
    key = (str(run.header), str(run.netlist), run.vdd)
    if key not in _dividers:
        text = f"""* peptileclock offset divider at rest
.include {Path(run.header).resolve()}
.include {Path(run.netlist).resolve()}
.param wire=1
vsupply vtile 0 {run.vdd}
xoff vtile v_offa v_offb 0 pcl_offset_div
.control
op
let offset_a = v(v_offa)
let offset_b = v(v_offb)
print offset_a
print offset_b
.endc
.end
"""
        found = ngspice.values(ngspice.run(text, run.folder, "divider"))
        missing = {"offset_a", "offset_b"} - set(found)
        if missing:
            raise RuntimeError(f"the divider deck printed no {', '.join(sorted(missing))}")
        _dividers[key] = {"v_offa": found["offset_a"], "v_offb": found["offset_b"]}
    return dict(_dividers[key])


_levels = {}
_fine_guesses = {}
FINE_PREFIXES = ("xdac.", "xfbuf", "fine", "d0", "d1", "d2", "d3", "d4", "d5")


def levels(run, code):
    """DC levels of the slow nodes at a fine code with the ring stopped, which are also their running means.

    The ring's own operating point at low fine codes fails (NaN at every node) unless these are held."""
    key = (str(run.header), str(run.netlist), run.vdd, code)
    with _lock:
        if key in _levels:
            return dict(_levels[key])
        codes = [f"vfine{i} fine_source{i} 0 {bit * run.vdd}\nrfine{i} fine_source{i} fine{i} {CODE_RESISTANCE}\n"
                 f"xfbuf{i} 0 vtile fine{i} d{i} BUFx2_ASAP7_75t_R\n" for i, bit in enumerate(bits(code, 6))]
        text = f"""* peptileclock fine control at rest, code {code}
.include {Path(run.header).resolve()}
.include {Path(run.netlist).resolve()}
.param wire=1
.option rshunt=1e10
vsupply vtile 0 {run.vdd}
{''.join(codes)}xdac d0 d1 d2 d3 d4 d5 v_fine vtile 0 pcl_dac6
.control
op
let level = v(v_fine)
print level
print all
.endc
.end
"""
        log = ngspice.run(text, run.folder, f"level_c{code}")
        found = ngspice.values(log)
        if "level" not in found:
            raise RuntimeError(f"the fine control deck at code {code} printed no level")
        _fine_guesses[key] = {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log)
                              if name.startswith(FINE_PREFIXES) and not re.search(r"[#%]|_source", name)}
        offsets = divider(run)
        volts = {"v_fine": found["level"], **offsets}
        for stage in STAGES:
            volts[f"xring.xf{stage}.gate_a"] = offsets["v_offa"]
            volts[f"xring.xf{stage}.gate_b"] = offsets["v_offb"]
        _levels[key] = volts
        return dict(volts)


# READS

@dataclass
class Read:
    band: int
    code: int
    hertz: float
    averages: dict  # slow nodes over the read's whole cycles
    state: dict  # every ring and slow node just before the last rising edge
    cpu_s: float
    wire: float = 1
    operating: dict = None  # the run's starting solution, as a guess for the next one


def analysis_seconds(log):
    found = re.findall(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not found:
        raise measure.MeasureError("ngspice printed no total analysis time")
    return float(found[-1])


def starting_solution(log):
    """{node: volts} from the log's initial transient solution, for .nodeset lines.

    Device-internal nodes, the kit cells' parasitic subnodes and the sources' own nodes are left out."""
    table = log.split("Initial Transient Solution", 1)
    if len(table) < 2:
        return {}
    found = {}
    for name, value in re.findall(r"(?m)^([a-z_][^\s#%]*)\s+([-+]?\d[^\s]*)\s*$", table[1].split("\n\n\n", 1)[0]):
        if name not in ("supply", "vss") and "_source" not in name:
            try:
                found[name] = float(value)
            except ValueError:
                continue
    return found


def finish(run, band, code, wire, time, columns, log, rises, clock="ring_clk"):
    """Read, averages and end state of one run, the read spanning the given rising crossings of clock."""
    hertz = (rises.size - 1) / (rises[-1] - rises[0])
    averages = measure.cycle_averages(time, columns[f"v({clock})"], run.vdd / 2,
                                      {node: columns[f"v({node})"] for node in SLOW_NODES}, after=rises[0])

    # The end state is the last point well below the threshold before the final rising edge, so a
    # run started from it sees its first rising edge at once and counts it.
    wave = columns[f"v({clock})"]
    low = run.vdd / 2 - 0.25 * (wave.max() - wave.min())
    index = np.flatnonzero((time < rises[-1]) & (wave < low))[-1]
    state = {node: float(columns[f"v({node})"][index]) for node in STATE_NODES}
    return Read(band, code, hertz, averages, state, analysis_seconds(log), wire, starting_solution(log))


def kick(run, band, code, *, wire=1, stop_ns=KICK_NS):
    """A short run from rest whose end state gives the ring's waveform, not its averages."""
    name = f"kick_b{band}_c{code}_w{wire:g}"

    # Without a guess for the fine control's nodes the operating point fails at ff, band 0, code 0.
    levels(run, code)
    guess = _fine_guesses[(str(run.header), str(run.netlist), run.vdd, code)]
    extra = ".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in guess.items()) + "\n"
    # A ring slower than the run allows for (ss, -40 C, band 0) gets the run doubled, up to KICK_TRIES times.
    for _ in range(KICK_TRIES):
        time, columns, log = simulate(run, band, code, stop_ns, wire=wire, name=name, probes=STATE_PROBES, extra=extra)
        rises = measure.crossings(time, columns["v(ring_clk)"], run.vdd / 2, "rise")
        if rises.size >= 3:
            return finish(run, band, code, wire, time, columns, log, rises[-3:])
        stop_ns *= 2
    raise measure.MeasureError(f"{name}: {rises.size} rising edges in {stop_ns / 2:g} ns, at least 3 needed")


def centred_start(run, donor, band, code):
    """.ic values for a run at new codes from a donor read's end state, as described under hop."""
    start = {node: donor.state[node] for node in RING_NODES}
    for node, level in levels(run, code).items():
        start[node] = level + donor.state[node] - donor.averages[node]
    changed = donor.band ^ band
    for stage in STAGES:
        swing = donor.state[f"xring.n{stage}"] - run.vdd / 2
        for bit in range(5):
            node = f"xring.xb{stage}.bot{bit}"
            if not (changed >> bit) & 1:
                start[node] = donor.state[node]
            elif (band >> bit) & 1:
                start[node] = HOLD_SHARE * run.vdd + swing
    return start


def band_guesses(run, operating, old_band, band):
    """Starting guesses for the band code's drivers, bank hold taps and switch nodes after a band change.

    The donor's own values are wrong for every changed bit, and with them the operating point needs
    gmin and source stepping (about 2000 iterations, several times the cost of a short read). A
    changed driver takes the values of an unchanged driver at the same level where there is one."""
    guess = {}
    changed = old_band ^ band
    for bit in range(5):
        if not (changed >> bit) & 1:
            continue
        level = (band >> bit) & 1
        guess[f"band{bit}"] = level * run.vdd
        guess[f"sw{bit}"] = (1 - level) * run.vdd
        twins = [other for other in range(5) if not (changed >> other) & 1 and (band >> other) & 1 == level]
        if twins:
            prefix = f"xbinv{twins[0]}."
            guess.update({f"xbinv{bit}." + node[len(prefix):]: volts for node, volts in operating.items()
                          if node.startswith(prefix)})
        guess.update({f"xring.xb{stage}.hold{bit}": level * run.vdd for stage in STAGES})
        if not level:
            guess.update({f"xring.xb{stage}.bot{bit}": 0.0 for stage in STAGES})
    return guess


def hop(run, donor, band, code, *, cycles=HOP_CYCLES, name=None, slower=HOP_MARGIN, steps=STEPS_PER_CYCLE,
        lead=1, tail=1, period=None, clock="ring_clk", bank_guess=False, probes=(), supply=None, step_limit=STEP_LIMIT):
    """A short run that starts from the waveform of an earlier read with every slow node centred on its level.

    The ring nodes take the donor's end state, so the coupling capacitors start charged as they run.
    Each slow node takes its DC level at the new codes plus the donor's deviation from its own mean,
    so none has a start-up transient to recover from. A bank switch node whose switch turns off
    starts at its mid-supply hold plus its stage node's swing, and one whose switch turns on is left to
    the operating point.

    lead is the number of rising edges dropped before the read and tail the cycles run after its
    last one. period, when given, replaces the donor's own as the guess that sets the step and the
    stop time. clock names the node whose rising edges are counted. bank_guess corrects the starting
    guess of every band-code node that a band change moves. probes are saved beside STATE_PROBES.
    supply, when given, replaces the deck's source in front of vtile."""
    check_codes(band, code)
    wire = donor.wire
    start = centred_start(run, donor, band, code)
    period = period or 1 / donor.hertz
    step = min(period / steps, step_limit)
    stop = (lead + cycles + tail) * period * slower
    name = name or f"hop_b{band}_c{code}_w{wire:g}"

    # The donor's own starting solution with the fine control's nodes at the new code is a guess
    # that cuts the operating point from about 0.8 s to a few ms.
    levels(run, code)
    guess = {node: volts for node, volts in (donor.operating or {}).items() if not node.startswith(FINE_PREFIXES)}
    guess.update(_fine_guesses[(str(run.header), str(run.netlist), run.vdd, code)])
    if bank_guess and donor.band != band:
        moved = tuple(f"xbinv{bit}." for bit in range(5) if ((donor.band ^ band) >> bit) & 1)
        guess = {node: volts for node, volts in guess.items() if not node.startswith(moved)}
        guess.update(band_guesses(run, donor.operating or {}, donor.band, band))
    guess = {node: volts for node, volts in guess.items() if node not in start}
    extra = ".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in guess.items()) + "\n" if guess else ""
    text = deck(run, band, code, stop * 1e9, wire=wire, name=name, probes=STATE_PROBES + list(probes), start=start,
                kick=False, step=f"{step * 1e12:.4f}p", extra=extra, supply=supply)
    log = ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", STATE_PROBES)
    rises = measure.crossings(time, columns[f"v({clock})"], run.vdd / 2, "rise")[lead:lead + cycles + 1]
    if rises.size < cycles + 1:
        raise measure.MeasureError(f"{name}: {max(rises.size - 1, 0)} cycles after the first, {cycles} needed")
    return finish(run, band, code, wire, time, columns, log, rises, clock)


def settled(run, band, code, *, wire=1, steps=STEPS_PER_CYCLE, donor=None):
    """Settled read: a short run for the waveform, then a centred hop of HOP_CYCLES.

    Without a donor the waveform comes from a short kick from rest and a centred hop; with one it
    comes from a centred hop off the donor, an earlier read of the same run at other codes."""
    if donor is not None and donor.wire != wire:
        raise ValueError(f"a donor read at wire {donor.wire:g} cannot start a read at wire {wire:g}")

    # The cache holds reads started from a donor as well as from rest, both settled reads of their codes.
    # Threads that ask for the same read wait for the first, since the runs' files share its name.
    key = (str(Path(run.folder).resolve()), str(run.header), run.corner, band, code, wire, steps,
           getattr(run, "mode", "adaptive"))
    with _lock:
        making = _making.setdefault(key, threading.Lock())
    with making:
        if key not in _settled:
            if donor is None:
                first = kick(run, band, code, wire=wire)
                shaped = hop(run, first, band, code, cycles=SHAPE_CYCLES, name=f"shape_b{band}_c{code}_w{wire:g}")
            else:
                shaped = donor_shape(run, donor, band, code)
            _settled[key] = hop(run, shaped, band, code, steps=steps,
                                name=f"settled_b{band}_c{code}_w{wire:g}_s{steps}")
            run.runs.append((band, code, _settled[key].hertz))
    return _settled[key]


_settled = {}
_making = {}


def earlier_reads(run, *, wire=1):
    """Every settled read so far of this run's folder, corner and wire."""
    here = (str(Path(run.folder).resolve()), str(run.header), run.corner)
    mode = getattr(run, "mode", "adaptive")
    return [read for key, read in list(_settled.items()) if key[:3] == here and key[5] == wire and key[7] == mode]


def nearest(reads, band, code):
    """The read closest in band, then in code; a tie goes to the lower band, then the lower code."""
    check_codes(band, code)
    reads = list(reads)
    if not reads:
        raise ValueError(f"no earlier read to start band {band} code {code} from")
    return min(reads, key=lambda read: (abs(read.band - band), abs(read.code - code), read.band, read.code))


def expected_hertz(donor, band, code):
    """The donor's frequency moved by a typical step for each band and fine code between them."""
    check_codes(band, code)
    check_codes(donor.band, donor.code)
    if not donor.hertz > 0:
        raise ValueError(f"a donor read at {donor.hertz!r} Hz gives no period")
    return donor.hertz * BAND_STEP ** (band - donor.band) * CODE_STEP ** (code - donor.code)


def donor_shape(run, donor, band, code, prefix="shape"):
    """A short centred hop from a donor read at other codes, whose end state starts the settled hop.

    The period comes from a typical band and code step, which a jump of several bands misses by a few
    percent (7% from band 24 to 28 at tt), so a run too short for its cycles is run again longer."""
    hertz = expected_hertz(donor, band, code)
    name = f"{prefix}_b{band}_c{code}_w{donor.wire:g}_from_b{donor.band}_c{donor.code}"
    for attempt in range(DONOR_RETRIES + 1):
        try:
            return hop(run, donor, band, code, cycles=DONOR_SHAPE_CYCLES, lead=0, tail=DONOR_TAIL, period=1 / hertz,
                       slower=HOP_MARGIN * 1.5 ** attempt, bank_guess=True,
                       name=name if attempt == 0 else f"{name}_r{attempt}")
        except measure.MeasureError as error:
            if "cycles after the first" not in str(error) or attempt == DONOR_RETRIES:
                raise


def frequency(run, band, code, *, wire=1, donor=None):
    """Settled mean frequency in Hz."""
    return settled(run, band, code, wire=wire, donor=donor).hertz


def running_averages(run, band, code):
    """{node: volts} of the slow nodes at their running state, for .ic lines."""
    return dict(settled(run, band, code).averages)


# SEARCH

def band_trial(run, band, code, donor=None):
    """A band trial's short read: the run that shapes a settled read, without the settled hop."""
    if donor is None:
        first = kick(run, band, code)
        return hop(run, first, band, code, cycles=SHAPE_CYCLES, name=f"trial_b{band}_c{code}_w1")
    return donor_shape(run, donor, band, code, prefix="trial")


def search(run, target_hz):
    """Band by the logic's own rule, then the fine code by interpolation between whole codes.

    A trial at fine 32 keeps its bit when the ring is at or below target, MSB first. The first trial
    starts from rest and every later one from the nearest earlier read of the run or trial. A trial's
    short read decides alone where it lies more than TRIAL_MARGIN from the target, and a settled read
    started from it decides the rest."""
    band, tried = 0, []
    for bit in reversed(range(5)):
        candidate = band | (1 << bit)
        donor = nearest(earlier_reads(run) + tried, candidate, SEARCH_CODE) if bit < 4 else None
        tried.append(band_trial(run, candidate, SEARCH_CODE, donor))
        hertz = tried[-1].hertz
        if abs(hertz / target_hz - 1) <= TRIAL_MARGIN:
            hertz = frequency(run, candidate, SEARCH_CODE, donor=tried[-1])
        if hertz <= target_hz:
            band = candidate
    measured = dict(zip((0, 63), parallel(run, band, (0, 63), tried)))
    if measured[63] <= measured[0]:
        raise RuntimeError(f"fine control does not raise the frequency at band {band}: "
                           f"{measured[0]:.4g} to {measured[63]:.4g} Hz")
    if not measured[0] <= target_hz <= measured[63]:
        raise RuntimeError(f"band {band} spans {measured[0]:.4g} to {measured[63]:.4g} Hz "
                           f"and misses the target {target_hz:.4g} Hz")

    # Secant steps on the measured curve until two neighbouring codes straddle the target.
    for _ in range(SEARCH_STEPS):
        below = max(code for code, hertz in measured.items() if hertz <= target_hz)
        above = min(code for code, hertz in measured.items() if hertz > target_hz and code > below)
        if above == below + 1:
            low, high = measured[below], measured[above]
            return band, below + (target_hz - low) / (high - low), high - low
        guess = below + (target_hz - measured[below]) / (measured[above] - measured[below]) * (above - below)
        first = min(max(int(guess), below), above - 2) if above - below > 2 else below
        trials = sorted({first, first + 1} - set(measured)) or [first]
        measured.update(zip(trials, parallel(run, band, trials)))
    raise RuntimeError(f"no two neighbouring fine codes straddle {target_hz:.4g} Hz after {SEARCH_STEPS} steps")


def parallel(run, band, codes, donors=()):
    """Frequencies at several codes of one band, each started from the nearest read before any of them
    or of the extra donors."""
    reads = earlier_reads(run) + list(donors)
    donors = [nearest(reads, band, code) for code in codes]
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda code, donor: frequency(run, band, code, donor=donor), codes, donors))
