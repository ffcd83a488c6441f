import os
import re
from pathlib import Path

import pytest

from pcl import area, kit, measure
from pcl.area import Tally, blocks
from pcl.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NOMINAL = {"cscale": 1.0, "rscale": 1.0, "wire": 1.0}
INVERTER_UM2 = 0.162 * 0.27


def madeup_rows(parameters=NOMINAL):
    text = (CASES / "area_top_madeup.sp").read_text()
    return {name: (count, tally) for name, count, tally in blocks(text, CASES, top="top_block", parameters=parameters)}


# KNOWN ANSWER

def test_repeated_instances_multiply_through_two_levels():
    rows = madeup_rows()
    assert list(rows) == ["mid_block", "INVx1_ASAP7_75t_R", "top_block itself"]

    count, mid = rows["mid_block"]
    assert count == 2
    assert (mid.transistors, mid.fins) == (14, 52)
    assert mid.capacitance_f == pytest.approx(2042e-15, rel=1e-6, abs=0)
    assert mid.wire_capacitance_f == pytest.approx(0.9e-15, rel=1e-6, abs=0)
    assert mid.resistance_ohm == pytest.approx(12e3)
    assert mid.device_area_um2 == pytest.approx(52 * area.FIN_PITCH_UM * area.GATE_PITCH_UM * area.FIN_GATE_OVERHEAD)

    _, own = rows["top_block itself"]
    assert own.resistance_ohm == pytest.approx(3.3e6)
    assert (own.transistors, own.capacitance_f) == (0, 0.0)


def test_kit_cell_takes_lef_area_and_drops_its_parasitics():
    count, cell = madeup_rows()["INVx1_ASAP7_75t_R"]
    assert count == 1
    assert (cell.transistors, cell.fins, cell.cells, cell.cell_fins) == (2, 6, 1, 6)
    assert cell.cell_area_um2 == pytest.approx(INVERTER_UM2)
    assert (cell.capacitance_f, cell.resistance_ohm, cell.device_area_um2) == (0.0, 0.0, 0.0)


def test_total_area_is_the_sum_of_its_parts():
    total = sum((tally for _, tally in madeup_rows().values()), Tally())
    assert (total.transistors, total.fins) == (16, 58)
    expected = (52 * area.FIN_GATE_AREA_UM2 + 2042 / area.CAPACITOR_FF_PER_UM2
                + 3312 * area.RESISTOR_UM2_PER_KOHM + INVERTER_UM2)
    assert total.area_um2 == pytest.approx(expected)


def test_scales_reach_ideal_passives_and_wire_loads_apart():
    _, mid = madeup_rows({"cscale": 2.0, "rscale": 0.5, "wire": 2.0})["mid_block"]
    assert mid.capacitance_f == pytest.approx(2 * (3 * 14e-15 + 1e-12), rel=1e-6, abs=0)
    assert mid.wire_capacitance_f == pytest.approx(6 * 0.15e-15 * 4, rel=1e-6, abs=0)
    assert mid.resistance_ohm == pytest.approx(6e3)


def test_values_with_suffixes():
    assert area.evaluate("3.3meg", {})[0] == pytest.approx(3.3e6)
    assert area.evaluate("2e-08", {})[0] == pytest.approx(2e-8)
    assert area.evaluate("{0.15f*cscale*wire}", NOMINAL) == (pytest.approx(0.15e-15, rel=1e-6, abs=0), {"cscale", "wire"})
    assert area.evaluate("{ 2000k * rscale / 2 }", NOMINAL)[0] == pytest.approx(1e6)


# KIT FIGURES

def test_pitches_match_the_kit():
    models = (kit.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_TT.pm").read_text()
    pitches = [float(value) for value in re.findall(r"(?i)\bfpitch\s*=\s*(\S+)", models)]
    assert pitches and pitches == pytest.approx([area.FIN_PITCH_UM * 1e-6] * len(pitches))
    lef = next(Path(os.environ["FLOW_HOME"], "platforms", "asap7", "lef").glob("asap7sc7p5t_28_R_1x_*.lef")).read_text()
    site = re.search(r"(?ms)^SITE asap7sc7p5t\s*$.*?SIZE\s+(\S+)\s+BY\s+(\S+)", lef)
    assert float(site[1]) == pytest.approx(area.GATE_PITCH_UM)


def test_design_counts_agree_with_count_devices():
    text = area.design_netlist()
    rows = blocks(text)
    flat = area.expanded(text, kit.ROOT)
    total = sum((tally for *_, tally in rows), Tally())
    assert total.transistors == measure.count_devices(flat, top="pcl_analog", strict=True)
    cells = {name: (count, tally) for name, count, tally in rows if tally.cells}
    assert {name: count for name, (count, _) in cells.items()} == {"INVx1_ASAP7_75t_R": 5, "BUFx2_ASAP7_75t_R": 7,
                                                                   "pcl_ring_supply": 1}
    assert cells["pcl_ring_supply"][1].cells == 3
    assert cells["INVx1_ASAP7_75t_R"][1].cell_area_um2 == pytest.approx(5 * INVERTER_UM2)


# MISSING OR GARBLED

LEAF = ".subckt top a b vss\n{}\n.ends\n"


@pytest.mark.parametrize("device", [
    "N1 a b vss vss nmos_rvt l=20n",
    "N1 a b vss vss nmos_rvt l=20n nfin=abc",
    "N1 a b vss vss nmos_rvt l=20n nfin=2.5",
    "N1 a b vss vss nmos_rvt l=20n nfin=0",
    "N1 a b vss vss nmos_rvt l=20n nfin=2 nfin=3",
    "N1 a b vss vss nmos_rvt l=20n nfin=2 m=4",
    "x1 a b vss leaf m=2",
    "x1 a b vss nowhere_cell",
    "C1 a b {5f*cscale",
    "C1 a b {5f*unknown}",
    "C1 a b c=5f",
    "R1 a b",
    "L1 a b 1n",
    "x1 vss vss a b NOPEx1_ASAP7_75t_R",
])
def test_garbled_device_fails(device):
    text = LEAF.format(device) + ".subckt leaf a b vss\nN1 a b vss vss nmos_rvt nfin=1\n.ends\n"
    text += ".subckt NOPEx1_ASAP7_75t_R VSS VDD A Y\nN1 Y A VSS VSS nmos_rvt nfin=1\n.ends\n"
    with pytest.raises(MeasureError):
        blocks(text, CASES, top="top", parameters=NOMINAL)


def test_missing_include_fails():
    text = ".include area_absent_madeup.spice\n" + LEAF.format("N1 a b vss vss nmos_rvt nfin=1")
    with pytest.raises(MeasureError, match="not found"):
        blocks(text, CASES, top="top", parameters=NOMINAL)


def test_missing_top_fails():
    with pytest.raises(MeasureError, match="not defined"):
        blocks((CASES / "area_top_madeup.sp").read_text(), CASES, top="pcl_analog", parameters=NOMINAL)
