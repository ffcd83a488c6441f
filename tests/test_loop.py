import math
import re
import shutil
import subprocess
from collections import deque
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pcl import loop, measure, model

VDD = 0.7
N16 = 247
WINDOW_S = loop.WINDOW_S


def square(time, hertz, delay=0.0):
    return VDD * (np.sin(2 * np.pi * hertz * (time - delay)) > 0)


def timeline(stop, step=2e-12):
    return np.arange(0, stop, step)


# LOCK JUDGEMENT

def records(cycles, ring_hz, lock_at=None, lol_at=None, drop=None):
    """One made-up model record a reference edge, the ring's whole edges from its frequency."""
    found = []
    for cycle in range(cycles):
        time = cycle / loop.F_REF
        lock = lock_at is not None and cycle >= lock_at and not (drop and drop[0] <= cycle < drop[1])
        found.append(SimpleNamespace(cycle=cycle, time_s=time, lock=int(lock), band=27, fine=42,
                                     lol=int(lol_at is not None and cycle >= lol_at), cal_fail=0,
                                     edges=int(math.floor(ring_hz * time + 0.3))))
    return found


def test_judge_accepts_a_held_lock():
    verdict = loop.judge(records(200, N16 / 16 * loop.F_REF, lock_at=50), N16)
    assert verdict.locked == 1, verdict.reasons
    assert verdict.lock_ns == pytest.approx(200)
    assert verdict.held_ns == pytest.approx(149 * 4)
    assert abs(verdict.span_error_cycles) <= 1


def test_judge_refuses_a_wrong_count():
    verdict = loop.judge(records(200, N16 / 16 * loop.F_REF * 1.003, lock_at=50), N16)
    assert verdict.locked == 0
    assert verdict.span_error_cycles == pytest.approx(3, abs=1)


@pytest.mark.parametrize("lock_at, lol_at", [(180, None), (50, 120), (None, None)], ids=["short", "lost", "absent"])
def test_judge_refuses_short_lost_or_absent_lock(lock_at, lol_at):
    assert loop.judge(records(200, N16 / 16 * loop.F_REF, lock_at, lol_at), N16).locked == 0


def test_judge_refuses_a_lock_that_fell():
    verdict = loop.judge(records(250, N16 / 16 * loop.F_REF, lock_at=20, drop=(40, 42)), N16)
    assert verdict.locked == 0 and any("fell" in reason for reason in verdict.reasons)
    assert verdict.lock_ns == pytest.approx(42 * 4)


def test_judge_needs_records():
    with pytest.raises(measure.MeasureError):
        loop.judge([], N16)
    with pytest.raises(AttributeError):
        loop.judge([SimpleNamespace(time_s=0.0), SimpleNamespace(time_s=4e-9)], N16)


# WINDOW COUNTS

def windowed(time, closes, counts, fines, long_window=False, band=27):
    """Columns that show the logic closing windows at the given times."""
    columns = {f"v({name})": np.zeros_like(time) for name in loop.OUTPUTS}
    toggle = np.zeros_like(time)
    for index, (close, count, fine) in enumerate(zip(closes, counts, fines)):
        after = time >= close
        toggle[after] = VDD * ((index + 1) % 2)
        code, fraction = int(fine), int(round((fine % 1) * 16)) << 4
        for bit in range(10):
            columns[f"v(count{bit})"][after] = VDD * ((count >> bit) & 1)
        for bit in range(6):
            columns[f"v(fine{bit})"][after] = VDD * ((code >> bit) & 1)
        for bit in range(4, 8):
            columns[f"v(fraction{bit})"][after] = VDD * ((fraction >> bit) & 1)
        columns["v(window_long)"][after] = VDD * long_window
        for bit in range(5):
            columns[f"v(band{bit})"][after] = VDD * ((band >> bit) & 1)
    columns["v(window_toggle)"] = toggle
    return columns


def test_logic_windows_reads_each_toggle():
    time = timeline(100e-9, 10e-12)
    columns = windowed(time, [20e-9, 36e-9, 52e-9], [61, 62, 1000], [40.5, 39.25, 3.0625])
    found = loop.logic_windows(time, columns, VDD)
    assert [(window.count, window.fine, window.band) for window in found] == [(61, 40.5, 27), (62, 39.25, 27),
                                                                               (1000, 3.0625, 27)]
    assert [window.close_s for window in found] == pytest.approx([20e-9, 36e-9, 52e-9], abs=20e-12)


def test_logic_windows_refuses_a_window_at_the_end():
    time = timeline(52.2e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        loop.logic_windows(time, windowed(time, [20e-9, 52e-9], [61, 62], [40.5, 39.25]), VDD)


def window(close, count, fine=0.0, long=False, band=27):
    return loop.Window(close, count, long, fine, band)


def test_count_mismatches_known_answer():
    refs = np.arange(40) * 4e-9
    rings = np.arange(0, 160e-9, 1 / (N16 / 16 * loop.F_REF)) + 1e-12
    closes = refs[[12, 16, 20]] + 1e-10
    truths = [int(np.searchsorted(rings, refs[k - 3]) - np.searchsorted(rings, refs[k - 7])) for k in (12, 16, 20)]
    good = [window(close, truth) for close, truth in zip(closes, truths)]
    assert loop.count_mismatches(good, rings, refs) == []
    bad = good[:1] + [window(closes[1], truths[1] + 1)] + good[2:]
    assert [(found.count, truth) for found, truth in loop.count_mismatches(bad, rings, refs)] == [(truths[1] + 1,
                                                                                                   truths[1])]


def test_count_mismatches_sees_a_wrong_delay():
    refs = np.arange(40) * 4e-9
    rings = np.sort(np.concatenate([np.arange(0, 80e-9, 1 / 3.0e9), np.arange(80e-9, 160e-9, 1 / 4.5e9)]))
    closes = refs[[20, 24, 28]] + 1e-10
    truths = [int(np.searchsorted(rings, refs[k - 3]) - np.searchsorted(rings, refs[k - 7])) for k in (20, 24, 28)]
    windows = [window(close, truth) for close, truth in zip(closes, truths)]
    assert loop.count_mismatches(windows, rings, refs, delay=3) == []
    assert loop.count_mismatches(windows, rings, refs, delay=4) != []
    assert loop.count_mismatches(windows, rings, refs, delay=2) != []


def test_count_mismatches_reads_long_windows_and_early_ones():
    refs = np.arange(60) * 4e-9
    rings = np.arange(0, 240e-9, 1 / (N16 / 16 * loop.F_REF)) + 1e-12
    assert loop.count_mismatches([window(refs[40] + 1e-10, 247, long=True)], rings, refs) == []
    assert loop.count_mismatches([window(refs[40] + 1e-10, 247)], rings, refs) != []
    assert loop.count_mismatches([window(refs[5] + 1e-10, 61)], rings, refs)[0][1] is None


def test_count_mismatches_takes_edges_near_a_sample_either_way():
    refs = np.arange(40) * 4e-9
    rings = np.arange(0, 160e-9, 1 / (N16 / 16 * loop.F_REF)) + 1e-12
    close = refs[20] + 1e-10
    first, last = refs[13], refs[17]
    clear = rings[(rings < last - 60e-12) | (rings > last + 60e-12)]
    before = np.sort(np.concatenate([clear, [last - 2e-12]]))
    after = np.sort(np.concatenate([clear, [last + 20e-12]]))
    truth = int(np.searchsorted(before, last) - np.searchsorted(before, first))
    assert loop.count_mismatches([window(close, truth - 1)], before, refs, early_s=5e-12) == []
    assert loop.count_mismatches([window(close, truth - 1)], before, refs) != []
    assert loop.count_mismatches([window(close, truth)], after, refs, late_s=30e-12) == []
    assert loop.count_mismatches([window(close, truth)], after, refs, late_s=10e-12) != []
    assert loop.count_mismatches([window(close, truth - 2)], before, refs, early_s=5e-12, late_s=30e-12) != []


@pytest.mark.parametrize("delay", [30e-12, 75e-12])
def test_edge_delay_known_answer(delay):
    time = timeline(20e-9, 1e-12)
    columns = {"v(source)": square(time, 1e9, 0.1e-9), "v(target)": square(time, 0.5e9, 0.1e-9 + delay)}
    assert loop.edge_delay(time, columns, VDD, "v(source)", ["v(target)"]) == pytest.approx(delay, abs=2e-12)


def test_edge_delay_needs_edges():
    time = timeline(5e-9, 1e-12)
    columns = {"v(source)": square(time, 1e9), "v(target)": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        loop.edge_delay(time, columns, VDD, "v(source)", ["v(target)"])


def test_wrong_corrections_in_both_directions():
    slow = [window(1e-9, 61, 41.0)]   # 976 - 988 < 0, so fine must rise
    fast = [window(1e-9, 62, 39.5)]   # 992 - 988 > 0, so fine must fall
    assert loop.wrong_corrections(slow, 40.0, 27, N16) == []
    assert loop.wrong_corrections(fast, 40.0, 27, N16) == []
    assert len(loop.wrong_corrections(slow, 42.0, 27, N16)) == 1
    assert len(loop.wrong_corrections(fast, 39.0, 27, N16)) == 1
    assert len(loop.wrong_corrections(slow, 41.0, 27, N16)) == 1  # no move at all


def test_wrong_corrections_judges_a_band_step_by_its_direction():
    assert loop.wrong_corrections([window(1e-9, 61, 32.0, band=28)], 63.0, 27, N16) == []
    assert loop.wrong_corrections([window(1e-9, 62, 32.0, band=26)], 0.0, 27, N16) == []
    assert len(loop.wrong_corrections([window(1e-9, 61, 32.0, band=26)], 63.0, 27, N16)) == 1
    assert len(loop.wrong_corrections([window(1e-9, 62, 32.0, band=28)], 0.0, 27, N16)) == 1


def test_ring_error_known_answer():
    time = timeline(12e-9, 1e-12)
    ring = square(time, 3.85e9)
    hertz, error = loop.ring_error(time, ring, VDD, 2e-9, 10e-9, 3.85e9 * 1.002)
    assert hertz == pytest.approx(3.85e9, rel=2e-4)
    assert error == pytest.approx(-0.002, abs=2e-4)


# REFERENCE AND PRESET

def test_reference_edges_reach_the_first_window_at_the_reference_rate():
    source = loop.reference_source(VDD, 60)
    values = [float(value) for value in re.findall(r"([\d.]+)n", source)]
    rises = np.array(values[1::4]) + loop.EDGE_NS / 2
    assert rises[:loop.PREAMBLE_EDGES] == pytest.approx(loop.FIRST_EDGE_NS + 0.5 * np.arange(loop.PREAMBLE_EDGES))
    assert np.diff(rises[loop.PRESET_EDGE - 1:]) == pytest.approx(4.0)
    assert loop.edge_time_ns(loop.FIRST_CLOSE_EDGE) == pytest.approx(36.75)
    assert loop.run_length_ns(5) == pytest.approx(36.75 + 64 + 1.0)


def test_preset_words_and_whole_code():
    preset = loop.Preset(247, 27, 44.608, 64, step_n16=231)
    assert preset.words() == [2, 247, 27, 11420, 64, loop.STEP_CYCLE, 231]
    assert preset.code == 44
    assert loop.Preset(247, 27, 42.999, 64).code == 43
    assert loop.Preset(247, 27, 63.999, 64).fine_word == 0x3fff
    assert len(loop.Preset(247, 27, 42.0, 64, mode=1).words()) == 5


@pytest.mark.parametrize("fine, stepped", [(42.7, 231), (33.3, 231), (31.6, 231), (31.4, 263), (12.0, 263)])
def test_step_goes_toward_the_middle(fine, stepped):
    assert loop.step_n16(247, fine) == stepped


def test_start_shift():
    assert loop.start_shift(44.6, 27.0) == 0
    assert loop.start_shift(62.3, 40.0) == pytest.approx(-6.3)
    assert loop.start_shift(40.0, 62.3) == pytest.approx(-6.3)
    assert loop.start_shift(20.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        loop.start_shift(60.0, 5.0)


@pytest.mark.parametrize("corner, scale, kept", [("tt", 1.0, True), ("ss", 0.9, False)], ids=["kept", "moved"])
def test_start_n16_keeps_the_step_inside_the_fine_range(corner, scale, kept):
    fit = model.development_fit(corner).scaled(scale)
    n16 = loop.start_n16(fit)
    band = fit.band_for(n16 / 16 * loop.F_REF)
    start = fit.code_for(band, n16 / 16 * loop.F_REF)
    final = fit.code_for(band, loop.step_n16(n16, start) / 16 * loop.F_REF)
    assert (n16 == loop.BENCH_N16) == kept
    assert loop.FINE_LOW + loop.MODEL_MARGIN <= min(start, final) <= max(start, final) <= loop.FINE_HIGH - loop.MODEL_MARGIN


def test_start_conditions_need_every_slow_node():
    averages = {node: 0.3 for node in loop.SLOW_NODES}
    text = loop.start_conditions(VDD, 27, 44, averages)
    assert "v(xana.xring.xf2.gate_b)=0.300000" in text
    assert "v(xana.d2)=0.700000" in text and "v(xana.d0)=0.000000" in text
    assert "v(xana.sw0)=0.000000" in text and "v(xana.sw2)=0.700000" in text
    assert "v(xana.xring.n1)=0.350000" in text and "ikick" in text
    del averages["v_offa"]
    with pytest.raises(ValueError):
        loop.start_conditions(VDD, 27, 44, averages)


def test_start_conditions_take_the_ring_from_a_snapshot():
    averages = {node: 0.3 for node in loop.SLOW_NODES}
    state = {"xring.n1": 0.1, "xring.xf1.gate_a": 0.05, "clk_out": 0.69, "ring_clk": 0.02}
    text = loop.start_conditions(VDD, 27, 44, averages, state)
    assert "v(xana.xring.n1)=0.100000" in text and "v(xana.xring.xf1.gate_a)=0.050000" in text
    assert "v(clk_out)=0.690000" in text and "v(xana.ring_clk)=0.020000" in text and "v(vtile)=0.700000" in text
    assert "ikick" not in text


def test_short_gain_word():
    assert loop.short_gain(9.2e6, 0.25) == 109
    assert loop.short_gain(4.6e6, 0.25) == 217
    assert loop.short_gain(9.2e6, 0.5) == 217


# STEP FIT

def response(tau_s, start, final, windows, noise=0.0, seed=1):
    times = WINDOW_S * np.arange(1, windows + 1)
    exact = final + (start - final) * np.exp(-times / tau_s)
    jitter = np.random.default_rng(seed).uniform(-noise, noise, windows)
    return np.floor((exact + jitter) * 16) / 16


@pytest.mark.parametrize("start, final", [(44.6, 27.0), (27.0, 44.6)], ids=["falling", "rising"])
def test_fit_step_known_answer(start, final):
    found = loop.fit_step(response(60e-9, start, final, 12), start, WINDOW_S)
    assert found.tau_s == pytest.approx(60e-9, rel=0.03)
    assert found.final == pytest.approx(final, abs=0.2)


def test_fit_step_tells_a_factor_of_two():
    slow = loop.fit_step(response(120e-9, 44.6, 27.0, 12, noise=0.5), 44.6, WINDOW_S)
    fast = loop.fit_step(response(60e-9, 44.6, 27.0, 12, noise=0.5), 44.6, WINDOW_S)
    assert slow.tau_s == pytest.approx(120e-9, rel=0.15)
    assert fast.tau_s == pytest.approx(60e-9, rel=0.15)
    assert loop.agreement_pct(fast.tau_s, slow.tau_s) > 60
    assert loop.agreement_pct(slow.tau_s, fast.tau_s) > 30


@pytest.mark.parametrize("fines, start", [([44.0, float("nan"), 40.0, 38.0], 45.0), ([44.0, 43.0], 45.0),
                                          ([45.0] * 8, 45.0), ([46.0, 48.0, 52.0, 60.0, 76.0, 108.0], 45.0)],
                         ids=["nan", "short", "flat", "growing"])
def test_fit_step_refuses_garbled_responses(fines, start):
    with pytest.raises(measure.MeasureError):
        loop.fit_step(fines, start, WINDOW_S)


def test_agreement_needs_positive_time_constants():
    assert loop.agreement_pct(50e-9, 55e-9) == pytest.approx(10)
    assert loop.agreement_pct(50e-9, 45e-9) == pytest.approx(10)
    with pytest.raises(measure.MeasureError):
        loop.agreement_pct(0.0, 55e-9)


def test_quantised_keeps_four_fraction_bits():
    assert loop.quantised(44 * 256 + 0x9f) == 44 + 9 / 16
    assert loop.quantised(0) == 0.0


# MODEL RUNS

def test_model_step_and_settling_on_the_development_fit():
    fit = model.development_fit("tt")
    target = N16 / 16 * loop.F_REF
    band = fit.band_for(target)
    fine = fit.code_for(band, target)
    gain = loop.short_gain(fit.frequency(band, int(fine) + 1) - fit.frequency(band, int(fine)), 0.25)
    preset = loop.Preset(N16, band, fine, gain, step_n16=loop.step_n16(N16, fine))
    records = loop.model_step(fit, preset, 10)
    fines = [loop.quantised(record.fine_word) for record in records]
    assert len(fines) == 10 and fines[0] < preset.fine_word / 256 and fines[-1] < fines[2]
    found = loop.fit_step(fines, preset.fine_word / 256, WINDOW_S)
    assert 30e-9 < found.tau_s < 120e-9
    assert found.final == pytest.approx(fit.code_for(band, preset.step_n16 / 16 * loop.F_REF), abs=1.5)

    offset = loop.Preset(N16, band, fine - 3 * 16 * gain / 1024, gain, mode=1)
    verdict = loop.judge(loop.model_settling(fit, offset), N16)
    assert verdict.locked == 1, verdict.reasons


def test_late_margin_refuses_a_sampler_on_the_wrong_edge():
    assert loop.late_margin(30e-12) == pytest.approx(30e-12, rel=1e-6, abs=0)
    assert loop.late_margin(2e-9) == pytest.approx(loop.LATE_LIMIT_S, rel=1e-6, abs=0)
    refs = np.arange(40) * 4e-9
    rings = np.arange(0, 160e-9, 1 / (N16 / 16 * loop.F_REF)) + 1e-12
    close = refs[20] + 1e-10
    truth = int(np.searchsorted(rings, refs[17]) - np.searchsorted(rings, refs[13]))
    early = [window(close, truth - 4)]  # the state taken 2 ns before each sample
    assert loop.count_mismatches(early, rings, refs, late_s=2e-9) == []
    assert loop.count_mismatches(early, rings, refs, late_s=loop.late_margin(2e-9)) != []


# WINDOW AGREEMENT

RING_HZ = 3.85e9


def johnson_columns(time, hertz=RING_HZ, first_state=5, delay=25e-12):
    """ring_clk rising at whole cycles from 10 ps, and the Johnson probes stepping one state a
    rise, delay after it, from first_state before the first rise."""
    period = 1 / hertz
    rises = 10e-12 + period * np.arange(int(time[-1] * hertz) + 2)
    ring = VDD * (((time - 10e-12) % period) < period / 2) * (time >= 10e-12)
    steps = np.searchsorted(rises + delay, time, side="right")
    codes = np.array(model.JOHNSON)[(first_state + steps) % 8]
    columns = {loop.RING_PROBE: ring}
    for bit, name in enumerate(loop.JOHNSON_PROBES):
        columns[name] = VDD * ((codes >> bit) & 1)
    return columns, rises


def test_ring_phases_known_answer():
    time = timeline(20e-9, 1e-12)
    columns, rises = johnson_columns(time)
    times = [rises[40] + 0.3 / RING_HZ, rises[41] + 0.9 / RING_HZ, rises[70] + 0.5 / RING_HZ]
    found = loop.ring_phases(time, columns, VDD, times)
    assert found[0] % 8 == pytest.approx((5 + 41) % 8 + 0.3, abs=0.01)
    assert found - found[0] == pytest.approx([0, 1.6, 30.2], abs=0.01)


@pytest.mark.parametrize("garble", ["missing", "no_ring", "swapped", "stuck", "late"])
def test_ring_phases_refuse_a_garbled_probe(garble):
    time = timeline(20e-9, 1e-12)
    columns, rises = johnson_columns(time)
    times = [rises[40] + 0.3 / RING_HZ]
    if garble == "missing":
        del columns["v(xana.j1)"]
    elif garble == "no_ring":
        del columns[loop.RING_PROBE]
    elif garble == "swapped":
        columns["v(xana.j0)"], columns["v(xana.j2)"] = columns["v(xana.j2)"], columns["v(xana.j0)"]
    elif garble == "stuck":
        columns["v(div_clk)"] = np.zeros_like(time)
    else:
        times = [time[-1]]
    with pytest.raises(measure.MeasureError):
        loop.ring_phases(time, columns, VDD, times)


def stepped_preset(fit):
    target = N16 / 16 * loop.F_REF
    band = fit.band_for(target)
    fine = fit.code_for(band, target)
    gain = loop.short_gain(fit.frequency(band, int(fine) + 1) - fit.frequency(band, int(fine)), 0.25)
    return loop.Preset(N16, band, fine, gain, step_n16=loop.step_n16(N16, fine))


def as_windows(records):
    return [loop.Window(record.time_s, record.window_count, bool(record.window_long), loop.quantised(record.fine_word),
                        record.band) for record in records]


def test_compare_windows_known_answer():
    records = [SimpleNamespace(window_count=62, fine_word=40 * 256 + 0x80, band=27),
               SimpleNamespace(window_count=61, fine_word=38 * 256 + 0x40, band=27)]
    same = [window(1e-9, 62, 40.5), window(2e-9, 61, 38.25)]
    assert [item.reasons for item in loop.compare_windows(same, records)] == [[], []]
    counted = [window(1e-9, 61, 40.5), window(2e-9, 61, 38.25)]
    assert [bool(item.reasons) for item in loop.compare_windows(counted, records)] == [True, False]
    coded = [window(1e-9, 62, 40.5), window(2e-9, 61, 38.25 + 1 / 16)]
    assert [bool(item.reasons) for item in loop.compare_windows(coded, records)] == [False, True]
    banded = [window(1e-9, 62, 40.5, band=28), window(2e-9, 61, 38.25)]
    assert [bool(item.reasons) for item in loop.compare_windows(banded, records)] == [True, False]
    with pytest.raises(measure.MeasureError):
        loop.compare_windows(same + [window(3e-9, 60, 37.0)], records)


@pytest.mark.parametrize("phase", [0.1, 2.35, 4.6, 6.85])
def test_matched_step_starts_the_ring_at_the_phase_asked(phase):
    fit = model.development_fit("tt")
    preset = stepped_preset(fit)
    records, phases = loop.matched_step(fit, preset, 8, phase)
    assert len(records) == 8 and phases.size == 9
    assert phases[0] == pytest.approx(phase, abs=1e-9)
    assert np.diff(phases) == pytest.approx([record.window_count for record in records], abs=1)
    again, _ = loop.matched_step(fit, preset, 8, phase)
    assert [record.fine_word for record in again] == [record.fine_word for record in records]


class LateLoop(model.Loop):
    """The ring takes every code one reference cycle after the logic shows it."""

    def __init__(self, fit, start_phase=0.0, *, seed=0):
        self.held = deque()
        super().__init__(fit, start_phase, seed=seed)

    def _ring(self, band, code, now):
        self.held.append((band, code))
        if len(self.held) > 1:
            band, code = self.held.popleft()
        super()._ring(band, code, now)


def slow_dac(fit):
    return replace(fit, dac_capacitance_f=2 * fit.dac_capacitance_f, dac_slow_capacitance_f=2 * fit.dac_slow_capacitance_f)


# The loop bench's 16 start phases
PHASES = [(index * 9 / 16) % 8 for index in range(16)]
# Line delays and sampler decisions into states 0 to 7 from the counting runs of the loop bench at tt
LINES_TT = [48.6e-12, 21.3e-12, 22.1e-12, 21.3e-12, 47.3e-12, 28.0e-12, 28.8e-12, 28.1e-12]
DECISIONS_TT = [28.1e-12, 13.9e-12, 13.7e-12, 14.1e-12, 8.5e-12, 20.4e-12, 21.0e-12, 20.6e-12]
BLIND = {("ss", 3.375, "latency", False), ("ss", 6.1875, "latency", True)}
CASES = [pytest.param(corner, phase, change, lines, id=f"{corner}-{phase:g}-{change}" + ("-lines" if lines else ""),
                      marks=pytest.mark.xfail(strict=True, reason="from this start the model's ring ends no window "
                                                                  "across a ring edge with one cycle of latency more, "
                                                                  "so every count and code agrees")
                      if (corner, phase, change, lines) in BLIND else ())
         for lines in (False, True) for corner in ("tt", "ss", "ff") for phase in PHASES
         for change in ("none", "latency", "dac")]


@pytest.mark.parametrize("corner, phase, change, lines", CASES)
def test_window_agreement_sees_a_cycle_of_latency_and_a_slow_dac(corner, phase, change, lines):
    fit = model.development_fit(corner)
    if lines:
        fit = replace(fit, line_delays_s=LINES_TT, sampler_decisions_s=DECISIONS_TT)
    preset = stepped_preset(fit)
    reference, reference_phases = loop.matched_step(fit, preset, 8, phase)
    altered, make_loop = {"none": (fit, None), "latency": (fit, LateLoop), "dac": (slow_dac(fit), None)}[change]
    records, phases = loop.matched_step(altered, preset, 8, phase, make_loop)
    assert phases[0] == pytest.approx(reference_phases[0], abs=1e-9)
    misses = [item for item in loop.compare_windows(as_windows(reference), records, phases[1:] - reference_phases[1:])
              if item.reasons]
    assert (len(misses) > 0) == (change != "none")


# PHASE AGREEMENT

def test_departure_keeps_its_sign_in_both_orders():
    assert loop.departure_pct(50e-9, 55e-9) == pytest.approx(10)
    assert loop.departure_pct(55e-9, 50e-9) == pytest.approx(-100 * 5 / 55)
    with pytest.raises(measure.MeasureError):
        loop.departure_pct(50e-9, -1e-9)


def test_phase_codes_known_answer():
    gain, n16 = 64, 231
    per_cycle = 16 * gain / 1024
    on_target = 3.25 + n16 / 4 * np.arange(9)
    assert loop.phase_codes(on_target, 40.5, gain, n16) == pytest.approx([40.5] * 9, abs=1e-12)

    # one cycle a window fast: fine falls a count's worth a window
    fast = on_target + np.arange(9)
    assert loop.phase_codes(fast, 40.5, gain, n16) == pytest.approx(40.5 - per_cycle * np.arange(9), abs=1e-12)
    slow = on_target - 0.5 * np.arange(9)
    assert loop.phase_codes(slow, 40.5, gain, n16) == pytest.approx(40.5 + per_cycle / 2 * np.arange(9), abs=1e-12)


@pytest.mark.parametrize("phases, gain", [([3.0], 64), ([3.0, float("nan"), 120.0], 64), ([3.0, 60.0, 118.0], 0)],
                         ids=["one", "nan", "no-gain"])
def test_phase_codes_refuse_garbled_input(phases, gain):
    with pytest.raises(measure.MeasureError):
        loop.phase_codes(phases, 40.5, gain, 231)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_phase_codes_follow_the_integrator_within_a_count(corner):
    fit = model.development_fit(corner)
    preset = stepped_preset(fit)
    records, phases = loop.step_phases(fit, preset, 8, 2.35)
    codes = loop.phase_codes(phases, preset.fine_word / 256, preset.gain, preset.step_n16)[1:]
    fines = np.array([record.fine_word / 256 for record in records])
    per_cycle = 16 * preset.gain / 1024
    assert np.max(np.abs(codes - fines)) <= per_cycle
    assert np.max(np.abs(codes - fines)) > per_cycle / 16  # the count's quantisation is gone


def test_spread_known_answer():
    assert loop.spread_pct([45e-9, 55e-9]) == pytest.approx(100 * math.sqrt(50) / 50)
    for garbled in ([50e-9], [50e-9, float("nan")], [50e-9, 0.0]):
        with pytest.raises(measure.MeasureError):
            loop.spread_pct(garbled)


# The comparison judged on the model alone, at each corner's development fit and the typical
# table: the model's own spread over start phase, an unaltered model from other start phases,
# and a DAC pole twice as slow and one reference cycle more of latency, each read as the bench
# reads a transistor run against the mean over start phases.
OTHER_PHASES = [(index * 9 / 16 + 0.28) % 8 for index in range(16)]
FITS = {"tt": lambda: model.development_fit("tt"), "ss": lambda: model.development_fit("ss"),
        "ff": lambda: model.development_fit("ff"), "typical": model.typical_fit}


def phase_taus(fit, preset, phases, make_loop=None):
    return np.array([found.tau_s for found, _ in loop.model_phase_steps(fit, preset, loop.STEP_WINDOWS, phases,
                                                                        make_loop)])


@pytest.fixture(scope="module")
def unaltered():
    found = {}
    for name, make in FITS.items():
        fit = make()
        preset = stepped_preset(fit)
        found[name] = fit, preset, phase_taus(fit, preset, PHASES)
    return found


@pytest.mark.parametrize("name", list(FITS))
def test_step_agreement_reads_an_unaltered_model_within_its_spread(unaltered, name):
    fit, preset, taus = unaltered[name]
    spread = loop.spread_pct(taus)
    assert spread < 20 / 3
    others = phase_taus(fit, preset, OTHER_PHASES)
    assert abs(loop.departure_pct(others.mean(), taus.mean())) < spread
    assert 0.5 < loop.spread_pct(others) / spread < 2


@pytest.mark.parametrize("name", list(FITS))
@pytest.mark.parametrize("change", ["latency", "dac"])
def test_step_agreement_sees_a_cycle_of_latency_and_a_slow_dac(unaltered, name, change):
    fit, preset, taus = unaltered[name]
    altered, make_loop = {"latency": (fit, LateLoop), "dac": (slow_dac(fit), None)}[change]
    slower = phase_taus(altered, preset, PHASES, make_loop)
    assert loop.departure_pct(slower.mean(), taus.mean()) < -2 * loop.spread_pct(taus)


# CO-SIMULATION MASTER
# pcl_cosim's register master in Icarus, which has no DPI, so the wrapper's exit becomes a plain
# function on a copy. The step's new target must land on the edge at which the sequencer takes
# the preset.

def run_master(tmp_path, preset):
    root = Path(__file__).resolve().parent.parent
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    rtl = tmp_path / "rtl"
    shutil.copytree(root / "rtl", rtl)
    wrapper = rtl / "pcl_cosim.sv"
    text = wrapper.read_text()
    dpi = '  import "DPI-C" function void exit(input int status);'
    assert dpi in text
    wrapper.write_text(text.replace(dpi, "  function void exit(input int status); endfunction"))
    (tmp_path / "pcl_preset.hex").write_text("".join(f"{word:x}\n" for word in preset.words()))
    sources = [root / "tests" / "logic" / "tb_cosim_master.sv", wrapper] + [rtl / name for name in
               ("pcl_ctrl.sv", "pcl_counter.sv", "pcl_regs.sv", "pcl_sequencer.sv", "pcl_divider.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", "master.vvp", "-s", "tb_cosim_master", *map(str, sources)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", "master.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"(?m)^edge (\d+) state (\d+) target (\d+)$", ran.stdout)
    assert found, ran.stdout[-2000:]
    return [(int(edge), int(state), int(target)) for edge, state, target in found]


def test_cosim_step_lands_with_the_preset(tmp_path):
    preset = loop.Preset(171, 20, 26.5, 96, step_n16=176)
    trace = run_master(tmp_path, preset)
    taken = next(edge for edge, state, _ in trace if state == model.FINE_SHORT)
    stepped = next(edge for edge, _, target in trace if target == 176)
    assert stepped == taken
    assert [target for edge, _, target in trace if edge == taken - 1] == [171]


def test_cosim_step_one_cycle_late_is_seen(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "STEP_CYCLE", loop.STEP_CYCLE + 1)
    trace = run_master(tmp_path, loop.Preset(171, 20, 26.5, 96, step_n16=176))
    taken = next(edge for edge, state, _ in trace if state == model.FINE_SHORT)
    assert next(edge for edge, _, target in trace if target == 176) == taken + 1


# SAMPLING RULE ON TRANSISTORS

def sampled_run(sample_delay, references, first_state=5):
    """johnson_columns with sampler outputs that hold, from each reference rise on, the state of
    every ring rise at least sample_delay before it."""
    time = timeline(20e-9, 1e-12)
    columns, rises = johnson_columns(time, first_state=first_state)
    states = [(first_state + np.searchsorted(rises, rise - sample_delay, side="right")) % 8 for rise in references]
    for bit, name in enumerate(loop.SAMPLE_PROBES):
        column = np.zeros_like(time)
        for index, (rise, state) in enumerate(zip(references, states)):
            later = references[index + 1] if index + 1 < len(references) else math.inf
            column[(time >= rise + 50e-12) & (time < later + 50e-12)] = VDD * ((model.JOHNSON[state] >> bit) & 1)
        columns[name] = column
    return time, columns, states


REFERENCES = 3e-9 + 0.5e-9 * np.arange(30) + 7e-12 * np.arange(30) % 260e-12


@pytest.mark.parametrize("sample_delay", [12e-12, 60e-12])
def test_sampling_rule_reads_the_transistor_samples(sample_delay):
    time, columns, states = sampled_run(sample_delay, REFERENCES)
    assert loop.sampled_states(time, columns, VDD, REFERENCES) == states
    taken, margins = loop.taken_states(time, columns, VDD, REFERENCES, [sample_delay] * 8)
    assert [state % 8 for state in taken] == states
    assert loop.sampling_misreads(time, columns, VDD, REFERENCES, [sample_delay] * 8) == []
    assert np.all((margins >= 0) & (margins <= 0.5 + 1e-9))


@pytest.mark.parametrize("truth, rule", [(12e-12, 60e-12), (60e-12, 12e-12)], ids=["late_rule", "early_rule"])
def test_sampling_rule_sees_a_wrong_sample_delay(truth, rule):
    time, columns, _ = sampled_run(truth, REFERENCES)
    misreads = loop.sampling_misreads(time, columns, VDD, REFERENCES, [rule] * 8)
    assert 0 < len(misreads) < len(REFERENCES)
    assert all((held - taken) % 8 == (1 if rule > truth else 7) for _, taken, held in misreads)


@pytest.mark.parametrize("garble", ["missing", "late", "illegal"])
def test_sampled_states_refuse_a_garbled_run(garble):
    time, columns, _ = sampled_run(12e-12, REFERENCES)
    if garble == "missing":
        del columns["v(s2)"]
        with pytest.raises(measure.MeasureError):
            loop.sampled_states(time, columns, VDD, REFERENCES)
    elif garble == "late":
        with pytest.raises(measure.MeasureError):
            loop.sampled_states(time, columns, VDD, [time[-1] - 10e-12])
    else:
        columns["v(s1)"] = VDD - columns["v(s1)"]
        assert None in loop.sampled_states(time, columns, VDD, REFERENCES)
        assert len(loop.sampling_misreads(time, columns, VDD, REFERENCES, [12e-12] * 8)) > 0
