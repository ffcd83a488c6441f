import importlib.util
from pathlib import Path

import numpy as np
import pytest


def bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "mode_change.py"
    spec = importlib.util.spec_from_file_location("mode_change_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# GATE OVERLAP

def gates(rise_tile_s, fall_clk_s, step=1e-12, stop=200e-12):
    """gate_tile rises at rise_tile_s and gate_clk falls at fall_clk_s, both as steps."""
    time = np.arange(0.0, stop + step / 2, step)
    return time, np.where(time >= rise_tile_s, 0.7, 0.0), np.where(time >= fall_clk_s, 0.0, 0.7)


def test_break_before_make_shows_as_both_off():
    time, tile, clock = gates(50e-12, 80e-12)
    module = bench()
    assert module.both_above(time, tile, clock, 0.35) == pytest.approx(30e-12, abs=1.5e-12)
    assert module.both_below(time, tile, clock, 0.35) == 0


def test_make_before_break_shows_as_both_on():
    time, tile, clock = gates(80e-12, 50e-12)
    module = bench()
    assert module.both_below(time, tile, clock, 0.35) == pytest.approx(30e-12, abs=1.5e-12)
    assert module.both_above(time, tile, clock, 0.35) == 0


def test_fallback_source_steps_at_both_changes():
    text = bench().fallback_source(0.7, 4e-9, 18e-9)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")\n").split()]
    times, volts = values[0::2], values[1::2]
    assert np.interp(3.9e-9, times, volts) == 0
    assert np.interp(4.1e-9, times, volts) == pytest.approx(0.7)
    assert np.interp(18.1e-9, times, volts) == 0
    assert times == sorted(times)


def test_enable_is_low_around_each_change_only():
    module = bench()
    text = module.enable_source(0.7, (4e-9, 30e-9))
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, volts = values[0::2], values[1::2]
    assert times == sorted(times)
    for change in (4e-9, 30e-9):
        assert np.interp(change - 2.1e-9, times, volts) == pytest.approx(0.7)
        assert np.interp(change - 1.9e-9, times, volts) == 0
        assert np.interp(change + 5.9e-9, times, volts) == 0
        assert np.interp(change + 6.1e-9, times, volts) == pytest.approx(0.7)
    assert np.interp(20e-9, times, volts) == pytest.approx(0.7)
