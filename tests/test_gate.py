import re

import numpy as np
import pytest

from pcl import gate
from pcl.measure import MeasureError

VDD = 0.7
PERIOD = 200e-12
SLEW = 8e-12
CLOSES = np.array([3.3, 12.6]) * PERIOD
OPENS = np.array([8.45, 17.1]) * PERIOD
STOP = 22 * PERIOD


def clock(pulses, step=0.25e-12):
    """The output less half its supply: each (start, width) a trapezoid crossing zero at start and start + width."""
    time = np.arange(0.0, STOP, step)
    level = np.zeros_like(time)
    for start, width in pulses:
        level += np.clip((time - start) / SLEW + 0.5, 0, 1) - np.clip((time - start - width) / SLEW + 0.5, 0, 1)
    return time, VDD * level - VDD / 2


def gated(widths=None, closing=(1, 1), opening=(2, 2)):
    """Whole pulses every period while open: closing[k] more pulses after close k, the first
    opening[k] periods after open k. widths maps a pulse's index to its width in periods."""
    starts = list(np.arange(0.0, CLOSES[0], PERIOD)[1:])
    for index, (close, reopen) in enumerate(zip(CLOSES, OPENS)):
        last = starts[-1]
        starts += [last + PERIOD * (k + 1) for k in range(closing[index])]
        first = np.ceil(reopen / PERIOD + opening[index] - 1) * PERIOD
        stop = CLOSES[index + 1] if index + 1 < len(CLOSES) else STOP - 1.5 * PERIOD
        starts += list(np.arange(first, stop, PERIOD))
    widths = widths or {}
    return [(start, widths.get(index, 0.5) * PERIOD) for index, start in enumerate(starts)]


# KNOWN ANSWERS

def test_whole_pulses_read_half_a_period_and_no_runt():
    reading = gate.judge(*clock(gated()), CLOSES, OPENS, PERIOD)
    assert reading.shortest == pytest.approx(0.5, abs=2e-3)
    assert reading.runts == 0 and reading.missed_opens == 0
    assert reading.pulses == len(gated())


def test_one_short_pulse_is_the_shortest():
    reading = gate.judge(*clock(gated({4: 0.3})), CLOSES, OPENS, PERIOD)
    assert reading.shortest == pytest.approx(0.3, abs=2e-3)
    assert int(np.argmin(reading.widths)) == 4


@pytest.mark.parametrize("first, second", [(0.40, 0.46), (0.46, 0.40)])
def test_unequal_pulses_either_order_give_the_shorter(first, second):
    reading = gate.judge(*clock(gated({3: first, 9: second})), CLOSES, OPENS, PERIOD)
    assert reading.shortest == pytest.approx(0.40, abs=2e-3)


def test_runt_after_close_counts():
    pulses = gated() + [(CLOSES[1] + 3.5 * PERIOD, 0.1 * PERIOD)]
    reading = gate.judge(*clock(sorted(pulses)), CLOSES, OPENS, PERIOD)
    assert reading.runts == 1
    assert reading.shortest == pytest.approx(0.1, abs=2e-3)


def test_runt_that_only_just_crosses_counts():
    time, wave = clock(gated())
    bump = (time > CLOSES[0] + 3.6 * PERIOD) & (time < CLOSES[0] + 3.7 * PERIOD)
    wave[bump] = 0.01
    assert gate.judge(time, wave, CLOSES, OPENS, PERIOD).runts == 1


def test_late_pulses_after_close_are_runts_and_latency_is_read():
    reading = gate.judge(*clock(gated(closing=(4, 1))), CLOSES, OPENS, PERIOD)
    assert reading.runts == 1
    assert reading.latest_close == pytest.approx(4 - 0.3, abs=0.01)


def test_gate_that_stays_shut_reads_zero():
    reading = gate.judge(*clock(gated(opening=(2, 4))), CLOSES, OPENS, PERIOD)
    assert reading.missed_opens == 1
    assert reading.shortest == 0.0


# TOGGLE PLAN

def test_phases_fill_every_slot_once_and_repeat_with_the_seed():
    found = gate.phases(24, np.random.default_rng(7))
    assert sorted(np.floor(found * 24).astype(int)) == list(range(24))
    assert np.array_equal(found, gate.phases(24, np.random.default_rng(7)))
    assert not np.array_equal(found, np.sort(found))


def test_plan_and_source_place_each_edge():
    toggles = gate.plan(4 * PERIOD, PERIOD, [0.25, 0.5], [0.75, 0.0], 5, 4)
    assert toggles.closes == pytest.approx(np.array([4.25, 13.5]) * PERIOD)
    assert toggles.opens == pytest.approx(np.array([9.75, 18.0]) * PERIOD)
    assert toggles.stop_s == pytest.approx(23.0 * PERIOD)
    points = [float(value) for value in re.findall(r"\S+", gate.source(VDD, toggles)[4:-1])]
    times, levels = points[0::2], points[1::2]
    assert levels[:3] == [VDD, VDD, 0.0] and levels[-1] == VDD
    assert (times[1] + times[2]) / 2 == pytest.approx(toggles.closes[0], rel=1e-5)
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("arguments", [
    ([0.2], [0.2, 0.4], 5, 4),
    ([1.0], [0.2], 5, 4),
    ([0.2], [-0.1], 5, 4),
    ([0.2], [0.3], 3, 4),
])
def test_plan_refuses_bad_phases_or_windows(arguments):
    with pytest.raises(ValueError):
        gate.plan(0.0, PERIOD, *arguments)


def test_ring_phases_read_against_the_cycle_holding_each_time():
    rises = np.array([0.0, 1.0, 2.1, 3.0]) * PERIOD
    assert gate.ring_phases(rises, np.array([0.25, 2.55]) * PERIOD) == pytest.approx([0.25, 0.5])
    with pytest.raises(MeasureError):
        gate.ring_phases(rises, [3.5 * PERIOD])


# MISSING OR GARBLED INPUT

def test_flat_record_fails():
    time = np.arange(0.0, STOP, 1e-12)
    with pytest.raises(MeasureError):
        gate.judge(time, np.full(time.size, -VDD / 2), CLOSES, OPENS, PERIOD)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "empty"])
def test_garbled_waveform_fails(garble):
    time, wave = clock(gated())
    if garble == "nan":
        wave[len(wave) // 2] = np.nan
    elif garble == "short":
        wave = wave[:-1]
    elif garble == "backwards":
        time = time[::-1].copy()
    else:
        time, wave = time[:0], wave[:0]
    with pytest.raises(MeasureError):
        gate.judge(time, wave, CLOSES, OPENS, PERIOD)


@pytest.mark.parametrize("closes, opens, period", [
    (OPENS, CLOSES, PERIOD),
    (CLOSES[:1], OPENS, PERIOD),
    (CLOSES, OPENS, 0.0),
    (CLOSES, OPENS + [0, 4 * PERIOD], PERIOD),
    (CLOSES - 4 * PERIOD, OPENS, PERIOD),
    ([], [], PERIOD),
])
def test_toggles_that_do_not_fit_the_record_fail(closes, opens, period):
    with pytest.raises(MeasureError):
        gate.judge(*clock(gated()), closes, opens, period)
