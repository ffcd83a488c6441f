import math
from types import SimpleNamespace

import pytest

from pcl import model, supply

T = model.REF_PERIOD
TARGET = 12 * model.F_REF


def records(frequencies, **columns):
    """Records of consecutive reference edges, each mean_hz over the cycle before its edge; columns
    give lock, holding, clk_en and band a value each (default lock and clk_en high, band 5)."""
    found, phase = [], 100.0
    for i, hertz in enumerate(frequencies):
        phase += hertz * T
        values = {name: column[i] for name, column in columns.items()}
        found.append(SimpleNamespace(cycle=i, time_s=i * T, phase=phase, mean_hz=hertz,
                                     lock=values.get("lock", 1), holding=values.get("holding", 0),
                                     clk_en=values.get("clk_en", 1), band=values.get("band", 5)))
    return found


def ratios(*stretches):
    """Frequencies at TARGET times (1 + ratio), one (cycles, ratio) a stretch."""
    return [TARGET * (1 + ratio) for cycles, ratio in stretches for _ in range(cycles)]


# LOCKED SPANS

def test_locked_span_error_reads_a_steady_error():
    assert supply.locked_span_error(records(ratios((400, 0.004))), TARGET) == pytest.approx(0.4, abs=1e-9)
    assert supply.locked_span_error(records(ratios((400, -0.004))), TARGET) == pytest.approx(-0.4, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.002, -0.006, -0.6), (-0.006, 0.002, -0.6),
                                                  (0.006, -0.002, 0.6), (-0.002, 0.006, 0.6)])
def test_locked_span_error_takes_the_span_furthest_off(first, second, worst):
    found = records(ratios((300, first), (300, second)))
    assert supply.locked_span_error(found, TARGET) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("column", ["lock", "holding"])
def test_locked_span_error_leaves_out_cycles_without_lock_or_in_a_ride(column):
    good, bad = (1, 0) if column == "lock" else (0, 1)
    flags = [good] * 300 + [bad] * 300 + [good] * 260
    found = records(ratios((300, 0.001), (300, 0.03), (260, -0.002)), **{column: flags})
    assert supply.locked_span_error(found, TARGET) == pytest.approx(-0.2, abs=1e-9)


def test_locked_span_error_needs_a_whole_locked_span():
    lock = ([1] * 249 + [0]) * 4
    assert supply.locked_span_error(records(ratios((1000, 0.01)), lock=lock), TARGET) is None
    lock = [0] * 100 + [1] * 250 + [0] * 100
    assert supply.locked_span_error(records(ratios((450, 0.01)), lock=lock), TARGET) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("bad", ["empty", "short", "nan", "gap"])
def test_locked_span_error_refuses_garbled_records(bad):
    found = records(ratios((400, 0.0)))
    if bad == "empty":
        found = []
    elif bad == "short":
        found = found[:250]
    elif bad == "nan":
        found[200].phase = math.nan
    else:
        del found[200]
    with pytest.raises(ValueError):
        supply.locked_span_error(found, TARGET)


@pytest.mark.parametrize("target", [0.0, math.nan, -TARGET])
def test_locked_span_error_refuses_a_bad_target(target):
    with pytest.raises(ValueError):
        supply.locked_span_error(records(ratios((400, 0.0))), target)


# MEAN ERROR AND LOCK

def test_mean_error_over_a_stretch():
    found = records(ratios((100, 0.02), (250, -0.003), (50, 0.02)))
    assert supply.mean_error(found, 99, 250, TARGET) == pytest.approx(-0.3, abs=1e-9)
    assert supply.mean_error(found, 49, 100, TARGET) == pytest.approx(0.5 * 2 - 0.5 * 0.3, abs=1e-9)


@pytest.mark.parametrize("first, cycles", [(300, 250), (0, 0), (-1, 10)])
def test_mean_error_refuses_cycles_it_lacks(first, cycles):
    with pytest.raises(ValueError):
        supply.mean_error(records(ratios((400, 0.0))), first, cycles, TARGET)


def test_mean_error_refuses_nan():
    found = records(ratios((400, 0.0)))
    found[120].phase = math.nan
    with pytest.raises(ValueError):
        supply.mean_error(found, 100, 50, TARGET)


def test_unlocked_cycles_counts_within_the_stretch():
    lock = [0] * 10 + [1] * 20 + [0] * 3 + [1] * 17
    found = records(ratios((50, 0.0)), lock=lock)
    assert supply.unlocked_cycles(found, 5, 40) == 8
    assert supply.unlocked_cycles(found, 10, 40) == 3
    with pytest.raises(ValueError):
        supply.unlocked_cycles(found, 20, 40)


def test_first_lock():
    found = records(ratios((20, 0.0)), lock=[1] * 3 + [0] * 9 + [1] * 8)
    assert supply.first_lock(found, 4) == 12
    assert supply.first_lock(found, 0) == 1
    assert supply.first_lock(records(ratios((20, 0.0)), lock=[0] * 20), 0) is None


# CARRIES

def test_band_changes_after_an_edge():
    found = records(ratios((12, 0.0)), band=[3, 3, 4, 4, 4, 5, 5, 5, 4, 4, 4, 4])
    assert supply.band_changes(found, 0) == [2, 5, 8]
    assert supply.band_changes(found, 5) == [8]
    with pytest.raises(ValueError):
        supply.band_changes([], 0)


@pytest.mark.parametrize("dips", [(-0.01, -0.03), (-0.03, -0.01)])
def test_carry_landing_takes_the_lowest_cycle(dips):
    found = records(ratios((10, -0.2), (5, dips[0]), (5, 0.0), (5, dips[1]), (17, 0.0), (10, -0.5)))
    assert supply.carry_landing(found, 9, TARGET) == pytest.approx(-3.0, abs=1e-9)


def test_carry_landing_starts_after_the_change():
    found = records(ratios((10, -0.2), (40, 0.01)))
    assert supply.carry_landing(found, 9, TARGET) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(ValueError):
        supply.carry_landing(found, 20, TARGET)


def test_carry_back_counts_to_the_last_cycle_outside():
    found = records(ratios((10, 0.0), (7, -0.02), (3, 0.0), (2, 0.004), (150, 0.001)))
    assert supply.carry_back(found, 9, TARGET) == pytest.approx(12 * T)
    assert supply.carry_back(found, 9, TARGET, tolerance=0.005) == pytest.approx(7 * T)
    stays = records(ratios((10, 0.0), (151, -0.004)))
    assert supply.carry_back(stays, 9, TARGET) == math.inf


def test_carry_back_refuses_nan():
    found = records(ratios((200, 0.0)))
    found[40].mean_hz = math.nan
    with pytest.raises(ValueError):
        supply.carry_back(found, 9, TARGET)


# GATE

def window(first, last, ratio=0.0):
    return supply.Window(first, last, supply.GATE_MARGIN * TARGET * (1 + ratio))


def test_gate_overshoot_counts_open_cycles_above_the_bound():
    found = records(ratios((10, 0.0), (6, 0.007), (4, 0.004), (10, 0.0)))
    assert supply.gate_overshoot(found, [window(0, 29)]) == 6
    assert supply.gate_overshoot(found, [window(0, 29, 0.005)]) == 0
    assert supply.gate_overshoot(found, [window(0, 12)]) == 3
    assert supply.gate_overshoot(found, [window(0, 12), window(12, 29)]) == 6


def test_gate_overshoot_pairs_the_gate_with_the_cycle_after_its_edge():
    # Records 10 to 15 average the fast cycles, which edges 9 to 14 open
    fast = ratios((10, 0.0), (6, 0.007), (14, 0.0))
    assert supply.gate_overshoot(records(fast, clk_en=[1] * 9 + [0] + [1] * 20), [window(0, 29)]) == 5
    assert supply.gate_overshoot(records(fast, clk_en=[1] * 15 + [0] + [1] * 14), [window(0, 29)]) == 6


def test_gate_overshoot_leaves_out_cycles_of_an_excursion():
    found = records(ratios((10, 0.0), (10, 0.01), (10, 0.0)))
    assert supply.gate_overshoot(found, [window(0, 29)], [(30 * T, 40 * T, -0.035)]) == 10
    before = [(-5 * T, 12.5 * T, -0.035)]
    assert supply.gate_overshoot(found, [window(0, 29)], before) == 6


def test_gate_overshoot_window_ends_where_an_excursion_starts():
    # Records 10 to 12 are fast before the excursion, and the rest are the excursion's
    found = records(ratios((10, 0.0), (10, 0.01), (10, 0.0)))
    assert supply.gate_overshoot(found, [window(0, 29)], [(12.5 * T, 14 * T, -0.035)]) == 3
    assert supply.gate_overshoot(found, [window(0, 29)], [(16 * T, 18 * T, -0.035)]) == 7


def test_gate_overshoot_refuses_garbled_records():
    found = records(ratios((30, 0.01)))
    found[12].mean_hz = math.nan
    with pytest.raises(ValueError):
        supply.gate_overshoot(found, [window(0, 29)])
    with pytest.raises(ValueError):
        supply.gate_overshoot(records(ratios((30, 0.01))), [window(0, 40)])
    with pytest.raises(ValueError):
        supply.gate_overshoot(records(ratios((30, 0.01))), [supply.Window(0, 29, math.nan)])


def test_cold_start_window_opens_when_the_gate_rises_again():
    clk_en = [1] * 5 + [0] * 20 + [1] * 25
    lock = [0] * 40 + [1] * 10
    found = records(ratios((3, 0.02), (23, 0.03), (10, 0.006), (14, 0.0)), clk_en=clk_en, lock=lock)
    opened = supply.cold_start_window(found, 192)
    assert (opened.first, opened.last) == (25, 40)
    assert opened.bound_hz == pytest.approx(1.005 * 192 / 16 * model.F_REF)
    assert supply.gate_overshoot(found, [opened]) == 10


def test_cold_start_window_with_a_gate_that_never_closed():
    found = records(ratios((50, 0.0)), lock=[0] * 30 + [1] * 20)
    opened = supply.cold_start_window(found, 192)
    assert (opened.first, opened.last) == (0, 30)


def command(cycle, kind, before, after):
    return supply.Command(cycle, kind, before, after)


def test_command_window_runs_until_lock_rises_again():
    # lock lags the go by two edges, falls, and rises at edge 30
    lock = [1] * 12 + [0] * 18 + [1] * 20
    found = records(ratios((50, 0.0)), lock=lock)
    windows = supply.command_windows(found, [command(10, "go", 256, 128)])
    assert [(item.first, item.last) for item in windows] == [(10, 30)]
    assert windows[0].bound_hz == pytest.approx(1.005 * 16 * model.F_REF)


@pytest.mark.parametrize("before, after", [(128, 192), (192, 128)])
def test_command_bound_is_the_higher_target(before, after):
    lock = [1] * 12 + [0] * 18 + [1] * 20
    frequencies = [192 / 16 * model.F_REF * 1.004] * 50
    found = records(frequencies, lock=lock)
    assert supply.gate_overshoot(found, supply.command_windows(found, [command(10, "go", before, after)])) == 0
    frequencies = [192 / 16 * model.F_REF * 1.006] * 50
    found = records(frequencies, lock=lock)
    assert supply.gate_overshoot(found, supply.command_windows(found, [command(10, "go", before, after)])) == 20


def test_command_window_ends_at_the_next_command():
    lock = [1] * 12 + [0] * 38
    found = records(ratios((50, 0.0)), lock=lock)
    windows = supply.command_windows(found, [command(10, "target", 200, 130), command(20, "go", 130, 200)])
    assert [(item.first, item.last) for item in windows] == [(10, 20), (20, 49)]


def test_target_write_of_the_same_n_has_no_window():
    lock = [1] * 12 + [0] * 38
    found = records(ratios((50, 0.02)), lock=lock)
    windows = supply.command_windows(found, [command(10, "target", 200, 200), command(20, "go", 200, 130)])
    assert [(item.first, item.last) for item in windows] == [(20, 49)]


def test_start_window_is_a_cold_start():
    clk_en = [1] * 12 + [0] * 20 + [1] * 18
    lock = [1] * 12 + [0] * 28 + [1] * 10
    found = records(ratios((50, 0.02)), clk_en=clk_en, lock=lock)
    windows = supply.command_windows(found, [command(10, "start", 256, 128)])
    assert [(item.first, item.last) for item in windows] == [(32, 40)]
    assert windows[0].bound_hz == pytest.approx(1.005 * 8 * model.F_REF)


def test_carry_windows_take_the_present_target():
    found = records(ratios((300, 0.0)))
    windows = supply.carry_windows(found, [20, 250], 160)
    assert [(item.first, item.last) for item in windows] == [(20, 120), (250, 299)]
    assert windows[0].bound_hz == pytest.approx(1.005 * 10 * model.F_REF)


# COMMAND LOG

class Written:
    """A loop that only keeps its writes, an edge each."""

    def __init__(self):
        self.target, self.writes, self.last = 192, [], None

    def write(self, address, data):
        self.writes.append((address, data))
        self.last = SimpleNamespace(cycle=len(self.writes) - 1)


def test_commands_log_the_loops_writes():
    loop = Written()
    log = supply.Commands(loop)
    loop.write(model.CTRL, model.ENABLE)
    loop.write(model.TARGET, 140)
    loop.write(model.COMMAND, model.START)
    assert loop.writes == [(model.CTRL, model.ENABLE), (model.TARGET, 140), (model.COMMAND, model.START)]
    assert [(c.cycle, c.kind, c.before, c.after) for c in log] == [(1, "target", 192, 140), (2, "start", 140, 140)]


def test_commands_follow_stores_and_gos():
    log = supply.Commands(Written(), {2: 160})
    log.note(5, model.TARGET, 256)
    log.note(6, model.COMMAND, model.START)
    log.note(40, model.COMMAND, model.STORE | 1 << 8)
    log.note(41, model.TARGET, 140)
    log.note(50, model.COMMAND, model.GO | 1 << 8)
    log.note(60, model.COMMAND, model.GO | 2 << 8)
    log.note(61, model.TARGET, 300)
    log.note(70, model.COMMAND, model.PRESET)
    assert [(c.cycle, c.kind, c.before, c.after) for c in log] == [
        (5, "target", 192, 256), (6, "start", 256, 256), (41, "target", 256, 140), (50, "go", 140, 256),
        (60, "go", 256, 160), (70, "preset", 160, 160)]


# LOOP

def test_supply_loop_supply_matches_the_model_sum():
    loop = supply.SupplyLoop(model.typical_fit())
    assert loop.supply(1e-6) == loop.vtile
    loop.excursion(100e-9, 50e-9, -0.02)
    loop.excursion(120e-9, 1.0, 0.005)
    loop.excursion(120e-9, 10e-9, 0.001)
    for time in (0.0, 100e-9, 110e-9, 119.9e-9, 120e-9, 125e-9, 130e-9, 149.9e-9, 150e-9, 1e-3):
        assert loop.supply(time) == model.Loop.supply(loop, time)
    assert loop.supply(125e-9) == pytest.approx(loop.vtile - 0.014, abs=1e-12)


def test_supply_loop_sets_the_ride_bit():
    assert supply.SupplyLoop(model.typical_fit(), ride=True).read(model.CTRL) & model.RIDE
    assert not supply.SupplyLoop(model.typical_fit()).read(model.CTRL) & model.RIDE


def test_supply_loop_runs_as_the_model():
    fit = model.typical_fit()
    plain, loop, _ = model.excursion(fit, 128, -0.035, 200e-9, offset_s=16e-9)
    tabled, supply_loop, _ = model.excursion(fit, 128, -0.035, 200e-9, offset_s=16e-9, make_loop=supply.SupplyLoop)
    assert plain == tabled
    assert loop.records == supply_loop.records
    assert [command.kind for command in supply_loop.commands] == ["target", "start"]


# FIGURES

def step(truth, n16=128):
    return supply.Step(n16, 0.006, truth, 0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_truth_takes_the_largest_magnitude(order):
    cases = [step(0.1), step(-0.7, 192), step(math.nan), step(0.4)][::order]
    value, case = supply.worst_truth(cases)
    assert value == pytest.approx(0.7) and case.n16 == 192


def test_worst_truth_without_a_locked_span():
    assert supply.worst_truth([step(math.nan), step(math.nan)]) is None
    with pytest.raises(ValueError):
        supply.worst_truth([])


def carry(low, back):
    return supply.Carry(100, 4, 5, low, back)


def drift(error, unlocked=0, carries=(), n16=128, locked_at_end=1, bound=True):
    return supply.Drift(n16, 0.035, error, unlocked, 0.0, list(carries), locked_at_end=locked_at_end,
                        bound=bound)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drift_counts_a_lock_low_at_the_end_as_a_failure(order):
    found = [drift(-0.2, n16=160), drift(0.1, 3, n16=224, locked_at_end=0), drift(0.25)][::order]
    value, case = supply.worst_drift(found)
    assert value == 100.0 and case.n16 == 224
    value, case = supply.worst_drift([drift(-0.2, n16=160), drift(0.1, 30, n16=224)][::order])
    assert value == pytest.approx(0.2) and case.n16 == 160


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drift_leaves_out_drifts_beyond_the_tolerance(order):
    found = [drift(-0.2, n16=160), drift(1.5, 250, n16=256, locked_at_end=0, bound=False)][::order]
    value, case = supply.worst_drift(found)
    assert value == pytest.approx(0.2) and case.n16 == 160


def test_worst_drift_refuses_garbled_cases():
    with pytest.raises(ValueError):
        supply.worst_drift([])
    with pytest.raises(ValueError):
        supply.worst_drift([drift(math.nan)])
    with pytest.raises(ValueError):
        supply.worst_drift([drift(0.1, bound=False)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_carries_pick_the_lowest_landing_and_the_longest_time(order):
    first = drift(0.0, carries=[carry(-0.4, 80e-9), carry(-1.1, 20e-9)], n16=128)
    second = drift(0.0, carries=[carry(-0.6, 300e-9)], n16=256)
    (low, low_drift, low_carry), (back, back_drift, _) = supply.worst_carries([first, second][::order])
    assert (low, low_drift.n16) == (-1.1, 128)
    assert (back, back_drift.n16) == (300e-9, 256)


def test_worst_carries_without_carries_or_with_nan():
    assert supply.worst_carries([drift(0.0)]) is None
    with pytest.raises(ValueError):
        supply.worst_carries([])
    with pytest.raises(ValueError):
        supply.worst_carries([drift(0.0, carries=[carry(math.nan, 1e-9)])])


# RELOCK TO OFFSET POINTS

def relock(volts, settle_s, n16=160):
    return supply.OffsetRelock(n16, volts, 256, settle_s, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_relock_takes_the_longest_within_the_offset(order):
    cases = [relock(0.002, 250e-9, 128), relock(-0.010, 330e-9, 213), relock(0.015, 570e-9, 256),
             relock(-0.035, math.inf, 160)][::order]
    assert supply.worst_relock(cases).n16 == 160
    assert supply.worst_relock(cases, 15).n16 == 256
    assert supply.worst_relock(cases, 10).n16 == 213
    assert supply.worst_relock(cases, 1) is None


def test_worst_relock_refuses_a_missing_time():
    with pytest.raises(ValueError):
        supply.worst_relock([relock(0.002, 250e-9), relock(0.005, math.nan)])


def timed(clk_out_s, n16=160):
    return supply.OffsetRelock(n16, 0.005, 256, 200e-9, 0, clk_out_s)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_clk_out_takes_the_longest(order):
    cases = [timed(250e-9, 128), timed(396e-9, 213), timed(330e-9, 256)][::order]
    assert supply.worst_clk_out(cases).n16 == 213
    assert supply.worst_clk_out(cases + [timed(math.inf, 160)]).n16 == 160


def test_worst_clk_out_refuses_a_missing_time():
    with pytest.raises(ValueError):
        supply.worst_clk_out([timed(250e-9), timed(math.nan)])
    with pytest.raises(ValueError):
        supply.worst_clk_out([])


def test_offset_relocks_with_pairs_go_between_every_ordered_pair():
    cases = supply.offset_relocks(model.typical_fit(), 0.005, 0.25, targets=(128, 213), pairs=True)
    assert [(case.from_n16, case.n16, case.paired) for case in cases] == [
        (256, 128, False), (128, 213, False), (128, 213, True), (213, 128, True)]
    assert all(case.start_phase == 0.25 and case.volts == 0.005 for case in cases)
    # clk_out runs within +-0.5% no sooner than the ring is within it, and the go up closes the gate
    assert all(case.clk_out_s >= case.settle_s for case in cases)
    assert cases[2].clk_out_s > 0


def test_offset_phases_cover_each_offset_either_way_at_each_phase():
    calls = []

    def relocks(fit, volts, phase, pairs):
        calls.append((volts, phase, pairs))
        return [volts]

    original = supply.offset_relocks
    supply.offset_relocks = relocks
    try:
        found = supply.offset_phases(None, phases=(0.0, 0.5), offsets_mv=(0, 2))
    finally:
        supply.offset_relocks = original
    assert sorted(set(calls)) == [(-0.002, 0.0, True), (-0.002, 0.5, True), (0.0, 0.0, True), (0.0, 0.5, True),
                                  (0.002, 0.0, True), (0.002, 0.5, True)]
    assert len(found) == 6


def test_temperature_offset_moves_the_ring_by_the_ratio():
    fit = SimpleNamespace(supply_sensitivity=lambda hertz: 2.5)
    volts = supply.temperature_offset_v(fit)
    assert 1 / (1 + 2.5 * volts) == pytest.approx(4.3287 / 5.152, abs=1e-12)
    assert volts == pytest.approx(0.07608, abs=1e-5)
    for bad in (0.0, -2.5, math.nan):
        with pytest.raises(ValueError):
            supply.temperature_offset_v(SimpleNamespace(supply_sensitivity=lambda hertz, bad=bad: bad))


def test_offset_relocks_leave_out_a_point_beyond_reach_only_outside_the_tolerance():
    # The typical ring 1.7 times faster cannot reach N16 = 128 at 0.78 V, outside the tolerance
    fast = model.typical_fit().scaled(1.7)
    left_out = []
    cases = supply.offset_relocks(fast, 0.080, targets=(128, 256), left_out=left_out)
    assert left_out == [128] and [case.n16 for case in cases] == [256]
    assert cases[0].volts == 0.080 and cases[0].from_n16 == 128
    with pytest.raises(RuntimeError):
        supply.offset_relocks(fast, 0.080, targets=(128, 256))


def test_point_offsets_keep_the_store_supply_within_the_tolerance():
    volts = lambda vdd: supply.point_offsets(SimpleNamespace(vdd=vdd), (2, 10))
    assert volts(0.7) == pytest.approx([-0.010, -0.002, 0.002, 0.010])
    assert volts(0.665) == pytest.approx([0.002, 0.010])
    assert volts(0.735) == pytest.approx([-0.010, -0.002])
    assert volts(0.760) == []


def test_point_relocks_store_four_points_a_loop_at_each_offset_and_phase(monkeypatch):
    calls = []

    def relocks(fit, volts, phase, targets, watch, until_lock):
        calls.append((volts, phase, tuple(targets), watch, until_lock))
        return list(targets)

    monkeypatch.setattr(supply, "offset_relocks", relocks)
    run = lambda vdd: supply.point_relocks(SimpleNamespace(vdd=vdd), phases=(0.0, 0.5), offsets_mv=(2, 10),
                                           targets=tuple(range(128, 134)))
    assert len(run(0.665)) == 2 * 2 * 6
    assert {call[2] for call in calls} == {(128, 129, 130, 131), (132, 133)}
    assert {(call[0], call[1]) for call in calls} == {(0.002, 0.0), (0.010, 0.0), (0.002, 0.5), (0.010, 0.5)}
    assert all(call[3] == supply.POINT_WATCH and call[4] for call in calls)
    # Both directions within the tolerance: the first phase alone, as many gos
    calls.clear()
    assert len(run(0.7)) == 4 * 6
    assert {(call[0], call[1]) for call in calls} == {(-0.010, 0.0), (-0.002, 0.0), (0.002, 0.0), (0.010, 0.0)}


def test_offset_relocks_refuse_more_targets_than_points():
    with pytest.raises(ValueError):
        supply.offset_relocks(None, 0.002, targets=(128, 160, 192, 224, 256))


class _SteadyLoop:
    """A loop whose ring sits on target with the gate open, locking at lock_at cycles after a go or never."""

    def __init__(self, lock_at=None):
        self.records, self.lock_at, self.go_at = [], lock_at, None
        self._cycle()

    def _cycle(self):
        cycle = len(self.records)
        locked = self.go_at is not None and self.lock_at is not None and cycle - self.go_at >= self.lock_at
        self.records.append(SimpleNamespace(cycle=cycle, mean_hz=supply.target_hz(160), clk_en=1, lock=int(locked)))

    @property
    def last(self):
        return self.records[-1]

    def go(self, point):
        self.go_at = len(self.records)
        self._cycle()

    def run(self, cycles):
        for _ in range(cycles):
            self._cycle()

    def run_until_lock(self, limit):
        for _ in range(limit):
            self._cycle()
            if self.last.lock:
                return self.last.cycle
        return None


def test_a_go_watched_until_lock_that_never_locks_has_no_clk_out_time():
    never = supply._watched_go(_SteadyLoop(), 0, 160, 0.0, 128, 0.0, False, watch=20, until_lock=True)
    assert never.clk_out_s == math.inf and never.settle_s == 0.0
    # Without until_lock the same go reads at once; a lock after the watch extends it until lock
    assert supply._watched_go(_SteadyLoop(), 0, 160, 0.0, 128, 0.0, False, watch=20).clk_out_s == 0.0
    late = _SteadyLoop(lock_at=60)
    assert supply._watched_go(late, 0, 160, 0.0, 128, 0.0, False, watch=20, until_lock=True).clk_out_s == 0.0
    assert late.records[-1].lock and len(late.records) > 60


def test_a_relock_of_whole_cycles_at_the_bound_is_not_over_it():
    assert 100 * model.REF_PERIOD > supply.RELOCK_BOUND_S
    assert not supply.over_relock_bound(100 * model.REF_PERIOD)
    assert supply.over_relock_bound(101 * model.REF_PERIOD) and supply.over_relock_bound(math.inf)
    assert not supply.over_relock_bound(99 * model.REF_PERIOD)
    with pytest.raises(ValueError):
        supply.over_relock_bound(math.nan)
