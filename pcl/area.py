import ast
import functools
import operator
import os
import re
from dataclasses import astuple, dataclass
from pathlib import Path

from . import kit, loop, measure
from .measure import MeasureError

# KIT PITCHES
FIN_PITCH_UM = 0.027  # FIN.S.1 in asap7/docs/asap7_drm_201207a.pdf, fpitch in asap7/models/ngspice/7nm_TT.pm
GATE_PITCH_UM = 0.054  # GATE.S.1 in asap7/docs/asap7_drm_201207a.pdf, site width in asap7sc7p5t_28_R_1x_220121a.lef

# ASSUMPTIONS
# The kit has no resistor or capacitor: its library holds only nmos and pmos devices, its model
# file only their eight cards, and its design rule manual no resistor or capacitor layer.
FIN_GATE_OVERHEAD = 3.0  # contacts, diffusion breaks, wells, local wiring; the kit's BUFx2 takes 3.1
FIN_GATE_AREA_UM2 = FIN_PITCH_UM * GATE_PITCH_UM * FIN_GATE_OVERHEAD  # one gate a device, all at 20 nm here
CAPACITOR_FF_PER_UM2 = 2.0  # a metal finger capacitor over the lower layers, our guess
RESISTOR_UM2_PER_KOHM = 0.04  # a 500 ohm/square film 0.1 um wide on a 0.2 um pitch, our guess

KIT_CELL = re.compile(r"(?i)_asap7_75t_(r|l|sl)$")
TYPICAL = "tt"
INCLUDE = re.compile(r"(?im)^[ \t]*\.inc(?:lude)?[ \t]+(\S+)[ \t]*$")
LIBRARY = re.compile(r"(?im)^[ \t]*\.lib\b")
NUMBER = re.compile(r"(?i)(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?[a-z]*")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
MULTIPLIER = re.compile(r"(?i)\sm\s*=")
VALUE_LINE = re.compile(r"^\S+\s+\S+\s+\S+\s+(\{[^}]*\}|\S+)(.*)$")


@dataclass(frozen=True)
class Tally:
    transistors: int = 0
    fins: int = 0
    capacitance_f: float = 0.0
    resistance_ohm: float = 0.0
    wire_capacitance_f: float = 0.0  # estimated wire loads: the layout's stand-in, no area of their own
    cells: int = 0
    cell_fins: int = 0
    cell_area_um2: float = 0.0

    def __add__(self, other):
        return Tally(*(mine + theirs for mine, theirs in zip(astuple(self), astuple(other))))

    @property
    def device_area_um2(self):
        return (self.fins - self.cell_fins) * FIN_GATE_AREA_UM2

    @property
    def capacitor_area_um2(self):
        return self.capacitance_f * 1e15 / CAPACITOR_FF_PER_UM2

    @property
    def resistor_area_um2(self):
        return self.resistance_ohm / 1e3 * RESISTOR_UM2_PER_KOHM

    @property
    def area_um2(self):
        return self.device_area_um2 + self.capacitor_area_um2 + self.resistor_area_um2 + self.cell_area_um2


# NETLIST TEXT

def expanded(text, folder, within=()):
    """The text with every .include replaced by the file it names, relative to folder."""
    if LIBRARY.search(text):
        raise MeasureError("a .lib section is not read here")

    def include(match):
        path = (Path(folder) / match[1].strip("'\"")).resolve()
        if not path.is_file():
            raise MeasureError(f"included file {match[1]} not found")
        if path in within:
            raise MeasureError(f"{path.name} includes itself")
        return expanded(path.read_text(), path.parent, within + (path,))

    return INCLUDE.sub(include, text)


def evaluate(expression, parameters):
    """(value, parameter names used) of a SPICE number or {expression}."""
    text = expression.strip()
    if text.startswith("{") != text.endswith("}"):
        raise MeasureError(f"unbalanced braces in {expression!r}")
    text = text.strip("{}").strip()

    def number(match):
        mantissa, exponent, scale = match[1], match[2] or "", (match[3] or "").lower()
        return repr(float(mantissa + exponent) * SCALE.get(scale, 1.0))

    try:
        tree = ast.parse(NUMBER.sub(number, text), mode="eval")
    except SyntaxError:
        raise MeasureError(f"cannot read the value {expression!r}") from None
    names = set()

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            names.add(node.id.lower())
            return float(parameters[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise MeasureError(f"cannot read the value {expression!r}")

    return value(tree.body), names


def typical_parameters():
    """The typical corner's scales, with every wire load at its schematic estimate."""
    return dict(kit.corners()[TYPICAL]["params"], wire=1.0)


# KIT CELLS

def lef_area_um2(cell):
    """Area of a kit cell from its SIZE in the flow's copy of the kit's cell LEF."""
    # The kit under PDK_ROOT has no LEF; the flow's asap7 platform carries it.
    if not os.environ.get("FLOW_HOME"):
        raise MeasureError("FLOW_HOME is not set, so the kit's cell LEF cannot be found")
    library = KIT_CELL.search(cell)[1].upper()
    folder = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lef"
    files = sorted(folder.glob(f"asap7sc7p5t_28_{library}_1x_*.lef"))
    if len(files) != 1:
        raise MeasureError(f"{len(files)} cell LEF files for library {library} under {folder}, one expected")
    size = re.search(rf"(?ims)^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", files[0].read_text())
    if not size:
        raise MeasureError(f"{files[0].name} has no SIZE for {cell}")
    return float(size[1]) * float(size[2])


# TALLY

def fin_count(line):
    fins = re.findall(r"(?i)\snfin\s*=\s*(\{[^}]*\}|\S+)", line)
    if len(fins) != 1:
        raise MeasureError(f"transistor without one nfin: {line!r}")
    value, _ = evaluate(fins[0], {})
    if value < 1 or value != int(value):
        raise MeasureError(f"nfin is not a whole number of fins: {line!r}")
    return int(value)


def passive_value(line, parameters):
    match = VALUE_LINE.match(line)
    if not match or "=" in match[1]:
        raise MeasureError(f"passive without a value: {line!r}")
    if MULTIPLIER.search(match[2]):
        raise MeasureError(f"multiplier m= is not counted: {line!r}")
    return evaluate(match[1], parameters)


def tallies(definitions, parameters):
    """weigh(line) for measure.hierarchy_total: a Tally for each device, None for a subcircuit to open."""

    def transistors(line):
        letter = line[0].lower()
        if letter == "x":
            return None
        return Tally(transistors=1, fins=fin_count(line)) if letter in "nm" else Tally()

    @functools.cache
    def kit_cell(name):
        if name not in definitions:
            raise MeasureError(f"kit cell {name} is not defined")
        inside = measure.hierarchy_total(definitions, definitions[name], transistors, Tally(), strict=True, path=(name,))
        return Tally(transistors=inside.transistors, fins=inside.fins, cells=1, cell_fins=inside.fins,
                     cell_area_um2=lef_area_um2(name))

    def weigh(line):
        letter = line[0].lower()
        if letter in "xnm" and MULTIPLIER.search(line):
            raise MeasureError(f"multiplier m= is not counted: {line!r}")
        if letter == "x":
            target = measure._instance_target(line)
            return kit_cell(target) if KIT_CELL.search(target) else None
        if letter in "nm":
            return Tally(transistors=1, fins=fin_count(line))
        if letter == "c":
            value, names = passive_value(line, parameters)
            return Tally(wire_capacitance_f=value) if "wire" in names else Tally(capacitance_f=value)
        if letter == "r":
            return Tally(resistance_ohm=passive_value(line, parameters)[0])
        if letter == ".":
            return Tally()
        raise MeasureError(f"no area rule for the device line {line!r}")

    return weigh


def blocks(netlist_text, folder=kit.ROOT, top="pcl_analog", parameters=None):
    """[(subcircuit, instances, Tally)] for each subcircuit top instantiates, in order of first use,
    then top's own lines as ("{top} itself", 0, Tally)."""
    definitions, _ = measure.subcircuits(expanded(netlist_text, folder))
    if top.lower() not in definitions:
        raise MeasureError(f"subcircuit {top} is not defined")
    weigh = tallies(definitions, parameters if parameters is not None else typical_parameters())
    groups, own = {}, []
    for line in definitions[top.lower()]:
        if line[0].lower() == "x":
            target = measure._instance_target(line)
            name = next(word for word in reversed(line.split()) if word.lower() == target)
            groups.setdefault(target, (name, []))[1].append(line)
        else:
            own.append(line)
    rows = []
    for name, lines in list(groups.values()) + [(f"{top} itself", own)]:
        total = measure.hierarchy_total(definitions, lines, weigh, Tally(), strict=True, path=(top.lower(),))
        rows.append((name, len(lines) if lines is not own else 0, total))
    return rows


# DESIGN

def design_netlist():
    """The analog top as the closed-loop deck includes it: leaves, levels and the kit cells."""
    leaves = sorted((kit.ROOT / "build" / "netlist").glob("pcl_*.spice"))
    if not leaves:
        raise MeasureError("build/netlist holds no leaf netlist: run `make netlist` first")
    levels = [kit.ROOT / "spice" / f"{level}.sp" for level in loop.LEVELS]
    return "".join(f".include {path}\n" for path in leaves + levels) + kit.cell_netlist(loop.KIT_CELLS)


HEADER = (f"{'block':<22} {'inst':>4} {'trans':>6} {'fins':>6} {'C fF':>8} {'R kohm':>9} {'wire fF':>8} "
          f"{'dev um2':>8} {'cap um2':>8} {'res um2':>8} {'cell um2':>8} {'area um2':>9}")


def row(name, count, tally):
    return (f"{name:<22} {count or '':>4} {tally.transistors:>6} {tally.fins:>6} {tally.capacitance_f * 1e15:>8.1f} "
            f"{tally.resistance_ohm / 1e3:>9.1f} {tally.wire_capacitance_f * 1e15:>8.2f} "
            f"{tally.device_area_um2:>8.2f} {tally.capacitor_area_um2:>8.1f} {tally.resistor_area_um2:>8.1f} "
            f"{tally.cell_area_um2:>8.3f} {tally.area_um2:>9.1f}")


def table(rows, title):
    rule = "-" * len(HEADER)
    total = row("total", sum(count for _, count, _ in rows), sum((tally for *_, tally in rows), Tally()))
    return "\n".join([title, HEADER, rule] + [row(*fields) for fields in rows] + [rule, total])


def main():
    text = design_netlist()
    analog = blocks(text)
    print(table(analog, "ANALOG AREA ESTIMATE, pcl_analog at typical (schematic; nothing is drawn)"))
    print()
    print(table(blocks(text, top="pcl_ring"), "pcl_ring by part"))
    print()
    print("Assumptions of the estimate:")
    print(f"- fin pitch {FIN_PITCH_UM * 1e3:g} nm and gate pitch {GATE_PITCH_UM * 1e3:g} nm, from the kit")
    print(f"- {FIN_GATE_OVERHEAD:g} x fin pitch x gate pitch = {FIN_GATE_AREA_UM2 * 1e6:.0f} nm2 a fin, one gate a device")
    # Kit cells inside a leaf (the ring supply's drivers) are counted with it.
    for cell in loop.KIT_CELLS:
        used = next((tally for name, _, tally in analog if name == cell), None)
        if used is None:
            continue
        pitches = used.cell_area_um2 / used.cell_fins / (FIN_PITCH_UM * GATE_PITCH_UM)
        print(f"- {cell}: LEF area {used.cell_area_um2 / used.cells:.4f} um2, {pitches:.2f} fin-gate pitches a fin")
    print(f"- capacitors at {CAPACITOR_FF_PER_UM2:g} fF/um2 and resistors at {RESISTOR_UM2_PER_KOHM:g} um2/kohm, "
          "our guesses: the kit has neither device")
    print("- wire loads are the schematic's stand-in for layout parasitics and take no area; "
          "nothing is counted for wiring between blocks, guard rings or spacing")
    total = sum((tally for *_, tally in analog), Tally())
    print(f"analog_area_estimate_um2 = {total.area_um2:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
