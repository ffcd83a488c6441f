import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pcl.measure import MeasureError

VDD = 0.7
PERIOD = 250e-12
STEP = 2e-12
FIRST = 1e-9
SPAN = 140e-9
LEVEL = 0.14
RIPPLE = 1e-3  # twice the band, so only a cycle mean can settle


def offset_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "offset.py"
    spec = importlib.util.spec_from_file_location("offset_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring(span=SPAN):
    """Time, a clock whose first rising crossing is at FIRST, and the clock's phase."""
    time = np.arange(0.0, span, STEP)
    phase = 2 * np.pi * (time - FIRST) / PERIOD
    clock = np.where(time < FIRST, 0.0, VDD / 2 * (1 + np.sin(phase)))
    return time, clock, phase


def single(time, start_s, depth, tau):
    """A step of depth at start_s that decays with tau."""
    return np.where(time < start_s, 0.0, depth * np.exp(-(time - start_s) / tau))


def double(time, peak, slow, fast):
    """A dip from the first edge that rises with fast and decays with slow, scaled to its peak."""
    x = np.clip(time - FIRST, 0.0, None)
    crest = math.log(slow / fast) * slow * fast / (slow - fast)
    shape = lambda x: np.exp(-x / slow) - np.exp(-x / fast)
    return peak * shape(x) / shape(crest), lambda x: peak * shape(x) / shape(crest), crest


def first_cycle(depth, tau):
    """Mean over the first whole cycle of a step of depth that decays with tau."""
    return depth * tau / PERIOD * (1 - math.exp(-PERIOD / tau))


def node(time, phase, shape):
    return LEVEL + RIPPLE * np.sin(phase + 0.7) + shape


# KNOWN DIP AND TAIL

def test_exponential_tail_settles_where_it_meets_the_band():
    bench = offset_bench()
    time, clock, phase = ring()
    start = FIRST + 8 * PERIOD
    value = node(time, phase, single(time, start, -2e-3, 5e-9))
    excursion, settle, level = bench.node_settling(time, clock, VDD / 2, value)
    assert settle == pytest.approx(start - FIRST + 5e-9 * math.log(4), abs=0.1e-9)
    assert excursion == pytest.approx(first_cycle(-2e-3, 5e-9), rel=0.01)
    assert level == pytest.approx(LEVEL, abs=1e-6)


def test_rise_and_tail_settle_at_the_known_time():
    bench = offset_bench()
    time, clock, phase = ring()
    shape, exact, crest = double(time, -1.5e-3, 12e-9, 4e-9)
    settle_x = brentq(lambda x: exact(x) + 0.5e-3, crest, 100e-9)
    excursion, settle, _ = bench.node_settling(time, clock, VDD / 2, node(time, phase, shape))
    assert settle == pytest.approx(settle_x, abs=0.1e-9)
    assert excursion == pytest.approx(-1.5e-3, rel=0.01)


def test_upward_excursion_keeps_its_sign():
    bench = offset_bench()
    time, clock, phase = ring()
    value = node(time, phase, single(time, FIRST, 1e-3, 3e-9))
    excursion, settle, _ = bench.node_settling(time, clock, VDD / 2, value)
    assert excursion == pytest.approx(first_cycle(1e-3, 3e-9), rel=1e-3)
    assert settle == pytest.approx(3e-9 * math.log(2), abs=0.1e-9)


def test_settle_counts_from_the_first_rising_edge():
    bench = offset_bench()
    time, clock, phase = ring()
    late = np.where(time < 2.9e-9, 0.0, clock)
    start = 4e-9
    value = node(time, phase, single(time, start, -2e-3, 5e-9))
    _, settle, _ = bench.node_settling(time, late, VDD / 2, value)
    first = 3e-9
    assert settle == pytest.approx(start - first + 5e-9 * math.log(4), abs=0.1e-9)


def test_a_node_inside_the_band_settles_at_once():
    bench = offset_bench()
    time, clock, phase = ring()
    excursion, settle, _ = bench.node_settling(time, clock, VDD / 2,
                                               node(time, phase, single(time, FIRST, -0.4e-3, 5e-9)))
    assert settle == 0.0
    assert excursion == pytest.approx(first_cycle(-0.4e-3, 5e-9), rel=1e-3)


# WORSE OF TWO

def test_worse_of_two_in_both_orders():
    bench = offset_bench()
    assert bench.worse({"v_offa": 19e-9, "v_offb": 5e-9}) == ("v_offa", 19e-9)
    assert bench.worse({"v_offb": 5e-9, "v_offa": 19e-9}) == ("v_offa", 19e-9)
    assert bench.worse({"v_offa": 1e-9, "v_offb": 7e-9}) == ("v_offb", 7e-9)
    assert bench.worse({"v_offb": 7e-9, "v_offa": 1e-9}) == ("v_offb", 7e-9)


@pytest.mark.parametrize("times", [{}, {"v_offa": float("nan"), "v_offb": 1e-9}, {"v_offa": -1e-9}])
def test_worse_of_nothing_or_garbage_fails(times):
    with pytest.raises(MeasureError):
        offset_bench().worse(times)


# TOO SHORT OR GARBLED

def test_run_that_ends_while_the_node_moves_fails():
    bench = offset_bench()
    time, clock, phase = ring(45e-9)
    shape, _, _ = double(time, -1.5e-3, 12e-9, 4e-9)
    with pytest.raises(MeasureError):
        bench.node_settling(time, clock, VDD / 2, node(time, phase, shape))


def test_a_pulse_inside_the_settled_window_fails():
    bench = offset_bench()
    time, clock, phase = ring()
    middle = SPAN - 20e-9 - PERIOD / 2
    pulse = np.where(abs(time - middle) < 0.5e-9, -1e-3, 0.0)
    with pytest.raises(MeasureError):
        bench.node_settling(time, clock, VDD / 2, node(time, phase, pulse))


def test_window_with_too_few_cycles_fails():
    bench = offset_bench()
    time, clock, phase = ring()
    with pytest.raises(MeasureError):
        bench.node_settling(time, clock, VDD / 2, node(time, phase, 0.0), window_s=3e-9)


def test_garbled_inputs_fail():
    bench = offset_bench()
    time, clock, phase = ring()
    value = node(time, phase, single(time, FIRST, -2e-3, 5e-9))
    broken = value.copy()
    broken[5000] = np.nan
    with pytest.raises(MeasureError):
        bench.node_settling(time, clock, VDD / 2, broken)
    with pytest.raises(MeasureError):
        bench.node_settling(time, np.zeros_like(time), VDD / 2, value)
    with pytest.raises(MeasureError):
        bench.node_settling(time, clock, VDD / 2, value[:-3])
    with pytest.raises(MeasureError):
        bench.settling([1e-9, 3e-9, 2e-9], [0.1, 0.1, 0.1], 0.0)
