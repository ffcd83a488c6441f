import importlib.util
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pcl import fitting, kit, loads, loop, measure, model, ngspice

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_run(tmp_path):
    return SimpleNamespace(corner="tt", vdd=VDD, folder=tmp_path, header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice")


def instances(text):
    """{instance: (nets, cell)} of the kit-cell instances in a deck."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xload_"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def pins(text, name):
    nets, cell = instances(text)[name]
    return dict(zip(kit.ports(cell), nets)), cell


# KIT INSTANCES

def test_instance_connects_pins_by_name_in_either_order():
    connections = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    assert kit.instance("x1", "BUFx12f_ASAP7_75t_R", connections) == "x1 vss vdd a y BUFx12f_ASAP7_75t_R"
    assert kit.instance("x1", "BUFx16f_ASAP7_75t_R", connections) == "x1 a vss vdd y BUFx16f_ASAP7_75t_R"


@pytest.mark.parametrize("connections", [{"A": "a", "VDD": "vdd", "VSS": "vss"},
                                         {"A": "a", "Y": "y", "Z": "z", "VDD": "vdd", "VSS": "vss"}])
def test_instance_refuses_a_missing_or_unknown_pin(connections):
    with pytest.raises(RuntimeError):
        kit.instance("x1", "BUFx8_ASAP7_75t_R", connections)


def test_unknown_cell_fails():
    with pytest.raises(RuntimeError):
        kit.ports("BUFx99_ASAP7_75t_R")


# LOAD LINES

def test_each_logic_input_drives_its_cell_through_its_wire():
    text = loads.logic_loads("vlogic")
    div, cell = pins(text, "xload_div_clk")
    assert cell == "BUFx12f_ASAP7_75t_R" and div["A"] == "load_div_clk_in" and div["VDD"] == "vlogic"
    ref, cell = pins(text, "xload_ref_clk")
    assert cell == "BUFx8_ASAP7_75t_R" and ref["A"] == "load_ref_clk_in"
    for index in range(4):
        buffer, cell = pins(text, f"xload_state{index}")
        assert cell == "BUFx2_ASAP7_75t_R" and buffer["A"] == f"load_state{index}_in"
        assert buffer["VDD"] == "vlogic" and buffer["Y"] == f"load_state{index}_out"
        assert f"rwire_state{index} s{index} load_state{index}_in " in text


def test_wire_values():
    text = loads.logic_loads("vlogic")
    # 43.5 um of clock wire at 51.4 Ohm and 0.1445 fF a micron; 21.75 um of signal wire at 32.3 Ohm and 0.1733 fF
    assert "rwire_div_clk div_clk load_div_clk_in {2236*rscale*wire}" in text
    assert "cwire_div_clk_near div_clk vss {3.144f*cscale*wire}" in text
    assert "cwire_ref_clk_far load_ref_clk_in vss {3.144f*cscale*wire}" in text
    assert "rwire_state2 s2 load_state2_in {702.9*rscale*wire}" in text
    assert "cwire_state2_far load_state2_in vss {1.885f*cscale*wire}" in text


def test_loads_can_leave_nets_out():
    text = loads.logic_loads("vdd", div_clk="j3", ref_clk=None, states=())
    assert list(instances(text)) == ["xload_div_clk"]
    assert "rwire_div_clk j3 load_div_clk_in" in text


def test_loads_charge_their_wire_and_pin(tmp_path):
    # Each input, driven with 20 ps edges, takes its wire's capacitance and about a fF of pin.
    (tmp_path / "cells.spice").write_text(kit.cell_netlist(loads.CELLS))
    (tmp_path / "header.spice").write_text(kit.header("tt"))
    sources = "".join(f"v{net} {net} 0 pulse(0 {VDD} 100p 20p 20p 230p 500p)\n"
                      for net in ("div_clk", "ref_clk", "s0"))
    deck = f"""* logic loads
.include {tmp_path / 'header.spice'}
.include {tmp_path / 'cells.spice'}
.param wire=1
vlogic vlogic 0 {VDD}
vground vss 0 0
{sources}{loads.logic_loads("vlogic", states=("s0",))}
.tran 0.5p 1.1n
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata loads.txt v(div_clk) i(vdiv_clk) i(vref_clk) i(vs0)
.endc
.end
"""
    ngspice.run(deck, tmp_path, "loads")
    names = ["v(div_clk)", "i(vdiv_clk)", "i(vref_clk)", "i(vs0)"]
    time, columns = measure.read_wrdata(tmp_path / "loads.txt", names)
    rise = (time > 0.6e-9) & (time < 0.85e-9)
    for current, wire in (("i(vdiv_clk)", loads.CLOCK_WIRE), ("i(vref_clk)", loads.CLOCK_WIRE),
                          ("i(vs0)", loads.STATE_WIRE)):
        farads = -np.trapezoid(columns[current][rise], time[rise]) / VDD
        assert wire.farads + 0.2e-15 < farads < wire.farads + 3e-15, current


# DECKS

def test_model_counting_deck_loads_the_outputs_with_the_logic(tmp_path):
    text = fitting.counting_deck(fake_run(tmp_path), "counting")
    assert set(instances(text)) == {"xload_div_clk", "xload_ref_clk"} | {f"xload_state{k}" for k in range(4)}
    assert "INVx1_ASAP7_75t_R" not in text
    assert "vlogic vlogic 0 0.7" in text.splitlines()


def test_prescaler_deck_loads_div_clk_with_its_buffer(tmp_path):
    text = bench("prescaler").deck(fake_run(tmp_path), 0, 6e9, "prescaler_0000")
    assert list(instances(text)) == ["xload_div_clk"]
    assert "rwire_div_clk j3 load_div_clk_in" in text
    assert "BUFx2_ASAP7_75t_R" not in text


def test_power_deck_loads_every_logic_input_on_its_own_supply(tmp_path):
    text, _ = bench("power").deck(fake_run(tmp_path), 27, 40, {}, 5.0, ["xref"])
    assert len(instances(text)) == 6
    assert all(pins(text, name)[0]["VDD"] == "vdigital" for name in instances(text))


def test_closed_loop_deck_loads_every_logic_input(tmp_path, monkeypatch):
    written = {}

    def run(deck, folder, name):
        written["deck"] = deck
        return ""

    cosim = tmp_path / "pcl_cosim.so"
    cosim.write_text("")
    monkeypatch.setattr(loop, "COSIM", cosim)
    monkeypatch.setattr(loop.ngspice, "run", run)
    averages = {node: 0.3 for node in loop.SLOW_NODES}
    loop.closed_loop(fake_run(tmp_path), loop.Preset(171, 23, 18.5, 1), 30.0, averages)
    text = written["deck"]
    assert set(instances(text)) == {"xload_div_clk", "xload_ref_clk"} | {f"xload_state{k}" for k in range(4)}
    assert pins(text, "xload_state3")[0]["VDD"] == "vlogic"
    assert "rwire_ref_clk ref_clk load_ref_clk_in" in text


# TAPS

def fins(cell):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    return {name: int(size) for name, size in re.findall(r"name=(N\d) model=\w+ l=20n nfin=(\d+)", text)}


def test_every_tap_has_the_same_first_stage_and_the_dummy_copies_the_divider_tap():
    divider, output = fins("pcl_div_buf"), fins("pcl_out_buf")
    assert divider["N1"] == divider["N2"] == output["N1"] == output["N2"]
    assert output["N3"] > divider["N3"]
    ring = (ROOT / "spice" / "pcl_ring.sp").read_text()
    assert "xdummy n3 spare vring vtile vss pcl_div_buf" in ring.splitlines()
    assert f"cspare spare vss {{{loads.PRESCALER_CLOCK_LOAD}*cscale}}" in ring.splitlines()


def test_kit_cells_asked_twice_come_once():
    text = kit.cell_netlist(["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"])
    assert text.count(".subckt BUFx2_ASAP7_75t_R ") == 1 and text.count(".subckt INVx1_ASAP7_75t_R ") == 1
