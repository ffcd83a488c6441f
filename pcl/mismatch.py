import math
import re
from pathlib import Path

from . import loop, ngspice

THREE_SIGMA = 0.020  # volts of threshold offset on every device
SIGMA = THREE_SIGMA / 3
SEEDS = (101, 202, 303, 404, 505)
PARAMETER = "delvtrand"
DRAW = f"+ {PARAMETER}={{agauss(0, {THREE_SIGMA:g}, 3)}}"
MODELS = re.compile(r"^[np]mos_[a-z]+$", re.IGNORECASE)
SEED_OPTION = re.compile(r"(?i)\bseed\s*=\s*\S+")
OPTION_LINE = re.compile(r"(?i)^\s*\.options?\b")


class MismatchError(ValueError):
    pass


# NETLIST

def _statements(lines):
    """(first, last) physical line of each statement, comments and blank lines skipped."""
    found = []
    for index, raw in enumerate(lines):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise MismatchError(f"line {index + 1}: continuation with nothing to continue")
            found[-1][1] = index
        else:
            found.append([index, index])
    return found


def _words(lines, first, last):
    """The statement's words with inline comments and parameter expressions dropped."""
    text = " ".join(re.sub(r"\s[$;].*", "", " " + lines[index].strip().lstrip("+")) for index in range(first, last + 1))
    return re.sub(r"\{[^}]*\}", "{}", text).split()


def _device_model(words, number):
    """Model of an N or M line, checked, so a misread line fails rather than drawing nothing."""
    positional = [word for word in words[1:] if "=" not in word]
    if any(word.lower().startswith(PARAMETER + "=") for word in words):
        raise MismatchError(f"line {number}: {words[0]} already carries {PARAMETER}")
    if len(positional) < 5 or not MODELS.match(positional[-1]):
        raise MismatchError(f"line {number}: {' '.join(words)!r} is not a transistor with four terminals and a model")
    return positional[-1]


def rewrite(text):
    """(netlist, devices): every transistor line followed by a continuation line that draws its own
    threshold offset, every other line as it was.

    The draw sits in each device line of a subcircuit, so ngspice evaluates it once for each
    instance when it expands the hierarchy."""
    lines = text.split("\n")
    depth = 0
    insert_after = []
    for first, last in _statements(lines):
        words = _words(lines, first, last)
        if not words:
            raise MismatchError(f"line {first + 1}: empty statement")
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise MismatchError(f"line {first + 1}: .ends without .subckt")
        elif keyword[0] in "nm":
            _device_model(words, first + 1)
            insert_after.append(last)
    if depth:
        raise MismatchError("a subcircuit has no .ends")
    if not insert_after:
        raise MismatchError("no transistor lines")
    out = []
    marks = set(insert_after)
    for index, line in enumerate(lines):
        out.append(line)
        if index in marks:
            out.append(DRAW)
    return "\n".join(out), len(insert_after)


def seeded_header(text, seed):
    """The header with our seed in place of any other: ngspice keeps the first seed option it reads."""
    if int(seed) != seed or seed < 1:
        raise MismatchError(f"seed must be a positive whole number, not {seed!r}")
    lines = []
    for line in text.split("\n"):
        if OPTION_LINE.match(line):
            line = SEED_OPTION.sub("", line)
            if not OPTION_LINE.sub("", line).strip():
                continue
        lines.append(line)
    return f".option seed={int(seed)}\n" + "\n".join(lines)


def mismatched(run, seed, folder=None):
    """A Setup at the same corner whose cells draw delvtrand per device instance from seed."""
    folder = Path(folder or Path(run.folder) / f"seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist, _ = rewrite(Path(run.netlist).read_text())
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(seeded_header(Path(run.header).read_text(), seed))
    cells.write_text(netlist)
    return loop.Setup(run.corner, run.vdd, folder, header, cells)


# DRAWS

SHOW_ROW = re.compile(r"(?m)^\s*(device|model|" + PARAMETER + r")\s+(.*?)\s*$")


def parse_show(text):
    """{device: value} from the tables of ngspice's `show n : delvtrand`."""
    found = {}
    rows = SHOW_ROW.findall(text)
    devices = None
    for name, rest in rows:
        if name == "device":
            devices = rest.split()
        elif name == PARAMETER:
            if devices is None:
                raise MismatchError(f"a {PARAMETER} row with no device row above it")
            values = rest.split()
            if len(values) != len(devices):
                raise MismatchError(f"{len(devices)} devices and {len(values)} values in one table")
            for device, value in zip(devices, values):
                try:
                    number = float(value)
                except ValueError as error:
                    raise MismatchError(f"{device}: {value!r} is not a number") from error
                if not math.isfinite(number) or device in found:
                    raise MismatchError(f"{device}: value {value!r} is not finite or is listed twice")
                found[device] = number
            devices = None
    if not found:
        raise MismatchError(f"no {PARAMETER} table in the log")
    return found


def draws(run, deck, name):
    """{device: delvtrand} as ngspice draws it for the given deck, with its analysis left out."""
    control = re.compile(r"(?ims)^\.control\b.*?^\.endc\b")
    if not control.search(deck):
        raise MismatchError("the deck has no .control block")
    text = control.sub(f".control\nshow n : {PARAMETER}\nquit 0\n.endc", deck, count=1)
    return parse_show(ngspice.run(text, run.folder, name))


def spread(values, sigma=SIGMA):
    """(mean, standard deviation, bound) of the draws; the deviation must lie within bound of sigma,
    three standard errors of an estimated sigma, and the mean within three of a mean."""
    values = list(values)
    count = len(values)
    if count < 30:
        raise MismatchError(f"{count} draws, at least 30 needed for a spread")
    mean = sum(values) / count
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    bound = 3 * sigma / math.sqrt(2 * (count - 1))
    if abs(deviation - sigma) > bound or abs(mean) > 3 * sigma / math.sqrt(count):
        raise MismatchError(f"{count} draws have mean {mean * 1e3:.3f} mV and deviation {deviation * 1e3:.3f} mV, "
                            f"sigma is {sigma * 1e3:.3f} +- {bound * 1e3:.3f} mV")
    return mean, deviation, bound


# THRESHOLD RESPONSE

def response_deck(run, gate=0.35, offset=SIGMA):
    """One nmos_rvt and one pmos_rvt at four settings each: plain, delvtrand=0, delvtrand=offset,
    and plain with the gate overdrive raised by offset."""
    vdd = run.vdd
    lines = []
    for kind, model in (("n", "nmos_rvt"), ("p", "pmos_rvt")):
        source = "0" if kind == "n" else "vdd"
        drain_volts = vdd if kind == "n" else 0.0
        gate_plain = gate if kind == "n" else vdd - gate
        gate_raised = gate + offset if kind == "n" else vdd - gate - offset
        settings = (("plain", gate_plain, ""), ("zero", gate_plain, f" {PARAMETER}=0"),
                    ("drawn", gate_plain, f" {PARAMETER}={offset:.9g}"), ("raised", gate_raised, ""))
        for label, volts, parameter in settings:
            lines.append(f"vg_{kind}{label} g_{kind}{label} 0 {volts:.9g}")
            lines.append(f"vd_{kind}{label} d_{kind}{label} 0 {drain_volts:.9g}")
            lines.append(f"N{kind}{label} d_{kind}{label} g_{kind}{label} {source} {source} {model} l=20n nfin=2"
                         + parameter)
    probes = " ".join(f"i(vd_{kind}{label})" for kind in "np" for label in ("plain", "zero", "drawn", "raised"))
    body = "\n".join(lines)
    return f"""* threshold response of one device to delvtrand
.include {Path(run.header).resolve()}
vdd vdd 0 {vdd}
{body}
.control
set numdgt=12
op
print {probes}
.endc
.end
"""


def response(run, gate=0.35, offset=SIGMA):
    """{kind: {setting: drain current}} for kind n and p."""
    log = ngspice.run(response_deck(run, gate, offset), run.folder, "threshold_response")
    found = dict(re.findall(r"(?m)^i\(vd_(\w+)\)\s*=\s*(\S+)\s*$", log))
    currents = {}
    for kind in "np":
        currents[kind] = {}
        for label in ("plain", "zero", "drawn", "raised"):
            key = kind + label
            if key not in found:
                raise MismatchError(f"the response deck printed no current for {key}")
            currents[kind][label] = abs(float(found[key]))
    return currents


# WORST OVER SEEDS

def worst_seed(figures, name, largest=False):
    """(seed, value) of the seed whose figure is worst: the least, or the largest."""
    if not figures:
        raise MismatchError("no seed gave figures")
    values = {}
    for seed, found in figures.items():
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise MismatchError(f"seed {seed} has no finite {name}")
        values[seed] = value
    pick = max if largest else min
    seed = pick(values, key=lambda key: values[key])
    return seed, values[seed]
