import numpy as np
import pytest

from pcl.measure import MeasureError, cycle_stretch, largest_change, stretches_within, worst_stretch

VDD = 0.7
PERIOD = 250e-12
SLEW = 8e-12
BEFORE = 12
AFTER_STRETCH = (1.0, 2.0, 3.0, 4.0, 5.0, 5.0, 5.0)  # percent, cycle by cycle after the edge
AFTER_DUTY = (0.30, 0.70, 0.40, 0.60, 0.50, 0.50, 0.50)


def edges(pre_periods, post_stretch=AFTER_STRETCH, post_duty=AFTER_DUTY):
    periods = list(pre_periods) + [PERIOD * (1 + s / 100) for s in post_stretch]
    duties = [0.5] * len(pre_periods) + list(post_duty)
    rises = 50e-12 + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises[:-1] + np.array(duties) * np.array(periods)
    return rises, falls


def square(rises, falls, step=0.25e-12):
    time = np.arange(0.0, rises[-1] + PERIOD, step)
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / SLEW + 0.5, 0, 1) - np.clip((time - fall) / SLEW + 0.5, 0, 1)
    return time, VDD * level


def falling_periods(rises, falls, edge_s):
    falls = falls[falls >= edge_s]
    return np.diff(falls[:4])


# KNOWN STRETCH

def test_edge_on_a_rising_crossing_starts_cycle_one_there():
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    stretch, mean = cycle_stretch(time, clock, VDD / 2, rises[BEFORE])
    assert mean == pytest.approx(PERIOD, rel=1e-4, abs=0)
    assert stretch == pytest.approx([1.0, 2.0, 3.0], abs=0.02)


def test_edge_on_a_falling_crossing_starts_cycle_one_at_the_next_rise():
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    stretch, _ = cycle_stretch(time, clock, VDD / 2, falls[BEFORE - 1])
    assert stretch == pytest.approx([1.0, 2.0, 3.0], abs=0.02)


def test_third_cycle_is_read_on_rising_edges():
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    stretch, _ = cycle_stretch(time, clock, VDD / 2, rises[BEFORE])
    assert stretch[2] == pytest.approx(3.0, abs=0.02)
    # Falling edges of the same waveform give another answer, so a swapped edge cannot pass.
    by_falls = 100 * (falling_periods(rises, falls, rises[BEFORE]) / PERIOD - 1)
    assert abs(by_falls[2] - 3.0) > 1.0


def test_inverted_clock_fails_the_known_answer():
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    stretch, _ = cycle_stretch(time, VDD - clock, VDD / 2, rises[BEFORE])
    assert abs(stretch[2] - 3.0) > 1.0


def test_more_cycles_follow_the_profile():
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    stretch, _ = cycle_stretch(time, clock, VDD / 2, rises[BEFORE], cycles=5)
    assert stretch == pytest.approx([1.0, 2.0, 3.0, 4.0, 5.0], abs=0.02)


def test_mean_before_uses_whole_cycles_and_the_guard():
    # Alternating periods average to PERIOD over an even count; the last cycle before the
    # edge is stretched as a supply edge that starts early would stretch it.
    pre = [PERIOD + (2e-12 if k % 2 else -2e-12) for k in range(BEFORE - 1)] + [PERIOD * 1.05]
    rises, falls = edges(pre)
    time, clock = square(rises, falls)
    guarded, mean = cycle_stretch(time, clock, VDD / 2, rises[BEFORE], guard_s=50e-12)
    assert mean == pytest.approx(PERIOD, rel=1e-4, abs=0)
    assert guarded[2] == pytest.approx(3.0, abs=0.02)
    unguarded, _ = cycle_stretch(time, clock, VDD / 2, rises[BEFORE])
    assert unguarded[2] < guarded[2] - 0.3


# WORST OF TWO EDGE TIMES

def test_worst_is_the_least_stretch_in_either_order():
    assert worst_stretch([3.1, 2.7]) == (2.7, 1)
    assert worst_stretch([2.7, 3.1]) == (2.7, 0)


def test_worst_over_two_edge_times_from_waveforms():
    rising = edges([PERIOD] * BEFORE)
    falling = edges([PERIOD] * BEFORE, post_stretch=(0.5, 1.5, 2.6, 3.0, 3.0, 3.0, 3.0))
    runs = [(square(*rising), rising[0][BEFORE]), (square(*falling), falling[1][BEFORE - 1])]
    for order in (runs, runs[::-1]):
        thirds = [cycle_stretch(time, clock, VDD / 2, edge)[0][2] for (time, clock), edge in order]
        worst, index = worst_stretch(thirds)
        assert worst == pytest.approx(2.6, abs=0.02)
        assert thirds[index] == worst


@pytest.mark.parametrize("values", [[], [2.7, np.nan], [[2.7, 3.1]]])
def test_worst_of_bad_stretches_fails(values):
    with pytest.raises(MeasureError):
        worst_stretch(values)


# GARBLED INPUT

@pytest.mark.parametrize("damage", ["nan", "reversed", "short_after", "short_before", "flat", "shapes",
                                    "edge_outside", "zero_cycles"])
def test_garbled_input_fails(damage):
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    edge, kwargs = rises[BEFORE], {}
    if damage == "nan":
        clock[len(clock) // 2] = np.nan
    elif damage == "reversed":
        time = time[::-1].copy()
    elif damage == "short_after":
        keep = time < rises[BEFORE + 2]
        time, clock = time[keep], clock[keep]
    elif damage == "short_before":
        edge = rises[4]
    elif damage == "flat":
        clock = np.full_like(time, VDD)
    elif damage == "shapes":
        clock = clock[:-3]
    elif damage == "edge_outside":
        edge = time[-1] + PERIOD
    elif damage == "zero_cycles":
        kwargs = {"cycles": 0}
    with pytest.raises(MeasureError):
        cycle_stretch(time, clock, VDD / 2, edge, **kwargs)


# FALLBACK: EVERY CYCLE WITHIN A SPAN

def test_cycles_within_a_span_follow_the_profile():
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    edge = rises[BEFORE]
    # Cycles one to four start 0, 1.01, 2.03 and 3.06 periods after the edge.
    stretch, mean = stretches_within(time, clock, VDD / 2, edge, 3.5 * PERIOD)
    assert mean == pytest.approx(PERIOD, rel=1e-4, abs=0)
    assert stretch == pytest.approx([1.0, 2.0, 3.0, 4.0], abs=0.02)
    assert len(stretches_within(time, clock, VDD / 2, edge, 2.5 * PERIOD)[0]) == 3


def test_a_span_past_the_waveform_fails():
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    with pytest.raises(MeasureError):
        stretches_within(time, clock, VDD / 2, rises[BEFORE], 20 * PERIOD)


@pytest.mark.parametrize("span", [0.0, -PERIOD, np.nan])
def test_a_bad_span_fails(span):
    rises, falls = edges([PERIOD] * BEFORE)
    time, clock = square(rises, falls)
    with pytest.raises(MeasureError):
        stretches_within(time, clock, VDD / 2, rises[BEFORE], span)


def test_largest_change_keeps_its_sign_in_either_order():
    assert largest_change([0.2, -0.7, 0.5]) == (-0.7, 1)
    assert largest_change([0.5, -0.7, 0.2]) == (-0.7, 1)
    assert largest_change([0.3, -0.1]) == (0.3, 0)
    assert largest_change([-0.1, 0.3]) == (0.3, 1)


def test_largest_change_of_a_stretched_waveform():
    rises, falls = edges([PERIOD] * BEFORE, post_stretch=(0.2, -0.6, 0.4, 0.1, 0.0, 0.0, 0.0))
    time, clock = square(rises, falls)
    changes, _ = stretches_within(time, clock, VDD / 2, rises[BEFORE], 4.5 * PERIOD)
    largest, index = largest_change(changes)
    assert largest == pytest.approx(-0.6, abs=0.02)
    assert index == 1


@pytest.mark.parametrize("values", [[], [0.2, np.nan], [[0.2, 0.3]]])
def test_largest_of_bad_changes_fails(values):
    with pytest.raises(MeasureError):
        largest_change(values)


# STRETCH RATIO REFERENCE

def droop_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "droop.py"
    spec = importlib.util.spec_from_file_location("droop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_bare_stretches_cover_every_corner():
    bench = droop_bench()
    for corner in ("tt", "ss", "ff"):
        assert set(bench.bare_stretches(corner)) == {"2g", "4g"}


@pytest.mark.parametrize("text", ['{"tt": {"2g": 11.0}}', '{"ss": {"2g": 11.0, "4g": 10.0}}', "not json"])
def test_a_bare_table_without_the_corner_fails(tmp_path, text):
    path = tmp_path / "bare.json"
    path.write_text(text)
    with pytest.raises((RuntimeError, ValueError)):
        droop_bench().bare_stretches("tt", path)
