import json
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from pcl import fitting, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "flow_sta_slow.txt").read_text()
FAST = (CASES / "flow_sta_fast.txt").read_text()
ROUTE = (CASES / "flow_route_log_excerpt.txt").read_text()
PLACED = (CASES / "flow_sta_cts_slow.txt").read_text()
TOPS = {"slow": 4.3745e9, "fast": 8.6147e9}
SAMPLERS = {"slow": 125.6, "fast": 51.5}
TWO_CYCLES_PS = {corner: 2e12 / top for corner, top in TOPS.items()}
CASE_BOUND_PS = 178.0  # the crossing bound the routed case reports were timed with
PLACED_BOUND_PS = 182.5
LIBRARY_SETUP = {"slow": 178.0 - 131.230, "fast": 178.0 - 147.533}  # the bound less the least required time


def timing(corner, insertion, output, setup=10.0, hold=5.0, library_setup=30.0):
    return flow.CornerTiming(corner=corner, setup_ps=setup, hold_ps=hold, insertion_ps=insertion, output_ps=output,
                             cells=100, area_um2=20.0, setup_library_ps=library_setup, ring_top_hz=TOPS[corner],
                             sampler_ps=SAMPLERS[corner])


def measured(text, corner, bound=CASE_BOUND_PS):
    return replace(flow.read_corner(text, corner, bound), ring_top_hz=TOPS[corner], sampler_ps=SAMPLERS[corner])


# CORNER REPORTS

def test_slow_report_known_answer():
    found = measured(SLOW, "slow")
    assert found.setup_ps == pytest.approx(-12.464)
    assert found.hold_ps == pytest.approx(49.612)
    assert found.insertion_ps == pytest.approx(67.018)  # the latest of the four edge pairs
    assert found.output_ps == pytest.approx(145.803)    # a_sample[0], the latest of the 14 bits
    assert (found.cells, found.area_um2) == (5864, pytest.approx(675.13))
    assert found.setup_library_ps == pytest.approx(LIBRARY_SETUP["slow"])
    assert found.margin_ps == pytest.approx(TWO_CYCLES_PS["slow"] - 67.018 - 145.803 - 125.6 - LIBRARY_SETUP["slow"])


def test_fast_report_known_answer():
    found = measured(FAST, "fast")
    assert (found.setup_ps, found.hold_ps) == (pytest.approx(83.349), pytest.approx(21.419))
    assert (found.insertion_ps, found.output_ps) == (pytest.approx(31.489), pytest.approx(64.705))
    assert found.margin_ps == pytest.approx(TWO_CYCLES_PS["fast"] - 31.489 - 64.705 - 51.5 - LIBRARY_SETUP["fast"])


def test_report_in_ns_is_scaled():
    found = flow.read_corner(SLOW.replace(" time 1ps", " time 1ns"), "slow", 178e3)
    assert found.setup_ps == pytest.approx(-12464.0)
    assert found.insertion_ps == pytest.approx(67018.0)


def test_swapped_corners_fail():
    with pytest.raises(flow.FlowError, match="made at the fast corner"):
        flow.read_corner(FAST, "slow", CASE_BOUND_PS)
    with pytest.raises(flow.FlowError, match="made at the slow corner"):
        flow.read_corner(SLOW, "fast", CASE_BOUND_PS)
    with pytest.raises(flow.FlowError, match="read the libraries"):
        flow.read_corner(FAST.replace("corner = fast", "corner = slow"), "slow", CASE_BOUND_PS)


def test_placed_report_known_answer():
    found = flow.read_corner(PLACED, "slow", PLACED_BOUND_PS, "cts")
    assert (found.setup_ps, found.hold_ps) == (pytest.approx(9.218), pytest.approx(61.091))
    assert found.insertion_ps == pytest.approx(38.178)  # fall to fall, the later of the two edge pairs
    assert found.output_ps == pytest.approx(151.534)    # a_sample[0]
    assert found.setup_library_ps == pytest.approx(PLACED_BOUND_PS - 160.752)
    assert (found.cells, found.area_um2) == (7443, pytest.approx(896.52))


@pytest.mark.parametrize("stage", ["cts", "place"])
def test_report_of_another_stage_fails(stage):
    with pytest.raises(flow.FlowError, match="made at the final stage"):
        flow.read_corner(SLOW, "slow", CASE_BOUND_PS, stage)
    with pytest.raises(flow.FlowError, match="made at the cts stage"):
        flow.read_corner(PLACED, "slow", PLACED_BOUND_PS, "final")


def test_report_without_its_stage_fails():
    with pytest.raises(flow.FlowError, match="values of the stage"):
        flow.read_corner(SLOW.replace("stage = final\n", ""), "slow", CASE_BOUND_PS)


@pytest.mark.parametrize("bound", [120.0, 1e6])
def test_crossing_bound_that_leaves_no_setup_fails(bound):
    with pytest.raises(flow.FlowError, match="setup"):
        flow.read_corner(SLOW, "slow", bound)


@pytest.mark.parametrize("header", flow.SECTIONS)
def test_missing_section_fails(header):
    text = "\n".join(line for line in SLOW.splitlines() if line != header)
    with pytest.raises(flow.FlowError):
        flow.read_corner(text, "slow", CASE_BOUND_PS)


@pytest.mark.parametrize("old, new", [
    ("worst slack max -12.464", "worst slack max INF"),
    ("worst slack min 49.612", "worst slack min"),
    (" time 1ps", " time 1fs"),
    (" 48.559  67.018 latency", " 48.559  67.018 lat"),
    ("Clock div_clk", "Clock ref_clk"),
    ("cells = 5864", "cells = many"),
    ("worst slack min 49.612", "worst slack max 49.612"),
])
def test_garbled_report_fails(old, new):
    assert old in SLOW
    with pytest.raises(flow.FlowError):
        flow.read_corner(SLOW.replace(old, new), "slow", CASE_BOUND_PS)


def test_lost_or_repeated_crossing_bit_fails():
    lines = SLOW.splitlines()
    row = next(line for line in lines if line.startswith("counter.b_sample[3]"))
    with pytest.raises(flow.FlowError, match="counter crossings"):
        flow.read_corner("\n".join(line for line in lines if line != row), "slow", CASE_BOUND_PS)
    with pytest.raises(flow.FlowError, match="counter crossings"):
        flow.read_corner(SLOW.replace(row, row + "\n" + row), "slow", CASE_BOUND_PS)


# FIGURES

@pytest.mark.parametrize("slow_output, fast_output", [(100.0, 60.0), (60.0, 150.0)])
def test_worst_margin_in_both_orders(slow_output, fast_output):
    slow, fast = timing("slow", 50.0, slow_output, setup=-3.0), timing("fast", 20.0, fast_output, hold=7.0)
    found = flow.figures(0, slow, fast)
    assert found["phase_rule_margin_slow_ps"] == pytest.approx(TWO_CYCLES_PS["slow"] - 50.0 - slow_output - 125.6 - 30.0)
    assert found["phase_rule_margin_fast_ps"] == pytest.approx(TWO_CYCLES_PS["fast"] - 20.0 - fast_output - 51.5 - 30.0)
    assert found["phase_rule_margin_ps"] == min(found["phase_rule_margin_slow_ps"], found["phase_rule_margin_fast_ps"])
    assert (found["setup_slack_slow_ns"], found["hold_slack_fast_ns"]) == (pytest.approx(-0.003), pytest.approx(0.007))
    assert (found["div_insertion_slow_ps"], found["div_insertion_fast_ps"]) == (50.0, 20.0)


def test_figures_with_swapped_corners_fail():
    with pytest.raises(flow.FlowError):
        flow.figures(0, timing("fast", 20.0, 60.0), timing("slow", 50.0, 100.0))


@pytest.mark.parametrize("slow_hold, fast_hold", [(-58.5, 12.0), (12.0, -35.4)])
def test_placed_figures_in_both_orders(slow_hold, fast_hold):
    slow, fast = timing("slow", 50.0, 100.0, setup=-3.0, hold=slow_hold), timing("fast", 20.0, 60.0, hold=fast_hold)
    found = flow.placed_figures(slow, fast)
    assert list(found) == ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                           "cells", "logic_area_um2"]
    assert found["hold_slack_slow_ns"] == pytest.approx(slow_hold / 1000)
    assert found["hold_slack_fast_ns"] == pytest.approx(fast_hold / 1000)
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.003)


def test_placed_figures_with_swapped_corners_fail():
    with pytest.raises(flow.FlowError):
        flow.placed_figures(timing("fast", 20.0, 60.0), timing("slow", 50.0, 100.0))


# DETAILED ROUTER

def test_route_violations_known_answer():
    assert flow.route_violations(ROUTE) == 0
    last = ROUTE.rindex("Number of violations = 0.")
    assert flow.route_violations(ROUTE[:last] + "Number of violations = 3." + ROUTE[last + 25:]) == 3


def test_route_log_without_end_or_count_fails():
    with pytest.raises(flow.FlowError, match="end of routing"):
        flow.route_violations(ROUTE.replace("Complete detail routing", "detail routing"))
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(ROUTE.replace("Number of violations", "violations"))


# THE MODEL'S DIV DELAY

def test_model_reads_slow_for_tt_and_ss_and_fast_for_ff(tmp_path, monkeypatch):
    path = tmp_path / "timing.json"
    flow.write_timing(path, tmp_path, {"slow": timing("slow", 60.0, 140.0), "fast": timing("fast", 30.0, 65.0)})
    monkeypatch.setattr(fitting, "FLOW_TIMING", path)
    assert fitting.div_delay("tt") == pytest.approx(200e-12, rel=1e-6, abs=0)
    assert fitting.div_delay("ss") == pytest.approx(200e-12, rel=1e-6, abs=0)
    assert fitting.div_delay("ff") == pytest.approx(95e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [None, "{garbled", json.dumps({"div_delay_s": {"fast": 95e-12}}),
                                  json.dumps({"div_delay_s": {"slow": "200 ps", "fast": 95e-12}})])
def test_model_without_a_slow_delay_fails(tmp_path, monkeypatch, text):
    path = tmp_path / "timing.json"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(fitting, "FLOW_TIMING", path)
    with pytest.raises(model.FitError):
        fitting.div_delay("ss")


def test_committed_timing_serves_every_corner():
    delays = {corner: fitting.div_delay(corner) for corner in ("tt", "ss", "ff")}
    assert delays["tt"] == delays["ss"] > delays["ff"] > 0


# CONSTRAINTS FROM MEASURED FIGURES

@pytest.mark.parametrize("order", [1, -1])
def test_constraints_take_the_fastest_top_and_the_tighter_bound(order):
    tops = dict(list({"slow": (4.3745e9, 125.6e-12), "fast": (8.6147e9, 51.5e-12)}.items())[::order])
    text, bound = flow.constraints(tops)
    assert "create_clock -name div_clk -period 928.6 " in text
    assert "-min 51.5 [get_ports {state[*]}]" in text and "-max 125.6 [get_ports {state[*]}]" in text
    assert bound == pytest.approx(2e12 / 8.6147e9 - 51.5, abs=0.06)
    assert f"[get_clocks ref_clk] {bound:.1f}" in text and "@DIV" not in text


def test_constraints_template_without_its_tokens_fails(tmp_path, monkeypatch):
    template = tmp_path / "pcl_ctrl.sdc"
    template.write_text(flow.SDC_TEMPLATE.read_text().replace("@CROSSING_PS@", "180"))
    monkeypatch.setattr(flow, "SDC_TEMPLATE", template)
    with pytest.raises(flow.FlowError, match="@CROSSING_PS@"):
        flow.constraints({"slow": (4.4e9, 125e-12), "fast": (8.6e9, 51e-12)})
