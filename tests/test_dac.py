import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac  # noqa: E402
from pcl import fine  # noqa: E402
from pcl.measure import MeasureError  # noqa: E402

VDD = 0.7
CODES = np.arange(64, dtype=float)


def ramp(*moves):
    """Ideal taps at k/64 of VDD, with the given (code, LSB) shifts applied from that code upward."""
    volts = VDD * CODES / 64
    for code, shift in moves:
        volts[code:] += shift * VDD / 64
    return volts


def test_ideal_string():
    found = dac.transfer(CODES, ramp(), np.full(64, -19e-6), VDD)
    assert found["monotonic"]
    assert found["dnl_min"] == pytest.approx(0, abs=1e-9)
    assert found["lsb"] == pytest.approx(VDD / 64)
    assert found["power_uw"] == pytest.approx(13.3)


@pytest.mark.parametrize("short, long", [(32, 50), (50, 32)])
def test_dnl_both_ways(short, long):
    # The end points set the LSB, so two equal and opposite shifts keep it exact.
    found = dac.transfer(CODES, ramp((short, -0.2), (long, 0.2)), np.zeros(64), VDD)
    assert found["dnl_min"] == pytest.approx(-0.2, abs=1e-6)
    assert found["dnl_max"] == pytest.approx(0.2, abs=1e-6)
    assert found["dnl_code"] == short


def test_missing_code_is_not_monotonic():
    found = dac.transfer(CODES, ramp((31, -1.0), (40, 1.0)), np.zeros(64), VDD)
    assert not found["monotonic"]
    assert found["dnl_min"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("codes, volts", [
    (CODES[:63], ramp()[:63]),
    (CODES[::-1], ramp()),
    (CODES, np.where(CODES == 7, np.nan, ramp())),
    (CODES, ramp()[::-1]),
])
def test_garbled_tables_fail(codes, volts):
    with pytest.raises(MeasureError):
        dac.transfer(codes, volts, np.zeros(codes.size), VDD)


# OUTPUT RESISTANCE AND THE SLOWEST STEP

PEAK_AT_32 = [2e3 + 300.0 * code if code <= 32 else 11.6e3 - 250.0 * (code - 32) for code in range(64)]


def probed(resistance, amps=fine.PROBE_AMPS):
    volts = ramp()
    return volts, volts + np.asarray(resistance) * amps


def test_output_resistance_is_read_at_every_code():
    unloaded, loaded = probed(PEAK_AT_32)
    assert fine.output_resistance(CODES, unloaded, loaded) == pytest.approx(PEAK_AT_32, rel=1e-9)


@pytest.mark.parametrize("codes, swap, cut", [
    (CODES, True, 64), (CODES, False, 63), (CODES[::-1], False, 64),
])
def test_garbled_resistance_tables_fail(codes, swap, cut):
    unloaded, loaded = probed(PEAK_AT_32)
    if swap:
        unloaded, loaded = loaded, unloaded
    with pytest.raises(MeasureError):
        fine.output_resistance(codes[:cut], unloaded[:cut], loaded[:cut])


def test_resistance_table_with_a_gap_fails():
    unloaded, loaded = probed(PEAK_AT_32)
    loaded[40] = np.nan
    with pytest.raises(MeasureError):
        fine.output_resistance(CODES, unloaded, loaded)


@pytest.mark.parametrize("peak, other", [(24, 40), (40, 24)])
def test_slowest_code_is_the_largest_resistance_near_mid_scale(peak, other):
    resistance = [5e3] * 64
    resistance[peak], resistance[other] = 12e3, 11e3
    resistance[3] = resistance[60] = 20e3  # outside codes 16 to 47
    assert fine.slowest_code(resistance) == peak
    assert fine.steps_into(peak) == [(peak + 16, peak), (peak - 16, peak)]


def test_slowest_code_needs_a_whole_table():
    with pytest.raises(MeasureError):
        fine.slowest_code(PEAK_AT_32[:63])
    with pytest.raises(ValueError):
        fine.steps_into(50)


@pytest.mark.parametrize("first, second", [(9.4e-9, 11.9e-9), (11.9e-9, 9.4e-9)])
def test_bench_reports_the_slower_direction(first, second):
    steps = [dict(code_from=48, code_to=32, tau_s=first), dict(code_from=16, code_to=32, tau_s=second)]
    assert dac.slowest(steps)["tau_s"] == 11.9e-9
    with pytest.raises(MeasureError):
        dac.slowest([])


def write_sweep(path, codes, *columns):
    rows = ["v-sweep v(code) " + " ".join(name for name, _ in columns)]
    rows += [" ".join(f"{value:.12g}" for value in (index, code, *(values[index] for _, values in columns)))
             for index, code in enumerate(codes)]
    path.write_text("\n".join(rows) + "\n")


NEARLY = CODES + np.where(CODES == 42, -4e-9, 0)
SHIFTED = CODES + np.where(CODES == 42, -0.5, 0)


@pytest.mark.parametrize("probe_codes, good", [(CODES, True), (NEARLY, True), (CODES[:63], False), (CODES[::-1], False),
                                               (SHIFTED, False)])
def test_dc_sweep_reads_both_runs(tmp_path, monkeypatch, probe_codes, good):
    unloaded, loaded = probed(PEAK_AT_32)
    write_sweep(tmp_path / "dac_dc.txt", CODES, ("v(v_fine)", unloaded), ("i(vsupply)", np.full(64, -19e-6)))
    write_sweep(tmp_path / "dac_probe.txt", probe_codes, ("v(v_fine)", loaded))
    monkeypatch.setattr(fine.ngspice, "run", lambda deck, folder, name: "")
    run = SimpleNamespace(folder=tmp_path, header="header.spice", netlist="cells.spice", vdd=VDD)
    if not good:
        with pytest.raises(MeasureError):
            fine.dc_sweep(run)
        return
    columns, found = fine.dc_sweep(run)
    assert fine.output_resistance(columns["v(code)"], columns["v(v_fine)"], found) == pytest.approx(PEAK_AT_32, rel=1e-9)


def test_missing_probe_run_fails(tmp_path, monkeypatch):
    unloaded, _ = probed(PEAK_AT_32)
    write_sweep(tmp_path / "dac_dc.txt", CODES, ("v(v_fine)", unloaded), ("i(vsupply)", np.full(64, -19e-6)))
    monkeypatch.setattr(fine.ngspice, "run", lambda deck, folder, name: "")
    run = SimpleNamespace(folder=tmp_path, header="header.spice", netlist="cells.spice", vdd=VDD)
    with pytest.raises(MeasureError):
        fine.dc_sweep(run)
