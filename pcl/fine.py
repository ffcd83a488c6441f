import re

from . import measure, ngspice, ring

CODES = 64
BEFORE_NS = 3.0
AFTER_NS = 40.0
EDGE_NS = 0.02
STEP_CODES = 16
PROBES = ("v(ring_clk)", "v(v_fine)")
FINE_SOURCE = re.compile(r"(?m)^vfine(\d) fine_source\d 0 \S+$")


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
