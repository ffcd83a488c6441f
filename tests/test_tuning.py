import csv
import math
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pcl import loop, measure, ngspice, ring
from pcl.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tuning_bench", ROOT / "benches" / "tuning.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def curve(band, scale=1.0):
    """A made-up band: 1/f falls by a fixed step a band, and fine adds a bent curve."""
    base = 1 / (0.9e-9 - 0.022e-9 * band)
    return [scale * base * (1 + 0.002 * code + 1e-5 * code * code) for code in bench.CODES]


def made_up_table():
    return {band: curve(band) for band in range(bench.BANDS)}


# OVERLAP

def test_overlap_known_answer():
    overlaps = measure.band_overlaps([1.0, 1.5, 2.1], [2.0, 2.6, 3.3])
    assert overlaps == pytest.approx([0.5 / 1.1, 0.5 / 1.2])


def test_overlap_takes_the_larger_span_in_both_orders():
    # The same pair with the wide band below or above gives the same share.
    assert measure.band_overlaps([1.0, 1.5], [3.0, 2.5]) == pytest.approx([0.75])
    assert measure.band_overlaps([1.0, 2.0], [2.0, 4.0]) == pytest.approx([0.0])
    assert measure.band_overlaps([1.0, 1.5], [2.0, 3.5]) == pytest.approx([0.25])


def test_overlap_is_negative_for_a_gap():
    assert measure.band_overlaps([1.0, 2.5], [2.0, 3.5]) == pytest.approx([-0.5])


@pytest.mark.parametrize("bottoms, tops, message", [
    ([1.0], [2.0], "at least 2"),
    ([1.0, 1.5, 2.0], [2.0, 2.5], "band bottoms and"),
    ([1.0, np.nan], [2.0, 2.5], "not finite"),
    ([1.0, 2.5], [2.0, 2.5], "does not rise"),
    ([[1.0, 1.5]], [[2.0, 2.5]], "list"),
    (["1.0", "x"], [2.0, 2.5], "not a number"),
])
def test_overlap_garbled_fails(bottoms, tops, message):
    with pytest.raises(MeasureError, match=message):
        measure.band_overlaps(bottoms, tops)


# FINE GAIN

def test_gain_ratio_known_answer_in_both_orders():
    assert measure.segment_gains([6, 16, 27], [1.0e9, 1.01e9, 1.032e9]) == pytest.approx([1e6, 2e6])
    assert measure.gain_ratio([6, 16, 27], [1.0e9, 1.01e9, 1.032e9]) == pytest.approx(2.0)
    assert measure.gain_ratio([6, 16, 27], [1.0e9, 1.02e9, 1.031e9]) == pytest.approx(2.0)
    assert measure.gain_ratio([6, 19, 32, 44, 57], [1.0e9, 1.013e9, 1.026e9, 1.038e9, 1.051e9]) == pytest.approx(1.0)


def test_gain_ratio_uses_the_segment_length():
    # Equal frequency steps over segments of 10 and 20 codes are gains a factor of 2 apart.
    assert measure.gain_ratio([0, 10, 30], [1.0e9, 1.1e9, 1.2e9]) == pytest.approx(2.0)


@pytest.mark.parametrize("codes, hertz, message", [
    ([6, 16], [1.0e9, 1.1e9], "two segments"),
    ([6, 16, 27], [1.0e9, 1.1e9], "codes and"),
    ([6, 16, 16], [1.0e9, 1.1e9, 1.2e9], "do not increase"),
    ([16, 6, 27], [1.0e9, 1.1e9, 1.2e9], "do not increase"),
    ([6, 16, 27], [1.0e9, 1.1e9, 1.1e9], "not positive"),
    ([6, 16, 27], [1.2e9, 1.1e9, 1.3e9], "not positive"),
    ([6, 16, 27], [1.0e9, np.inf, 1.2e9], "not finite"),
    ([], [], "at least 2"),
])
def test_gain_ratio_garbled_fails(codes, hertz, message):
    with pytest.raises(MeasureError, match=message):
        measure.gain_ratio(codes, hertz)


def test_worst_picks_in_both_orders():
    assert measure.worst([0.5, 0.4, 0.6]) == (1, 0.4)
    assert measure.worst([0.4, 0.5, 0.6]) == (0, 0.4)
    assert measure.worst([1.2, 1.7, 1.3], largest=True) == (1, 1.7)
    assert measure.worst([1.7, 1.2, 1.3], largest=True) == (0, 1.7)
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([0.4, np.nan])


# RUNNING AVERAGES

def test_cycle_averages_known_answer():
    period = 1 / 3.8e9
    time = np.linspace(0, 20.25 * period, 20 * 200 + 51)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * time / period)
    ripple = 0.45 + 0.02 * np.sin(6 * np.pi * time / period + 0.4)
    ramp = time / time[-1]
    found = measure.cycle_averages(time, clock, 0.35, {"v_fine": ripple, "ramp": ramp}, after=5.5 * period)
    assert found["v_fine"] == pytest.approx(0.45, abs=1e-5)

    # The whole cycles after 5.5 periods run from 6 to 20 periods, so the ramp's mean is at 13.
    assert found["ramp"] == pytest.approx(13 / 20.25, abs=1e-4)


def test_cycle_averages_needs_cycles_and_signals():
    time = np.linspace(0, 1e-9, 101)
    clock = np.where(time < 0.5e-9, 0.0, 0.7)
    with pytest.raises(MeasureError, match="rising crossings"):
        measure.cycle_averages(time, clock, 0.35, {"v_fine": clock})
    time = np.linspace(0, 4e-9, 401)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * time / 1e-9)
    with pytest.raises(MeasureError, match="no signals"):
        measure.cycle_averages(time, clock, 0.35, {})
    with pytest.raises(MeasureError, match="shapes"):
        measure.cycle_averages(time, clock, 0.35, {"v_fine": clock[:-1]})


# BENCH

def test_snake_turns_at_each_end():
    order = bench.snake(range(3), (0, 6, 19))
    assert order == [(0, 0), (1, 0), (2, 0), (2, 6), (1, 6), (0, 6), (0, 19), (1, 19), (2, 19)]
    order = bench.snake(range(31, 28, -1), (63, 57))
    assert order[0] == (31, 63) and order[2] == (29, 63) and order[3] == (29, 57) and order[-1] == (31, 57)


def reads_of(curves):
    return {(band, code): ring.Read(band, code, hertz, {}, {}, 0.0)
            for band, values in curves.items() for code, hertz in zip(bench.CODES, values)}


def test_tuning_figures_of_a_made_up_table():
    curves = made_up_table()
    found = bench.tuning_figures(reads_of(curves))
    assert found["failures"] == []
    low, high = curves[0], curves[1]
    span = max(low[-1] - low[0], high[-1] - high[0])
    assert found["fmin_ghz"] == pytest.approx(curves[0][0] / 1e9)
    assert found["fmax_ghz"] == pytest.approx(curves[31][-1] / 1e9)

    # Fine gain grows linearly with code here, so the ratio is the end segments' midpoints' ratio.
    codes = np.array(bench.GAIN_CODES)
    middles = (codes[:-1] + codes[1:]) / 2
    expected = (0.002 + 2e-5 * middles.max()) / (0.002 + 2e-5 * middles.min())
    assert found["gain_ratio_max"] == pytest.approx(expected)
    overlaps = [measure.band_overlaps([curves[b][0], curves[b + 1][0]], [curves[b][-1], curves[b + 1][-1]])[0]
                for b in range(bench.BANDS - 1)]
    assert found["overlap_min_pct"] == pytest.approx(100 * min(overlaps))
    assert found["overlap_pair"] == int(np.argmin(overlaps))
    assert overlaps[0] == pytest.approx((low[-1] - high[0]) / span)


def test_tuning_figures_pick_the_worst_in_both_orders():
    for worse in (3, 28):
        curves = made_up_table()
        curves[worse] = [hertz * (1 + 0.01 * index * index) for index, hertz in enumerate(curves[worse])]
        found = bench.tuning_figures(reads_of(curves))
        assert found["gain_band"] == worse


def test_tuning_figures_of_some_bands():
    curves = {band: values for band, values in made_up_table().items() if band in (7, 8, 15, 16)}
    found = bench.tuning_figures(reads_of(curves))
    assert found["fmin_ghz"] is None and found["fmax_ghz"] is None
    assert found["overlap_pair"] in (7, 15)
    both = [measure.band_overlaps([curves[b][0], curves[b + 1][0]], [curves[b][-1], curves[b + 1][-1]])[0]
            for b in (7, 15)]
    assert found["overlap_min_pct"] == pytest.approx(100 * min(both))
    reads = reads_of(curves)
    del reads[15, 32]
    with pytest.raises(bench.BenchError, match="band 15 code 32"):
        bench.tuning_figures(reads)


def test_tuning_figures_of_a_reversed_fine_control():
    curves = made_up_table()
    curves[9] = curves[9][::-1]
    found = bench.tuning_figures(reads_of(curves))
    assert found["gain_ratio_max"] is None and found["gain_band"] is None
    assert found["overlap_min_pct"] is None and found["overlap_pair"] is None
    assert found["fmin_ghz"] == pytest.approx(curves[0][0] / 1e9)
    assert found["fmax_ghz"] == pytest.approx(curves[31][-1] / 1e9)
    assert sum(line.startswith("band 9:") for line in found["failures"]) == len(bench.CODES) - 1


def test_tuning_figures_keep_ratio_and_overlap_for_a_dip_outside_the_gain_codes():
    for band, index, other in ((5, 1, 0), (26, -1, -2)):
        curves = made_up_table()
        curves[band][index] = curves[band][other] * (0.999 if index > 0 else 0.9999)
        found = bench.tuning_figures(reads_of(curves))
        assert len(found["failures"]) == 1 and f"band {band}:" in found["failures"][0]
        assert found["gain_ratio_max"] is not None and found["overlap_min_pct"] is not None


def test_tuning_figures_leave_overlap_out_for_a_band_that_does_not_span():
    curves = made_up_table()
    curves[12][-1] = curves[12][0]
    found = bench.tuning_figures(reads_of(curves))
    assert found["overlap_min_pct"] is None and found["gain_ratio_max"] is not None


def test_read_bands_refuses_bad_bands(tmp_path):
    run = loop.Setup("tt", 0.7, tmp_path, Path("header.spice"), Path("cells.spice"))
    for bands in ([], [32], [-1, 3], [2.5]):
        with pytest.raises(bench.BenchError, match="whole numbers"):
            bench.read_bands(run, bands)


def test_failures_see_falling_code_and_band():
    curves = made_up_table()
    curves[4][3], curves[4][4] = curves[4][4], curves[4][3]
    curves[20] = curve(19)
    found = bench.failures(curves)
    assert bench.failures({band: curves[band] for band in (3, 19, 20)}) == found[1:]
    assert any(line.startswith("band 4:") and "code 32" in line for line in found)
    assert any("band 20" in line and "band 19" in line for line in found)
    assert len(found) == 3


def test_table_needs_every_point():
    reads = {(band, code): ring.Read(band, code, hertz, {}, {}, 0.0)
             for band, values in made_up_table().items() for code, hertz in zip(bench.CODES, values)}
    assert bench.table(reads)[5] == pytest.approx(curve(5))
    del reads[17, 44]
    with pytest.raises(bench.BenchError, match="band 17 code 44"):
        bench.table(reads)


def test_table_file(tmp_path):
    reads = {(1, 0): ring.Read(1, 0, 1.1234567e9, {}, {}, 0.0), (0, 63): ring.Read(0, 63, 1.2e9, {}, {}, 0.0)}
    bench.write_table(tmp_path / "tuning.csv", reads)
    with open(tmp_path / "tuning.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows == [["band", "code", "hz"], ["0", "63", "1200000000.0"], ["1", "0", "1123456700.0"]]


# CHAIN

def read(band, code, hertz):
    return ring.Read(band, code, hertz, {}, {}, 0.0)


def test_expected_takes_the_same_band_step_at_another_code_in_both_directions():
    reads = {(0, 0): read(0, 0, 1.0e9), (1, 0): read(1, 0, 1.1e9), (0, 6): read(0, 6, 1.2e9)}
    assert bench.expected(reads, reads[0, 6], 1, 6) == (pytest.approx(1.32e9), bench.SAME_MARGIN)
    reads[1, 0] = read(1, 0, 0.9e9)
    assert bench.expected(reads, reads[0, 6], 1, 6)[0] == pytest.approx(1.08e9)

    # Walking down, the band below the current one is the one already read at the other code.
    reads = {(31, 63): read(31, 63, 2.0e9), (30, 63): read(30, 63, 1.8e9), (31, 57): read(31, 57, 1.9e9)}
    assert bench.expected(reads, reads[31, 57], 30, 57)[0] == pytest.approx(1.71e9)


def test_expected_along_a_sweep():
    reads = {(0, 0): read(0, 0, 1.0e9), (1, 0): read(1, 0, 1.1e9)}
    assert bench.expected(reads, reads[1, 0], 2, 0) == (pytest.approx(1.21e9), bench.SWEEP_MARGIN)
    reads = {(2, 0): read(2, 0, 1.1e9), (1, 0): read(1, 0, 1.0e9)}
    assert bench.expected(reads, reads[1, 0], 0, 0)[0] == pytest.approx(1.0e9 / 1.1)


def test_expected_without_reads_takes_a_typical_step():
    reads = {(5, 0): read(5, 0, 1.0e9)}
    assert bench.expected(reads, reads[5, 0], 6, 0) == (pytest.approx(bench.BAND_GROWTH * 1e9), bench.FIRST_MARGIN)
    assert bench.expected(reads, reads[5, 0], 4, 0)[0] == pytest.approx(1e9 / bench.BAND_GROWTH)


def test_quick_runs_again_only_when_too_short(monkeypatch, tmp_path):
    asked = []

    def hop(run, donor, band, code, **options):
        asked.append(options["slower"])
        if len(asked) < 2:
            raise MeasureError("quick: 0 cycles after the first, 1 needed")
        return read(band, code, 2e9)

    monkeypatch.setattr(ring, "hop", hop)
    run = loop.Setup("tt", 0.7, tmp_path, Path("header.spice"), Path("cells.spice"))
    assert bench.quick(run, read(0, 0, 1e9), 1, 0, 1.1e9, 1.1, "quick").hertz == 2e9
    assert asked == [pytest.approx(1.1), pytest.approx(1.65)]

    def broken(run, donor, band, code, **options):
        raise MeasureError("garbled waveform")

    monkeypatch.setattr(ring, "hop", broken)
    with pytest.raises(MeasureError, match="garbled"):
        bench.quick(run, read(0, 0, 1e9), 1, 0, 1.1e9, 1.1, "quick")


def test_quick_reads_again_under_the_step_cap_only_when_the_step_was_too_small(monkeypatch, tmp_path):
    asked = []

    def hop(run, donor, band, code, **options):
        asked.append((options["step_limit"], options["name"]))
        if options["step_limit"] > ring.STEP_LIMIT:
            raise ngspice.SimulationError("ngspice run quick.sp failed: Timestep too small")
        return read(band, code, 2e9)

    monkeypatch.setattr(ring, "hop", hop)
    run = loop.Setup("tt", 0.7, tmp_path, Path("header.spice"), Path("cells.spice"))
    assert bench.quick(run, read(0, 0, 1e9), 1, 0, 1.1e9, 1.1, "quick").hertz == 2e9
    assert asked == [(math.inf, "quick"), (ring.STEP_LIMIT, "quick_capped")]

    def failing(run, donor, band, code, **options):
        raise ngspice.SimulationError("ngspice run quick.sp failed: singular matrix")

    monkeypatch.setattr(ring, "hop", failing)
    with pytest.raises(ngspice.SimulationError, match="singular"):
        bench.quick(run, read(0, 0, 1e9), 1, 0, 1.1e9, 1.1, "quick")

    def always_small(run, donor, band, code, **options):
        raise ngspice.SimulationError("ngspice run quick.sp failed: Timestep too small")

    monkeypatch.setattr(ring, "hop", always_small)
    with pytest.raises(ngspice.SimulationError, match="too small"):
        bench.quick(run, read(0, 0, 1e9), 1, 0, 1.1e9, 1.1, "quick")


def test_band_guesses_follow_the_new_code(tmp_path):
    run = loop.Setup("tt", 0.7, tmp_path, Path("header.spice"), Path("cells.spice"))
    operating = {"xbinv2.n_a_3": 0.7, "xbinv1.n_a_3": 0.7, "xbinv0.n_a_3": 0.0, "sw0": 0.7}

    # Band 6 to band 5: bit 0 rises and copies driver 2, which stays high, and bit 1 falls.
    guess = ring.band_guesses(run, operating, 0b00110, 0b00101)
    assert guess["band0"] == pytest.approx(0.7) and guess["sw0"] == 0.0
    assert guess["band1"] == 0.0 and guess["sw1"] == pytest.approx(0.7)
    assert guess["xbinv0.n_a_3"] == 0.7
    assert guess["xring.xb2.bot1"] == 0.0 and "xring.xb2.bot0" not in guess
    assert not any(name.startswith(("band2", "sw2", "xbinv2")) for name in guess)


def test_read_counts_the_named_node():
    # The ring node runs at 2 GHz and ring_clk, made up here, at 3 GHz, so a swapped node shows.
    time = np.linspace(0, 3e-9, 3001)
    columns = {probe: np.full(time.size, 0.3) for probe in ring.STATE_PROBES}
    columns["v(xring.n1)"] = 0.35 + 0.3 * np.sin(2 * np.pi * 2e9 * time)
    columns["v(ring_clk)"] = 0.35 + 0.3 * np.sin(2 * np.pi * 3e9 * time)
    run = loop.Setup("tt", 0.7, Path("."), Path("header.spice"), Path("cells.spice"))
    log = "Total analysis time (seconds) = 1.5\n"
    for node, hertz in (("xring.n1", 2e9), ("ring_clk", 3e9)):
        rises = measure.crossings(time, columns[f"v({node})"], 0.35, "rise")[:3]
        found = ring.finish(run, 3, 6, 1, time, columns, log, rises, clock=node)
        assert found.hertz == pytest.approx(hertz, rel=1e-4)
        assert found.cpu_s == 1.5
