import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pcl import loop, ring
from pcl.measure import MeasureError, cycle_extremes, terminal_peak

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tuning_bench", ROOT / "benches" / "tuning.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HERTZ = 4e9
FIRST_RISE = 0.1e-9  # rising crossings of the clock at 0.1, 0.35, ... 1.85 ns
TIME = np.linspace(0, 2e-9, 4001)
CLOCK = 0.35 + 0.3 * np.sin(2 * np.pi * HERTZ * (TIME - FIRST_RISE))


def swing(low, high, phase=0.0):
    return (low + high) / 2 + (high - low) / 2 * np.sin(2 * np.pi * HERTZ * TIME + phase)


def spike(wave, at, volts):
    wave = wave.copy()
    wave[np.argmin(abs(TIME - at))] = volts
    return wave


def switch(columns, name, drain, gate, source):
    columns.update({f"{name}.d": drain, f"{name}.g": gate, f"{name}.s": source})
    return name, (f"{name}.d", f"{name}.g", f"{name}.s")


# EXTREMES OVER WHOLE CYCLES

def test_extremes_known_answer():
    found = cycle_extremes(TIME, CLOCK, 0.35, {"bot": swing(0.35, 1.04), "gate": swing(-0.18, 0.52, 1.0)})
    assert found["bot"] == pytest.approx((0.35, 1.04), abs=1e-4)
    assert found["gate"] == pytest.approx((-0.18, 0.52), abs=1e-4)


def test_extremes_leave_out_the_start_and_the_tail():
    # Spikes in the first cycle and past the last rising crossing; a third one inside counts.
    wave = spike(spike(swing(0.35, 1.04), 0.2e-9, 1.5), 1.95e-9, -0.5)
    assert cycle_extremes(TIME, CLOCK, 0.35, {"bot": wave}, skip=1)["bot"] == pytest.approx((0.35, 1.04), abs=1e-4)
    assert cycle_extremes(TIME, CLOCK, 0.35, {"bot": wave}, skip=0)["bot"] == pytest.approx((0.35, 1.5), abs=1e-4)
    inside = spike(wave, 1.2e-9, 1.2)
    assert cycle_extremes(TIME, CLOCK, 0.35, {"bot": inside}, skip=1)["bot"][1] == pytest.approx(1.2)


def test_extremes_need_a_whole_cycle_and_signals():
    with pytest.raises(MeasureError, match="whole clock cycles"):
        cycle_extremes(TIME, CLOCK, 0.35, {"bot": swing(0, 1)}, skip=7)
    with pytest.raises(MeasureError, match="no signals"):
        cycle_extremes(TIME, CLOCK, 0.35, {})
    with pytest.raises(MeasureError, match="skip"):
        cycle_extremes(TIME, CLOCK, 0.35, {"bot": swing(0, 1)}, skip=-1)


# WORST TERMINAL VOLTAGE

def test_peak_known_answer_drain_to_source():
    columns = {}
    devices = dict([switch(columns, "n5", swing(0.35, 1.04), np.full(TIME.size, 0.1), np.zeros(TIME.size))])
    volts, device, pair = terminal_peak(TIME, CLOCK, 0.35, columns, devices, skip=1)
    assert volts == pytest.approx(1.04, abs=1e-4)
    assert (device, pair) == ("n5", "drain to source")


def test_peak_known_answer_drain_to_gate():
    columns = {}
    devices = dict([switch(columns, "n5", swing(0.35, 1.04), np.full(TIME.size, -0.3), np.zeros(TIME.size))])
    volts, device, pair = terminal_peak(TIME, CLOCK, 0.35, columns, devices, skip=1)
    assert volts == pytest.approx(1.34, abs=1e-4)
    assert pair == "drain to gate"


def test_peak_is_a_magnitude():
    # A drain far below its source stresses the device as much as one above it.
    columns = {}
    devices = dict([switch(columns, "n1", swing(0.0, 0.2), np.full(TIME.size, 0.7), np.full(TIME.size, 0.9))])
    volts, _, pair = terminal_peak(TIME, CLOCK, 0.35, columns, devices)
    assert volts == pytest.approx(0.9, abs=1e-4)
    assert pair == "drain to source"


@pytest.mark.parametrize("highs", [(0.9, 0.8, 1.0), (1.0, 0.8, 0.9)])
def test_peak_picks_the_worst_stage_in_both_orders(highs):
    columns = {}
    zero = np.zeros(TIME.size)
    devices = dict(switch(columns, f"xb{stage}.n5", swing(0.3, high, stage), zero, zero)
                   for stage, high in enumerate(highs, 1))
    volts, device, _ = terminal_peak(TIME, CLOCK, 0.35, columns, devices)
    assert volts == pytest.approx(1.0, abs=1e-4)
    assert device == f"xb{highs.index(1.0) + 1}.n5"


def test_peak_fails_on_a_missing_or_garbled_waveform():
    columns = {}
    zero = np.zeros(TIME.size)
    devices = dict([switch(columns, "n1", swing(0.35, 1.04), zero, zero)])
    with pytest.raises(MeasureError, match="no waveform 'n1.g'"):
        terminal_peak(TIME, CLOCK, 0.35, {key: wave for key, wave in columns.items() if key != "n1.g"}, devices)
    with pytest.raises(MeasureError, match="shapes differ"):
        terminal_peak(TIME, CLOCK, 0.35, {**columns, "n1.s": zero[:-1]}, devices)
    with pytest.raises(MeasureError, match="non-finite"):
        terminal_peak(TIME, CLOCK, 0.35, {**columns, "n1.d": spike(zero, 1e-9, np.nan)}, devices)
    with pytest.raises(MeasureError, match="terminals"):
        terminal_peak(TIME, CLOCK, 0.35, columns, {"n1": ("n1.d", "n1.g")})
    with pytest.raises(MeasureError, match="no devices"):
        terminal_peak(TIME, CLOCK, 0.35, columns, {})


def test_peak_fails_on_an_empty_waveform():
    empty = np.array([])
    with pytest.raises(MeasureError):
        terminal_peak(empty, empty, 0.35, {"d": empty, "g": empty, "s": empty}, {"n1": ("d", "g", "s")})


# TUNING BENCH

def write_wrdata(path, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([TIME] + list(columns.values()))
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def bench_columns():
    columns = {probe: np.full(TIME.size, 0.35) for probe in ring.STATE_PROBES + ring.BANK_PROBES}
    columns["v(ring_clk)"] = CLOCK
    columns["v(vss)"] = np.zeros(TIME.size)
    for bit in range(5):
        columns[f"v(sw{bit})"] = np.zeros(TIME.size)
        for stage in ring.STAGES:
            columns[f"v(xring.xb{stage}.bot{bit})"] = swing(0.35, 0.9, stage)
    columns["v(xring.xb3.bot4)"] = swing(0.35, 1.04)
    columns["v(xring.xf2.gate_a)"] = swing(-0.18, 0.45)
    columns["v(xring.xf1.gate_a)"] = swing(-0.1, 0.5)
    columns["v(xring.xf3.gate_b)"] = swing(0.37, 1.01)
    columns["v(xring.xf1.gate_b)"] = swing(0.36, 0.9)
    return columns


def test_bench_reads_the_switches_and_gates(tmp_path):
    write_wrdata(tmp_path / "fine.txt", bench_columns())
    run = loop.Setup("tt", 0.7, tmp_path, Path("header.spice"), Path("cells.spice"))
    found = bench.device_voltages(run, "fine")
    assert found["bank_vmax_v"] == pytest.approx(1.04, abs=1e-4)
    assert found["bank_vmax_device"] == "xring.xb3.n5"
    assert found["fine_gate_a_min_v"] == pytest.approx(-0.18, abs=1e-4)
    assert found["fine_gate_a_max_v"] == pytest.approx(0.5, abs=1e-4)
    assert found["fine_gate_b_min_v"] == pytest.approx(0.35, abs=1e-4)
    assert found["fine_gate_b_max_v"] == pytest.approx(1.01, abs=1e-4)


def test_bench_fails_without_a_gate_probe(tmp_path):
    columns = bench_columns()
    del columns["v(sw4)"]
    write_wrdata(tmp_path / "fine.txt", columns)
    run = loop.Setup("tt", 0.7, tmp_path, Path("header.spice"), Path("cells.spice"))
    with pytest.raises(MeasureError, match="sw4"):
        bench.device_voltages(run, "fine")
