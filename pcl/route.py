import math
from dataclasses import dataclass
from pathlib import Path

from . import area, kit, measure
from .measure import MeasureError

# ASSUMPTIONS
# M2 of the flow's asap7 platform (setRC.tcl, correlated on routed designs), the larger of the two
# lower routing layers: M3 reads 0.154 fF/um and M1 is the cells' own layer.
ROUTE_FF_PER_UM = 0.1845
# The lower plate of a metal finger capacitor sees the layers below it. We take the top of the usual
# 5 to 10%, since this is a margin figure, and place that plate on the switch or gate side so the
# ring node does not carry it.
BOTTOM_PLATE_SHARE = 0.10

CELLS = ("pcl_band_bank", "pcl_fine_array")
GROUND = "vss"
TOP = "pcl_ring"
INSTANCE = "xring"  # pcl_ring's instance in the ring deck
NOMINAL = {"cscale": 1.0, "rscale": 1.0, "wire": 1.0}


@dataclass(frozen=True)
class Node:
    name: str
    capacitors: tuple  # (instance, capacitor, lower plate node, farads) at nominal scales
    area_um2: float
    length_um: float
    route_f: float
    bottom_plates: dict  # {node: farads} at nominal scales

    @property
    def capacitance_f(self):
        return sum(farads for *_, farads in self.capacitors)


# NETLIST TEXT

def ports(netlist_text):
    """{subcircuit: [port names]} in lower case."""
    found = {}
    for line in measure._logical_lines(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"subcircuit without a name: {line!r}")
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def hung_capacitors(netlist_text, top=TOP):
    """{net of top: [(instance, capacitor, lower plate node, farads)]} for every capacitor of an
    instance of CELLS with one plate on a net of top and the other elsewhere.

    Wire loads are left out. The lower plate node is the instance's internal node, or the top's
    net where it is a port; a plate on the ground is None."""
    definitions, _ = measure.subcircuits(netlist_text)
    pins = ports(netlist_text)
    missing = [name for name in (top,) + CELLS if name not in definitions]
    if missing:
        raise MeasureError(f"subcircuit {', '.join(missing)} is not defined")

    found = {}
    for line in definitions[top]:
        if line[0].lower() != "x" or measure._instance_target(line) not in CELLS:
            continue
        cell = measure._instance_target(line)
        words = [word.lower() for word in line.split() if "=" not in word]
        instance, nets = words[0], words[1:-1]
        if len(nets) != len(pins[cell]):
            raise MeasureError(f"{instance} has {len(nets)} nets for the {len(pins[cell])} ports of {cell}")
        outside = dict(zip(pins[cell], nets))
        for element in definitions[cell]:
            if element[0].lower() != "c":
                continue
            fields = element.split()
            if len(fields) < 4:
                raise MeasureError(f"capacitor without two nodes and a value: {element!r}")
            value, names = area.passive_value(element, NOMINAL)
            if "wire" in names:
                continue
            if not value > 0:
                raise MeasureError(f"capacitor without a positive value: {element!r}")
            plates = [plate.lower() for plate in fields[1:3]]
            upper = [plate for plate in plates if plate in outside and outside[plate] != GROUND]
            if not upper:
                continue
            lower = plates[1] if plates[0] == upper[0] else plates[0]
            if lower in outside:
                lower = None if outside[lower] == GROUND else outside[lower]
            else:
                lower = f"{instance}.{lower}"
            found.setdefault(outside[upper[0]], []).append((instance, fields[0].lower(), lower, value))
    if not found:
        raise MeasureError(f"no capacitor of {', '.join(CELLS)} hangs on a net of {top}")
    return found


# ESTIMATE

def estimate(netlist_text, top=TOP, ff_per_um=ROUTE_FF_PER_UM, share=BOTTOM_PLATE_SHARE):
    """{net: Node}: the route that joins the capacitors hung on each net of top, and their lower plates.

    The capacitors of a net are taken as one square of their total area beside the stage, and the
    route as half its perimeter: one side across the plates, one to the next stage, whose own square
    sits beside it."""
    if not ff_per_um > 0 or not 0 <= share < 1:
        raise ValueError(f"route at {ff_per_um!r} fF/um and a lower plate share of {share!r} give no estimate")
    nodes = {}
    for net, capacitors in sorted(hung_capacitors(netlist_text, top).items()):
        total_ff = sum(farads for *_, farads in capacitors) * 1e15
        square_um2 = total_ff / area.CAPACITOR_FF_PER_UM2
        length_um = 2 * math.sqrt(square_um2)
        plates = {}
        for _, _, lower, farads in capacitors:
            if lower is not None:
                plates[lower] = plates.get(lower, 0.0) + share * farads
        nodes[net] = Node(net, tuple(capacitors), square_um2, length_um, length_um * ff_per_um * 1e-15, plates)
    return nodes


def deck_lines(nodes, instance=INSTANCE):
    """Deck lines that add each route and lower plate share to vss, scaled with cscale like the wire loads."""
    lines = ["* ROUTE ESTIMATE\n"]
    for net, node in nodes.items():
        lines.append(f"croute_{net} {instance}.{net} vss {{{node.route_f:.6g}*cscale}}\n")
        for lower, farads in node.bottom_plates.items():
            lines.append(f"cplate_{lower.replace('.', '_')} {instance}.{lower} vss {{{farads:.6g}*cscale}}\n")
    return "".join(lines)


def summary(nodes):
    """One line a net, at nominal scales."""
    return [f"route {net}: {node.capacitance_f * 1e15:.1f} fF of capacitors, {node.area_um2:.1f} um2, "
            f"{node.length_um:.1f} um, {node.route_f * 1e15:.2f} fF; lower plates "
            f"{sum(node.bottom_plates.values()) * 1e15:.2f} fF on {len(node.bottom_plates)} nodes"
            for net, node in nodes.items()]


def ring_netlist(cells):
    """The leaf netlists as the ring deck includes them, with the ring level from spice/."""
    text = Path(cells).read_text() if Path(cells).is_file() else ""
    if f".subckt {CELLS[0]}" not in text.lower():
        raise MeasureError(f"{cells} holds no {CELLS[0]}: run `make netlist` first")
    return text + (kit.ROOT / "spice" / f"{TOP}.sp").read_text()
