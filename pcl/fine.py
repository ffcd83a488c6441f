import re
from pathlib import Path

import numpy as np

from . import measure, ngspice, ring

CODES = 64
BEFORE_NS = 3.0
AFTER_NS = 40.0
EDGE_NS = 0.02
STEP_CODES = 16
PROBES = ("v(ring_clk)", "v(v_fine)")
FINE_SOURCE = re.compile(r"(?m)^vfine(\d) fine_source\d 0 \S+$")
PROBE_AMPS = 0.5e-6
MIDDLE_CODES = range(STEP_CODES, CODES - STEP_CODES)  # a step of STEP_CODES into any of them stays in range
DC_COLUMNS = ("v(code)", "v(v_fine)", "i(vsupply)")
CODE_TOLERANCE = 1e-6


# DC TRANSFER

def dc_deck(run):
    vdd = run.vdd
    bits = [f"bd{k} d{k} 0 v = {vdd} * (floor((v(code) + 0.25) / {2 ** k}) "
            f"- 2 * floor((v(code) + 0.25) / {2 ** (k + 1)}))" for k in range(6)]
    return "\n".join([
        "* peptileclock fine DAC transfer",
        f".include {Path(run.header).resolve()}",
        f".include {Path(run.netlist).resolve()}",
        ".param wire=1",
        # Off stacks at -40 C leave nodes without conductance, and the operating point fails.
        ".option rshunt=1e10",
        f"vsupply vtile 0 {vdd}",
        "xdac d0 d1 d2 d3 d4 d5 v_fine vtile 0 pcl_dac6",
        "iprobe 0 v_fine dc 0",
        "vcode code 0 0",
        *bits,
        f".dc vcode 0 {CODES - 1} 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata dac_dc.txt {' '.join(DC_COLUMNS)}",

        # The same sweep with a test current pushed into the output gives the output resistance.
        # Two more strings in the first sweep, one sourcing and one sinking, cost nearly twice as much.
        f"alter @iprobe[dc] = {PROBE_AMPS:g}",
        "run",
        "wrdata dac_probe.txt v(code) v(v_fine)",
        ".endc",
        ".end",
    ]) + "\n"


def dc_sweep(run):
    """({column: values over codes 0 to 63}, v_fine over the same codes with PROBE_AMPS pushed into it)."""
    ngspice.run(dc_deck(run), run.folder, "dac_dc")
    _, columns = measure.read_wrdata(Path(run.folder) / "dac_dc.txt", list(DC_COLUMNS))
    _, probed = measure.read_wrdata(Path(run.folder) / "dac_probe.txt", ["v(code)", "v(v_fine)"])
    # The solver can return the code source's node a few 1e-11 V off its value after gmin stepping.
    if columns["v(code)"].shape != probed["v(code)"].shape or not np.allclose(
            columns["v(code)"], probed["v(code)"], rtol=0, atol=CODE_TOLERANCE):
        raise measure.MeasureError("the DC sweeps without and with the test current visit different codes")
    return columns, probed["v(v_fine)"]


def output_resistance(codes, unloaded, loaded, amps=PROBE_AMPS):
    """Output resistance in ohms at every code, from the output without and with amps pushed in."""
    codes, unloaded, loaded = (np.asarray(values, dtype=float) for values in (codes, unloaded, loaded))
    if not (codes.shape == unloaded.shape == loaded.shape == (CODES,)):
        raise measure.MeasureError(f"the DC table holds {codes.size} codes, {CODES} expected")
    if not np.array_equal(np.rint(codes), np.arange(CODES)):
        raise measure.MeasureError("the DC sweep did not visit codes 0 to 63 in order")
    resistance = (loaded - unloaded) / amps
    if not (np.all(np.isfinite(resistance)) and np.all(resistance > 0)):
        raise measure.MeasureError("the DAC's output resistance is not positive and finite at every code")
    return resistance


def code_levels(codes, volts):
    """The DAC's settled output at every code in code units: 0 at code 0 and 63 at code 63."""
    codes, volts = np.asarray(codes, dtype=float), np.asarray(volts, dtype=float)
    if not (codes.shape == volts.shape == (CODES,)) or not np.all(np.isfinite(volts)):
        raise measure.MeasureError(f"the DC table holds {codes.size} codes with finite outputs, {CODES} expected")
    if not np.array_equal(np.rint(codes), np.arange(CODES)):
        raise measure.MeasureError("the DC sweep did not visit codes 0 to 63 in order")
    span = volts[-1] - volts[0]
    if span == 0:
        raise measure.MeasureError("the DAC's output does not move from code 0 to code 63")
    return (CODES - 1) * (volts - volts[0]) / span


def slowest_code(resistance, codes=MIDDLE_CODES):
    """The code of largest output resistance among codes, where a step into it settles slowest."""
    codes = list(codes)
    if len(resistance) != CODES or not codes:
        raise measure.MeasureError(f"an output resistance table of {len(resistance)} codes, {CODES} expected")
    return max(codes, key=lambda code: resistance[code])


def steps_into(code, codes=STEP_CODES):
    """Steps of the given size into code from above and from below."""
    steps = [(code + codes, code), (code - codes, code)]
    if not all(0 <= first < CODES for first, _ in steps):
        raise ValueError(f"a step of {codes} codes into {code} leaves the range")
    return steps


def step_target(code, codes=STEP_CODES):
    """The code a step of the given size reaches when taken toward the middle of the range."""
    return code - codes if code >= CODES // 2 else code + codes


def stepped(deck, vdd, code_from, code_to, at_ns):
    """The ring deck with its six fine-code sources stepping from one code to the other at at_ns."""
    def source(match):
        bit = int(match[1])
        before, after = vdd * ((code_from >> bit) & 1), vdd * ((code_to >> bit) & 1)
        return (f"vfine{bit} fine_source{bit} 0 pwl(0 {before:g} {at_ns:g}n {before:g} "
                f"{at_ns + EDGE_NS:g}n {after:g})")

    text, count = FINE_SOURCE.subn(source, deck)
    if count != 6:
        raise RuntimeError(f"the ring deck holds {count} fine-code sources, 6 expected")
    return text


def step_response(run, band, code_from, code_to, *, before_ns=BEFORE_NS, after_ns=AFTER_NS, name=None):
    """Settling of v_fine after a code step, with the three fine arrays as load and the ring running.

    The run starts from a settled read at code_from, so every slow node is at its running state,
    and the step comes after before_ns. The settling is fitted to cycle means of v_fine against
    its DC level at code_to, and the ripple is the largest swing in one ring cycle before the step."""
    ring.check_codes(band, code_from)
    ring.check_codes(band, code_to)
    if code_from == code_to:
        raise ValueError(f"a step needs two different codes, not {code_from} twice")
    donor = ring.settled(run, band, code_from)
    start = ring.centred_start(run, donor, band, code_from)
    step = min(1 / donor.hertz / ring.STEPS_PER_CYCLE, ring.STEP_LIMIT)
    name = name or f"fine_b{band}_c{code_from}_c{code_to}"
    deck = ring.deck(run, band, code_from, before_ns + after_ns, name=name, probes=PROBES, start=start,
                     kick=False, step=f"{step * 1e12:.4f}p")
    log = ngspice.run(stepped(deck, run.vdd, code_from, code_to, before_ns), run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", list(PROBES))
    found = analyse(time, columns["v(ring_clk)"], columns["v(v_fine)"], run.vdd, before_ns * 1e-9,
                    ring.levels(run, code_to)["v_fine"])
    return dict(found, band=band, code_from=code_from, code_to=code_to, hertz=donor.hertz,
                start_v=float(ring.levels(run, code_from)["v_fine"]), step_cpu_s=ring.analysis_seconds(log))


def ripple(run, band, code, *, span_ns=BEFORE_NS):
    """Largest swing of v_fine in one ring cycle over span_ns from a settled start at a fixed code,
    the same window as the one before a step."""
    ring.check_codes(band, code)
    donor = ring.settled(run, band, code)
    start = ring.centred_start(run, donor, band, code)
    step = min(1 / donor.hertz / ring.STEPS_PER_CYCLE, ring.STEP_LIMIT)
    name = f"ripple_b{band}_c{code}"
    deck = ring.deck(run, band, code, span_ns, name=name, probes=PROBES, start=start, kick=False,
                     step=f"{step * 1e12:.4f}p")
    log = ngspice.run(deck, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", list(PROBES))
    volts = measure.ripple(time, columns["v(ring_clk)"], run.vdd / 2, columns["v(v_fine)"], time[0], time[-1])
    return dict(band=band, code=code, hertz=donor.hertz, ripple_v=volts, ripple_lsb=volts / (run.vdd / CODES),
                cpu_s=ring.analysis_seconds(log))


def analyse(time, clock, fine, vdd, step_s, final):
    """Ripple before the step and over the last span of the same length, and the settling fit.

    The settling is fitted to the means of whole ring cycles after the step, which drop the
    ripple at the ring's harmonics, against final, the DC level of the new code."""
    level = vdd / 2
    before = measure.ripple(time, clock, level, fine, time[0], step_s)
    stepped_ripple = measure.ripple(time, clock, level, fine, time[-1] - (step_s - time[0]), time[-1])
    centres, means, _ = measure.cycle_series(time, clock, level, fine, start=step_s)
    fit = measure.settling(centres, means, step_s, final)
    return dict(fit, final_v=float(final), ripple_v=before, ripple_lsb=before / (vdd / CODES),
                ripple_after_lsb=stepped_ripple / (vdd / CODES))
