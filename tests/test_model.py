import json
import math
from dataclasses import replace

import numpy as np
import pytest

from pcl import kit, model

CASES = kit.ROOT / "tests" / "cases"


def constant_fit(rate):
    """A ring that runs at rate times the reference whatever its codes."""
    period = model.REF_PERIOD / rate
    return replace(model.development_fit("tt"), band_period_s=[period + (31 - b) * 1e-20 for b in range(32)],
                   fine_codes=[0, 63], fine_shortening_s=[0.0, 1e-20], fine_band=0, fine_band_slope=0.0)


# COUNTING

@pytest.mark.parametrize("n16", [146, 171])
def test_constant_frequency_counts_exactly(n16):
    rate = n16 / 16
    loop = model.Loop(constant_fit(rate), 517.3)
    loop.write(model.GAIN, 1)
    loop.start(n16)
    loop.run(500)
    windows = [record for record in loop.records if record.window_done and record.cycle > 40]
    assert len(windows) >= 20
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
    loop.write(model.GAIN, 1)
    loop.start(247)
    loop.run(300)
    windows = [record for record in loop.records if record.window_done and record.cycle > 40]
    assert any(record.window_count != loop.true_count(record) % 1024 for record in windows)


def test_cold_start_locks_on_the_development_fit():
    start, loop = model.cold_start(model.development_fit("tt"), 200, 33.3)
    assert start.lock_ns < 1500
    assert abs(start.error_pct) < 0.3
    assert not loop.last.cal_fail and not loop.last.lol


# DAC

def test_dac_step_has_its_time_constant():
    fit = replace(model.development_fit("tt"), dac_tau_s=8e-9)
    dac = model.Dac(fit, 0)
    for _ in range(8):
        dac.advance(63, 1e-9)
    assert dac.value == pytest.approx(63 * (1 - math.exp(-1)), rel=1e-9)


def test_dac_slow_share_lags():
    fit = replace(model.development_fit("tt"), dac_tau_s=5e-9, dac_slow_tau_s=50e-9, dac_slow_share=0.2)
    dac = model.Dac(fit, 0)
    for _ in range(20):
        dac.advance(10, 1e-9)
    fast = 1 - math.exp(-4)
    slow = 1 - math.exp(-0.4)
    assert dac.value == pytest.approx(10 * (0.8 * fast + 0.2 * slow), rel=1e-9)


def test_loop_dac_follows_the_code():
    fit = replace(model.development_fit("tt"), dac_tau_s=12e-9)
    loop = model.Loop(fit, 0.0)
    loop.preset(20, 10.0, gain=1, hold_short=True)
    loop.run(8)
    start = next(record for record in loop.records if record.fine == 10)
    assert start.dac_code > 30
    later = loop.records[start.cycle + 3].dac_code
    assert later == pytest.approx(10 + (start.dac_code - 10) * math.exp(-3 * 4 / 12), rel=1e-9)


# RING FIT

def known_law():
    return np.array([9.0e-10, 2.1e-11, 4.3e-11, 8.4e-11, 1.68e-10, 3.3e-10, -0.003, 0.03,
                     6e-12, 13e-12, 20e-12, 27e-12, 34e-12, 41e-12])


def law_points(law):
    trials = [(b, model.FIT_CODE) for b in model.BAND_TRIALS]
    trials += [(model.FIT_BAND, c) for c in model.FINE_TRIALS] + list(model.SLOPE_TRIALS)
    return [(b, c, 1 / model.ring_law(law, b, c)) for b, c in trials]


def fitted(points):
    band_period, shortening, slope, residual = model.fit_ring(points)
    return replace(model.development_fit("tt"), band_period_s=band_period, fine_codes=list(model.FINE_KNOTS),
                   fine_shortening_s=shortening, fine_band=model.FIT_BAND, fine_band_slope=slope), residual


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
    doubled[8:] *= 2
    fit, _ = fitted(law_points(doubled))
    for band, code in [(16, 32), (27, 42)]:
        truth = 1 / model.ring_law(law, band, code + 1) - 1 / model.ring_law(law, band, code)
        gain = fit.frequency(band, code + 1) - fit.frequency(band, code)
        assert gain / truth > 1.9


def test_ring_fit_refuses_bad_points():
    with pytest.raises(model.FitError):
        model.fit_ring([(16, 32, 2e9)] * 20 + [(0, 0, float("nan"))])
    with pytest.raises(model.FitError):
        model.fit_ring(law_points(known_law())[:5])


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
    {"band_period_s": None}, {"dac_tau_s": "10n"}, {"vdd": float("nan")}, {"surprise": 1},
    {"band_period_s": list(reversed(model.development_fit("tt").band_period_s))},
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



def test_bandwidth_ignores_dither_after_settling():
    step = first_order(0.9)
    dithered = step + np.where(np.arange(step.size) > 120, 0.02 * (-1) ** np.arange(step.size), 0.0)
    assert model.bandwidth_hz(dithered) == pytest.approx(model.bandwidth_hz(step), rel=0.02)
