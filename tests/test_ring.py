import re
from pathlib import Path

import pytest

from pcl import loop, ring

VDD = 0.7


def paper_run(tmp_path):
    return loop.Setup("tt", VDD, tmp_path, Path("header.spice"), Path("cells.spice"))


def donor(band, code):
    state = {node: 0.1 for node in ring.STATE_NODES}
    state.update({"xring.n1": 0.6, "xring.n2": 0.2, "xring.n3": 0.35, "v_fine": 0.3})
    averages = {node: 0.12 for node in ring.SLOW_NODES}
    return ring.Read(band, code, 2e9, averages, state, 1.0)


# DECK

def test_deck_wires_codes_through_kit_cells(tmp_path):
    text = ring.deck(paper_run(tmp_path), 5, 42, 3.0, start={"v_fine": 0.46})
    assert len(re.findall(r"(?m)^xbinv\d vss vtile band\d sw\d INVx1_ASAP7_75t_R$", text)) == 5
    assert len(re.findall(r"(?m)^xfbuf\d vss vtile fine\d d\d BUFx2_ASAP7_75t_R$", text)) == 6
    levels = {int(i): float(volts) for i, volts in re.findall(r"(?m)^vband(\d) band_source\d 0 (\S+)$", text)}
    assert levels == {0: VDD, 1: 0.0, 2: VDD, 3: 0.0, 4: 0.0}
    levels = {int(i): float(volts) for i, volts in re.findall(r"(?m)^vfine(\d) fine_source\d 0 (\S+)$", text)}
    assert levels == {0: 0.0, 1: VDD, 2: 0.0, 3: VDD, 4: 0.0, 5: VDD}
    assert "xdac d0 d1 d2 d3 d4 d5 v_fine vtile vss pcl_dac6" in text
    assert "xoff vtile v_offa v_offb vss pcl_offset_div" in text
    assert re.search(r"(?m)^cspine clk_out vss \{20f\*cscale\}$", text)
    assert re.search(r"(?m)^rsupply supply vtile 0\.5$", text)
    assert ".ic v(v_fine)=0.460000" in text and "ikick" in text


def test_deck_wire_supply_and_start_options(tmp_path):
    text = ring.deck(paper_run(tmp_path), 31, 0, 2.0, wire=2, supply="vdroop vtile 0 0.665\n",
                     start={"xring.n1": 0.5}, kick=False)
    assert ".param wire=2" in text
    assert "vdroop vtile 0 0.665" in text and "vsupply" not in text
    assert "ikick" not in text
    wires = re.findall(r"(?m)^cw_\S+ \S+ vss (\S+)$", text)
    assert len(wires) == 15 and set(wires) == {"{0.15f*cscale*wire}"}


@pytest.mark.parametrize("band, code", [(32, 0), (-1, 0), (0, 64), (0, 1.5), (2.5, 3)])
def test_deck_refuses_bad_codes(tmp_path, band, code):
    with pytest.raises(ValueError):
        ring.deck(paper_run(tmp_path), band, code, 1.0, start={"v_fine": 0.0})


# CENTRED START

def test_centred_start_keeps_each_deviation(tmp_path, monkeypatch):
    levels = {node: 0.2 for node in ring.SLOW_NODES if not node.startswith("xring.xb")}
    levels["v_fine"] = 0.5
    monkeypatch.setattr(ring, "levels", lambda run, code: dict(levels))
    start = ring.centred_start(paper_run(tmp_path), donor(0b00110, 10), 0b00101, 20)
    assert start["v_fine"] == pytest.approx(0.5 + 0.3 - 0.12)
    assert start["xring.xf2.gate_b"] == pytest.approx(0.2 + 0.1 - 0.12)
    assert start["xring.n1"] == 0.6 and start["ring_clk"] == 0.1

    # Bit 2 stays, bit 0 turns its switch off, bit 1 turns its switch on.
    assert start["xring.xb1.bot2"] == 0.1
    assert start["xring.xb1.bot0"] == pytest.approx(VDD + 0.6 - VDD / 2)
    assert start["xring.xb2.bot0"] == pytest.approx(VDD + 0.2 - VDD / 2)
    assert "xring.xb1.bot1" not in start


def test_starting_solution_reads_named_nodes():
    log = ("Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
           "supply   0.7\nvtile   0.699843\nxdac.tap3   0.0328\nxbinv0.x_pm%a.1   2e-10\n"
           "n.xring.x1.n1#di   0.3\nvsupply#branch   -0.001\nband_source0   0\n\n\n\nNo. of Data Rows : 87\n")
    assert ring.starting_solution(log) == {"vtile": 0.699843, "xdac.tap3": 0.0328}
    assert ring.starting_solution("no table here") == {}


# SEARCH

def fake_ring(band, code):
    return 1.1e9 + 0.1e9 * band + 2.0e6 * code + 8e3 * code * code


def test_search_follows_the_band_rule(tmp_path, monkeypatch):
    asked = []

    def frequency(run, band, code, wire=1):
        asked.append((band, code))
        return fake_ring(band, code)

    monkeypatch.setattr(ring, "frequency", frequency)
    target = fake_ring(19, 40.3)
    band, fine, per_code = ring.search(paper_run(tmp_path), target)
    assert band == 19
    assert [point for point in asked[:5]] == [(16, 32), (24, 32), (20, 32), (18, 32), (19, 32)]
    assert fine == pytest.approx(40.3, abs=0.01)
    assert per_code == pytest.approx(fake_ring(19, 41) - fake_ring(19, 40))


def test_search_refuses_an_unreachable_target(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "frequency", lambda run, band, code, wire=1: fake_ring(band, code))
    with pytest.raises(RuntimeError, match="misses the target"):
        ring.search(paper_run(tmp_path), fake_ring(31, 63) * 1.05)


# TRANSISTOR RUNS

@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    run = loop.setup("tt", tmp_path_factory.mktemp("ring"))
    base = ring.settled(run, 15, 32)
    found = {(15, 32): base.hertz,
             (16, 32): ring.hop(run, base, 16, 32).hertz,
             (15, 42): ring.hop(run, base, 15, 42).hertz}
    for (band, code), hertz in found.items():
        print(f"tt band {band} code {code}: {hertz / 1e9:.5f} GHz")
    return found


def test_frequency_rises_with_band(ladder):
    assert ladder[16, 32] > 1.02 * ladder[15, 32]


def test_frequency_rises_with_code(ladder):
    assert ladder[15, 42] > 1.01 * ladder[15, 32]


# KICK

def slow_ring_runs(monkeypatch, hertz):
    """ring.simulate replaced by a sine at hertz; returns the stop times asked for."""
    import numpy as np
    asked = []

    def simulate(run, band, code, stop_ns, **options):
        asked.append(stop_ns)
        time = np.linspace(0, stop_ns * 1e-9, int(stop_ns * 200) + 1)
        return time, {"v(ring_clk)": VDD / 2 * (1 - np.cos(2 * np.pi * hertz * time))}, ""

    monkeypatch.setattr(ring, "levels", lambda run, code: {})
    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "finish", lambda run, band, code, wire, time, columns, log, rises: rises)
    return asked


def test_kick_doubles_its_run_for_a_slow_ring(tmp_path, monkeypatch):
    asked = slow_ring_runs(monkeypatch, 0.55e9)
    monkeypatch.setattr(ring, "_fine_guesses", {("header.spice", "cells.spice", VDD, 0): {"v_fine": 0.1}})
    rises = ring.kick(paper_run(tmp_path), 0, 0)
    assert asked == [ring.KICK_NS, 2 * ring.KICK_NS]
    assert rises.size == 3


def test_kick_fails_when_no_run_holds_three_edges(tmp_path, monkeypatch):
    asked = slow_ring_runs(monkeypatch, 0.05e9)
    monkeypatch.setattr(ring, "_fine_guesses", {("header.spice", "cells.spice", VDD, 0): {"v_fine": 0.1}})
    with pytest.raises(ring.measure.MeasureError, match="at least 3 needed"):
        ring.kick(paper_run(tmp_path), 0, 0)
    assert asked == [ring.KICK_NS * 2 ** k for k in range(ring.KICK_TRIES)]
