import math
import re
from pathlib import Path

import pytest

from pcl import area, kit, loop, ring, route
from pcl.measure import MeasureError

CASES = Path(__file__).parent / "cases"
MADEUP = (CASES / "route_ring_madeup.sp").read_text()


# KNOWN ANSWER

def test_madeup_ring_known_answer():
    nodes = route.estimate(MADEUP, ff_per_um=0.2, share=0.1)
    assert list(nodes) == ["n1", "n2"]

    # n1: 60 + 120 + 20 + 100 + 100 fF is 200 um2, a square of side 14.14 um
    one = nodes["n1"]
    assert one.capacitance_f == pytest.approx(400e-15, rel=1e-6, abs=0)
    assert one.area_um2 == pytest.approx(400 / area.CAPACITOR_FF_PER_UM2)
    assert one.length_um == pytest.approx(2 * math.sqrt(200.0))
    assert one.route_f == pytest.approx(0.2e-15 * 2 * math.sqrt(200.0), rel=1e-6, abs=0)
    assert one.bottom_plates == pytest.approx({"xb1.bot0": 6e-15, "xb1.bot1": 12e-15,
                                               "xf1.gate_a": 10e-15, "xf1.gate_b": 10e-15}, rel=1e-6, abs=0)

    # n2: 200 fF, and the ring's own capacitor is no bank's
    two = nodes["n2"]
    assert two.capacitance_f == pytest.approx(200e-15, rel=1e-6, abs=0)
    assert two.length_um == pytest.approx(20.0)
    assert two.route_f == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert two.bottom_plates == pytest.approx({"xb2.bot0": 6e-15, "xb2.bot1": 12e-15}, rel=1e-6, abs=0)


def test_route_grows_as_the_root_of_the_capacitance():
    doubled = MADEUP.replace("{60f*cscale}", "{120f*cscale}").replace("{120f*cscale}\nC6", "{240f*cscale}\nC6")
    doubled = doubled.replace("C6 node vss 20f", "C6 node vss 40f")
    plain, twice = route.estimate(MADEUP)["n2"], route.estimate(doubled)["n2"]
    assert twice.capacitance_f == pytest.approx(2 * plain.capacitance_f, rel=1e-6, abs=0)
    assert twice.length_um == pytest.approx(math.sqrt(2) * plain.length_um)
    assert sum(twice.bottom_plates.values()) == pytest.approx(2 * sum(plain.bottom_plates.values()))


def test_defaults_are_the_stated_assumptions():
    nodes = route.estimate(MADEUP)
    assert nodes["n2"].route_f == pytest.approx(20.0 * route.ROUTE_FF_PER_UM * 1e-15, rel=1e-6, abs=0)
    assert nodes["n2"].bottom_plates["xb2.bot1"] == pytest.approx(120e-15 * route.BOTTOM_PLATE_SHARE, rel=1e-6, abs=0)


def test_deck_lines_name_the_ring_instance_and_scale_with_cscale():
    lines = route.deck_lines(route.estimate(MADEUP, ff_per_um=0.2, share=0.1)).splitlines()
    assert "croute_n1 xring.n1 vss {5.65685e-15*cscale}" in lines
    assert "croute_n2 xring.n2 vss {4e-15*cscale}" in lines
    assert "cplate_xf1_gate_b xring.xf1.gate_b vss {1e-14*cscale}" in lines
    assert "cplate_xb2_bot1 xring.xb2.bot1 vss {1.2e-14*cscale}" in lines
    assert len([line for line in lines if line.startswith("c")]) == 2 + 6


def test_ring_deck_carries_the_run_loads(tmp_path):
    run = loop.Setup("tt", 0.7, tmp_path, Path("header.spice"), Path("cells.spice"))
    plain = ring.deck(run, 31, 63, 1.0, start={"v_fine": 0.3})
    assert "croute" not in plain and "cplate" not in plain
    run.loads = route.deck_lines(route.estimate(MADEUP))
    loaded = ring.deck(run, 31, 63, 1.0, start={"v_fine": 0.3})
    assert loaded.count("croute_") == 2 and loaded.count("cplate_") == 6
    assert loaded.index("croute_n1") < loaded.index(".tran")


# DESIGN NETLIST

def test_design_ring_nodes_carry_the_bank_and_fine_capacitors():
    cells = sorted((kit.ROOT / "build" / "netlist").glob("pcl_*.spice"))
    if not cells:
        raise MeasureError("build/netlist holds no leaf netlist: run `make netlist` first")
    text = "".join(path.read_text() for path in cells)
    nodes = route.estimate(text + (kit.ROOT / "spice" / "pcl_ring.sp").read_text())
    assert list(nodes) == ["n1", "n2", "n3"]

    # every capacitor of both cells that is not a wire load, from area's own tally
    parts = {name: tally for name, _, tally in area.blocks(text, top="pcl_band_bank", parameters=route.NOMINAL)
             + area.blocks(text, top="pcl_fine_array", parameters=route.NOMINAL)}
    expected = sum(tally.capacitance_f for tally in parts.values())
    for stage, node in enumerate(nodes.values(), 1):
        assert node.capacitance_f == pytest.approx(expected, rel=1e-6, abs=0)
        assert all(re.fullmatch(rf"x[bf]{stage}\.(bot\d|gate_[ab])", lower) for lower in node.bottom_plates)
        assert {f"xf{stage}.gate_a", f"xf{stage}.gate_b", f"xb{stage}.bot0"} <= set(node.bottom_plates)


# MISSING OR GARBLED

@pytest.mark.parametrize("name", ["pcl_ring", "pcl_band_bank", "pcl_fine_array"])
def test_missing_subcircuit_fails(name):
    text = re.sub(rf"(?ms)^\.subckt {name}\b.*?^\.ends\n", "", MADEUP)
    with pytest.raises(MeasureError, match="not defined"):
        route.estimate(text)


@pytest.mark.parametrize("old, new", [
    ("C2 node bot1 {120f*cscale}", "C2 node bot1 {120f*unknown}"),
    ("C2 node bot1 {120f*cscale}", "C2 node bot1 {120f*cscale"),
    ("C2 node bot1 {120f*cscale}", "C2 node bot1"),
    ("C2 node bot1 {120f*cscale}", "C2 node bot1 -120f"),
    ("xb2 n2 sw vtile vss pcl_band_bank", "xb2 n2 sw vss pcl_band_bank"),
])
def test_garbled_netlist_fails(old, new):
    assert old in MADEUP
    with pytest.raises(MeasureError):
        route.estimate(MADEUP.replace(old, new))


def test_ring_without_hung_capacitors_fails():
    text = MADEUP.replace("xb1 n1", "xb1 vss").replace("xf1 n1", "xf1 vss").replace("xb2 n2", "xb2 vss")
    with pytest.raises(MeasureError, match="no capacitor"):
        route.estimate(text)


def test_netlist_without_the_cells_fails(tmp_path):
    with pytest.raises(MeasureError, match="make netlist"):
        route.ring_netlist(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("* nothing\n")
    with pytest.raises(MeasureError, match="make netlist"):
        route.ring_netlist(tmp_path / "cells.spice")


@pytest.mark.parametrize("ff_per_um, share", [(0.0, 0.1), (-0.2, 0.1), (0.2, -0.05), (0.2, 1.0)])
def test_bad_assumptions_fail(ff_per_um, share):
    with pytest.raises(ValueError):
        route.estimate(MADEUP, ff_per_um=ff_per_um, share=share)
