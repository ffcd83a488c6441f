import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pcl import loop, measure, model

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("counting_bench", ROOT / "benches" / "counting.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

N16 = 171
REFERENCE_S = 1 / loop.F_REF


def window_counts(n, windows, phase):
    """Whole ring edges in each short window, the ring at N = n from a start phase in cycles."""
    edges = phase + 4 * n * np.arange(windows + 1)
    return np.diff(np.floor(edges)).astype(int)


# PATTERN

def test_short_counts():
    assert bench.short_counts(N16) == [42, 43]
    assert bench.short_counts(247) == [61, 62]
    assert bench.short_counts(176) == [44]


@pytest.mark.parametrize("n, windows", [(10.6875, 4), (10.7, 5), (10.675, 4), (10.5625, 4), (10.71875, 8)])
def test_required_windows_known_answer(n, windows):
    assert bench.required_windows(n, N16) == windows


@pytest.mark.parametrize("n", [10.6875, 10.7, 10.6706, 10.64, 10.715])
def test_required_windows_show_both_counts_at_every_phase(n):
    windows = bench.required_windows(n, N16)
    phases = np.linspace(0, 1, 401, endpoint=False)
    assert all(set(window_counts(n, windows, phase)) == {42, 43} for phase in phases)
    assert not all(set(window_counts(n, windows - 1, phase)) == {42, 43} for phase in phases)


def test_required_windows_margin_and_refusals():
    assert bench.required_windows(10.6875, N16, margin=0.0107) == 5
    for n in (10.49, 10.76, 10.75):
        with pytest.raises(ValueError):
            bench.required_windows(n, N16)
    with pytest.raises(ValueError):
        bench.required_windows(11.0, 176)


# CODES

def test_middle_band_picks_the_code_nearest_the_middle():
    fit = model.development_fit("tt")
    target = N16 / 16 * loop.F_REF
    band, code = bench.middle_band(fit, target)
    assert fit.frequency(band, code) == pytest.approx(target, rel=1e-6)
    assert all(abs(code - loop.FINE_MIDDLE) <= abs(fit.code_for(other, target) - loop.FINE_MIDDLE)
               for other in range(model.BANDS))
    assert bench.middle_band(fit.scaled(1.2), target)[0] < band


@pytest.mark.parametrize("reads", [[(22, 2.700e9), (18, 2.670e9)], [(18, 2.670e9), (22, 2.700e9)]],
                         ids=["down", "up"])
def test_secant_code_known_answer(reads):
    assert bench.secant_code(reads, 2.6719e9) == 18
    assert bench.secant_code(reads, 2.6790e9) == 19
    assert bench.secant_code(reads, 2.7190e9) == 25


@pytest.mark.parametrize("reads", [[(18, 2.70e9), (22, 2.67e9)], [(18, 2.67e9), (18, 2.68e9)],
                                   [(18, 2.67e9), (22, 2.67e9)]], ids=["falling", "same code", "flat"])
def test_secant_code_refuses_a_bad_pair(reads):
    with pytest.raises(measure.MeasureError):
        bench.secant_code(reads, 2.6719e9)


def test_toward_moves_at_most_a_hop():
    assert bench.toward(22, 18) == 18
    assert bench.toward(30, 5) == 19
    assert bench.toward(5, 30) == 16


# WINDOWS

def window(count, fine=18.5, band=23, close=0.0):
    return loop.Window(close, count, False, fine, band)


def test_held_codes_in_both_directions():
    held = [window(43), window(43, 18.4375), window(42, 18.5625)]
    assert bench.held_codes(held, 23, 18) == []
    moved = [window(43, 19.0), window(42, 17.9375), window(43, band=24), window(43, band=22)]
    assert bench.held_codes(moved, 23, 18) == moved


def test_truths_count_the_ring_between_samples():
    refs = REFERENCE_S * np.arange(40) + 0.25e-9
    rings = 0.1e-12 + np.arange(0, 160e-9, REFERENCE_S / 10.6875)
    closes = [refs[edge] + 30e-12 for edge in (17, 21, 25, 29, 33)]
    found = bench.truths([window(0, close=close) for close in closes], rings, refs)
    first = [int(np.searchsorted(rings, refs[edge]) - np.searchsorted(rings, refs[edge - 4])) for edge in (14, 18, 22)]
    assert found[:3] == first
    assert sum(found[:4]) == 171 and sorted(set(found)) == [42, 43]


def test_truths_refuse_a_window_before_the_run():
    refs = REFERENCE_S * np.arange(10)
    with pytest.raises(measure.MeasureError):
        bench.truths([window(43, close=refs[5] + 30e-12)], np.arange(0, 40e-9, 1e-10), refs)


def test_fast_tail_keeps_the_window_edges():
    last = loop.last_sample_edge(5)
    assert last == 30
    assert loop.edge_time_ns(last, last) == loop.edge_time_ns(last)
    assert loop.edge_time_ns(last + 3, last) == pytest.approx(loop.edge_time_ns(last) + 1.5)
    assert loop.run_length_ns(5, last) == pytest.approx(loop.run_length_ns(5) - 10.5)
    assert math.isclose(loop.edge_time_ns(12, last), loop.edge_time_ns(12))


def test_fast_tail_source_stops_low_after_the_closing_edge():
    import re
    last = loop.last_sample_edge(4)
    source = loop.reference_source(0.7, loop.run_length_ns(4, last), last)
    values = [float(value) for value in re.findall(r"([\d.]+)n", source)]
    rises = np.array(values[1::4]) + loop.EDGE_NS / 2
    assert rises.size == last + loop.WINDOW_DELAY + 1
    assert np.diff(rises[loop.PRESET_EDGE:last + 1]) == pytest.approx(4.0)
    assert np.diff(rises[last:]) == pytest.approx(0.5)
    assert source.rstrip().endswith("0)")
