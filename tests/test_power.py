import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pcl.measure import MeasureError, average_power, whole_cycles

FREQ = 4e9
VOLTS = 0.7
AMPS = 1e-3
CASE = Path(__file__).resolve().parent / "cases" / "power_subckt_madeup.sp"


def supply(cycles=20, points=200, ripple_volts=0.02, ripple_amps=0.4e-3):
    time = np.linspace(0, cycles / FREQ, cycles * points + 1)
    phase = 2 * np.pi * FREQ * time
    return time, VOLTS + ripple_volts * np.sin(phase), AMPS + ripple_amps * np.sin(phase)


# KNOWN CURRENT

def test_mean_over_whole_cycles():
    time, volts, amps = supply()
    start, stop = 3 / FREQ, 13 / FREQ
    # The in-phase ripple adds half the product of the two amplitudes.
    assert average_power(time, volts, amps, start, stop) == pytest.approx(VOLTS * AMPS + 0.02 * 0.4e-3 / 2, rel=1e-5)


def test_steady_current_at_steady_volts():
    time = np.linspace(0, 2e-9, 101)
    power = average_power(time, np.full_like(time, VOLTS), np.full_like(time, 2 * AMPS), 0.3e-9, 1.7e-9)
    assert power == pytest.approx(2 * AMPS * VOLTS, rel=1e-9)


def test_ends_between_samples_are_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    amps = np.array([0.0, 1e-3, 0.0])
    # A triangle of current: the mean from 0.5 to 1.5 ns is 0.75 mA.
    assert average_power(time, np.ones(3), amps, 0.5e-9, 1.5e-9) == pytest.approx(0.75e-3, rel=1e-9)


def test_whole_cycles_of_a_clock():
    time, volts, _ = supply()
    clock = np.sin(2 * np.pi * FREQ * time - 0.3)
    start, stop = whole_cycles(time, clock, 0.0, 2.1 / FREQ, 8)
    assert stop - start == pytest.approx(8 / FREQ, rel=1e-4)
    assert start == pytest.approx((3 + 0.3 / (2 * np.pi)) / FREQ, rel=1e-4)


def test_partial_cycle_window_differs():
    time, volts, amps = supply()
    whole = average_power(time, volts, amps, 3 / FREQ, 13 / FREQ)
    partial = average_power(time, volts, amps, 3 / FREQ, 13.25 / FREQ)
    assert abs(partial - whole) > 1e-3 * whole


# GARBLED INPUT

@pytest.mark.parametrize("damage", ["nan", "shapes", "outside", "backwards", "reversed_time"])
def test_garbled_power_input_fails(damage):
    time, volts, amps = supply()
    start, stop = 3 / FREQ, 13 / FREQ
    if damage == "nan":
        amps[50] = np.nan
    elif damage == "shapes":
        volts = volts[:-1]
    elif damage == "outside":
        stop = time[-1] + 1e-12
    elif damage == "backwards":
        start, stop = stop, start
    elif damage == "reversed_time":
        time = time[::-1].copy()
    with pytest.raises(MeasureError):
        average_power(time, volts, amps, start, stop)


@pytest.mark.parametrize("cycles", [0, 1.5, 30])
def test_bad_cycle_count_fails(cycles):
    time, volts, _ = supply()
    with pytest.raises(MeasureError):
        whole_cycles(time, volts, VOLTS, 0.0, cycles)


# SUPPLY METERS

def power_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "power.py"
    spec = importlib.util.spec_from_file_location("power_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_instance_on_vtile_gets_its_own_meter():
    bench = power_bench()
    text, names = bench.metered(CASE.read_text(), "top")
    assert names == ["xa", "xb"]
    lines = text.splitlines()
    assert "vmeter_xa vtile vtile_xa 0" in lines
    assert "xa in mid vtile_xa vss buffer" in lines
    assert "xb vss vtile_xb en sel inverter" in lines
    assert "xc in vtile vss buffer" in lines


def test_a_pin_on_vring_gets_a_meter_of_its_own():
    bench = power_bench()
    text = ".subckt top in out vring vtile vss\nxa in mid vring vtile vss buffer\nxs fb vtile vclk vring vss switch\n.ends top\n"
    metered, names = bench.metered(text, "top", skip=("xs",))
    assert names == ["xa", "xa_vring"]
    lines = metered.splitlines()
    assert "vmeter_xa vtile vtile_xa 0" in lines
    assert "vmeter_xa_vring vring vring_xa 0" in lines
    assert "xa in mid vring_xa vtile_xa vss buffer" in lines
    assert "xs fb vtile vclk vring vss switch" in lines
    assert [bench.meter_rail(name) for name in ("xring.xa_vring", "xa")] == ["vring", "vtile"]
    assert bench.meter_instance("xring.xa_vring") == "xring.xa"


def test_subcircuit_without_supplied_instances_fails():
    with pytest.raises(RuntimeError):
        power_bench().metered(CASE.read_text(), "missing")


def test_ring_deck_names_map_into_the_top_level():
    bench = power_bench()
    ports, used = bench.analog_nodes(CASE.read_text(), "top")
    mapped = bench.whole_deck_names({"out": 0.1, "mid": 0.2, "xa.inner": 0.3}, ports, used)
    assert mapped == {"out": 0.1, "xana.mid": 0.2, "xana.xa.inner": 0.3}
    with pytest.raises(RuntimeError):
        bench.whole_deck_names({"nowhere": 0.0}, ports, used)
