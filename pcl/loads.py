from dataclasses import dataclass

from . import kit

# CELLS OF THE LOGIC
# The asap7 platform's config.mk names no clock-tree buffer, so TritonCTS infers its own list. In the
# flow's clock-tree step (seed 42) it reports BUFx8 as the root buffer, and ref_clk's port drives that
# buffer alone. Each state bit is meant for the D pin of an asynchronous-reset flop (state_held), but
# the flow's hold repair puts a BUFx2 on every state port in front of it, so that buffer is the load.
DIV_CLK_BUFFER = "BUFx12f_ASAP7_75t_R"  # flow/pre_cts.tcl, at the centre of div_clk's registers
REF_CLK_ROOT = "BUFx8_ASAP7_75t_R"
STATE_BUFFER = "BUFx2_ASAP7_75t_R"
CELLS = (DIV_CLK_BUFFER, REF_CLK_ROOT, STATE_BUFFER)
LOCAL_WIRE = "0.15f"
# Four TSPC clock inputs and the prescaler's own clock wire, as charge an edge: 1.59 fF at tt,
# 1.46 fF at ss and 1.82 fF at ff. The ring deck and the dummy tap in pcl_ring carry it.
PRESCALER_CLOCK_LOAD = "1.6f"


@dataclass(frozen=True)
class Wire:
    length_um: float
    ohm_per_um: float
    farad_per_um: float

    @property
    def ohms(self):
        return self.length_um * self.ohm_per_um

    @property
    def farads(self):
        return self.length_um * self.farad_per_um


# WIRE ESTIMATES
# Resistance and capacitance a micron are the flow's own estimate for asap7 (set_wire_rc in the
# platform's setRC.tcl), clock nets apart from signal nets. Both clocks are taken from a port on the
# logic's edge to its middle, half the width and half the height of the 43.5 um die: the flow's
# placement at seed 42 puts ref_clk's root buffer 38.9 um from its port and div_clk's buffer 16.5 um.
# The state flops sit near their ports (about 10 um in that placement), so half the die's side is taken.
DIE_UM = 43.5
CLOCK_WIRE = Wire(DIE_UM, 51.3971, 0.144549e-15)
STATE_WIRE = Wire(DIE_UM / 2, 32.3151, 0.173323e-15)


def load(label, node, wire, cell, pin, others, supply, ground="vss"):
    """node through a pi model of wire into one input pin of a kit cell on the logic's supply.

    others connects the cell's remaining pins; a name "out" there becomes the cell's own output
    net, which carries a local wire."""
    far, out = f"load_{label}_in", f"load_{label}_out"
    connections = {"VDD": supply, "VSS": ground, pin: far}
    connections.update({name: out if net == "out" else supply if net == "supply" else net
                        for name, net in others.items()})
    half = wire.farads / 2 * 1e15
    return (f"* {label}: {cell} behind {wire.length_um:g} um of wire\n"
            f"rwire_{label} {node} {far} {{{wire.ohms:.4g}*rscale*wire}}\n"
            f"cwire_{label}_near {node} {ground} {{{half:.4g}f*cscale*wire}}\n"
            f"cwire_{label}_far {far} {ground} {{{half:.4g}f*cscale*wire}}\n"
            f"{kit.instance(f'xload_{label}', cell, connections)}\n"
            f"cw_load_{label}_out {out} {ground} {{{LOCAL_WIRE}*cscale*wire}}\n")


def div_clk_load(node, supply, ground="vss"):
    return load("div_clk", node, CLOCK_WIRE, DIV_CLK_BUFFER, "A", {"Y": "out"}, supply, ground)


def ref_clk_load(node, supply, ground="vss"):
    return load("ref_clk", node, CLOCK_WIRE, REF_CLK_ROOT, "A", {"Y": "out"}, supply, ground)


def state_load(index, node, supply, ground="vss"):
    return load(f"state{index}", node, STATE_WIRE, STATE_BUFFER, "A", {"Y": "out"}, supply, ground)


def logic_loads(supply, ground="vss", *, div_clk="div_clk", ref_clk="ref_clk", states=("s0", "s1", "s2", "s3")):
    """The logic's inputs as the analog outputs see them; leave a net out with None or no states."""
    parts = []
    if div_clk:
        parts.append(div_clk_load(div_clk, supply, ground))
    if ref_clk:
        parts.append(ref_clk_load(ref_clk, supply, ground))
    parts += [state_load(index, node, supply, ground) for index, node in enumerate(states)]
    return "".join(parts)
