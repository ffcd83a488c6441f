import math
from dataclasses import replace

import numpy as np
import pytest

from pcl import fitting, measure, model

VDD = 0.7
PERIOD = 1 / fitting.COUNT_CLOCK_HZ
STEP = 0.5e-12
RISING = [31e-12, 30e-12, 30.5e-12, 77e-12]    # into states 1 to 4
FALLING = [40e-12, 41e-12, 40.5e-12, 76e-12]   # into states 5 to 7 and 0


def state_delays(rising=RISING, falling=FALLING):
    """Delays into states 0 to 7 from delays of the lines' rises and falls."""
    return [falling[3]] + list(rising) + list(falling[:3])


def johnson_run(stop, delays, first_state=2, clock_start=100e-12, references=(), decisions=(0.0,) * 8,
                sampler=60e-12):
    """Columns of a ring clock, the four Johnson lines moving delays[state] after each rise, a
    reference at `references` and a sampler that takes a change into a state up to decisions[state]
    after each reference rise and shows what it took `sampler` later."""
    time = np.arange(0, stop, STEP)
    rises = clock_start + PERIOD * np.arange(int(stop / PERIOD) + 1)
    entered = (first_state + 1 + np.arange(rises.size)) % 8
    changes = rises + np.array(delays)[entered]

    def levels(at, bit):
        states = (first_state + np.searchsorted(changes, at, side="right")) % 8
        return VDD * ((np.array(model.JOHNSON)[states] >> bit) & 1)

    def taken(rise, bit):
        near = [index for index in np.flatnonzero(np.abs(changes - rise) < 100e-12)
                if (model.JOHNSON[entered[index]] ^ model.JOHNSON[entered[index] - 1]) >> bit & 1]
        if not near:
            return levels(np.array([rise]), bit)[0]
        index = near[0]
        return levels(np.array([changes[index] + (1e-15 if changes[index] - rise < decisions[entered[index]]
                                                  else -1e-15)]), bit)[0]

    columns = {"v(ring_clk)": VDD * (((time - clock_start) % PERIOD) < PERIOD / 2) * (time >= clock_start)}
    for bit, name in enumerate(fitting.LINES):
        columns[name] = levels(time, bit)
    references = np.asarray(references, dtype=float)
    columns["v(ref_clk)"] = np.zeros_like(time)
    for rise in references:
        columns["v(ref_clk)"][(time >= rise) & (time < rise + 0.4e-9)] = VDD
    for bit, name in enumerate(fitting.SAMPLES):
        column = np.zeros_like(time)
        for index, rise in enumerate(references):
            later = references[index + 1] + sampler if index + 1 < references.size else math.inf
            column[(time >= rise + sampler) & (time < later)] = taken(rise, bit)
        columns[name] = column
    return time, columns, rises, changes


# LINE DELAYS

@pytest.mark.parametrize("rising, falling", [(RISING, FALLING), (FALLING, RISING)], ids=["rise_first", "fall_first"])
def test_line_delays_known_answer(rising, falling):
    delays = state_delays(rising, falling)
    time, columns, _, _ = johnson_run(6e-9, delays)
    found = fitting.line_delays(time, columns, VDD, "v(ring_clk)", after=1e-9)
    assert found == pytest.approx(delays, rel=0, abs=0.6e-12)


def test_entered_states_follow_the_johnson_sequence():
    for state in range(8):
        before, after = model.JOHNSON[state - 1], model.JOHNSON[state]
        line = (before ^ after).bit_length() - 1
        assert fitting.entered_state(line, "rise" if after > before else "fall") == state


@pytest.mark.parametrize("garble", ["missing", "stuck", "swapped"])
def test_line_delays_refuse_a_garbled_run(garble):
    time, columns, _, _ = johnson_run(6e-9, state_delays())
    if garble == "missing":
        del columns["v(j2)"]
        with pytest.raises(KeyError):
            fitting.line_delays(time, columns, VDD, "v(ring_clk)", after=1e-9)
        return
    if garble == "stuck":
        columns["v(j1)"] = np.zeros_like(time)
    else:
        columns["v(j0)"], columns["v(j2)"] = columns["v(j2)"], columns["v(j0)"]
    with pytest.raises(measure.MeasureError):
        fitting.line_delays(time, columns, VDD, "v(ring_clk)", after=1e-9)


# SAMPLER DECISION

DECISIONS = [28e-12, 14e-12, 13.5e-12, 14e-12, 8.5e-12, 20.5e-12, 21e-12, 20.5e-12]


def swept(decisions, offsets, delays=None):
    """A run whose reference rises come `offsets` ahead of a line change, three cycles apart."""
    delays = delays or state_delays()
    _, _, rises, changes = johnson_run((3 * len(offsets) + 20) * PERIOD, delays)
    picks = [changes[3 * (index + 4)] for index in range(len(offsets))]
    references = [change - offset for change, offset in zip(picks, offsets)]
    return johnson_run(references[-1] + 1e-9, delays, references=references, decisions=decisions)


@pytest.mark.parametrize("decision", [12e-12, -6e-12], ids=["after", "before"])
def test_decision_point_known_answer(decision):
    offsets = np.arange(-20, 41) * 1e-12
    time, columns, _, _ = swept([decision] * 8, offsets)
    takes = fitting.sampler_takes(time, columns, VDD, "v(ref_clk)")
    assert len(takes) == offsets.size
    assert {take[1] for take in takes} == set(range(8))
    assert fitting.decision_point(takes) == pytest.approx(decision, rel=0, abs=1e-12)


def test_decision_point_refuses_a_sweep_that_misses_it():
    offsets = np.arange(-20, 0) * 1e-12
    time, columns, _, _ = swept([12e-12] * 8, offsets)
    with pytest.raises(measure.MeasureError):
        fitting.decision_point(fitting.sampler_takes(time, columns, VDD, "v(ref_clk)"))


def test_decision_point_refuses_takes_out_of_order_and_a_coarse_sweep():
    with pytest.raises(measure.MeasureError):
        fitting.decision_point([(-5e-12, 1, True), (2e-12, 1, False), (8e-12, 1, True)])
    with pytest.raises(measure.MeasureError):
        fitting.decision_point([(-5e-12, 1, True), (5e-12, 1, False)])
    assert fitting.decision_point([(-0.5e-12, 1, True), (0.5e-12, 1, False)]) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("garble", ["swapped", "stuck", "missing"])
def test_sampler_takes_refuse_a_garbled_probe(garble):
    time, columns, _, _ = swept([12e-12] * 8, np.arange(-20, 41) * 1e-12)
    if garble == "swapped":
        columns["v(s0)"], columns["v(s2)"] = columns["v(s2)"], columns["v(s0)"]
    elif garble == "stuck":
        columns["v(s3)"] = np.zeros_like(time)
    else:
        del columns["v(s1)"]
    with pytest.raises(measure.MeasureError):
        fitting.decision_point(fitting.sampler_takes(time, columns, VDD, "v(ref_clk)"))


def first_run(delays, buffer=23e-12):
    first = fitting.REFERENCE_NS[0] * 1e-9 + fitting.REFERENCE_EDGE_S / 2
    return johnson_run(6e-9, delays, references=[first + buffer, first + 4e-9 + buffer])


def test_sweep_rises_put_each_reference_ahead_of_its_change():
    delays = state_delays()
    buffer = 23e-12
    time, columns, _, _ = first_run(delays, buffer)
    changes = johnson_run(12e-9, delays)[3]
    offsets = [-10e-12, 0.0, 7e-12, 30e-12, 3e-12, -4e-12, 12e-12, 50e-12]
    rises = fitting.sweep_rises(time, columns, VDD, delays, 1.5e-9, offsets)
    assert len(rises) == fitting.SWEEP_WARM_UP + 8
    states = []
    for index, rise in enumerate(rises):
        nearest = int(np.argmin(np.abs(changes - (rise + buffer))))
        state = (2 + 1 + nearest) % 8
        if index < fitting.SWEEP_WARM_UP:
            assert abs(changes[nearest] - (rise + buffer)) > fitting.SWEEP_REACH_S
        else:
            assert changes[nearest] - (rise + buffer) == pytest.approx(offsets[state], rel=0, abs=0.6e-12)
            states.append(state)
    assert sorted(states) == list(range(8))


@pytest.mark.parametrize("decisions", [DECISIONS, [decision - 14e-12 for decision in DECISIONS]], ids=["late", "early"])
def test_sweep_decisions_find_each_state_by_bisection(monkeypatch, decisions):
    delays, buffer = state_delays(), 23e-12
    runs = []

    def fake(run, name, rises=None, stop_ns=None, log=None):
        runs.append(name)
        time, columns, _, _ = johnson_run(stop_ns * 1e-9, delays, references=[rise + buffer for rise in rises],
                                          decisions=decisions)
        return time, columns

    monkeypatch.setattr(fitting, "run_counting", fake)
    time, columns, _, _ = first_run(delays, buffer)
    found, takes = fitting.sweep_decisions(type("Run", (), {"vdd": VDD})(), time, columns, delays, log=lambda line: None)
    assert found == pytest.approx(decisions, rel=0, abs=fitting.DECISION_GAP_S / 2 + 0.6e-12)
    assert len(runs) <= fitting.SWEEP_RUNS and len(takes) == 8 * len(runs)


def test_sweep_decisions_refuse_a_decision_outside_the_bracket(monkeypatch):
    delays, buffer = state_delays(), 23e-12

    def fake(run, name, rises=None, stop_ns=None, log=None):
        return johnson_run(stop_ns * 1e-9, delays, references=[rise + buffer for rise in rises],
                           decisions=DECISIONS[:7] + [90e-12])[:2]

    monkeypatch.setattr(fitting, "run_counting", fake)
    time, columns, _, _ = first_run(delays, buffer)
    with pytest.raises(measure.MeasureError):
        fitting.sweep_decisions(type("Run", (), {"vdd": VDD})(), time, columns, delays, log=lambda line: None)


def test_counting_deck_takes_the_sweep_reference(tmp_path):
    run = type("Run", (), {"header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": VDD})()
    text = fitting.counting_deck(run, "counting_sweep", [2e-9, 2.9e-9], 3.5)
    assert "vref ref_source 0 pwl(" in text and "2.000000n 0.7" not in text
    assert "1.990000n 0 2.010000n 0.7" in text and ".tran 5p 3.5n" in text and " klu " in text
    assert "pulse(0 0.7 1.5n" in fitting.counting_deck(run, "counting")
    tight = fitting.counting_deck(run, "counting", tight=True)
    assert ".tran 1p 6n 0 1p" in tight and "klu" not in tight


# THE MODEL'S SAMPLER

def constant_fit(rate, **changes):
    period = model.REF_PERIOD / rate
    return replace(model.development_fit("tt"), band_period_s=[period + (31 - b) * 1e-20 for b in range(32)],
                   fine_codes=[0, 63], fine_shortening_s=[0.0, 1e-20], fine_band=0, fine_band_scale=[1.0] * 32, **changes)


@pytest.mark.parametrize("shift", [0.0, -30e-12], ids=["after", "before"])
def test_loop_takes_each_state_by_its_own_line(shift):
    rate = 247 / 16
    delays = state_delays()
    decisions = [decision + shift for decision in DECISIONS]
    fit = constant_fit(rate, line_delays_s=delays, sampler_decisions_s=decisions)
    loop = model.Loop(fit, 3.37)
    loop.write(model.TARGET, 247)
    loop.preset(0, 32, gain=1)
    loop.run(200)
    hertz = rate * model.F_REF
    for record in loop.records[20:]:
        taken = [state for state in range(math.floor(record.phase) - 2, math.floor(record.phase) + 3)
                 if record.phase + hertz * (decisions[state % 8] - delays[state % 8]) >= state]
        assert record.edges == max(taken)
    windows = [record for record in loop.records if record.window_done and record.cycle > 40]
    assert windows and all(record.window_count == loop.true_count(record) % 1024 for record in windows)


def test_loop_takes_a_state_its_sampler_decides_after_the_edge():
    rate = 247 / 16
    hertz = rate * model.F_REF
    fit = constant_fit(rate, line_delays_s=[10e-12] * 8, sampler_decisions_s=[40e-12] * 8)
    loop = model.Loop(fit, 3.37)
    loop.run(60)
    assert [record.edges for record in loop.records[10:]] == [math.floor(record.phase + 30e-12 * hertz)
                                                              for record in loop.records[10:]]


def test_loop_without_line_delays_takes_the_prescaler_delay():
    fit = constant_fit(247 / 16)
    loop = model.Loop(fit, 3.37)
    loop.run(60)
    hertz = 247 / 16 * model.F_REF
    for record in loop.records[10:]:
        assert record.edges == math.floor(record.phase - hertz * fit.prescaler_delay_s)


@pytest.mark.parametrize("change", [{"line_delays_s": [30e-12] * 7}, {"line_delays_s": [30e-12] * 7 + [-1e-12]},
                                    {"line_delays_s": [30e-12] * 7 + [200e-12]}, {"sampler_decisions_s": [1e-9] * 8},
                                    {"line_delays_s": [30e-12] * 7 + ["40p"]}, {"sampler_decisions_s": [0.0] * 7},
                                    {"line_delays_s": [30e-12] * 7 + [120e-12], "sampler_decisions_s": [0.0] * 7 + [-60e-12]}])
def test_fit_refuses_wrong_sampling_fields(change):
    with pytest.raises(model.FitError):
        replace(model.development_fit("tt"), **change)


def test_measure_counting_gives_lines_then_decisions(monkeypatch):
    delays, buffer = state_delays(), 23e-12
    first = fitting.REFERENCE_NS[0] * 1e-9 + fitting.REFERENCE_EDGE_S / 2

    def fake(run, name, rises=None, stop_ns=fitting.COUNT_STOP_NS, log=None):
        references = [first + buffer, first + 4e-9 + buffer] if rises is None else [rise + buffer for rise in rises]
        return johnson_run(stop_ns * 1e-9, delays, references=references, decisions=DECISIONS)[:2]

    monkeypatch.setattr(fitting, "run_counting", fake)
    run = type("Run", (), {"vdd": VDD})()
    plain = fitting.measure_counting(run, log=lambda line: None, sweep=False)
    assert plain.line_delays_s == pytest.approx(delays, rel=0, abs=0.6e-12) and plain.sampler_decisions_s == []
    assert plain.sampler_delay_s == pytest.approx(60e-12, rel=0, abs=1e-12)
    swept_fit = fitting.measure_counting(run, log=lambda line: None)
    assert swept_fit.sampler_decisions_s == pytest.approx(DECISIONS, rel=0, abs=fitting.DECISION_GAP_S / 2 + 0.6e-12)
