import importlib.util
import json
import math
import re
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pcl import fine, fitting, kit, loop, measure, model

CASES = kit.ROOT / "tests" / "cases"


def constant_fit(rate):
    """A ring that runs at rate times the reference whatever its codes."""
    period = model.REF_PERIOD / rate
    return replace(model.development_fit("tt"), band_period_s=[period + (31 - b) * 1e-20 for b in range(32)],
                   fine_codes=[0, 63], fine_shortening_s=[0.0, 1e-20], fine_band=0, fine_band_scale=[1.0] * 32)


# COUNTING

@pytest.mark.parametrize("n16", [146, 171])
def test_constant_frequency_counts_exactly(n16):
    rate = n16 / 16
    loop = model.Loop(constant_fit(rate), 517.3)
    loop.write(model.TARGET, n16)
    loop.preset(0, 32, gain=1)
    loop.run(500)
    windows = [record for record in loop.records if record.window_done and record.cycle > 40]
    assert len(windows) >= 20
    assert {record.window_long for record in windows} == {0, 1}
    for record in windows:
        assert record.window_count == loop.true_count(record) % 1024
        length = 16 if record.window_long else 4
        assert math.floor(length * rate) <= loop.true_count(record) <= math.ceil(length * rate)
    first, last = windows[0].cycle, windows[-1].cycle
    assert (loop.records[last].edges - loop.records[first].edges) == pytest.approx((last - first) * rate, abs=1)
    assert loop.mean_hz(first, last) == pytest.approx(rate * model.F_REF, rel=1e-9)


def test_late_div_clock_breaks_the_counts():
    fit = replace(constant_fit(247 / 16), div_delay_s=3 / (247 / 16 * model.F_REF))
    loop = model.Loop(fit, 80.6)
    loop.write(model.TARGET, 247)
    loop.preset(0, 32, gain=1)
    loop.run(300)
    windows = [record for record in loop.records if record.window_done and record.cycle > 40]
    assert any(record.window_count != loop.true_count(record) % 1024 for record in windows)


@pytest.mark.parametrize("shortening_ps, within", [((0, 1e-8), 200), ((0, -6, -12, -18, -24, -30, -36), 200),
                                                    ((0, 40, 34, 27, 20, 13, 6), 800)],
                         ids=["flat", "falling", "reversed_dac"])
def test_fine_curve_that_does_not_rise_ends_in_cal_fail(shortening_ps, within):
    # A flat or falling curve fails at the gain step; the reversed DAC's curve rises from code 0 to
    # code 1 and falls after, so its ends span enough and the calibration's time-out ends it.
    codes = [0, 63] if len(shortening_ps) == 2 else [0, 10, 21, 32, 42, 53, 63]
    fit = replace(model.typical_fit(), fine_codes=codes, fine_shortening_s=[s * 1e-12 for s in shortening_ps])
    start, loop = model.cold_start(fit, 200, 33.3)
    assert math.isinf(start.lock_ns)
    assert loop.last.cal_fail and loop.last.state == model.FAIL
    assert loop.last.cycle < within


def test_cold_start_locks_on_the_development_fit():
    start, loop = model.cold_start(model.development_fit("tt"), 200, 33.3)
    assert start.lock_ns < 1500
    assert abs(start.error_pct) < 0.3
    assert not loop.last.cal_fail and not loop.last.lol


# DAC

def dac_fit(resistance, capacitance, slow_capacitance=0.0, share=0.0):
    return replace(model.development_fit("tt"), dac_resistance_ohm=list(resistance), dac_capacitance_f=capacitance,
                   dac_slow_capacitance_f=slow_capacitance, dac_slow_share=share)


RISING = [4e3 + 150.0 * code for code in range(64)]


def test_dac_tau_is_resistance_times_load():
    fit = dac_fit(RISING, 0.8e-12, 3e-12)
    for code in range(64):
        assert fit.dac_tau(code) == pytest.approx((RISING[code] * 0.8e-12, RISING[code] * 3e-12), rel=1e-12)


@pytest.mark.parametrize("low, high", [(10, 50), (50, 10)])
def test_dac_pole_follows_the_code_it_moves_to(low, high):
    fit = dac_fit(RISING, 1e-12)
    dac = model.Dac(fit, low)
    for _ in range(8):
        dac.advance(high, 1e-9)
    tau = RISING[high] * 1e-12
    assert dac.value == pytest.approx(high + (low - high) * math.exp(-8e-9 / tau), rel=1e-9)


def test_dac_step_has_its_time_constant():
    dac = model.Dac(dac_fit([8e3] * 64, 1e-12), 0)
    for _ in range(8):
        dac.advance(63, 1e-9)
    assert dac.value == pytest.approx(63 * (1 - math.exp(-1)), rel=1e-9)


@pytest.mark.parametrize("share", [0.2, 0.54])
def test_dac_slow_share_lags(share):
    dac = model.Dac(dac_fit([5e3] * 64, 1e-12, 10e-12, share), 0)
    for _ in range(20):
        dac.advance(10, 1e-9)
    fast = 1 - math.exp(-4)
    slow = 1 - math.exp(-0.4)
    assert dac.value == pytest.approx(10 * ((1 - share) * fast + share * slow), rel=1e-9)


def test_loop_dac_follows_the_code():
    # Only code 10 has a 12 ns pole, so the loop's DAC must take the pole of the code it is sent.
    resistance = [6e3] * 64
    resistance[10] = 12e3
    loop = model.Loop(dac_fit(resistance, 1e-12), 0.0)
    loop.preset(20, 10.0, gain=1, hold_short=True)
    loop.run(8)
    start = next(record for record in loop.records if record.fine == 10)
    assert start.dac_code > 30
    later = loop.records[start.cycle + 3].dac_code
    assert later == pytest.approx(10 + (start.dac_code - 10) * math.exp(-3 * 4 / 12), rel=1e-9)


def test_unsettled_step_is_told_from_a_garbled_one():
    centres = np.arange(0.125e-9, 40e-9, 0.25e-9)
    with pytest.raises(measure.Unsettled):
        measure.settling(centres, 0.175 + 0.175 * np.exp(-centres / 30e-9), 0.0, 0.175)
    values = 0.175 + 0.175 * np.exp(-centres / 5e-9)
    values[7] = np.nan
    with pytest.raises(measure.MeasureError) as garbled:
        measure.settling(centres, values, 0.0, 0.175)
    assert not isinstance(garbled.value, measure.Unsettled)


def test_settling_takes_two_poles_where_one_misses():
    centres = np.arange(0.125e-9, 160e-9, 0.25e-9)
    error = 0.6 * np.exp(-centres / 4e-9) + 0.4 * np.exp(-centres / 120e-9)
    found = measure.settling(centres, 0.175 + 0.175 * error, 0.0, 0.175)
    assert found["residual"] > 0.05
    assert found["fast_tau_s"] == pytest.approx(4e-9, rel=0.02)
    assert found["slow_tau_s"] == pytest.approx(120e-9, rel=0.02)
    assert found["slow_share"] == pytest.approx(0.4, rel=0.02)
    ringing = np.cos(2 * np.pi * centres / 40e-9) * np.exp(-centres / 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling(centres, 0.175 + 0.175 * ringing, 0.0, 0.175)


def dc_table(resistance, amps=fine.PROBE_AMPS):
    """The DAC's DC sweep as it would read with the given output resistance at every code."""
    codes = np.arange(64, dtype=float)
    volts = 0.7 * codes / 64
    columns = {"v(code)": codes, "v(v_fine)": volts, "i(vsupply)": np.full(64, -19e-6)}
    return columns, volts + np.asarray(resistance, dtype=float) * amps


PEAKED = [8e3 + 100.0 * code if code < 40 else 13e3 - 150.0 * (code - 40) for code in range(64)]  # largest at 40


def test_dac_fit_takes_the_load_at_the_slowest_code(monkeypatch):
    calls = []

    def step_response(run, band, code_from, code_to, *, after_ns=fine.AFTER_NS, name=None):
        calls.append((band, code_from, code_to))
        assert after_ns == fitting.DAC_AFTER_NS
        return dict(tau_s=10.9e-9, fast_tau_s=10.9e-9, slow_tau_s=10.9e-9, slow_share=0.0)

    monkeypatch.setattr(fine, "dc_sweep", lambda run: dc_table(PEAKED))
    monkeypatch.setattr(fine, "step_response", step_response)
    resistance, capacitance, slow_capacitance, share, levels = fitting.measure_dac(None, log=lambda line: None)
    assert calls == [(model.FIT_BAND, 56, 40)]
    assert resistance == pytest.approx(PEAKED, rel=1e-9)
    assert capacitance == pytest.approx(10.9e-9 / PEAKED[40], rel=1e-9, abs=0)
    assert (slow_capacitance, share) == (0.0, 0.0)
    assert levels == pytest.approx(np.arange(64), abs=1e-9)


def test_unsettled_dac_step_runs_again_longer(monkeypatch):
    calls = []

    def step_response(run, band, code_from, code_to, *, after_ns=fine.AFTER_NS, name=None):
        calls.append(after_ns)
        if after_ns < 100:
            raise measure.Unsettled("the response covers only 78% of the step")
        return dict(tau_s=34e-9, fast_tau_s=9e-9, slow_tau_s=59e-9, slow_share=0.41)

    monkeypatch.setattr(fine, "dc_sweep", lambda run: dc_table([10e3] * 64))
    monkeypatch.setattr(fine, "step_response", step_response)
    _, capacitance, slow_capacitance, share, _ = fitting.measure_dac(None, log=lambda line: None)
    assert (capacitance, slow_capacitance, share) == pytest.approx((0.9e-12, 5.9e-12, 0.41), rel=1e-9, abs=0)
    assert calls == [fitting.DAC_AFTER_NS, fitting.DAC_LONGER * fine.AFTER_NS]
    assert calls[0] == pytest.approx(25.0) and calls[1] == pytest.approx(160.0)


def test_dac_step_starts_from_the_nearest_ring_read(monkeypatch):
    settled = []
    reads = {(16, 32): SimpleNamespace(band=16, code=32), (16, 53): SimpleNamespace(band=16, code=53),
             (16, 63): SimpleNamespace(band=16, code=63), (0, 56): SimpleNamespace(band=0, code=56)}
    monkeypatch.setattr(fitting.ring, "settled", lambda run, band, code, donor: settled.append(
        ((band, code), (donor.band, donor.code))))
    monkeypatch.setattr(fine, "dc_sweep", lambda run: dc_table(PEAKED))
    monkeypatch.setattr(fine, "step_response", lambda run, band, code_from, code_to, **options: dict(
        tau_s=10.9e-9, fast_tau_s=10.9e-9, slow_tau_s=10.9e-9, slow_share=0.0))
    fitting.measure_dac(None, log=lambda line: None, reads=reads)
    assert settled == [((model.FIT_BAND, 56), (16, 53))]


def test_dac_step_unsettled_twice_fails(monkeypatch):
    def step_response(*args, **options):
        raise measure.Unsettled("the response covers only 50% of the step")

    monkeypatch.setattr(fine, "dc_sweep", lambda run: dc_table([10e3] * 64))
    monkeypatch.setattr(fine, "step_response", step_response)
    with pytest.raises(measure.Unsettled):
        fitting.measure_dac(None, log=lambda line: None)


@pytest.mark.parametrize("table", [
    ({key: values[:63] for key, values in dc_table([10e3] * 64)[0].items()}, dc_table([10e3] * 64)[1][:63]),
    (dc_table([10e3] * 64)[0], dc_table([-10e3] * 64)[1]),
])
def test_dac_fit_fails_on_a_garbled_dc_table(monkeypatch, table):
    monkeypatch.setattr(fine, "dc_sweep", lambda run: table)
    monkeypatch.setattr(fine, "step_response", lambda *args, **options: pytest.fail("stepped without a table"))
    with pytest.raises(measure.MeasureError):
        fitting.measure_dac(None, log=lambda line: None)


# RING FIT

def known_law():
    return np.array([9.0e-10, 2.1e-11, 4.3e-11, 8.4e-11, 1.68e-10, 3.3e-10, -0.008, 0.008, -0.1, -0.03,
                     6e-12, 13e-12, 20e-12, 27e-12, 34e-12, 41e-12])


def law_points(law):
    trials = [(model.FIT_BAND, c) for c in (model.FIT_CODE,) + fitting.FINE_TRIALS]
    trials += [(b, c) for b in fitting.END_TRIALS for c in fitting.END_CODES]
    trials += [(b, fitting.END_CODES[-1]) for b in fitting.LOW_TRIALS]
    return [(b, c, 1 / model.ring_law(law, b, c)) for b, c in trials]


def fitted(points):
    band_period, shortening, scale, residual = fitting.fit_ring(points)
    return replace(model.development_fit("tt"), band_period_s=band_period, fine_codes=list(model.FINE_KNOTS),
                   fine_shortening_s=shortening, fine_band=model.FIT_BAND, fine_band_scale=scale), residual


def test_ring_fit_recovers_the_fine_gain():
    law = known_law()
    fit, residual = fitted(law_points(law))
    assert residual < 1e-6
    for band, code in [(16, 21), (16, 50), (27, 42), (3, 5)]:
        truth = 1 / model.ring_law(law, band, code + 1) - 1 / model.ring_law(law, band, code)
        gain = fit.frequency(band, code + 1) - fit.frequency(band, code)
        assert gain == pytest.approx(truth, rel=0.01)


def test_ring_fit_sees_a_doubled_fine_span():
    law = known_law()
    doubled = law.copy()
    doubled[10:] *= 2
    fit, _ = fitted(law_points(doubled))
    for band, code in [(16, 32), (27, 42)]:
        truth = 1 / model.ring_law(law, band, code + 1) - 1 / model.ring_law(law, band, code)
        gain = fit.frequency(band, code + 1) - fit.frequency(band, code)
        assert gain / truth > 1.9


def test_ring_fit_matches_its_law_at_both_ends_of_every_band():
    law = known_law()
    fit, _ = fitted(law_points(law))
    for band in range(model.BANDS):
        for code in fitting.END_CODES:
            assert fit.frequency(band, code) == pytest.approx(1 / model.ring_law(law, band, code), rel=1e-6)
    assert fit.fine_band_scale[model.FIT_BAND] == 1


def test_inverse_term_bends_the_top_bands():
    law = known_law()
    flat = law.copy()
    flat[7] = 0.0
    top = model.ring_law(law, 31, 63) / model.ring_law(flat, 31, 63) - 1
    bottom = model.ring_law(law, 0, 0) / model.ring_law(flat, 0, 0) - 1
    assert top > 3 * bottom > 0


def test_ring_law_fit_takes_the_corner_and_its_ring_law():
    law = known_law()
    run = loop.Setup("ss", 0.665, Path("."), Path("header.spice"), Path("cells.spice"))
    fit = fitting.ring_law_fit(run, law_points(law))
    assert fit.corner == "ss" and fit.vdd == pytest.approx(0.665)
    for band, code in [(0, 0), (16, 32), (31, 63)]:
        assert fit.frequency(band, code) == pytest.approx(1 / model.ring_law(law, band, code), rel=1e-4)
    with pytest.raises(model.FitError):
        fitting.ring_law_fit(run, law_points(law)[:3])


def test_ring_fit_refuses_bad_points():
    with pytest.raises(model.FitError):
        fitting.fit_ring([(16, 32, 2e9)] * 20 + [(0, 0, float("nan"))])
    with pytest.raises(model.FitError):
        fitting.fit_ring(law_points(known_law())[:5])


# HELD-OUT RESIDUAL

def held_out(law, factors=None):
    """Reads of the law at the held-out points, each multiplied by its factor (1 where none is given)."""
    factors = factors or {}
    return {(b, c): factors.get((b, c), 1.0) / model.ring_law(law, b, c) for b, c in fitting.HELD_OUT}


@pytest.mark.parametrize("factor", [1.004, 0.997])
def test_residual_of_a_read_off_by_a_known_fraction(factor):
    law = known_law()
    fit, _ = fitted(law_points(law))
    found = fitting.law_residuals(fit, held_out(law, {(15, 63): factor}))
    worst = max(found, key=lambda row: abs(row[4]))
    assert worst[:2] == (15, 63)
    assert worst[4] == pytest.approx(1 / factor - 1, rel=1e-4)
    assert all(abs(row[4]) < 1e-6 for row in found if row[:2] != (15, 63))


@pytest.mark.parametrize("factors", [{(7, 0): 1.002, (23, 63): 0.995}, {(7, 0): 0.995, (23, 63): 1.002}])
def test_residual_takes_the_worst_of_either_sign(factors):
    law = known_law()
    fit, _ = fitted(law_points(law))
    found = fitting.law_residuals(fit, held_out(law, factors))
    worst = max(found, key=lambda row: abs(row[4]))
    point = min(factors, key=factors.get)
    assert worst[:2] == point and worst[4] == pytest.approx(1 / factors[point] - 1, rel=1e-4)


def test_residual_sees_the_old_law_miss_the_carries():
    law = known_law()
    fit, _ = fitted(law_points(law))
    square = replace(fit, band_period_s=[float(p) for p in model.ring_law(np.concatenate([law[:7], [0.0] * 3, law[10:]]),
                                                                         np.arange(32), np.zeros(32))])
    found = fitting.law_residuals(square, held_out(law))
    assert max(abs(row[4]) for row in found) > 0.003


@pytest.mark.parametrize("change", [
    lambda reads: reads.pop((15, 0)), lambda reads: reads.clear(),
    lambda reads: reads.update({(23, 63): float("nan")}), lambda reads: reads.update({(23, 63): -2e9}),
    lambda reads: reads.update({(23, 63): "2.9 GHz"}), lambda reads: reads.update({(23, 63): None}),
    lambda reads: reads.update({(32, 0): 2e9}), lambda reads: reads.update({(7, 64): 2e9}),
    lambda reads: reads.update({"band 7": 2e9}),
])
def test_residual_fails_on_a_missing_or_garbled_read(change):
    law = known_law()
    fit, _ = fitted(law_points(law))
    reads = held_out(law)
    change(reads)
    with pytest.raises(model.FitError):
        fitting.law_residuals(fit, reads)


def test_held_out_reads_are_never_fit_points(monkeypatch):
    monkeypatch.setattr(fitting, "short_read", lambda *args: pytest.fail("ran a read"))
    reads = {(15, 0): None, (16, 0): None}
    with pytest.raises(model.FitError):
        fitting.read_held_out(None, reads)


def test_held_out_reads_start_from_the_same_code(monkeypatch):
    donors = {(band, code): SimpleNamespace(band=band, code=code, hertz=1e9 + band * 1e7 + code)
              for band in (0, 8, 16, 24, 31) for code in fitting.END_CODES + (32,)}
    calls = []

    def short_read(run, donor, band, code, name, log):
        calls.append(((donor.band, donor.code), (band, code)))
        return SimpleNamespace(hertz=2e9 + band * 1e7 + code)

    monkeypatch.setattr(fitting, "short_read", short_read)
    found = fitting.read_held_out(None, dict(donors))
    assert sorted(calls) == sorted([((8, 0), (7, 0)), ((8, 63), (7, 63)), ((16, 0), (15, 0)), ((16, 63), (15, 63)),
                                    ((24, 0), (23, 0)), ((24, 63), (23, 63))])
    assert found[15, 63] == 2e9 + 15 * 1e7 + 63


# SHORT READS

@pytest.mark.parametrize("band, code, ghz", [(31, 63, 6.3665), (0, 0, 1.0995)])
def test_short_read_sizes_its_run_for_the_new_codes(monkeypatch, band, code, ghz):
    # The first loop's ring figures at tt: 1.8240 GHz at band 16, code 0.
    asked = []
    monkeypatch.setattr(fitting.ring, "hop", lambda run, donor, band, code, **options: asked.append(options))
    donor = SimpleNamespace(band=16, code=0, hertz=2e9)
    fitting.short_read(SimpleNamespace(corner="tt"), donor, band, code, "read", log=lambda line: None)
    assert asked[0]["cycles"] == fitting.READ_CYCLES == 4
    assert asked[0]["period"] == pytest.approx(1 / (2e9 * ghz / 1.8240), rel=0.02)
    assert asked[0]["slower"] == 1.0 and "steps" not in asked[0]


def test_short_read_that_ends_early_runs_again_longer(monkeypatch):
    asked = []

    def hop(run, donor, band, code, **options):
        asked.append(options)
        if len(asked) == 1:
            raise measure.MeasureError(f"{options['name']}: 3 cycles after the first, 4 needed")
        return SimpleNamespace(band=band, code=code)

    monkeypatch.setattr(fitting.ring, "hop", hop)
    donor = SimpleNamespace(band=16, code=0, hertz=2e9)
    fitting.short_read(SimpleNamespace(corner="tt"), donor, 31, 63, "read", log=lambda line: None)
    assert [options["slower"] for options in asked] == [1.0, 1.5]
    assert [options["name"] for options in asked] == ["read", "read_r1"]
    assert asked[0]["period"] == asked[1]["period"]


@pytest.mark.parametrize("message", ["read: 2 cycles after the first, 4 needed", "read: no vector v(ring_clk)"])
def test_short_read_passes_a_last_or_other_failure(monkeypatch, message):
    def hop(run, donor, band, code, **options):
        if "cycles" in message or options["slower"] == 1.0:
            raise measure.MeasureError(message)
        return SimpleNamespace(band=band, code=code)

    monkeypatch.setattr(fitting.ring, "hop", hop)
    donor = SimpleNamespace(band=16, code=0, hertz=2e9)
    with pytest.raises(measure.MeasureError):
        fitting.short_read(SimpleNamespace(corner="tt"), donor, 31, 63, "read", log=lambda line: None)


def test_short_read_takes_a_settled_read_where_the_run_stops(monkeypatch):
    def hop(run, donor, band, code, **options):
        raise fitting.ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(fitting.ring, "hop", hop)
    monkeypatch.setattr(fitting.ring, "settled", lambda run, band, code: SimpleNamespace(band=band, code=code))
    donor = SimpleNamespace(band=16, code=0, hertz=2e9)
    found = fitting.short_read(SimpleNamespace(corner="tt"), donor, 0, 0, "read", log=lambda line: None)
    assert (found.band, found.code) == (0, 0)


def test_jitter_read_walks_to_its_codes_on_a_copy(monkeypatch):
    fit = model.development_fit("tt")
    band = fit.band_for(model.JITTER_HZ)
    code = int(round(fit.code_for(band, model.JITTER_HZ)))
    reads = {(model.FIT_BAND, c): SimpleNamespace(band=model.FIT_BAND, code=c, hertz=2e9)
             for c in (model.FIT_CODE,) + fitting.FINE_TRIALS}
    kept = dict(reads)
    walked, settled = [], []

    def short_read(run, donor, to_band, to_code, name, log):
        walked.append(((donor.band, donor.code), (to_band, to_code)))
        return SimpleNamespace(band=to_band, code=to_code, hertz=4e9)

    monkeypatch.setattr(fitting, "short_read", short_read)
    monkeypatch.setattr(fitting.ring, "settled", lambda run, band, code, donor: settled.append(
        ((band, code), (donor.band, donor.code))))
    monkeypatch.setattr(fitting.jitter, "estimate", lambda run, size, codes, log: SimpleNamespace(
        jitter={"total": 0.1e-12}, hertz=model.JITTER_HZ))
    sigma = fitting.measure_jitter(None, fit, log=lambda line: None, reads=reads)
    assert sigma == pytest.approx(0.1e-12, rel=1e-12)
    assert reads == kept
    assert walked[-1][1] == (band, code) and band != model.FIT_BAND
    assert settled == [((band, code), (band, code))]


# FIT STORAGE

def test_fit_round_trip():
    fit = model.development_fit("ss")
    assert model.Fit.from_json(fit.to_json()) == fit


def test_missing_fit_fails(tmp_path):
    with pytest.raises(model.FitError):
        model.Fit.load(tmp_path / "nowhere.json")


def test_garbled_fit_fails():
    with pytest.raises(model.FitError):
        model.Fit.load(CASES / "model_fit_garbled.json")


@pytest.mark.parametrize("change", [
    {"band_period_s": None}, {"dac_capacitance_f": "1p"}, {"vdd": float("nan")}, {"surprise": 1},
    {"dac_resistance_ohm": None}, {"dac_resistance_ohm": [1e4] * 63}, {"dac_resistance_ohm": [1e4] * 63 + ["12k"]},
    {"dac_resistance_ohm": [1e4] * 63 + [float("nan")]}, {"dac_resistance_ohm": [1e4] * 63 + [-1e4]},
    {"dac_capacitance_f": 0.0}, {"dac_slow_capacitance_f": -1e-12},
    {"band_period_s": list(reversed(model.development_fit("tt").band_period_s))},
    {"fine_shortening_s": [2e-12] * 9}, {"fine_shortening_s": [0.0] + [float("nan")] * 8},
    {"fine_shortening_s": [0.0] + [5e-9] * 8}, {"fine_codes": [0], "fine_shortening_s": [0.0]},
    {"dac_slow_share": 1.2}, {"dac_slow_share": -0.1},
])
def test_wrong_fit_fields_fail(change):
    table = json.loads(model.development_fit("tt").to_json())
    for key, value in change.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    with pytest.raises(model.FitError):
        model.Fit.from_json(json.dumps(table))


# FINE CURVES THAT FALL

KNOTS = [0, 10, 21, 32, 42, 53, 63]
FALLING = (0, -6, -12, -18, -24, -30, -36)
PEAK_FIRST = (0, 40, 34, 27, 20, 13, 6)     # a reversed DAC: code 0 on vss, code 1 near vtile
DIP_FIRST = (0, -40, -30, -20, -10, 0, 10)


def fine_curve(shortening_ps):
    return replace(model.typical_fit(), fine_codes=KNOTS, fine_shortening_s=[s * 1e-12 for s in shortening_ps])


@pytest.mark.parametrize("band, code", [(16, 37.3), (3, 5.5), (29, 60.2)])
def test_falling_fine_curve_finds_its_code(band, code):
    fit = fine_curve(FALLING)
    assert fit.frequency(band, 0) > fit.frequency(band, 63)
    assert fit.fine_stretches(band) == [(0, 63, False)]
    assert fit.code_for(band, fit.frequency(band, code)) == pytest.approx(code, abs=1e-6)
    assert fit.band_for(fit.frequency(band, 32)) == band
    assert model.Fit.from_json(fit.to_json()) == fit


@pytest.mark.parametrize("shape, code, early, expected", [
    (PEAK_FIRST, 40.0, 5.35, 40.0), (DIP_FIRST, 40.0, 3.0, 40.0),
    (PEAK_FIRST, 62.5, 1.5875, 1.5875), (DIP_FIRST, 62.5, None, 62.5),
])
def test_turning_fine_curve_takes_the_code_nearest_the_middle(shape, code, early, expected):
    fit = fine_curve(shape)
    assert [rising for _, _, rising in fit.fine_stretches(16)] == [shape[1] > 0, shape[1] < 0]
    hertz = fit.frequency(16, code)
    if early is not None:
        assert fit.frequency(16, early) == pytest.approx(hertz, rel=1e-9)
    assert fit.code_for(16, hertz) == pytest.approx(expected, abs=1e-6)


def test_turning_fine_curve_clips_to_the_nearest_end():
    fit = fine_curve(PEAK_FIRST)
    assert fit.code_for(16, 0.9 * fit.frequency(16, 0)) == pytest.approx(0, abs=1e-6)
    assert fit.code_for(16, 1.1 * fit.frequency(16, 10)) == pytest.approx(10, abs=1e-6)


# FIGURES

def first_order(pole, cycles=400):
    return 1 - pole ** np.arange(1, cycles + 1)


@pytest.mark.parametrize("pole", [0.9, 0.95])
def test_bandwidth_of_a_first_order_loop(pole):
    omega = math.acos((1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole))
    assert model.bandwidth_hz(first_order(pole)) == pytest.approx(omega / (2 * math.pi * model.REF_PERIOD), rel=1e-3)


def test_bandwidth_refuses_unsettled_or_garbled_steps():
    with pytest.raises(ValueError):
        model.bandwidth_hz(first_order(0.999, 100))
    step = first_order(0.9)
    step[10] = float("nan")
    with pytest.raises(ValueError):
        model.bandwidth_hz(step)


def test_settle_time_takes_the_last_excursion():
    target = 3e9
    inside, outside = target * 1.001, target * 1.01
    early = [outside, outside, inside, outside, inside, inside, inside]
    late = [outside, inside, inside, inside, outside, inside, inside]
    assert model.settle_time(early, target) == pytest.approx(4 * model.REF_PERIOD)
    assert model.settle_time(late, target) == pytest.approx(5 * model.REF_PERIOD)
    assert model.settle_time([inside] * 5, target) == 0
    assert model.settle_time([inside, outside], target) == math.inf



def gated(levels, frequencies):
    """Records from a command's edge: the gate's level at each edge, the mean over the cycle before it."""
    return [SimpleNamespace(clk_en=level, mean_hz=hertz) for level, hertz in zip(levels, [0.0] + frequencies)]


def test_clk_out_time_is_the_later_of_the_gate_and_the_ring():
    target = 3e9
    inside, outside = target * 1.001, target * 1.01
    # The gate closed at edges 0 to 4 runs clk_out from edge 5; the ring settles after cycle 2
    late_gate = gated([0, 0, 0, 0, 0, 1, 1, 1], [outside, outside, inside, inside, inside, inside, inside])
    assert model.clk_out_time(late_gate, target) == pytest.approx(5 * model.REF_PERIOD)
    # The gate closed at edge 0 alone and the ring outside until cycle 6
    late_ring = gated([0, 1, 1, 1, 1, 1, 1, 1], [outside] * 6 + [inside])
    assert model.clk_out_time(late_ring, target) == pytest.approx(6 * model.REF_PERIOD)
    # A gate that never closed leaves the ring's time; one closed again later counts from its last opening
    assert model.clk_out_time(gated([1] * 5, [outside, inside, inside, inside]), target) == pytest.approx(
        model.REF_PERIOD)
    assert model.clk_out_time(gated([0, 1, 1, 0, 1, 1], [inside] * 5), target) == pytest.approx(
        4 * model.REF_PERIOD)


def test_clk_out_time_never_when_the_gate_or_the_ring_ends_outside():
    target = 3e9
    assert model.clk_out_time(gated([1, 1, 1, 0, 1], [target] * 4), target) == math.inf
    assert model.clk_out_time(gated([0, 1, 1, 1], [target, target, target * 1.01]), target) == math.inf


@pytest.mark.parametrize("records", [[], gated([0], []), gated([0, 2, 1], [3e9, 3e9]),
                                     gated([0, None, 1], [3e9, 3e9])])
def test_clk_out_time_refuses_missing_or_garbled_records(records):
    with pytest.raises(ValueError):
        model.clk_out_time(records, 3e9)


def test_bandwidth_ignores_dither_after_settling():
    step = first_order(0.9)
    dithered = step + np.where(np.arange(step.size) > 120, 0.02 * (-1) ** np.arange(step.size), 0.0)
    assert model.bandwidth_hz(dithered) == pytest.approx(model.bandwidth_hz(step), rel=0.02)


# MODEL BENCH WITHOUT LOCK

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
RUN_NS = model.COLD_LIMIT * model.REF_PERIOD * 1e9


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", kit.ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


@pytest.mark.parametrize("order", [1, -1])
def test_no_lock_report_prints_the_run_length(order, capsys):
    starts = [model.ColdStart(200, 1.5, math.inf, math.nan, 27, 63 * 256, 756),
              model.ColdStart(150, 2.5, 900.0, 0.01, 20, 32 * 256, 80)][::order]
    model_bench().report_no_lock(model.development_fit("tt"), starts, 0, 12.0)
    out = capsys.readouterr().out
    found = figures(out)
    assert found["cold_start_ns"] == pytest.approx(4000.0) == RUN_NS
    assert "1 of 2 cold starts did not lock" in out
    assert not {"relock_ns", "freq_error_pct", "bw_short_mhz", "bw_long_mhz"} & found.keys()


def test_no_lock_report_refuses_a_run_that_locked():
    started = [model.ColdStart(150, 2.5, 900.0, 0.01, 20, 32 * 256, 80)]
    with pytest.raises(ValueError):
        model_bench().report_no_lock(model.development_fit("tt"), started, 0, 12.0)


def test_model_bench_reports_a_falling_fine_curve(tmp_path, monkeypatch, capsys):
    bench = model_bench()
    table = tmp_path / "falling.json"
    table.write_text(fine_curve(FALLING).to_json())
    monkeypatch.setattr(bench, "TARGETS", (150, 240))
    monkeypatch.setattr(bench, "PHASES", 2)
    monkeypatch.setattr(sys, "argv", ["model.py", "--fit", str(table)])
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert figures(out)["cold_start_ns"] == pytest.approx(RUN_NS)
    assert "1 of 1 cold starts did not lock" in out
    assert "1 of them with cal_fail" in out
    assert "relock_ns" not in figures(out)


def test_model_bench_fails_on_a_garbled_fit(monkeypatch):
    bench = model_bench()
    monkeypatch.setattr(sys, "argv", ["model.py", "--fit", str(CASES / "model_fit_garbled.json")])
    with pytest.raises(model.FitError):
        bench.main()


# RING FIT STARTS

def test_linear_guess_recovers_a_linear_law():
    band = np.array([0, 1, 2, 4, 8, 16, 24, 31, 16, 16, 16, 16, 16, 16])
    code = np.array([32] * 8 + [0, 10, 21, 42, 53, 63], float)
    truth = np.concatenate([[900e-12], 25e-12 * 2.0 ** np.arange(5), [0.0] * 4, [4e-12, 9e-12, 15e-12, 20e-12, 26e-12, 30e-12]])
    period = model.ring_law(truth, band, code)
    assert fitting.linear_guess(band, code, period) == pytest.approx(truth, rel=1e-9, abs=1e-18)


def test_ring_fit_leaves_the_local_minimum_of_its_typical_start():
    rows = [line.split() for line in (CASES / "ring_points_ff_two_starts.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    points = [(int(band), int(code), float(ghz) * 1e9) for band, code, ghz in rows]
    assert len(points) == 19
    assert fitting.fit_ring(points)[3] < 0.005


# SUPPLY EXCURSIONS

@pytest.mark.parametrize("order", [1, -1])
def test_after_excursion_figures(order):
    target = 3e9
    ratios = [1.012, 1.007, 1.003, 0.996, 1.001, 1.0][::order]
    overshoot, recovery, above = model.after_excursion([target * r for r in ratios], target)
    assert overshoot == pytest.approx(1.2)
    assert above == pytest.approx(2 * model.REF_PERIOD)
    assert recovery == (pytest.approx(2 * model.REF_PERIOD) if order == 1 else math.inf)


def test_after_excursion_fast_then_slow_recovers_late():
    target = 2e9
    overshoot, recovery, above = model.after_excursion([target * r for r in (0.99, 1.0, 1.0, 1.006, 1.0)], target)
    assert overshoot == pytest.approx(0.6)
    assert recovery == pytest.approx(4 * model.REF_PERIOD)
    assert above == pytest.approx(model.REF_PERIOD)


@pytest.mark.parametrize("bad", [[], [float("nan"), 1e9], [[1e9, 1e9]]])
def test_after_excursion_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        model.after_excursion(bad, 1e9)


@pytest.mark.parametrize("volts", [-0.035, 0.035])
def test_short_excursion_leaves_no_correction(volts):
    case, loop, first = model.excursion(model.typical_fit(), 128, volts, 200e-9, offset_s=16e-9)
    assert case.overshoot_pct < 0.5 and case.recovery_s < 300e-9 and not case.lol
    assert all(record.lock for record in loop.records[first:])


def test_lasting_droop_is_tracked_then_returned():
    case, loop, first = model.excursion(model.typical_fit(), 256, -0.035, 5e-6)
    assert case.lol and case.above_s <= 200e-9
    held = [record for record in loop.records[first:] if record.window_done and record.window_long]
    large = [abs(record.window_count - 256) > 256 / 64 for record in held]
    dropped = next(i for i, record in enumerate(held) if not record.lock)
    assert all(large[:dropped + 1]) or (not large[0] and all(large[1:dropped + 1]))
    assert sum(large[:dropped + 1]) == 21  # the 21st window beyond the threshold ends the hold
    assert loop.last.lock


# LOCKED PERIOD SPREAD

def test_period_spread_of_a_known_toggle():
    low, high = 1 / 250e-12, 1 / 251e-12
    rms, peak = model.period_spread([low, high] * 10)
    assert rms == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert peak == pytest.approx(1e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("bad", [[4e9], [4e9, float("nan")], [4e9, -1e9], [[4e9, 4e9]]])
def test_period_spread_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        model.period_spread(bad)


# DAC LEVELS

def test_code_levels_carry_the_dnl():
    volts = 0.7 * np.arange(64) / 64
    volts[33:] += 0.7 / 64 * 0.25   # a quarter LSB wide step from code 32 to 33
    levels = fine.code_levels(np.arange(64), volts)
    assert levels[0] == 0 and levels[63] == pytest.approx(63)
    steps = np.diff(levels)
    assert steps[32] == pytest.approx(1.25 * 63 / 63.25) and steps[31] == pytest.approx(63 / 63.25)


def test_code_levels_of_a_reversed_dac_fall():
    volts = 0.7 - 0.7 * np.arange(64) / 64
    levels = fine.code_levels(np.arange(64), volts)
    assert levels[10] == pytest.approx(10)    # scaled on its own end points


@pytest.mark.parametrize("volts", [np.full(64, 0.3), np.arange(63) * 0.01, np.r_[np.arange(63) * 0.01, np.nan]])
def test_code_levels_refuse_a_garbled_table(volts):
    with pytest.raises(measure.MeasureError):
        fine.code_levels(np.arange(volts.size), volts)


def test_dac_model_moves_to_the_level_of_the_code():
    fit = replace(model.typical_fit(), dac_levels=[code + (0.3 if code == 40 else 0.0) for code in range(64)])
    dac = model.Dac(fit, 40)
    assert dac.value == pytest.approx(40.3)
    for _ in range(200):
        dac.advance(41, 1e-9)
    assert dac.value == pytest.approx(41.0, abs=1e-6)
    assert fit.local_slope(20, 40) == pytest.approx((fit.frequency(20, 41) - fit.frequency(20, 39)) / 2)
    assert fit.local_slope(20, 41) > fit.local_slope(20, 39) * 0.5


@pytest.mark.parametrize("share", [0.0, 0.3])
def test_dac_midpoints_are_peek_and_advance_in_turn(share):
    fit = dac_fit(RISING, 1e-12, 4e-12, share)
    stepped, peeked = model.Dac(fit, 50), model.Dac(fit, 50)
    found = stepped.midpoints(10, 1e-9, 4)
    expected = []
    for _ in range(4):
        expected.append(peeked.peek(10, 0.5e-9))
        peeked.advance(10, 1e-9)
    assert found == expected
    assert (stepped.fast, stepped.slow) == (peeked.fast, peeked.slow)
    tau = RISING[10] * 1e-12
    assert found[0] == pytest.approx(10 + 40 * ((1 - share) * math.exp(-0.5e-9 / tau)
                                                + share * math.exp(-0.5e-9 / (4 * tau))), rel=1e-12)


def test_loop_normals_follow_the_generator_across_blocks():
    loop = model.Loop(constant_fit(12.0), 0.0, seed=7)
    loop._normals, loop.random = [], np.random.default_rng(7)
    found = [loop._normal() for _ in range(model.NORMAL_BLOCK + 5)]
    expected = np.random.default_rng(7)
    assert found == [expected.normal(0.0, 1.0) for _ in range(model.NORMAL_BLOCK + 5)]


def test_jitter_walk_has_its_period_spread():
    # A white walk of 1 ps rms a cycle at JITTER_HZ, read over cycles of 16 ns at 4 GHz: 8 ps rms.
    fit = replace(constant_fit(16.0), period_jitter_s=1e-12)
    loop = model.Loop(fit, 0.0, seed=3)
    loop.open_loop(0, 32.0)
    loop.run(2000)
    phases = np.array([record.phase for record in loop.records[100:]])
    steps = np.diff(phases[::4]) - 64.0
    assert np.std(steps) / model.JITTER_HZ == pytest.approx(8e-12, rel=0.1)


def test_fit_without_levels_is_an_ideal_dac():
    fit = model.typical_fit()
    assert replace(fit, dac_levels=[]).dac_level(17) == 17.0
    with pytest.raises(model.FitError):
        replace(fit, dac_levels=[0.0] * 10)
