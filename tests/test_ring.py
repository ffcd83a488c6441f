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
    assert len(re.findall(r"(?m)^xbinv\d vss vring band\d sw\d INVx1_ASAP7_75t_R$", text)) == 5
    assert len(re.findall(r"(?m)^xfbuf\d vss vtile fine\d d\d BUFx2_ASAP7_75t_R$", text)) == 6
    levels = {int(i): float(volts) for i, volts in re.findall(r"(?m)^vband(\d) band_source\d 0 (\S+)$", text)}
    assert levels == {0: VDD, 1: 0.0, 2: VDD, 3: 0.0, 4: 0.0}
    levels = {int(i): float(volts) for i, volts in re.findall(r"(?m)^vfine(\d) fine_source\d 0 (\S+)$", text)}
    assert levels == {0: 0.0, 1: VDD, 2: 0.0, 3: VDD, 4: 0.0, 5: VDD}
    assert "xdac d0 d1 d2 d3 d4 d5 v_fine vring vss pcl_dac6" in text
    assert "xoff vring v_offa v_offb vss pcl_offset_div" in text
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
    assert len(wires) == 17 and set(wires) == {"{0.15f*cscale*wire}"}


def test_deck_drives_the_gate_through_a_kit_buffer_and_guesses_its_latches(tmp_path):
    text = ring.deck(paper_run(tmp_path), 31, 63, 1.0, start={"v_fine": 0.46}, enable="pwl(0 0.7 1n 0)")
    assert re.search(r"(?m)^venable enable_source 0 pwl\(0 0\.7 1n 0\)$", text)
    assert re.search(r"(?m)^xenbuf vss vtile clk_en en BUFx2_ASAP7_75t_R$", text)
    assert re.search(r"(?m)^xring sw0 sw1 sw2 sw3 sw4 v_fine v_offa v_offb en ring_clk clk_out vring vtile vss pcl_ring$", text)
    guess = re.search(r"(?m)^\.nodeset (.*)$", text)[1]
    assert "v(xring.xgate.q2)=0.7" in guess and "v(xring.xgate.enb)=0" in guess
    held = ring.deck(paper_run(tmp_path), 31, 63, 1.0, start={"v_fine": 0.46, "xring.xgate.q2": 0.7}, kick=False)
    assert ".nodeset" not in held
    assert re.search(r"(?m)^venable enable_source 0 0\.7$", held)


def test_deck_rails_follow_the_mode(tmp_path):
    run = paper_run(tmp_path)
    start = {"v_fine": 0.35}
    adaptive = ring.deck(run, 20, 32, 2.0, start=start)
    assert re.search(r"(?m)^vfallback fallback_source 0 0$", adaptive)
    assert re.search(r"(?m)^xsupply fallback vtile vclk vring vss pcl_ring_supply$", adaptive)
    assert re.search(r"(?m)^rclock clock_supply vclk 0\.5$", adaptive)
    assert re.search(r"(?m)^xring( \S+){11} vring vtile vss pcl_ring$", adaptive)
    run.mode = "fallback"
    fallback = ring.deck(run, 20, 32, 2.0, start=start)
    assert re.search(rf"(?m)^vfallback fallback_source 0 {VDD}$", fallback)
    run.mode = "bare"
    bare = ring.deck(run, 20, 32, 2.0, start=start)
    assert "pcl_ring_supply" not in bare and re.search(r"(?m)^vbare vtile vring 0$", bare)
    run.mode = "sideways"
    with pytest.raises(ValueError):
        ring.deck(run, 20, 32, 2.0, start=start)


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
    assert start["xring.xb1.bot0"] == pytest.approx(VDD / 2 + 0.6 - VDD / 2)
    assert start["xring.xb2.bot0"] == pytest.approx(VDD / 2 + 0.2 - VDD / 2)
    assert "xring.xb1.bot1" not in start


def test_band_guesses_set_hold_taps_of_changed_bits_only(tmp_path):
    guess = ring.band_guesses(paper_run(tmp_path), {}, 0b00110, 0b00101)
    assert guess["xring.xb3.hold0"] == pytest.approx(VDD) and guess["sw0"] == 0.0
    assert guess["xring.xb1.hold1"] == 0.0 and guess["xring.xb2.bot1"] == 0.0 and guess["sw1"] == pytest.approx(VDD)
    assert not any(name.endswith(("hold2", "bot2", "bot0")) for name in guess)


def test_starting_solution_reads_named_nodes():
    log = ("Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
           "supply   0.7\nvtile   0.699843\nxdac.tap3   0.0328\nxbinv0.x_pm%a.1   2e-10\n"
           "n.xring.x1.n1#di   0.3\nvsupply#branch   -0.001\nband_source0   0\n\n\n\nNo. of Data Rows : 87\n")
    assert ring.starting_solution(log) == {"vtile": 0.699843, "xdac.tap3": 0.0328}
    assert ring.starting_solution("no table here") == {}


# SEARCH

def fake_ring(band, code):
    return 1.1e9 + 0.1e9 * band + 2.0e6 * code + 8e3 * code * code


def fake_reads(monkeypatch, short=1.0):
    """ring.frequency and ring.band_trial replaced by fake_ring, the band trial's short read scaled by
    short; returns the (band, code, donor, kind) of every read, kind being "trial" for a band trial's
    short read and "settled" for a settled read."""
    asked, reads = [], []

    def frequency(run, band, code, wire=1, donor=None):
        asked.append((band, code, donor and (donor.band, donor.code), "settled"))
        reads.append(ring.Read(band, code, fake_ring(band, code), {}, {}, 1.0))
        return reads[-1].hertz

    def band_trial(run, band, code, donor=None):
        asked.append((band, code, donor and (donor.band, donor.code), "trial"))
        return ring.Read(band, code, short * fake_ring(band, code), {}, {}, 1.0)

    monkeypatch.setattr(ring, "frequency", frequency)
    monkeypatch.setattr(ring, "band_trial", band_trial)
    monkeypatch.setattr(ring, "earlier_reads", lambda run, wire=1: list(reads))
    return asked


def test_search_follows_the_band_rule(tmp_path, monkeypatch):
    asked = fake_reads(monkeypatch)
    target = fake_ring(19, 40.3)
    band, fine, per_code = ring.search(paper_run(tmp_path), target)
    assert band == 19
    assert [(band, code) for band, code, _, _ in asked[:5]] == [(16, 32), (24, 32), (20, 32), (18, 32), (19, 32)]
    assert {kind for _, _, _, kind in asked[:5]} == {"trial"}
    assert {(band, kind) for band, _, _, kind in asked[5:]} == {(19, "settled")}
    assert fine == pytest.approx(40.3, abs=0.01)
    assert per_code == pytest.approx(fake_ring(19, 41) - fake_ring(19, 40))


def test_search_starts_each_later_trial_from_the_nearest_read(tmp_path, monkeypatch):
    asked = fake_reads(monkeypatch)
    ring.search(paper_run(tmp_path), fake_ring(19, 40.3))
    assert [read[:3] for read in asked[:8]] == [(16, 32, None), (24, 32, (16, 32)), (20, 32, (16, 32)),
                                                (18, 32, (16, 32)), (19, 32, (18, 32)), (19, 32, (19, 32)),
                                                (19, 0, (19, 32)), (19, 63, (19, 32))]
    assert all(donor is not None for _, _, donor, _ in asked[1:])


@pytest.mark.parametrize("short", [0.995, 1.0, 1.005])
def test_search_settles_only_a_trial_near_the_target(tmp_path, monkeypatch, short):
    asked = fake_reads(monkeypatch, short)
    target = fake_ring(19, 60)  # 0.74% under band 20's fine 32, 2.4% over band 19's
    assert ring.search(paper_run(tmp_path), target)[0] == 19
    assert [read[:2] for read in asked if read[3] == "settled" and read[1] == 32] == [(20, 32)]


def test_search_refuses_an_unreachable_target(tmp_path, monkeypatch):
    fake_reads(monkeypatch)
    with pytest.raises(RuntimeError, match="misses the target"):
        ring.search(paper_run(tmp_path), fake_ring(31, 63) * 1.05)


# DONORS

def test_nearest_takes_the_closest_band_before_the_closest_code():
    near_band, near_code = donor(18, 0), donor(14, 31)
    for reads in ([near_band, near_code], [near_code, near_band]):
        assert ring.nearest(reads, 17, 32) is near_band
    same_band = [donor(17, 60), donor(17, 40)]
    for reads in (same_band, same_band[::-1]):
        assert ring.nearest(reads, 17, 32).code == 40


def test_nearest_breaks_a_tie_the_same_way_in_either_order():
    below, above = donor(16, 32), donor(20, 32)
    for reads in ([below, above], [above, below]):
        assert ring.nearest(reads, 18, 32) is below
    lower, higher = donor(18, 30), donor(18, 34)
    for reads in ([lower, higher], [higher, lower]):
        assert ring.nearest(reads, 18, 32) is lower


@pytest.mark.parametrize("reads, band, code", [([], 16, 32), ([donor(16, 32)], 32, 0), ([donor(16, 32)], 3, 64)])
def test_nearest_refuses_no_reads_and_bad_codes(reads, band, code):
    with pytest.raises(ValueError):
        ring.nearest(reads, band, code)


def test_expected_hertz_steps_by_band_and_code():
    start = donor(16, 32)
    assert ring.expected_hertz(start, 16, 32) == pytest.approx(2e9)
    assert ring.expected_hertz(start, 24, 32) == pytest.approx(2e9 * ring.BAND_STEP ** 8)
    assert ring.expected_hertz(start, 8, 32) == pytest.approx(2e9 / ring.BAND_STEP ** 8)
    assert ring.expected_hertz(start, 16, 0) == pytest.approx(2e9 / ring.CODE_STEP ** 32)
    assert ring.expected_hertz(start, 17, 33) == pytest.approx(2e9 * ring.BAND_STEP * ring.CODE_STEP)
    assert 1.5 < ring.expected_hertz(start, 24, 32) / 2e9 < 1.7


@pytest.mark.parametrize("hertz, band, code", [(0.0, 16, 32), (float("nan"), 16, 32), (2e9, 16, 64), (2e9, -1, 0)])
def test_expected_hertz_refuses_bad_input(hertz, band, code):
    start = donor(16, 32)
    start.hertz = hertz
    with pytest.raises(ValueError):
        ring.expected_hertz(start, band, code)


def test_earlier_reads_keep_to_the_run_corner_and_wire(tmp_path, monkeypatch):
    run = paper_run(tmp_path)
    here = (str(tmp_path.resolve()), "header.spice")
    other = tmp_path / "other"
    cache = {(*here, "tt", 16, 32, 1, 60, "adaptive"): donor(16, 32),
             (*here, "tt", 20, 32, 1, 120, "adaptive"): donor(20, 32),
             (*here, "tt", 24, 32, 2, 60, "adaptive"): donor(24, 32),
             (*here, "tt", 12, 32, 1, 60, "fallback"): donor(12, 32),
             (*here, "ss", 8, 32, 1, 60, "adaptive"): donor(8, 32),
             (str(other.resolve()), "header.spice", "tt", 4, 32, 1, 60, "adaptive"): donor(4, 32)}
    monkeypatch.setattr(ring, "_settled", cache)
    assert sorted(read.band for read in ring.earlier_reads(run)) == [16, 20]
    assert [read.band for read in ring.earlier_reads(run, wire=2)] == [24]
    run.mode = "fallback"
    assert [read.band for read in ring.earlier_reads(run)] == [12]


# DONOR STARTS

def test_donor_shape_runs_again_longer_when_too_short(tmp_path, monkeypatch):
    asked = []

    def hop(run, start, band, code, **options):
        asked.append(options)
        if len(asked) < 3:
            raise ring.measure.MeasureError(f"{options['name']}: 1 cycles after the first, 2 needed")
        return "shaped"

    monkeypatch.setattr(ring, "hop", hop)
    assert ring.donor_shape(paper_run(tmp_path), donor(16, 32), 24, 32) == "shaped"
    assert [options["slower"] for options in asked] == pytest.approx([ring.HOP_MARGIN * 1.5 ** k for k in range(3)])
    assert asked[0]["period"] == pytest.approx(1 / (2e9 * ring.BAND_STEP ** 8))
    assert all(options["bank_guess"] for options in asked)
    assert len({options["name"] for options in asked}) == 3


def test_donor_shape_gives_up_after_its_retries(tmp_path, monkeypatch):
    def hop(run, start, band, code, **options):
        raise ring.measure.MeasureError("0 cycles after the first, 2 needed")

    monkeypatch.setattr(ring, "hop", hop)
    with pytest.raises(ring.measure.MeasureError, match="cycles after the first"):
        ring.donor_shape(paper_run(tmp_path), donor(16, 32), 24, 32)


def test_donor_shape_passes_other_failures_at_once(tmp_path, monkeypatch):
    asked = []

    def hop(run, start, band, code, **options):
        asked.append(options)
        raise ring.measure.MeasureError("ngspice printed no total analysis time")

    monkeypatch.setattr(ring, "hop", hop)
    with pytest.raises(ring.measure.MeasureError, match="analysis time"):
        ring.donor_shape(paper_run(tmp_path), donor(16, 32), 24, 32)
    assert len(asked) == 1


def fake_starts(monkeypatch):
    """kick, donor_shape and hop replaced; returns the starts asked for."""
    asked = []

    def kick(run, band, code, wire=1):
        asked.append("kick")
        return donor(band, code)

    def donor_shape(run, start, band, code, prefix="shape"):
        asked.append(("donor", start.band, start.code) + ((prefix,) if prefix != "shape" else ()))
        return donor(band, code)

    def hop(run, start, band, code, **options):
        asked.append("hop")
        return ring.Read(band, code, 1e9 + band, {}, {}, 1.0)

    monkeypatch.setattr(ring, "_settled", {})
    monkeypatch.setattr(ring, "kick", kick)
    monkeypatch.setattr(ring, "donor_shape", donor_shape)
    monkeypatch.setattr(ring, "hop", hop)
    return asked


def test_band_trial_is_the_shaping_run_alone(tmp_path, monkeypatch):
    asked = fake_starts(monkeypatch)
    run = paper_run(tmp_path)
    assert ring.band_trial(run, 16, 32).hertz == pytest.approx(1e9 + 16)
    assert ring.band_trial(run, 24, 32, donor(16, 32)).band == 24
    assert asked == ["kick", "hop", ("donor", 16, 32, "trial")]
    assert ring._settled == {} and run.runs == []


def test_settled_starts_from_rest_without_a_donor(tmp_path, monkeypatch):
    asked = fake_starts(monkeypatch)
    ring.settled(paper_run(tmp_path), 16, 32)
    assert asked == ["kick", "hop", "hop"]


def test_settled_starts_from_a_donor_and_caches_the_read(tmp_path, monkeypatch):
    asked = fake_starts(monkeypatch)
    run = paper_run(tmp_path)
    read = ring.settled(run, 24, 32, donor=donor(16, 32))
    assert asked == [("donor", 16, 32), "hop"]
    assert ring.settled(run, 24, 32) is read and len(asked) == 2
    assert run.runs == [(24, 32, read.hertz)]


def test_settled_refuses_a_donor_at_another_wire(tmp_path, monkeypatch):
    fake_starts(monkeypatch)
    start = donor(16, 32)
    start.wire = 2
    with pytest.raises(ValueError, match="wire"):
        ring.settled(paper_run(tmp_path), 24, 32, donor=start)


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

