import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, measure, ngspice, ring

TARGET_HZ = 4.0e9
LANDING = 0.01  # a read this close to the target serves as the 4 GHz point
# Codes that ring.search found for 4.0 GHz; each run reads them again and searches when they miss.
CODES_4G = {"tt": (27, 50), "ss": (31, 41), "ff": (21, 42)}

NODES = ("xring.n1", "xring.n2", "xring.n3")
NODE_PROBES = [f"v({node})" for node in NODES]
TAP_NODES = ("ring_clk", "clk_out", "xring.spare", "xring.gated", "xring.xdiv.mid", "xring.xgate.ck", "xring.xgate.ckb",
             "xring.xgate.ckd", "xring.xout.mid", "xring.xdummy.mid")
STEPS_PER_CYCLE = 200

KICK_CHARGE = 0.5e-15
KICK_WIDTH = 3e-12
KICK_LEAD = 2  # cycles before the first kick
KICK_SPACING = 1  # cycles from one kick to the next
SETTLE = 0.5  # cycles after a kick before its shift is read
LINEAR_ERROR = 0.05  # halving check, as a share of the largest shift


@dataclass
class Size:
    kicks: int = 24
    bias_points: int = 20
    half_kicks: int = 9  # kicks rerun at half the charge


FULL = Size()
REDUCED = Size(kicks=12, bias_points=10, half_kicks=0)

WHITE_HZ = 1e8  # above the devices' flicker corner; the flicker part is read there and scaled as 1/f
FLICKER_ROW, WHITE_ROW = 0, 1  # rows of a device noise table, at WHITE_HZ and at the ring's frequency
LOWEST_HZ = 1e4
PLOT_HZ = (1e4, 1e9)
CONTROL_HZ = (1e3, 1e11)
GAIN_STEP = 0.01  # volts on a control node for its tuning gain
GAIN_CYCLES = 4
GAIN_STEPS = 50
SENSE_OHMS = 1.0  # gain of the source that turns a held node's current into v(senseN)


# KICKS

def kick_source(name, node, times, charge, width=KICK_WIDTH):
    """One PWL current source that puts a triangle of the given charge into node at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time in sorted(times):
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    lines = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return f"{name} 0 {node} pwl(" + "\n+ ".join(lines) + ")\n"


def plan_kicks(first_rises, period, count, lead=KICK_LEAD, spacing=KICK_SPACING):
    """(time, node index) of each kick.

    first_rises holds each node's first rising crossing. Kick i goes into node i mod 3 at its own
    phase (i + 1/2)/count, so the three nodes together sample the cycle evenly."""
    nodes = len(first_rises)
    plan = []
    for index in range(count):
        node = index % nodes
        phase = (index + 0.5) / count
        plan.append((first_rises[node] + (lead + spacing * index + phase) * period, node))
    return plan


def edge_table(time, columns, level, nodes=NODE_PROBES):
    """{(probe, edge): crossing times} of every node, rising and falling."""
    return {(probe, edge): measure.crossings(time, columns[probe], level, edge)
            for probe in nodes for edge in ("rise", "fall")}


def kick_shifts(base, kicked, kick_times, period, settle=SETTLE):
    """Timing shift of each kick in seconds, later edges positive.

    base and kicked are edge tables of an unkicked and a kicked run of the same deck. The shift
    carried after a kick is the mean of kicked less base over every edge from settle cycles after
    it to the next kick, and each kick's own shift is the step in that mean."""
    if set(base) != set(kicked) or not base:
        raise measure.MeasureError("the kicked and unkicked runs have different edges")
    times, delays = [], []
    for key, edges in base.items():
        other = kicked[key]
        count = min(edges.size, other.size)
        if count < max(edges.size, other.size) - 1:
            raise measure.MeasureError(f"{key}: {edges.size} edges unkicked and {other.size} kicked")
        times.append(edges[:count])
        delays.append(other[:count] - edges[:count])
    times, delays = np.concatenate(times), np.concatenate(delays)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise measure.MeasureError("kick times must be given in rising order")
    if np.max(np.abs(delays)) > period / 4:
        raise measure.MeasureError("an edge moved by over a quarter period, so edges are not matched")

    bounds = list(kick_times) + [times.max() + period]
    carried = []
    before = times < kick_times[0]
    if not before.any():
        raise measure.MeasureError("no edge before the first kick")
    carried.append(delays[before].mean())
    for start, stop in zip(bounds, bounds[1:]):
        inside = (times >= start + settle * period) & (times < stop)
        if not inside.any():
            raise measure.MeasureError(f"no edge between {(start + settle * period) * 1e9:.4f} and "
                                       f"{stop * 1e9:.4f} ns to read a kick's shift")
        carried.append(delays[inside].mean())
    return np.diff(carried)


def own_phases(rises, kick_times, kick_nodes, period):
    """Phase of each kick in cycles from the last rising crossing of the node it went into."""
    phases = []
    for time, node in zip(kick_times, kick_nodes):
        earlier = rises[node][rises[node] <= time]
        if earlier.size == 0:
            raise measure.MeasureError(f"no rising crossing of node {node} before a kick at {time:.4g} s")
        phases.append(((time - earlier[-1]) / period) % 1.0)
    return np.array(phases)


# CYCLE INTEGRALS

def periodic(phases, values, grid):
    """Values at grid phases by linear interpolation around the cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a periodic curve needs at least 2 finite samples")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(grid, np.concatenate(([phases[-1] - 1], phases, [phases[0] + 1])),
                     np.concatenate(([values[-1]], values, [values[0]])))


GRID = (np.arange(2000) + 0.5) / 2000


def white_variance(period, isf_phases, isf, noise_phases, density):
    """Period variance in s^2 of one white source: the integral over a cycle of (S/2) h^2.

    isf is in s/C against its phases and density a single-sided A^2/Hz against its own phases."""
    h = periodic(isf_phases, isf, GRID)
    return float(period * np.mean(periodic(noise_phases, density, GRID) / 2 * h ** 2))


def flicker_weight(isf_phases, isf, noise_phases, coefficient):
    """The ISF's mean weighted by a flicker source, in s/C times A: the mean over a cycle of h sqrt(K)
    for a density K/f."""
    h = periodic(isf_phases, isf, GRID)
    return float(np.mean(h * np.sqrt(periodic(noise_phases, coefficient, GRID))))


# PHASE NOISE AND PERIOD JITTER

def white_phase_noise(frequencies, f0, variance):
    """L(f) of a white source with the given period variance per cycle."""
    return f0 ** 3 * variance / np.asarray(frequencies, dtype=float) ** 2


def flicker_phase_noise(frequencies, f0, weight_squared):
    """L(f) of flicker sources whose squared ISF-weighted means sum to weight_squared (s^2/C^2 A^2)."""
    return f0 ** 2 * weight_squared / (2 * np.asarray(frequencies, dtype=float) ** 3)


def control_phase_noise(frequencies, frequency_density):
    """L(f) from a single-sided frequency noise density in Hz^2/Hz."""
    return np.asarray(frequency_density, dtype=float) / (2 * np.asarray(frequencies, dtype=float) ** 2)


def jitter_from_phase_noise(spectrum, f0, lowest=LOWEST_HZ, points=40000, decades_above=3):
    """Period variance in s^2 from L(f), a function of frequency, integrated from lowest upward.

    The variance of one period is the integral of 2 L(f) sin^2(pi f / f0) / (pi f0)^2. Above
    10^decades_above times f0 the sine is taken at its mean and L as falling with f^2."""
    top = f0 * 10 ** decades_above
    grid = np.geomspace(lowest, top, points)
    integrand = spectrum(grid) * np.sin(np.pi * grid / f0) ** 2
    if not np.all(np.isfinite(integrand)) or np.any(integrand < 0):
        raise measure.MeasureError("phase noise must be finite and not negative")
    body = np.trapezoid(integrand, grid)
    tail = spectrum(np.array([top]))[0] * top / 2
    return float(2 * (body + tail) / (np.pi * f0) ** 2)


def measured_period_jitter(rises):
    """rms period jitter in seconds of a run's rising crossings, and its standard error."""
    periods = np.diff(np.asarray(rises, dtype=float))
    if periods.size < 10 or not np.all(periods > 0):
        raise measure.MeasureError(f"{periods.size} periods, at least 10 rising periods needed")
    sigma = float(np.std(periods, ddof=1))
    return sigma, sigma / math.sqrt(2 * (periods.size - 1))


def white_current(density, step, stop, seed):
    """(times, amps) of a seeded PWL current with the single-sided density in A^2/Hz below 1/(10 step).

    Linear interpolation of independent samples a step apart gives a two-sided density of
    sigma^2 step at low frequency, so each sample has sigma^2 = density / (2 step)."""
    if not density > 0 or not step > 0 or not stop > step:
        raise ValueError("density, step and stop must be positive with stop above step")
    times = np.arange(0.0, stop + step, step)
    amps = np.random.default_rng(seed).normal(0.0, math.sqrt(density / (2 * step)), times.size)
    return times, amps


# NOISE FILES

def read_noise(path):
    """{vector: values} of an ngspice wrdata file of noise vectors; repeated names keep the first."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read noise file ({error})") from error
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no noise data")
    header = [name.lower() for name in lines[0]]
    if "frequency" not in header or "onoise_spectrum" not in header:
        raise measure.MeasureError(f"{path}: no frequency or onoise_spectrum column")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(value) for value in fields]
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise measure.MeasureError(f"{path}:{number}: a density is negative or not finite")
        rows.append(values)
    data = np.array(rows)
    table = {}
    for column, name in enumerate(header):
        table.setdefault(name, data[:, column])
    return table


def device_densities(table, prefix, row=0):
    """{device: (white A^2/Hz, flicker coefficient A^2)} of every device whose name starts with prefix,
    read at one row of a noise table."""
    frequency = float(table["frequency"][row])
    found = {}
    for name, values in table.items():
        match = re.fullmatch(r"onoise_(.+?)(_1overf)?", name)
        if not match or match[2] or not match[1].startswith(prefix):
            continue
        if re.search(r"_(corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$", match[1]):
            continue
        total = float(values[row]) ** 2
        flicker = float(table.get(f"{name}_1overf", np.zeros(row + 1))[row]) ** 2
        found[match[1]] = (max(total - flicker, 0.0), flicker * frequency)
    if not found:
        raise measure.MeasureError(f"no noise source under {prefix}")
    return found


# OPERATING POINT

def operating_point(run, target_hz=TARGET_HZ, log=print):
    """(band, code, settled read) for the target: the stored codes when their settled read lands within
    LANDING of it, else ring.search with the nearest whole code."""
    stored = CODES_4G.get(run.corner)
    if stored is not None:
        read = ring.settled(run, *stored)
        if abs(read.hertz / target_hz - 1) <= LANDING:
            log(f"stored codes band {stored[0]}, code {stored[1]}: {read.hertz / 1e9:.4f} GHz")
            return stored[0], stored[1], read
        log(f"stored codes band {stored[0]}, code {stored[1]} read {read.hertz / 1e9:.4f} GHz, so the ring is searched")
    band, fine, _ = ring.search(run, target_hz)
    code = int(round(fine))
    read = ring.settled(run, band, code)
    log(f"searched band {band}, fine {fine:.2f}, nearest code {code}: {read.hertz / 1e9:.4f} GHz")
    return band, code, read


# CYCLE AND KICKED RUNS

def step_text(period, steps=STEPS_PER_CYCLE):
    return f"{period / steps * 1e12:.4f}p"


@dataclass
class Cycle:
    time: np.ndarray
    columns: dict
    period: float
    rises: list  # rising crossings of each ring node


def cycle_run(run, band, code, read, name="jitter_cycle", cycles=3):
    """A short run from the settled state with every state node, for kick times and bias points."""
    period = 1 / read.hertz
    text = ring.deck(run, band, code, cycles * period * 1e9, name=name, probes=ring.STATE_PROBES, start=read.state,
                     kick=False, step=step_text(period))
    ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", ring.STATE_PROBES)
    rises = [measure.crossings(time, columns[probe], run.vdd / 2, "rise") for probe in NODE_PROBES]
    if any(edges.size < 2 for edges in rises):
        raise measure.MeasureError(f"{name}: a ring node has fewer than 2 rising crossings")
    return Cycle(time, columns, period, rises)


@dataclass
class Sensitivity:
    period: float
    phases: np.ndarray  # own-node phase of each kick, cycles
    nodes: np.ndarray
    isf: np.ndarray  # s/C, later edges positive
    linear_error: float = math.nan  # halving check, share of the largest shift
    cpu_s: float = 0.0


def kicked_run(run, band, code, read, plan, scale, name, cycles):
    period = 1 / read.hertz
    sources = "".join(kick_source(f"ikick{index + 1}", NODES[index],
                                  [time for time, node in plan if node == index], KICK_CHARGE * scale)
                      for index in range(len(NODES)) if any(node == index for _, node in plan))
    text = ring.deck(run, band, code, cycles * period * 1e9, name=name, probes=NODE_PROBES, start=read.state,
                     kick=False, step=step_text(period), extra=sources)
    log = ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", NODE_PROBES)
    return time, columns, ring.analysis_seconds(log)


def sensitivity(run, band, code, read, cycle, size=FULL, log=print):
    """Impulse sensitivity of the ring nodes from charge kicks, with the halving check when size asks."""
    period = cycle.period
    plan = plan_kicks([edges[0] for edges in cycle.rises], period, size.kicks)
    cycles = KICK_LEAD + KICK_SPACING * size.kicks + 2
    kick_times = np.array([time for time, _ in plan])
    nodes = np.array([node for _, node in plan])

    time, columns, cpu = kicked_run(run, band, code, read, plan, 0.0, "jitter_unkicked", cycles)
    base = edge_table(time, columns, run.vdd / 2)
    rises = [base[(probe, "rise")] for probe in NODE_PROBES]
    period = float(np.mean(np.diff(rises[0])))
    phases = own_phases(rises, kick_times, nodes, period)
    time, columns, used = kicked_run(run, band, code, read, plan, 1.0, "jitter_kicked", cycles)
    cpu += used
    shifts = kick_shifts(base, edge_table(time, columns, run.vdd / 2), kick_times, period)
    result = Sensitivity(period, phases, nodes, shifts / KICK_CHARGE)

    if size.half_kicks:
        half_plan = plan[:size.half_kicks]
        half_cycles = KICK_LEAD + KICK_SPACING * size.half_kicks + 2
        time, columns, used = kicked_run(run, band, code, read, half_plan, 0.5, "jitter_half", half_cycles)
        cpu += used
        half_base = {key: edges[edges < time[-1]] for key, edges in base.items()}
        halves = kick_shifts(half_base, edge_table(time, columns, run.vdd / 2), kick_times[:size.half_kicks], period)
        result.linear_error = float(np.max(np.abs(2 * halves - shifts[:size.half_kicks])) / np.max(np.abs(shifts)))
        log(f"halving check over {size.half_kicks} kicks: worst departure {100 * result.linear_error:.2f}% "
            f"of the largest shift")
    result.cpu_s = cpu
    log(f"{size.kicks} kicks of {KICK_CHARGE * 1e15:g} fC: shifts {shifts.min() * 1e12:+.4f} to "
        f"{shifts.max() * 1e12:+.4f} ps, ISF {result.isf.min():.4g} to {result.isf.max():.4g} s/C, CPU {cpu:.1f} s")
    return result


# DEVICE NOISE

def held_deck(run, band, code, read, guess, held, control, name):
    """The ring deck as an operating point with each ring node held by a source whose current is read
    by a current-controlled source, and KLU off, for .noise.

    The settled read's starting solution seeds every operating point. The taps' inner nodes and
    outputs are held too, since their high-gain chains sent most bias points into gmin stepping at
    eight times the cost; their devices reach a ring node only through gate capacitance."""
    solution = ".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in (read.operating or {}).items()
                                      if node not in guess and node not in NODES) + "\n"
    text = ring.deck(run, band, code, 1.0, name=name, start={node: volts for node, volts in guess.items()
                                                             if node not in NODES}, kick=False, extra=solution)
    body = text.split("\n.save ", 1)[0].replace("\n.ic ", "\n.nodeset ")
    body = re.sub(r"(?m)^(\.options?\b.*?)\s+klu\b", r"\1", body)
    sources = hold_sources(NODES, held)
    sources += [f"vtap{index} {node} 0 dc {held[node]:.6f}" for index, node in enumerate(TAP_NODES, 1)]
    return (body + "\n* HELD RING NODES\n" + "\n".join(sources) + "\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "set numdgt=12\n" + control + "rusage everything\n.endc\n.end\n")


def hold_sources(nodes, held):
    """Lines that hold each node at its volts, with v(senseN) reading the current into node N, and the
    dummy input that .noise wants."""
    lines = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    for index, node in enumerate(nodes, 1):
        lines += [f"vhold{index} hold{index} 0 dc {held[node]:.6f}", f"vsense{index} {node} hold{index} 0",
                  f"hsense{index} sense{index} 0 vsense{index} {SENSE_OHMS:g}"]
    return lines


def node_noise(table, keep, row=0):
    """{device: (white A^2/Hz, flicker coefficient A^2)} of the kept devices' current into a held node, from
    one row of the noise table of its v(senseN)."""
    found = {device: (white / SENSE_OHMS ** 2, coefficient / SENSE_OHMS ** 2)
             for device, (white, coefficient) in device_densities(table, "", row).items() if keep(device)}
    if not found:
        raise measure.MeasureError("no kept noise source drives the held node")
    return found


def noise_sweep(hertz):
    """The two frequencies of a device noise analysis, WHITE_HZ and the ring's own.

    The white part is read at the ring's frequency because the ISF's square lies 98% in its fundamental
    and the band banks' switches, seen through their capacitors, grow noisier with frequency (5% of a
    node's noise at 4 GHz at tt, against 0.5% at 100 MHz)."""
    return f"lin 2 {WHITE_HZ:g} {hertz:g}"


def noise_analysis(output, name, sweep):
    return f"noise {output} vnin {sweep} 1\nsetplot noise1\nwrdata {name}.txt all\ndestroy all\n"


def ring_device(device):
    """Devices of the ring itself: stages, band banks and taps, not the fine arrays."""
    parts = device.split(".")
    return len(parts) > 2 and parts[1] == "xring" and not parts[2].startswith("xf")


@dataclass
class DeviceNoise:
    phases: list  # per node, own phase of each bias point
    white: list  # per node, ring devices' white density into the node at each bias point, A^2/Hz at f0
    flicker: dict  # (device, node index): flicker coefficient at each bias point, A^2
    cpu_s: float = 0.0


def bias_points(cycle, count):
    start = cycle.rises[0][0]
    times = start + np.arange(count) * cycle.period / count
    if times[-1] > cycle.time[-1]:
        raise measure.MeasureError("the cycle run is shorter than one period after its first rise")
    phases = [((times - rises[0]) / cycle.period) % 1.0 for rises in cycle.rises]
    states = [{node: float(np.interp(time, cycle.time, cycle.columns[f"v({node})"])) for node in ring.STATE_NODES}
              for time in times]
    return phases, states


def device_noise(run, band, code, read, cycle, count, name="jitter_noise"):
    """Ring devices' noise current into each held ring node at count instants of one cycle.

    Each bias point is its own deck, seeded with the ring's state at that instant, since a shared
    deck falls back on gmin stepping at most points and costs ten times as much."""
    phases, states = bias_points(cycle, count)
    white = [np.zeros(count) for _ in NODES]
    flicker, cpu = {}, 0.0
    for point, state in enumerate(states):
        control = "".join(noise_analysis(f"v(sense{index})", f"{name}_p{point}_n{index}", noise_sweep(read.hertz))
                          for index in range(1, len(NODES) + 1))
        log = ngspice.run(held_deck(run, band, code, read, state, state, control, f"{name}_p{point}"), run.folder,
                          f"{name}_p{point}")
        cpu += ring.analysis_seconds(log)
        for index in range(len(NODES)):
            table = read_noise(run.folder / f"{name}_p{point}_n{index + 1}.txt")
            for device, (density, _) in node_noise(table, ring_device, WHITE_ROW).items():
                white[index][point] += density
            for device, (_, coefficient) in node_noise(table, ring_device, FLICKER_ROW).items():
                flicker.setdefault((device, index), np.zeros(count))[point] = coefficient
    return DeviceNoise(phases, white, flicker, cpu)


# FINE CONTROL

CONTROL_NODES = {"v_fine": "v_fine", "gate_a": "v_offa", "gate_b": "v_offb"}


def shifted_deck(run, band, code, read, node, volts, name, stop_ns, step):
    """The ring deck with a source of volts in series with one control input of the ring."""
    start = dict(read.state)
    if node not in CONTROL_NODES:
        raise ValueError(f"no control node {node!r}")
    if node != "v_fine":
        side = node[-1]
        for stage in ring.STAGES:
            start[f"xring.xf{stage}.gate_{side}"] += volts
    source = CONTROL_NODES[node]
    guess = ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in (read.operating or {}).items()
                                   if name not in start) + "\n"
    text = ring.deck(run, band, code, stop_ns, name=name, start=start, kick=False, step=step, extra=guess)
    pattern = re.compile(r"(?m)^(xring\b.*?\s)" + source + r"(\s)")
    if len(pattern.findall(text)) != 1:
        raise RuntimeError(f"the ring deck has no single ring instance on {source}")
    text = pattern.sub(lambda match: f"{match[1]}{source}_ring{match[2]}", text)
    return text.replace("* LOADS\n", f"* LOADS\nvshift {source}_ring {source} dc {volts:.6f}\n")


def control_gains(run, band, code, read, log=print):
    """{node: Hz/V} of the ring at v_fine and at each set of fine-array gates, from reads with the node
    moved up and down by GAIN_STEP."""
    period = 1 / read.hertz
    stop = (GAIN_CYCLES + 3) * period * 1.05
    gains, cpu = {}, 0.0
    for node in CONTROL_NODES:
        hertz = []
        for sign in (1, -1):
            name = f"jitter_gain_{node}_{'up' if sign > 0 else 'down'}"
            text = shifted_deck(run, band, code, read, node, sign * GAIN_STEP, name, stop * 1e9,
                                step_text(period, GAIN_STEPS))
            used = ngspice.run(text, run.folder, name)
            cpu += ring.analysis_seconds(used)
            time, columns = measure.read_wrdata(run.folder / f"{name}.txt", ["v(ring_clk)"])
            hertz.append(measure.frequency(time, columns["v(ring_clk)"], run.vdd / 2, skip=1, cycles=GAIN_CYCLES))
        gains[node] = (hertz[0] - hertz[1]) / (2 * GAIN_STEP)
    log("tuning gains " + ", ".join(f"{node} {gain / 1e9:+.3f} GHz/V" for node, gain in gains.items())
        + f", CPU {cpu:.1f} s")
    return gains, cpu


def control_noise(run, band, code, read, cycle, gains, name="jitter_control"):
    """(frequencies, frequency noise in Hz^2/Hz) that the fine control puts on the ring.

    v_fine carries the DAC's noise at the gain measured there. Each gate carries the divider's noise,
    common to the three stages, and its own gate-bias resistor and MOS capacitors, independent in
    each stage, so that part acts through a third of the gain of the three together."""
    means = {node: float(np.mean(cycle.columns[f"v({node})"])) for node in ring.STATE_NODES}
    sweep = f"dec 10 {CONTROL_HZ[0]:g} {CONTROL_HZ[1]:g}"
    control = noise_analysis("v(v_fine)", f"{name}_v_fine", sweep)
    control += "".join(noise_analysis(f"v(xring.xf1.gate_{side})", f"{name}_gate_{side}", sweep) for side in "ab")
    log = ngspice.run(held_deck(run, band, code, read, means, means, control, name), run.folder, name)
    table = read_noise(run.folder / f"{name}_v_fine.txt")
    frequencies = table["frequency"]
    density = gains["v_fine"] ** 2 * table["onoise_spectrum"] ** 2
    for side in "ab":
        table = read_noise(run.folder / f"{name}_gate_{side}.txt")
        if table["frequency"].shape != frequencies.shape:
            raise measure.MeasureError("the control noise analyses have different frequencies")
        divider = sum(values ** 2 for vector, values in table.items() if re.fullmatch(r"onoise_r\.xoff\.\w+", vector))
        own = sum(values ** 2 for vector, values in table.items()
                  if re.fullmatch(r"onoise_\w\.xring\.xf1\.\w+", vector))
        if np.isscalar(divider) or np.isscalar(own):
            raise measure.MeasureError(f"the gate_{side} noise names no divider or gate-bias source")
        gain = gains[f"gate_{side}"]
        density = density + gain ** 2 * divider + (gain / len(ring.STAGES)) ** 2 * len(ring.STAGES) * own
    return frequencies, density, ring.analysis_seconds(log)


# RING POWER AND FIGURE OF MERIT

CORE = ("x1", "x2", "x3", "xb1", "xb2", "xb3")  # stages and band banks of pcl_ring
POWER_CYCLES = 4
BOLTZMANN = 1.380649e-23
RING_LIMIT = 7.33  # an ideal-device three-stage ring's floor on L(f) (f/f0)^2, in kT/P


def metered_ring(folder):
    """pcl_ring with each core instance's vring fed through its own zero-volt source, written to folder."""
    lines = []
    for line in (kit.ROOT / "spice" / "pcl_ring.sp").read_text().splitlines():
        words = line.split()
        if words and words[0] in CORE:
            if words.count("vring") != 1:
                raise RuntimeError(f"pcl_ring instance {words[0]} has no single vring pin")
            lines.append(f"vmeter_{words[0]} vring vring_{words[0]} 0")
            line = " ".join(f"vring_{words[0]}" if word == "vring" else word for word in words)
        lines.append(line)
    if sum(line.startswith("vmeter_") for line in lines) != len(CORE):
        raise RuntimeError("pcl_ring lacks a core instance to meter")
    path = Path(folder) / "pcl_ring_metered.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def core_power(run, band, code, read, cycles=POWER_CYCLES, name="jitter_power"):
    """(watts, CPU seconds) that the ring's stages and band banks draw from vring over whole cycles."""
    period = 1 / read.hertz
    meters = [f"i(v.xring.vmeter_{instance})" for instance in CORE]
    probes = ["v(vring)", "v(xring.n1)"] + meters
    text = ring.deck(run, band, code, (cycles + 1) * period * 1e9, name=name, probes=probes, start=read.state,
                     kick=False, step=step_text(period))
    original = f".include {kit.ROOT / 'spice' / 'pcl_ring.sp'}\n"
    if text.count(original) != 1:
        raise RuntimeError("the ring deck does not include pcl_ring once")
    text = text.replace(original, f".include {metered_ring(run.folder)}\n")
    log = ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", probes)
    rises = measure.crossings(time, columns["v(xring.n1)"], run.vdd / 2, "rise")
    watts = columns["v(vring)"] * sum(columns[meter] for meter in meters)
    return cycle_power(time, watts, rises), ring.analysis_seconds(log)


def cycle_power(time, watts, rises):
    """Mean of watts over the whole cycles between the first and last rising crossing."""
    time, watts, rises = (np.asarray(values, dtype=float) for values in (time, watts, rises))
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising crossings, at least 3 needed for the power")
    if rises[0] < time[0] or rises[-1] > time[-1]:
        raise measure.MeasureError("the rising crossings lie outside the run")
    grid = np.concatenate(([rises[0]], time[(time > rises[0]) & (time < rises[-1])], [rises[-1]]))
    power = float(np.trapezoid(np.interp(grid, time, watts), grid) / (rises[-1] - rises[0]))
    if not power > 0:
        raise measure.MeasureError(f"the ring core draws {power:.4g} W")
    return power


def stage_noise_ratio(run, name="jitter_stage"):
    """{"p", "n"}: white noise per unit current, S VDD / (4 kT I), of one ring stage's charging and
    discharging stack with its input at a rail and its output held at mid-supply, and the CPU seconds.

    The ideal-device ring floor takes this ratio as 2 gamma VDD / (VDD - Vt) = 8/3 (gamma = 2/3 and
    Vt = VDD/2), so it tells whether the kit's devices are quieter or noisier per unit of current."""
    held = {"out_p": run.vdd / 2, "out_n": run.vdd / 2}
    control = "op\nprint i(vsense1) i(vsense2)\n" + "".join(
        noise_analysis(f"v(sense{index})", f"{name}_{side}", f"lin 1 {WHITE_HZ:g} {WHITE_HZ:g}")
        for index, side in enumerate("pn", 1))
    text = (f"* one ring stage's stacks at mid-supply\n.include {Path(run.header).resolve()}\n"
            f".include {Path(run.netlist).resolve()}\n.param wire=1\nvtile vtile 0 {run.vdd}\nvss vss 0 0\n"
            f"vlow low 0 0\nvhigh high 0 {run.vdd}\nxstage_p low out_p vtile vss pcl_ring_inv\n"
            "xstage_n high out_n vtile vss pcl_ring_inv\n" + "\n".join(hold_sources(["out_p", "out_n"], held))
            + "\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n" + control
            + "rusage everything\n.endc\n.end\n")
    log = ngspice.run(text, run.folder, name)
    currents = re.findall(r"(?im)^\s*i\(vsense([12])\)\s*=\s*(\S+)", log)
    if sorted(index for index, _ in currents) != ["1", "2"]:
        raise measure.MeasureError(f"{name}: no stack currents in the log")
    amps = {index: abs(float(value)) for index, value in currents}
    kelvin = header_kelvin(run.header)
    ratios = {}
    for index, side in (("1", "p"), ("2", "n")):
        table = read_noise(run.folder / f"{name}_{side}.txt")
        white = sum(density for density, _ in node_noise(table, lambda device: f".xstage_{side}." in device).values())
        ratios[side] = white * run.vdd / (4 * BOLTZMANN * kelvin * amps[index])
    return ratios, ring.analysis_seconds(log)


def header_kelvin(header):
    """The .temp of a deck header, in kelvin."""
    found = re.findall(r"(?im)^\.temp\s+([-+\d.eE]+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{header}: no single .temp line")
    return float(found[0]) + 273.15


def figure_of_merit(hertz, variance, watts, offset=1e6):
    """FoM in dBc/Hz of white phase noise: L(offset) - 20 log10(f0/offset) + 10 log10(P/1 mW)."""
    level = float(white_phase_noise([offset], hertz, variance)[0])
    return 10 * math.log10(level) - 20 * math.log10(hertz / offset) + 10 * math.log10(watts / 1e-3)


def limit_figure_of_merit(kelvin):
    """FoM in dBc/Hz of the ideal-device ring floor, 10 log10(7.33 kT/1 mW)."""
    return 10 * math.log10(RING_LIMIT * BOLTZMANN * kelvin / 1e-3)


# ESTIMATE

SOURCES = ("ring_white", "ring_flicker", "fine")


@dataclass
class Estimate:
    band: int
    code: int
    hertz: float
    sensitivity: Sensitivity
    noise: DeviceNoise
    gains: dict
    control_hz: np.ndarray
    control_density: np.ndarray
    white_variance: float  # s^2 per cycle
    flicker_weight: float  # sum of squared ISF-weighted means, s^2/C^2 A^2
    jitter: dict = field(default_factory=dict)  # rms period jitter in s by source and "total"
    cpu: dict = field(default_factory=dict)
    read: ring.Read = None  # the settled read at the codes

    def phase_noise(self, frequencies):
        """{source: L(f)} with L as a power ratio per hertz."""
        frequencies = np.asarray(frequencies, dtype=float)
        log_f, log_s = np.log(self.control_hz), np.log(np.maximum(self.control_density, 1e-300))
        inside = (frequencies >= self.control_hz[0]) & (frequencies <= self.control_hz[-1])
        control = np.where(inside, np.exp(np.interp(np.log(frequencies), log_f, log_s)), 0.0)
        return {"ring_white": white_phase_noise(frequencies, self.hertz, self.white_variance),
                "ring_flicker": flicker_phase_noise(frequencies, self.hertz, self.flicker_weight),
                "fine": control_phase_noise(frequencies, control)}


def ring_white_variance(isf, noise):
    """Period variance per cycle of the white noise into every ring node.

    The ring's stages match, so each node's densities are taken at their own phase against the one ISF
    that the kicks into all nodes sample, and the nodes' mean variance is counted once a node."""
    phases, white = np.concatenate(noise.phases), np.concatenate(noise.white)
    return len(noise.white) * white_variance(isf.period, isf.phases, isf.isf, phases, white)


def combine(band, code, hertz, isf, noise, gains, control_hz, control_density):
    """Per-cycle white variance, flicker weight and period jitter by source."""
    white = ring_white_variance(isf, noise)
    weight = sum(flicker_weight(isf.phases, isf.isf, noise.phases[node], coefficient) ** 2
                 for (_, node), coefficient in noise.flicker.items())
    estimate = Estimate(band, code, hertz, isf, noise, gains, np.asarray(control_hz), np.asarray(control_density),
                        white, weight)
    for source in SOURCES:
        variance = jitter_from_phase_noise(lambda f: estimate.phase_noise(f)[source], hertz)
        estimate.jitter[source] = math.sqrt(variance)
    estimate.jitter["total"] = math.sqrt(sum(estimate.jitter[source] ** 2 for source in SOURCES))
    return estimate


def estimate(run, size=FULL, codes=None, log=print):
    """Random period jitter estimate at the 4 GHz codes (or the given band and whole code)."""
    if codes is None:
        band, code, read = operating_point(run, log=log)
    else:
        band, code = codes
        read = ring.settled(run, band, code)
    cpu = {"operating point": read.cpu_s}
    cycle = cycle_run(run, band, code, read)
    isf = sensitivity(run, band, code, read, cycle, size, log)
    cpu["kicks"] = isf.cpu_s
    noise = device_noise(run, band, code, read, cycle, size.bias_points)
    cpu["device noise"] = noise.cpu_s
    gains, cpu["gains"] = control_gains(run, band, code, read, log)
    control_hz, control_density, cpu["control noise"] = control_noise(run, band, code, read, cycle, gains)
    result = combine(band, code, read.hertz, isf, noise, gains, control_hz, control_density)
    result.cpu = cpu
    result.read = read
    return result
