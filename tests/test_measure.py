import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pcl import measure
from pcl.measure import (
    MeasureError,
    check_counts,
    count_devices,
    cpu_cost,
    crossings,
    frequency,
    read_wrdata,
    true_counts,
)

CASES = Path(__file__).parent / "cases"
F_RING = 3.86e9
PERIOD = 1 / F_RING


def uneven_time(start, stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, int(2 * (stop - start) / step) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def trapezoid(t, rise_at, fall_at, ramp, period, low=0.0, high=0.7):
    corners_t, corners_v = [], []
    for cycle in range(int(t[-1] / period) + 2):
        base = cycle * period
        corners_t += [base + rise_at - ramp / 2, base + rise_at + ramp / 2,
                      base + fall_at - ramp / 2, base + fall_at + ramp / 2]
        corners_v += [low, high, high, low]
    return np.interp(t, corners_t, corners_v)


def write_wrdata(path, header, rows):
    lines = [" " + " ".join(f"{name:<15}" for name in header)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# WRDATA

def test_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, ["time", "v(ring)", "v(ref)"],
                 [[0.0, 0.1, 0.7], [1e-12, 0.2, 0.6], [3e-12, 0.4, 0.5]])
    t, columns = read_wrdata(path, ["V(REF)", "v(ring)"])
    assert t == pytest.approx([0.0, 1e-12, 3e-12], rel=1e-6, abs=0)
    assert columns["V(REF)"] == pytest.approx([0.7, 0.6, 0.5])
    assert columns["v(ring)"] == pytest.approx([0.1, 0.2, 0.4])


@pytest.mark.parametrize("body, message", [
    ("", "empty"),
    (" 0 0.1\n 1e-12 0.2\n", "no header"),
    (" time v(a)\n 0 0.1\n 1e-12 zero\n", "not a number"),
    (" time v(a)\n 0 0.1\n 1e-12\n", "fields"),
    (" time v(a)\n 0 0.1\n 1e-12 0.2 0.3\n", "fields"),
    (" time v(a)\n 0 0.1\n 1e-12 nan\n", "non-finite"),
    (" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n", "does not increase"),
    (" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n", "does not increase"),
    (" time v(a)\n 0 0.1\n", "rows"),
    (" time v(a) v(a)\n 0 0.1 0.1\n 1e-12 0.2 0.2\n", "repeated"),
])
def test_wrdata_garbled_fails(tmp_path, body, message):
    path = tmp_path / "wave.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["v(a)"])


def test_wrdata_missing_name_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, ["time", "v(a)"], [[0.0, 0.1], [1e-12, 0.2]])
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        read_wrdata(path, ["v(a)", "v(b)"])
    with pytest.raises(MeasureError, match="time"):
        read_wrdata(path, ["time"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_wrdata_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "pulse.cir"
    deck.write_text("\n".join([
        "pulse into rc",
        "v1 a 0 pulse(0 1 0 10p 10p 490p 1n)",
        "r1 a b 1k",
        "c1 b 0 100f",
        ".tran 5p 5n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wave.txt v(a) v(b)",
        ".endc",
        ".end",
    ]) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    t, columns = read_wrdata(tmp_path / "wave.txt", ["v(a)", "v(b)"])
    assert frequency(t, columns["v(a)"], 0.5) == pytest.approx(1e9, rel=1e-4)
    assert crossings(t, columns["v(a)"], 0.5, "rise")[:2] == pytest.approx([5e-12, 1005e-12], rel=1e-6, abs=0)

    # Half-way on the RC output is one RC time constant times ln 2 after the
    # input edge, once the 10 ps ramp is allowed for.
    delay = crossings(t, columns["v(b)"], 0.5, "rise")[0] - 5e-12
    assert delay == pytest.approx(100e-12 * np.log(2), rel=0.05, abs=0)


# CROSSINGS AND FREQUENCY

def test_sine_frequency_uneven_sampling():
    t = uneven_time(0.0, 200.5 * PERIOD, PERIOD / 50, seed=1)
    phase = 0.3
    v = 0.35 + 0.35 * np.sin(2 * np.pi * F_RING * t + phase)
    assert frequency(t, v, 0.35) == pytest.approx(F_RING, rel=1e-4)

    rises = crossings(t, v, 0.35, "rise")
    expected = (np.arange(1, rises.size + 1) - phase / (2 * np.pi)) * PERIOD
    assert rises.size == 200
    assert rises == pytest.approx(expected, abs=1e-3 * PERIOD)


def test_square_frequency_and_edges_uneven_sampling():
    t = uneven_time(0.0, 100 * PERIOD, PERIOD / 100, seed=2)
    rise_at, fall_at = 0.2 * PERIOD, 0.5 * PERIOD
    v = trapezoid(t, rise_at, fall_at, 0.1 * PERIOD, PERIOD)
    assert frequency(t, v, 0.35) == pytest.approx(F_RING, rel=1e-4)

    cycles = np.arange(100)
    rises = crossings(t, v, 0.35, "rise")
    falls = crossings(t, v, 0.35, "fall")
    assert rises == pytest.approx(cycles * PERIOD + rise_at, abs=1e-6 * PERIOD)
    assert falls == pytest.approx(cycles * PERIOD + fall_at, abs=1e-6 * PERIOD)


def test_crossings_known_points():
    t = np.arange(7.0)
    v = np.array([0.33, 0.5, 0.7, 0.5, 0.0, 0.5, 0.7])

    # The first rise starts inside the hysteresis band, so it is not an edge.
    assert crossings(t, v, 0.35, "rise", margin=0.07) == pytest.approx([4.7])
    assert crossings(t, v, 0.35, "fall", margin=0.07) == pytest.approx([3.3])
    assert crossings(t, v, 0.35, "rise", margin=0.0) == pytest.approx([0.02 / 0.17, 4.7])


def test_ringing_counted_once():
    period = 1e-9
    t = uneven_time(0.0, 5 * period, 1e-12, seed=3)
    corners_t, corners_v = [], []
    for cycle in range(6):
        base = cycle * period
        corners_t += [base + 100e-12, base + 110e-12, base + 200e-12, base + 210e-12,
                      base + 600e-12, base + 610e-12, base + 700e-12, base + 710e-12]
        corners_v += [0.0, 0.35, 0.35, 0.7, 0.7, 0.35, 0.35, 0.0]
    v = np.interp(t, corners_t, corners_v) + 0.03 * np.sin(2 * np.pi * 50e9 * t)

    rises = crossings(t, v, 0.35, "rise")
    falls = crossings(t, v, 0.35, "fall")
    assert rises.size == 5 and falls.size == 5
    assert np.all((rises % period > 100e-12) & (rises % period < 210e-12))
    assert np.all((falls % period > 600e-12) & (falls % period < 710e-12))

    # Without hysteresis the same ringing gives several crossings a cycle.
    assert crossings(t, v, 0.35, "rise", margin=0.0).size > 10
    assert frequency(t, v, 0.35) == pytest.approx(1e9, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: the test signal changes frequency exactly at a rising crossing, so interpolation across the slope break moves it by about 1 ps")
def test_frequency_skip_and_cycles():
    f_start, f_mid, f_end = 2.0e9, F_RING, 3.0e9
    t_mid, t_end = 5 / f_start, 5 / f_start + 20 / f_mid
    t = uneven_time(-0.3 / f_start, t_end + 20 / f_end, PERIOD / 60, seed=4)
    cycles = np.where(t < t_mid, f_start * t,
                      np.where(t < t_end, 5 + f_mid * (t - t_mid), 25 + f_end * (t - t_end)))
    v = 0.35 + 0.35 * np.sin(2 * np.pi * cycles)

    assert frequency(t, v, 0.35, skip=5, cycles=20) == pytest.approx(f_mid, rel=1e-4)
    assert frequency(t, v, 0.35, skip=25) == pytest.approx(f_end, rel=1e-4)
    assert frequency(t, v, 0.35, skip=4, cycles=20) != pytest.approx(f_mid, rel=1e-2)
    assert frequency(t, v, 0.35, skip=5, cycles=21) != pytest.approx(f_mid, rel=1e-2)


def test_frequency_skip_and_cycles_changes_at_peaks():
    # Each change of frequency sits at a peak or trough, a quarter cycle from
    # the nearest rising crossing, so no crossing is interpolated across it.
    f_start, f_mid, f_end = 2.0e9, F_RING, 3.0e9
    t_mid = 4.75 / f_start
    t_end = t_mid + 20.5 / f_mid
    t = uneven_time(-0.3 / f_start, t_end + 20 / f_end, PERIOD / 60, seed=4)
    cycles = np.where(t < t_mid, f_start * t,
                      np.where(t < t_end, 4.75 + f_mid * (t - t_mid),
                               25.25 + f_end * (t - t_end)))
    v = 0.35 + 0.35 * np.sin(2 * np.pi * cycles)

    assert frequency(t, v, 0.35, skip=5, cycles=20) == pytest.approx(f_mid, rel=1e-4)
    assert frequency(t, v, 0.35, skip=26) == pytest.approx(f_end, rel=1e-4)
    assert frequency(t, v, 0.35, skip=4, cycles=20) != pytest.approx(f_mid, rel=5e-3)
    assert frequency(t, v, 0.35, skip=5, cycles=21) != pytest.approx(f_mid, rel=5e-3)


def test_frequency_too_few_crossings_fails():
    t = np.linspace(0.0, 10 * PERIOD, 1001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * F_RING * t - 0.5)
    with pytest.raises(MeasureError, match="usable"):
        frequency(t, np.full_like(t, 0.7), 0.35)
    with pytest.raises(MeasureError, match="usable"):
        frequency(t, v, 0.35, skip=9)
    with pytest.raises(MeasureError, match="cycles"):
        frequency(t, v, 0.35, cycles=10)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.35, skip=-1)


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 0.7, 0.0, 0.7], "rise"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 0.7, 0.0, 0.7], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.7], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.7], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], "up"),
])
def test_crossings_garbled_fails(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.35, edge)


# COUNTS

def fractional_edges(ratio, ref_cycles, phase=0.3):
    ref_period = 4e-9
    ring_period = ref_period / ratio
    ref = np.arange(ref_cycles + 1) * ref_period
    ring = (np.arange(int(ratio * ref_cycles) + 2) + phase) * ring_period
    return ring, ref


def test_true_counts_fractional_n():
    ring, ref = fractional_edges(15 + 7 / 16, 32)
    long_window = true_counts(ring, ref, 16)
    short_window = true_counts(ring, ref, 4)

    assert long_window.tolist() == [247] * 17
    assert short_window.tolist() == [
        62, 61, 62, 61, 62, 62, 62, 62, 61, 62, 61, 62, 62, 62, 62,
        62, 62, 61, 62, 61, 62, 62, 62, 62, 61, 62, 61, 62, 62]
    assert short_window.dtype.kind == "i"
    assert sum(short_window[0:16:4]) == 247


def test_true_counts_edge_on_reference_goes_to_next_window():
    counts = true_counts([1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 2.0, 4.0, 6.0], 1)
    assert counts.tolist() == [1, 2, 2]


@pytest.mark.parametrize("ring, ref, window", [
    ([1.0, 2.0], [0.0, 2.0, 4.0], 0),
    ([1.0, 2.0], [0.0, 2.0, 4.0], 1.5),
    ([1.0, 2.0], [0.0, 2.0, 4.0], 3),
    ([2.0, 1.0], [0.0, 2.0, 4.0], 1),
    ([1.0, 2.0], [0.0, 4.0, 2.0], 1),
    ([1.0, np.nan], [0.0, 2.0, 4.0], 1),
])
def test_true_counts_garbled_fails(ring, ref, window):
    with pytest.raises(MeasureError):
        true_counts(ring, ref, window)


def test_check_counts_both_orders():
    reported = [61, 62, 62, 61, 247]
    expected = [61, 62, 61, 62, 247]
    assert check_counts(reported, expected) == [(2, 62, 61), (3, 61, 62)]
    assert check_counts(expected, reported) == [(2, 61, 62), (3, 62, 61)]
    assert check_counts(expected, expected) == []


def test_check_counts_against_true_counts():
    ring, ref = fractional_edges(9 + 1 / 8, 12)
    expected = true_counts(ring, ref, 4)
    reported = expected.copy()
    reported[3] += 1
    assert check_counts(reported, expected) == [(3, int(expected[3]) + 1, int(expected[3]))]


@pytest.mark.parametrize("reported, expected", [
    ([61, 62], [61, 62, 61]),
    ([61, 62, 61], [61, 62]),
    ([], []),
    ([], [61]),
    ([61], []),
])
def test_check_counts_bad_lengths_fail(reported, expected):
    with pytest.raises(MeasureError):
        check_counts(reported, expected)


# SIMULATOR COST

def test_cpu_cost_from_log():
    log = (CASES / "measure_ngspice_log_madeup.txt").read_text()
    assert cpu_cost(log, 62) == pytest.approx(24.8 / (62 * 40000), rel=1e-12)
    assert cpu_cost(log, 31) == pytest.approx(2 * cpu_cost(log, 62), rel=1e-12)


def test_cpu_cost_other_log_lines():
    log = "Accepted timepoints = 5000\nTotal analysis time (seconds) = 2.5\n"
    assert cpu_cost(log, 50) == pytest.approx(1e-5, rel=1e-12)
    repeated = log + "Accepted timepoints = 10000\nTotal analysis time (seconds) = 4\n"
    assert cpu_cost(repeated, 50) == pytest.approx(8e-6, rel=1e-12)


@pytest.mark.parametrize("log, devices", [
    ("Transient analysis time = 2.5\n", 50),
    ("Transient timepoints = 5000\n", 50),
    ("", 50),
    ("Transient timepoints = many\nTransient analysis time = 2.5\n", 50),
    ("Transient timepoints = 0\nTransient analysis time = 2.5\n", 50),
    ("Transient timepoints = 5000\nTransient analysis time = 2.5\n", 0),
])
def test_cpu_cost_missing_or_garbled_fails(log, devices):
    with pytest.raises(MeasureError):
        cpu_cost(log, devices)


# DEVICE COUNT

def test_count_devices_flattens():
    netlist = (CASES / "measure_netlist_madeup.sp").read_text()
    assert count_devices(netlist) == 21
    assert count_devices(netlist, top="cell_chain") == 9
    assert count_devices(netlist, top="INVx1_ASAP7_75t_R") == 2
    with pytest.raises(MeasureError, match="dffhqnx1"):
        count_devices(netlist, strict=True)
    with pytest.raises(MeasureError, match="not defined"):
        count_devices(netlist, top="pcl_ring")


@pytest.mark.parametrize("netlist", [
    ".subckt loop a b\nxl a b loop\n.ends\nxt a b loop\n",
    ".subckt open a b\nn1 a b 0 0 nmos_rvt\n",
    ".ends\n",
    "+ nfin=2\n",
    ".subckt twice a\n.ends\n.subckt twice a\n.ends\n",
    "x1\n",
])
def test_count_devices_garbled_fails(netlist):
    with pytest.raises(MeasureError):
        count_devices(netlist)


def test_analysis_seconds_and_points():
    log = "Transient timepoints = 4000\nTotal analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 7.5\n"
    assert measure.analysis(log) == (7.5, 4000)


@pytest.mark.parametrize("log", ["", "Transient timepoints = 4000\n", "Total analysis time (seconds) = 2.5\n",
                                 "Transient timepoints = 0\nTotal analysis time (seconds) = 2.5\n"])
def test_analysis_missing_or_garbled_fails(log):
    with pytest.raises(MeasureError):
        measure.analysis(log)
