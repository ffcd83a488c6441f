import dataclasses
import math
import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic_cases import common, expectations, rails, supply  # noqa: E402
from logic_cases.tally import Tally  # noqa: E402
from pcl import model  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "pcl_cosim.so"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def make(target, timeout):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return subprocess.run(["make", "-f", str(ROOT / "rtl" / "rtl.mk"), target], cwd=ROOT,
                          capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def fit():
    table, _ = logic.load_table(model.TYPICAL_FIT)
    return table


# LOGIC BENCH CASES

@pytest.mark.parametrize("name", sorted(logic.CASES))
def test_logic_case(name, fit):
    tally = Tally(echo=False)
    logic.run_case(name, fit, tally)
    assert tally.passed > 0, f"{name} made no checks"
    assert tally.failed == 0, "\n".join(tally.lines[-40:] + [f"{miss}: {count}" for miss, count in tally.misses.items()])


def test_bench_prints_its_figures():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--case", "registers"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = SUMMARY.findall(result.stdout)
    assert len(found) == 1 and int(found[0][0]) > 20
    assert re.search(r"(?m)^failures = (\d+)$", result.stdout)


# RECORD CHECKS
# One locked loop at N = 10 11/16, with single records altered afterwards.

@pytest.fixture
def locked_loop(fit):
    tally = Tally(echo=False)
    loop = tally.loop(fit, 123.4, "altered")
    assert common.cold_start(tally, loop, 171) is not None
    loop.run(80)
    return tally, loop


def windows_of(loop, long_window):
    return [record for record in loop.records if record.window_done and record.window_long == long_window]


def test_record_checks_pass_untouched(locked_loop):
    tally, loop = locked_loop
    tally.check_records()
    assert tally.failed == 0 and tally.windows > 20


@pytest.mark.parametrize("change", [1, -1, 8, -8])
def test_window_check_catches_a_wrong_count(locked_loop, change):
    tally, loop = locked_loop
    windows_of(loop, True)[-1].window_count += change
    tally.check_records()
    assert tally.misses["window_count"] == 1
    assert set(tally.misses) <= {"window_count", "fine_law", "rail_rule", "ride_start", "lock_rule"}


@pytest.mark.parametrize("change", [2, -2, 40])
def test_fine_law_catches_a_wrong_fine_step(locked_loop, change):
    tally, loop = locked_loop
    windows_of(loop, True)[-1].fine_word += change
    tally.check_records()
    assert tally.misses == {"fine_law": 1}


def test_fine_law_allows_one_lsb(locked_loop):
    tally, loop = locked_loop
    windows_of(loop, True)[-1].fine_word += 1
    tally.check_records()
    assert tally.failed == 0


@pytest.mark.parametrize("scale", [-1, 2])
def test_fine_law_catches_a_swapped_or_doubled_step(locked_loop, scale):
    tally, loop = locked_loop
    record = next(r for r in reversed(windows_of(loop, False))
                  if r.state == loop.records[r.cycle - 1].state == model.FINE_SHORT
                  and abs(r.fine_word - loop.records[r.cycle - 1].fine_word) >= 8)
    before = loop.records[record.cycle - 1]
    record.fine_word = before.fine_word + scale * (record.fine_word - before.fine_word)
    tally.check_records()
    assert tally.misses.get("fine_law", 0) >= 1


def test_search_rule_catches_a_wrong_trial(locked_loop):
    tally, loop = locked_loop
    trial = next(record for record in loop.records
                 if record.window_done and loop.records[record.cycle - 1].state == model.BAND_SEARCH)
    trial.band ^= 1 << 3
    tally.check_records()
    assert tally.misses["search_rule"] >= 1


def test_lock_span_check_catches_an_early_lock(locked_loop):
    tally, loop = locked_loop
    rise = next(record for record in loop.records if record.lock)
    loop.records[rise.cycle - 1].lock = 1
    tally.check_records()
    assert tally.misses["lock_span"] == 1


def test_lock_span_check_catches_a_span_off_target(locked_loop):
    tally, loop = locked_loop
    rise = next(record for record in loop.records if record.lock)
    _, error = expectations.span_error(loop, rise.cycle)
    loop.records[rise.cycle].window_count += 2 if error >= 0 else -2
    tally.check_records()
    assert tally.misses["lock_span"] == 1


@pytest.mark.parametrize("band, fine, state, ok", [(31, 63, model.FINE_SHORT, True), (0, 0, model.FINE_SHORT, True),
                                                   (31, 63, model.LOCKED, False), (31, 0, model.FINE_SHORT, False),
                                                   (0, 63, model.FINE_SHORT, False), (17, 63, model.FINE_SHORT, False)])
def test_fail_code_check(locked_loop, band, fine, state, ok):
    tally, loop = locked_loop
    record = loop.records[-1]
    loop.records[-2].state = state
    record.cal_fail, record.state, record.band, record.fine = 1, model.FAIL, band, fine
    tally.check_records()
    assert (tally.misses.get("cal_fail_cause", 0) == 0) == ok


def test_lol_rule_waits_for_the_hold(fit):
    tally = Tally(echo=False)
    loop = tally.loop(fit, 9.0, "lol")
    last = supply.droop_after_lock(tally, loop, 256, supply.LOL_SLOWDOWN / fit.supply_sensitivity(4e9), 800)
    assert last is not None and last.lol and tally.failed == 0
    rose = next(record.cycle for record in loop.records if record.lol)
    tally.check_records()
    assert tally.failed == 0

    # One window early
    for record in loop.records[rose - 16:rose]:
        record.lol = 1
    early = Tally(echo=False)
    early.loops = [loop]
    early.check_records()
    assert early.misses["lol_rule"] >= 1

    # Never raised
    for record in loop.records[rose - 16:]:
        record.lol = 0
    missed = Tally(echo=False)
    missed.loops = [loop]
    missed.check_records()
    assert missed.misses["hold_outlast"] >= 1

    # Raised without its cause bit
    for record in loop.records[rose - 16:]:
        record.lol = 1 if record.cycle >= rose else 0
    loop.flags[rose:] = [flags & ~model.LOL_HOLD for flags in loop.flags[rose:]]
    bare = Tally(echo=False)
    bare.loops = [loop]
    bare.check_records()
    assert bare.misses == {"lol_cause": 1}


# RULE FUNCTIONS

def test_thresholds_and_window_error():
    record = model.Cycle(0, 0.0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 167, 1, 0.0, 0, 0.0, 0.0, 0.7)
    assert expectations.window_error(record, 171) == -64
    assert expectations.hold_threshold(171) == 42.75 and expectations.wide_threshold(171) == 171
    assert expectations.hold_large(record, 171) and not expectations.hold_large(record, 168)
    record.window_long = 0
    assert expectations.window_error(record, 171) == 16 * 167 - 4 * 171


def test_law_step_clamps_the_error():
    assert expectations.law_step(8192, 64, -160, 4096) == pytest.approx(32 + 64 * 160 / 4096)
    assert expectations.law_step(8192, 64, 5000, 1024) == expectations.law_step(8192, 64, 2047, 1024)
    assert expectations.law_step(8192, 64, 48, 4096, 5) == pytest.approx(32 - 5 * 64 * 48 / 4096)


@pytest.mark.parametrize("run, total", [
    ([(16, 10), (16, -4), (16, 6), (16, 2)], 14),
    ([(16, 500), (16, 10), (16, -4), (16, 6), (16, 2)], 14),
    ([(4, 1)] * 8 + [(16, 3), (16, -5)], 6),
    ([(4, 1)] * 9 + [(16, 3), (16, -5)], 6),
    ([(16, 1)] * 3, None),
    ([], None),
])
def test_span_sum_takes_the_last_64_cycles(run, total):
    assert expectations.span_sum(run) == total


@pytest.mark.parametrize("errors, earned, lost", [([4, 4, 4, 4], True, False), ([16, 0, 0, 0], True, False),
                                                 ([32, 0, 0, 0], False, False), ([-32, 0, 0, -16], False, True),
                                                 ([0, 0, 0, 48], False, True), ([48, 0, 0, 0], False, True),
                                                 ([0, 0, 48], False, False)])
def test_lock_earned_and_lost_by_the_four_window_sum(errors, earned, lost):
    run = [(16, error) for error in errors]
    assert expectations.lock_earned(run) == earned
    assert expectations.lock_lost(run, 171) == lost


@pytest.mark.parametrize("errors, agree", [([0, 32, 8], True), ([32, 0, 8], True), ([0, 33, 8], False),
                                           ([33, 0, 8], False), ([8, 33, 0], False), ([100, -80, -64, -96], True),
                                           ([-80, -64], False), ([-64, -80, -100], False), ([-100, -80, -64], False),
                                           ([0, -32, -8], True), ([-16, 0, 17], False), ([2000, 600, 511], True),
                                           ([-2000, -511, -480], True), ([2000, 600, 478], False)])
def test_agreeing_takes_the_spread_of_the_last_three(errors, agree):
    assert expectations.agreeing(errors) == agree


@pytest.mark.parametrize("errors, limit, windows, agree", [([0, 16], 16, 2, True), ([16, 0], 16, 2, True),
                                                           ([0, 17], 16, 2, False), ([17, 0], 16, 2, False),
                                                           ([0, 17, 8], 16, 3, False), ([-64, -32], 32, 2, True),
                                                           ([-32, -65], 32, 2, False), ([-65], 32, 2, False)])
def test_agreeing_takes_its_limit_and_windows(errors, limit, windows, agree):
    assert expectations.agreeing(errors, limit, windows) == agree


def test_pair_sum_clamps_each_window():
    assert expectations.pair_sum([999, -80, -64]) == -144
    assert expectations.pair_sum([-2000, 2000]) == 0
    assert expectations.pair_sum([5, 2000]) == 516


@pytest.mark.parametrize("windows, target, bound", [(1, 128, -10), (1, 256, 0), (2, 128, 0), (2, 213, 14),
                                                    (2, 256, 21), (3, 213, 31), (4, 213, 48), (4, 256, 62)])
def test_gate_bound_is_half_a_percent_less_a_count_and_a_quarter(windows, target, bound):
    # 41 k N16 / 512 sixteenths is 0.5% of k windows' count, less 20 for the count's quantisation
    assert expectations.gate_bound(windows, target) == bound


@pytest.mark.parametrize("windows, target, waiting, zone", [(2, 128, False, (-16, 16)), (2, 256, False, (-24, 24)),
                                                            (2, 256, True, (-24, 24)), (2, 213, True, (-19, 19)),
                                                            (3, 128, False, (-18, 18)), (3, 100, False, (-16, 16)),
                                                            (3, 256, True, (-36, 41)), (3, 128, True, (-18, 10))])
def test_dead_zone_below_and_above_target(windows, target, waiting, zone):
    assert expectations.dead_zone(windows, target, waiting) == zone


@pytest.mark.parametrize("total, waiting, scale", [(48, False, 15), (-48, False, 15), (48, True, 16),
                                                   (-48, True, 14)])
def test_step_scale_lands_low_while_the_gate_waits(total, waiting, scale):
    assert expectations.step_scale(total, waiting) == scale


def test_aim_is_a_fifth_of_a_percent_while_the_gate_waits():
    assert expectations.aim_of(256, True) == 8 and expectations.aim_of(213, True) == 6
    assert expectations.aim_of(256, False) == 0


def test_three_sum_clamps_each_window():
    assert expectations.three_sum([999, -80, -80, -64]) == -224
    assert expectations.three_sum([2000, -2000, 5]) == 5
    assert expectations.three_sum([2000, 2000, 2000]) == 1533


def test_acquisition_step_is_fifteen_sixteenths_of_the_total_from_the_code_middle():
    # From 8192 + 128: (64 x (15 x -224 >> 4) + 4) >> 3 = -1680 and (64 x (15 x 144 >> 4) + 4) >> 3 = 1080 LSBs
    assert expectations.acquisition_codes(8192, 64, -224) == (8320 + 1680) / 256
    assert expectations.acquisition_codes(8192 + 255, 64, 144) == (8320 - 1080) / 256
    # 16/16 down and 14/16 up: (64 x 144 + 4) >> 3 = 1152 and (64 x (14 x -224 >> 4) + 4) >> 3 = -1568
    assert expectations.acquisition_codes(8192, 64, 144, 16) == (8320 - 1152) / 256
    assert expectations.acquisition_codes(8192, 64, -224, 14) == (8320 + 1568) / 256
    # The largest totals, three windows clamped to 511 and the aim: (1023 x (15 x 1557 >> 4) + 4) >> 3 =
    # 186,570 LSBs, and -186,697 by the arithmetic shifts' rounding down
    assert expectations.acquisition_codes(8192, 1023, 1557) == (8320 - 186570) / 256
    assert expectations.acquisition_codes(8192, 1023, -1557) == (8320 + 186697) / 256


@pytest.mark.parametrize("error, recorded, rides", [
    (240, [], True), (-240, [], True), (239, [], False), (-239, [0], False),
    (160, [150, 155], False), (-160, [-150, -155], False), (160, [160, 160], True), (-160, [-160, -160], True),
    (160, [100, 170], True), (159, [300, 300], False), (200, [160], False)])
def test_acquisition_rides_half_again_w_at_once_and_w_unless_three_agree_under_it(error, recorded, rides):
    # N16 = 160: W is 160 sixteenths and half again 240
    assert expectations.acquisition_rides(error, recorded, 160) == rides


def test_landing_step_rounds_by_the_arithmetic_shift():
    # (64 x (5 x 48 >> 2) + 2) >> 2 = 960, and (64 x (5 x -48 >> 2) + 2) >> 2 = -960 from -959.5 rounded down
    assert expectations.landing_codes(8192, 64, 48) == (8192 - 960) / 256
    assert expectations.landing_codes(8192, 64, -48) == (8192 + 960) / 256
    assert expectations.landing_codes(8192, 1, -3) == (8192 + 1) / 256
    assert expectations.landing_codes(8192, 1023, 5000) == expectations.landing_codes(8192, 1023, 2047)


@pytest.mark.parametrize("fine_word, gain, step, reach, jumped", [
    (8192, 64, 10, True, 8192 + 2880),
    (8192, 64, -10, True, 8192 - 2880),
    (16000, 64, 10, False, 16383),
    (300, 64, -10, False, 0),
    (8192, 1, 128, True, 8192 + 575),       # 16 x 128 clamped to 2047
    (8192, 1, -128, True, 8192 - 576),      # -18423 >> 5 rounds down
])
def test_jump_is_three_quarters_of_the_reach_estimate(fine_word, gain, step, reach, jumped):
    assert expectations.in_reach(fine_word, gain, step) == reach
    assert expectations.jump_word(fine_word, gain, step) == jumped


@pytest.mark.parametrize("old, new, big", [(200, 206, True), (206, 200, True), (200, 205, False), (205, 200, False),
                                           (249, 256, False), (256, 249, True), (128, 132, True), (132, 128, True)])
def test_big_step_is_measured_against_the_new_target(old, new, big):
    assert expectations.big_step(old, new) == big


@pytest.mark.parametrize("code, total, error, stall", [(63, -16, -16, "up"), (63, -1, -16, "up"), (63, 0, -16, None),
                                                       (63, -17, -16, None), (63, -16, 0, None), (63, -16, 16, None),
                                                       (0, 16, 16, "down"), (0, 1, 16, "down"), (0, -1, 16, None),
                                                       (0, 17, 16, None), (0, 16, 0, None), (0, 16, -16, None),
                                                       (62, -5, -16, None), (1, 5, 16, None), (63, None, -16, None)])
def test_stall_at_a_rail_pushing_outward(code, total, error, stall):
    assert expectations.stalled(code, total, error) == stall


@pytest.mark.parametrize("errors, code, earned", [([-2] * 4, 63, False), ([-2] * 4, 62, True), ([2] * 4, 63, True),
                                                  ([2] * 4, 0, False), ([-2] * 4, 0, True), ([0] * 4, 63, True),
                                                  ([0] * 4, 0, True)])
def test_lock_is_not_earned_at_a_rail_pushing_outward(errors, code, earned):
    assert expectations.lock_earned([(16, error) for error in errors], code) == earned


@pytest.mark.parametrize("errors, target, lost", [([8] * 8, 200, True), ([7] * 8, 200, False), ([-8] * 8, 200, True),
                                                  ([8] * 7, 200, False), ([80, -80] * 4, 200, False),
                                                  ([5] * 8, 128, False), ([6] * 8, 128, True),
                                                  ([10] * 8, 256, False), ([11] * 8, 256, True)])
def test_block_of_eight_bound_at_five_sixteenths_of_n16(errors, target, lost):
    assert expectations.block_limit(200) == 62
    assert expectations.block_lost(errors, target) == lost


@pytest.mark.parametrize("target, pushed, ceiling", [(1e9, 1.002e9, 1.005e9), (1e9, 1.010e9, 1.010e9),
                                                     (1.010e9, 1e9, 1.0150500e9), (1e9, 0.9e9, 1.005e9)])
def test_carry_ceiling_takes_the_higher_bound(target, pushed, ceiling):
    assert expectations.carry_ceiling(target, pushed) == pytest.approx(ceiling, rel=1e-12)


@pytest.mark.parametrize("span, gain", [(53, 49), (4, 537), (2, 672), (-5, 672), (1000, 2), (1023, 2)])
def test_gain_step_word(span, gain):
    assert expectations.step_gain(span) == gain


@pytest.mark.parametrize("call", [
    lambda: expectations.jump_word(8192.5, 64, 10),
    lambda: expectations.jump_word(16384, 64, 10),
    lambda: expectations.in_reach(8192, 1024, 10),
    lambda: expectations.in_reach(8192, 64, 129),
    lambda: expectations.in_reach(8192, 64, 1.5),
    lambda: expectations.big_step(300, 200),
    lambda: expectations.acquisition_codes(8192, 64, 1558),
    lambda: expectations.acquisition_codes(8192, 64, 1.5),
    lambda: expectations.agreeing([0, 0, 1 << 16]),
    lambda: expectations.landing_codes(-1, 64, 0),
    lambda: expectations.block_lost([8] * 9, 200),
    lambda: expectations.block_limit(True),
    lambda: expectations.step_gain(2000),
])
def test_garbled_words_fail(call):
    with pytest.raises(ValueError):
        call()


def test_carry_tables_and_landing_words():
    up, down = expectations.carry_tables()
    assert len(up) == 31 and len(down) == 31 and up[23] == 88 and down[24] == 45
    # (84 x 88 >> 6) x (3 x 184 >> 3) = 115 x 69 and (89 x 45 >> 6) x (3 x 185 >> 3) = 62 x 69 LSBs
    assert expectations.landing_word(True, 23, 184, 84, (up, down)) == 16383 - 115 * 69
    assert expectations.landing_word(False, 24, 185, 89, (up, down)) == 62 * 69
    assert expectations.landing_word(True, 30, 256, 1023, (up, down)) == 0
    assert expectations.landing_word(False, 31, 256, 1023, (up, down)) == 15 * 256
    assert expectations.landing_holds(8448, 8448.0, 84)
    assert not expectations.landing_holds(8449, 8448.0, 84) and not expectations.landing_holds(8447, 8448.0, 84)


@pytest.mark.parametrize("up, band, gain, word", [
    (True, 10, 77, 16383 - (77 * 46 >> 6) * 75),            # code 47
    (True, 10, 76, 26 * 256),                               # code 48
    (False, 10, 284, (284 * 27 >> 6) * 75),                 # code 34
    (False, 10, 285, 15 * 256),                             # code 35
])
def test_landing_word_no_band_allows_is_replaced(up, band, gain, word):
    assert expectations.landing_word(up, band, 200, gain) == pytest.approx(word, abs=1e-9)


@pytest.mark.parametrize("text", ["", "function automatic logic [7:0] step_up(input logic [4:0] from_band);\n"
                                      "5'd0: return 8'd33;\nendfunction"])
def test_garbled_carry_table_fails(text):
    with pytest.raises(ValueError):
        expectations.carry_tables(text)


@pytest.mark.parametrize("bits, valid, kind", [(model.START | model.GO, 1, "start"), (model.GO, 0, "start"),
                                               (model.GO, 1, "go"), (model.PRESET | model.OPEN_LOOP, 1, "preset"),
                                               (model.OPEN_LOOP | model.TRACK, 1, "open"), (model.TRACK, 1, "track"),
                                               (0, 1, "disable")])
def test_command_kind_follows_the_priority(bits, valid, kind):
    assert expectations.command_kind(bits, {"valid": valid}) == kind


# RULE MODEL
# Hand-written records at N16 = 200 (T = 50, W = 200 sixteenths) with gain 64, whose rules fire
# at known edges: each script passes as written and fails once garbled.

class Script:
    def __init__(self, **first):
        fields = dict(cycle=0, time_s=0.0, band=10, fine=32, fine_word=8192, lock=0, lol=0, cal_fail=0,
                      state=model.FINE_LONG, gain=64, window_done=0, window_count=0, window_long=0, phase=0.0,
                      edges=0, mean_hz=0.0, dac_code=32.0, vtile=0.7)
        fields.update(first)
        fields["fine"] = fields["fine_word"] >> 8
        self.records = [model.Cycle(**fields)]
        self.flags = [0]
        self.issued, self.points, self.controls = {}, {}, []
        self.writes = {}           # edge of a TARGET write: the new N16
        self.overrides = []        # (edge, GAIN word) of writes of the override

    def target(self, edge):
        written = [write for write in self.writes if write <= edge]
        return self.writes[max(written)] if written else 200

    def at(self, edge, flags=None, **changes):
        """Edges up to edge repeat the last one; edge takes the changes."""
        while len(self.records) <= edge:
            last = self.records[-1]
            self.records.append(dataclasses.replace(last, cycle=len(self.records), window_done=0))
            self.flags.append(self.flags[-1])
        record = self.records[edge]
        for name, value in changes.items():
            setattr(record, name, value)
        if "fine_word" in changes:
            record.fine = record.fine_word >> 8
        if flags is not None:
            self.flags[edge] = flags
        return self

    def window(self, edge, error, **changes):
        return self.at(edge, window_done=1, window_long=1, window_count=self.target(edge - 1) + error // 16, **changes)

    def short(self, edge, error, **changes):
        return self.at(edge, window_done=1, window_long=0, window_count=(4 * self.target(edge - 1) + error) // 16,
                       **changes)

    def loop(self, ride=False, hold_short=False, landed=0.99, pushed=0.0, railed=0.0):
        """Against the target, landed: the ring at any codes off the first record's band, railed: at any
        codes of that band, and pushed: its mean over every window."""
        edges = len(self.records)
        first = self.records[0].band
        ctrl = model.ENABLE | (model.RIDE if ride else 0) | (model.HOLD_SHORT if hold_short else 0)
        for record in self.records:
            record.phase = pushed * 200 / 16 * model.F_REF * record.cycle * model.REF_PERIOD

        def gain_at(edge):
            return next((word for written, word in reversed(self.overrides) if written < edge), 0)

        def frequency(band, code, supply):
            return (railed if band == first else landed) * 200 / 16 * model.F_REF

        return types.SimpleNamespace(
            name="script", records=self.records, targets=[self.target(edge) for edge in range(edges)],
            flags=self.flags, commands=set(self.issued), issued=self.issued, points=self.points,
            target_edges=sorted(self.writes), stores=[], lol_clears=set(), resets=[],
            fit=types.SimpleNamespace(vdd=0.7, dac_level=float, frequency=frequency),
            ctrl_at=lambda edge: ctrl, gain_at=gain_at)


def outcome(script, ride=False, **options):
    expect = expectations.Expectation(script.loop(ride, **options)).walk()
    return sorted({name for name, _ in expect.misses}), expect.events


def locked_script():
    """Lock earned at edge 64 on four windows on target, then a step of the law."""
    script = Script()
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, 0, lock=1, state=model.LOCKED)
    script.window(80, 0)
    return script.window(96, -16, fine_word=8192 + 64)


def acquired_script():
    """A go down to band 10 and two agreeing large windows, the second at edge 38."""
    script = Script(band=12, fine_word=5000, lock=1, state=model.LOCKED)
    script.issued[1] = model.GO
    script.points[1] = {"valid": 1, "fallback": 0, "n16": 200, "band": 10, "gain": 64, "fine_word": 8192}
    script.at(1, band=10, fine_word=8192, lock=0, state=model.RELOCK).at(6, state=model.FINE_LONG)
    return script.window(22, -80).window(38, -80)


def acquisition_script():
    """The step on the edge after the second window, 15/16 of 3/2 of the pair's sum from the middle of
    code 32: 8320 + (64 x (15 x -240 >> 4) + 4 >> 3) = 8320 + 1800, the wait for the DAC after a step
    over a count and under 1/24, three windows on target that end the acquisition, then lock."""
    script = acquired_script().at(39, fine_word=10120)
    script.window(59, 0).window(75, 0).window(91, 0)
    return script.window(107, 0, lock=1, state=model.LOCKED).at(114)


def test_acquisition_script_passes():
    misses, events = outcome(acquisition_script())
    assert misses == []
    assert events == [(38, "step"), (91, "acquired"), (107, "lock_earned")]


@pytest.mark.parametrize("garble, missed", [
    (lambda script: script.at(39, fine_word=10120 - 120), "acquisition_step"),
    (lambda script: script.at(39, fine_word=10122), "acquisition_step"),
    (lambda script: script.at(38, fine_word=10120), "acquisition_step"),
    (lambda script: script.at(39, fine_word=8192), "acquisition_step"),
    (lambda script: script.at(39, fine_word=8192 + 1800), "acquisition_step"),
    (lambda script: script.at(22, fine_word=8300), "acquisition_rule"),
    (lambda script: script.at(59, window_done=0).window(58, 0), "acquisition_wait"),
    (lambda script: script.at(59, window_done=0).window(60, 0), "acquisition_wait"),
    (lambda script: script.at(107, lock=0, state=model.FINE_LONG), "lock_rule"),
    (lambda script: script.at(91, lock=1, state=model.LOCKED), "lock_rule"),
    (lambda script: script.at(75, fine_word=10120 + 20), "acquisition_rule"),
    (lambda script: script.at(1, gain=70), "relock_gain"),
    (lambda script: script.at(1, fine_word=8000).at(6, fine_word=8192), "relock_rule"),
])
def test_acquisition_script_garbled(garble, missed):
    script = acquisition_script()
    garble(script)
    assert missed in outcome(script)[0]


@pytest.mark.parametrize("edge, missed", [(39, []), (40, ["acquisition_step"])])
def test_command_on_the_step_edge_drops_the_step(edge, missed):
    # A track on the step's edge drops it; one edge later the step is due already
    script = acquired_script()
    script.issued[edge] = model.TRACK
    script.at(edge, state=model.FINE_SHORT).at(44)
    misses, events = outcome(script)
    assert misses == missed and events == [(38, "step")]


def target_on_step_script(taken=40):
    """A TARGET write at edge 37 from 200 to 207 while the acquisition's second window closes: the
    window reads against the new target, its step comes on edge 39, and the change is taken on 40
    with a jump of 64 x 112 x 9 / 32 = 2016 LSBs from the stepped word."""
    script = acquired_script()
    script.writes[37] = 207
    script.window(38, -80)
    if taken == 39:
        return script.at(39, fine_word=8192 + 2016).at(44)
    return script.at(39, fine_word=10120).at(40, fine_word=10120 + 2016).at(44)


def test_no_target_change_on_the_step_edge():
    misses, events = outcome(target_on_step_script())
    assert misses == [] and events == [(38, "step"), (40, "jump")]
    misses, _ = outcome(target_on_step_script(taken=39))
    assert {"acquisition_step", "target_reach"} <= set(misses)


def riding_script():
    """Lock, a ride that ends on two windows within, then a ride of 20 windows beyond after its first."""
    script = locked_script()
    script.window(112, -80, fine_word=8192, holding=1)
    script.window(128, 0).window(144, -16, fine_word=8256, holding=0)
    script.window(160, 80, holding=1)
    for edge in range(176, 480, 16):
        script.window(edge, 80)
    return script


def ride_script(ride=False):
    """Lock, a ride that ends on two windows within, then a ride that outlasts the hold."""
    script = riding_script()
    if ride:
        script.window(480, 80, flags=model.LOL | model.LOL_HOLD, lol=1, lock=0, state=model.FINE_LONG)
        script.window(496, 0).window(512, 0, fine_word=8256, holding=0)
        script.window(528, 0).window(544, 0)
        return script.window(560, 0, lock=1, state=model.LOCKED).at(570)
    script.window(480, 80, flags=model.LOL | model.LOL_HOLD, lol=1, lock=0, state=model.FINE_LONG, holding=0,
                  fine_word=8256 - 320)
    script.window(496, -80, fine_word=8256, holding=1)
    script.window(512, 0).window(528, 0, holding=0)
    script.window(544, 0).window(560, 0)
    return script.window(576, 0, lock=1, state=model.LOCKED).at(590)


def late_outlast_script():
    """In the ride mode, a ride whose 20th window after its first reads within and the next beyond:
    the hold outlasts on that next window."""
    script = riding_script()
    script.window(480, 0)
    script.window(496, 80, flags=model.LOL | model.LOL_HOLD, lol=1, lock=0, state=model.FINE_LONG)
    script.window(512, 0).window(528, 0, holding=0)
    script.window(544, 0).window(560, 0)
    return script.window(576, 0, lock=1, state=model.LOCKED).at(586)


def test_hold_outlasts_on_the_first_window_beyond_from_the_20th():
    misses, events = outcome(late_outlast_script(), ride=True)
    assert misses == []
    assert events == [(64, "lock_earned"), (112, "ride"), (144, "ride_end"), (160, "ride"), (496, "outlast"),
                      (528, "ride_end"), (576, "lock_earned")]


@pytest.mark.parametrize("ride", [False, True])
def test_ride_script_passes(ride):
    misses, events = outcome(ride_script(ride), ride)
    assert misses == []
    rides = [(64, "lock_earned"), (112, "ride"), (144, "ride_end"), (160, "ride"), (480, "outlast")]
    if ride:
        assert events == rides + [(512, "ride_end"), (560, "lock_earned")]
    else:
        assert events == rides + [(480, "away"), (496, "away_end"), (496, "ride"), (528, "ride_end"),
                                  (576, "lock_earned")]


@pytest.mark.parametrize("garble, missed", [
    (lambda script: script.at(112, holding=0), "ride_start"),
    (lambda script: script.at(112, fine_word=8192 + 64 + 320), "ride_start"),
    (lambda script: script.at(128, fine_word=8200), "ride_rule"),
    (lambda script: script.at(144, holding=1), "ride_rule"),
    (lambda script: script.at(144, fine_word=8260), "fine_law"),
    (lambda script: script.at(464, lol=1, flags=model.LOL | model.LOL_HOLD), "lol_cause"),
    (lambda script: script.at(480, lol=0), "hold_outlast"),
    (lambda script: script.at(480, flags=model.LOL), "lol_cause"),
    (lambda script: script.at(480, holding=1, fine_word=8256), "hold_outlast"),
    (lambda script: script.at(496, fine_word=7936 + 320, holding=0).at(512, holding=0), "ride_start"),
    (lambda script: script.at(300, lock=0), "lock_rule"),
])
def test_ride_script_garbled(garble, missed):
    script = ride_script()
    garble(script)
    assert missed in outcome(script)[0]


def test_lol_and_lock_need_a_cause():
    script = ride_script()
    script.at(300, lock=0).at(301, lock=1).at(350, lol=1)
    loop = script.loop()
    _, lol, _ = expectations.expectation_misses(loop)
    assert [name for name, _ in lol] == ["lol_rule", "lock_fall"]


def test_ride_mode_script_garbled():
    script = ride_script(True)
    script.at(480, holding=0)
    assert "hold_outlast" in outcome(script, True)[0]


LANDING = 16383 - 6 * 60 * 200 * 64 // 1024       # a carry up from band 16, code 46


def carried(landing=LANDING):
    """Lock at the top rail of band 16, a window within the hold threshold that pushes past it, and
    the carry up with its landing word and the move."""
    script = Script(band=16, fine_word=16200)
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, 0, lock=1, state=model.LOCKED)
    script.window(80, -48, lock=0, state=common.CARRY)
    return script.at(81, state=common.MOVE, fine_word=landing).at(92, band=17, state=model.FINE_SHORT)


def carry_script(landing=LANDING, gain=64):
    """The carry, then the landing window, whose step of five times the law comes on the next edge:
    (gain x (5 x -32 >> 2) + 2) >> 2 LSBs."""
    script = carried(landing).window(113, -32, state=model.FINE_LONG)
    return script.at(114, fine_word=landing + 10 * gain).at(120)


def test_carry_takes_two_edges_and_moves_nothing_on_the_first():
    script = carried()
    script.at(81, state=common.CARRY, fine_word=16200).at(82, state=common.MOVE, fine_word=LANDING)
    assert outcome(script.at(93, band=17, state=model.FINE_SHORT).at(100))[0] == []
    garbled = carried()
    garbled.at(81, state=common.CARRY, fine_word=LANDING).at(82, state=common.MOVE)
    assert "carry_rule" in outcome(garbled.at(93, band=17, state=model.FINE_SHORT).at(100))[0]
    third = carried()
    third.at(81, state=common.CARRY, fine_word=16200).at(82, state=common.CARRY)
    assert "carry_rule" in outcome(third.at(83, state=common.MOVE, fine_word=LANDING).at(100))[0]


def test_carry_script_passes():
    misses, events = outcome(carry_script())
    assert misses == [] and events == [(64, "lock_earned"), (80, "carry")]


@pytest.mark.parametrize("garble, missed", [
    (lambda script: script.at(81, fine_word=LANDING - 100), "carry_landing"),
    (lambda script: [script.at(edge, band=17) for edge in range(85, 92)], "move_rule"),
    (lambda script: [script.at(edge, state=model.FINE_SHORT) for edge in range(85, 92)], "move_rule"),
    (lambda script: script.at(80, state=model.LOCKED, lock=1, fine_word=16383), "rail_rule"),
    (lambda script: script.at(113, state=model.FINE_SHORT), "carry_rule"),
    (lambda script: script.at(114, fine_word=LANDING + 128), "carry_rule"),
    (lambda script: script.at(113, fine_word=LANDING + 640), "carry_rule"),
    (lambda script: script.at(114, fine_word=LANDING), "carry_rule"),
    (lambda script: script.at(113, window_long=0), "carry_rule"),
])
def test_carry_script_garbled(garble, missed):
    script = carry_script()
    garble(script)
    assert missed in outcome(script)[0]


def test_band_end_in_lock_raises_lol_with_its_cause():
    script = Script(band=31, fine_word=16200)
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, 0, lock=1, state=model.LOCKED)
    script.window(80, -48, lock=0, lol=1, state=model.FINE_LONG, fine_word=16383, flags=model.LOL | model.LOL_BAND)
    assert outcome(script.at(90)) == ([], [(64, "lock_earned"), (80, "band_end")])
    script.at(80, state=model.FAIL, cal_fail=1, lol=0, flags=0)
    assert "rail_rule" in outcome(script)[0]


@pytest.mark.parametrize("fail_at, missed", [(770, []), (700, ["timeout_rule"]), (None, ["timeout_rule"])])
def test_timeout_after_768_cycles(fail_at, missed):
    script = Script(state=model.IDLE)
    script.issued[1] = model.START
    script.at(1, state=model.RESET).at(12, state=model.FINE_SHORT)
    if fail_at:
        script.at(fail_at, state=model.FAIL, cal_fail=1)
    assert outcome(script.at(800))[0] == missed


def timeout_move_script(ended=model.FAIL):
    """A go down to band 16 at fine word 10784, three windows on target that end the acquisition, then
    long windows 32 sixteenths slow that never earn lock: each steps the word by 128 LSBs until the
    44th, at edge 758, pushes it past the top rail. The carry's move up has run 11 edges when the
    calibration times out at edge 770."""
    script = Script(band=18, fine_word=5000, lock=1, state=model.LOCKED)
    script.issued[1] = model.GO
    script.points[1] = {"valid": 1, "fallback": 0, "n16": 200, "band": 16, "gain": 64, "fine_word": 10784}
    script.at(1, band=16, fine_word=10784, lock=0, state=model.RELOCK).at(6, state=model.FINE_LONG)
    script.window(22, 0).window(38, 0).window(54, 0)
    for index, edge in enumerate(range(70, 758, 16)):
        script.window(edge, -32, fine_word=10784 + 128 * (index + 1))
    script.window(758, -32, state=common.CARRY).at(759, state=common.MOVE, fine_word=LANDING)
    return script.at(770, state=ended, cal_fail=int(ended == model.FAIL)).at(775)


def test_move_up_ended_by_the_timeout():
    assert outcome(timeout_move_script()) == ([], [(54, "acquired"), (758, "carry"), (770, "timeout")])
    assert "move_rule" in outcome(timeout_move_script(ended=model.FINE_SHORT))[0]
    assert "move_rule" in outcome(timeout_move_script().at(770, cal_fail=0))[0]


def acquisition_end_script():
    """The acquisition of a go ends on three windows that sum within a count, the last one's step of the
    long law sets the reference codes, and a ride before lock returns to them."""
    script = Script(band=12, fine_word=5000, lock=1, state=model.LOCKED)
    script.issued[1] = model.GO
    script.points[1] = {"valid": 1, "fallback": 0, "n16": 200, "band": 10, "gain": 64, "fine_word": 8192}
    script.at(1, band=10, fine_word=8192, lock=0, state=model.RELOCK).at(6, state=model.FINE_LONG)
    script.window(22, 0).window(38, 0).window(54, -16, fine_word=8192 + 64)
    return script.window(70, -80, fine_word=8192 + 64, holding=1).window(86, 0).at(92)


def test_acquisition_end_sets_the_reference_codes():
    assert outcome(acquisition_end_script()) == ([], [(54, "acquired"), (70, "ride")])
    garbled = acquisition_end_script().at(70, fine_word=8192).at(86, fine_word=8192)
    assert "ride_start" in outcome(garbled)[0]


def stall_script(up=True):
    """Four long windows at a fine rail that sum to a cycle with their error pushing outward: the
    fourth carries instead of locking, though its step leaves the word inside the rail."""
    script = Script(band=16 if up else 10, fine_word=16200 if up else 100)
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, -16 if up else 16, state=common.CARRY)
    if up:
        script.at(65, state=common.MOVE, fine_word=LANDING).at(76, band=17, state=model.FINE_SHORT)
        return script.window(97, -32, state=model.FINE_LONG).at(98, fine_word=LANDING + 640).at(100)
    # (64 x 27 >> 6) x (3 x 200 >> 3) LSBs above the bottom of band 9
    script.at(65, band=9, state=model.FINE_SHORT, fine_word=2025)
    return script.window(92, 32, state=model.FINE_LONG).at(93, fine_word=2025 - 640).at(100)


@pytest.mark.parametrize("up", [True, False])
def test_stall_at_a_rail_carries(up):
    assert outcome(stall_script(up)) == ([], [(64, "stall")])


def test_stall_needs_the_window_pushing_outward():
    # The span of stall_script in another order: it sums to -16 at code 63, but the fourth window
    # reads on target, so the loop neither locks nor carries
    script = Script(band=16, fine_word=16200).window(16, -16, fine_word=16264)
    for edge in (32, 48, 64):
        script.window(edge, 0)
    assert outcome(script.at(70)) == ([], [])
    script.at(64, state=common.CARRY)
    assert "rail_rule" in outcome(script)[0]


@pytest.mark.parametrize("garble, missed", [
    (lambda script: script.at(64, lock=1, state=model.LOCKED), "rail_rule"),
    (lambda script: script.window(48, -16, fine_word=16200 + 64), "fine_law"),
])
def test_stall_script_garbled(garble, missed):
    script = stall_script()
    garble(script)
    assert missed in outcome(script)[0]


def block_script(errors, lost):
    """Lock at edge 64, then a block of eight windows whose four-window sums stay within T, against
    5 x 200 / 16 = 62 sixteenths."""
    script = Script()
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, 0, lock=1, state=model.LOCKED)
    word = 8192
    for edge, error in zip(range(80, 208, 16), errors):
        word -= 4 * error
        script.window(edge, error, fine_word=word)
    if lost:
        script.at(192, lock=0, state=model.FINE_LONG)
    return script.at(200)


BLOCKS = (([16, 0] * 4, True), ([-16, 0] * 4, True), ([16, 0] * 3 + [16, -16], False), ([0, -16] * 3 + [0, 16], False))


@pytest.mark.parametrize("errors, lost", BLOCKS)
def test_block_of_eight_loses_lock(errors, lost):
    misses, events = outcome(block_script(errors, lost))
    assert misses == [] and ((192, "lock_lost") in events) == lost


@pytest.mark.parametrize("garble, missed", [
    (lambda script: script.at(192, lock=1, state=model.LOCKED), "lock_rule"),
    (lambda script: script.at(176, lock=0, state=model.FINE_LONG), "lock_rule"),
])
def test_block_script_garbled(garble, missed):
    script = block_script(*BLOCKS[0])
    garble(script)
    assert missed in outcome(script)[0]


def test_block_restarts_at_a_ride():
    # Four windows of a block, a ride and four more windows: eight in lock, but two blocks
    script = Script()
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, 0, lock=1, state=model.LOCKED)
    word = 8192
    for edge, error in zip(range(80, 144, 16), [16, 0] * 2):
        word -= 4 * error
        script.window(edge, error, fine_word=word)
    script.window(144, -80, holding=1).window(160, 0).window(176, 0, holding=0)
    for edge, error in zip(range(192, 256, 16), [16, 0] * 2):
        word -= 4 * error
        script.window(edge, error, fine_word=word)
    assert outcome(script.at(260)) == ([], [(64, "lock_earned"), (144, "ride"), (176, "ride_end")])
    script.at(240, lock=0, state=model.FINE_LONG)
    assert "lock_rule" in outcome(script)[0]


def jump_script(new=210, word=8256 + 2880):
    """Lock at N16 = 200, then a TARGET write at edge 100 taken two edges later: a step of 10 jumps
    64 x 160 x 9 / 32 = 2880 LSBs and acquires, its first window 11 + 16 edges on, two agreeing
    windows step on the edge after the second, from the middle of the code (the jumped word), and
    three on target end the acquisition."""
    script = locked_script()
    script.writes[100] = new
    script.at(100, lock=0)
    script.at(102, fine_word=word, state=model.FINE_LONG)
    script.window(129, -64).window(145, -64).at(146, fine_word=word + 1440)
    script.window(166, 0).window(182, 0).window(198, 0)
    return script.window(214, 0, lock=1, state=model.LOCKED).at(224)


def test_jump_script_passes():
    misses, events = outcome(jump_script())
    assert misses == []
    assert events[-4:] == [(102, "jump"), (145, "step"), (198, "acquired"), (214, "lock_earned")]


@pytest.mark.parametrize("garble, missed", [
    (lambda script: script.at(102, fine_word=8256 + 2882), "target_reach"),
    (lambda script: script.at(102, state=model.LOCKED, lock=1), "target_reach"),
    (lambda script: script.at(100, lock=1), "target_lock"),
    (lambda script: script.at(129, window_done=0).window(128, -64), "acquisition_wait"),
    (lambda script: script.at(129, holding=1), "ride_start"),
])
def test_jump_script_garbled(garble, missed):
    script = jump_script()
    garble(script)
    assert missed in outcome(script)[0]


def test_small_target_step_keeps_the_codes():
    # 203 - 200 = 3 is below 203 / 32
    script = jump_script(new=203, word=8256 + 864)
    assert "target_reach" in outcome(script)[0]
    script = locked_script()
    script.writes[100] = 203
    script.at(100, lock=0).at(102, state=model.FINE_LONG).at(110)
    misses, events = outcome(script)
    assert misses == [] and events[-1] == (102, "target")


def overridden_carry_script(landing):
    """The carry script under a GAIN override of 128 from edge 70."""
    script = carry_script(landing, gain=128)
    script.overrides.append((70, 128))
    for record in script.records[71:]:
        record.gain = 128
    return script


def replaced_landing_script(up, landing):
    """Lock at a fine rail of band 10 and a push past it: up at gain 64 the table lands at code 50, down
    at gain 300 at code 37, neither of which a band of the fits allows, so the carry lands at code 26
    up or 15 down."""
    script = Script(fine_word=16200 if up else 100, gain=64 if up else 300)
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, 0, lock=1, state=model.LOCKED)
    script.window(80, -48 if up else 48, lock=0, state=common.CARRY)
    if up:
        return script.at(81, state=common.MOVE, fine_word=landing).at(92, band=11, state=model.FINE_SHORT).at(95)
    return script.at(81, band=9, state=model.FINE_SHORT, fine_word=landing).at(95)


@pytest.mark.parametrize("up, landing, table", [(True, 26 * 256, 16383 - 6 * 46 * 200 * 64 // 1024),
                                                (False, 15 * 256, 6 * 27 * 200 * 300 // 1024)])
def test_carry_landing_no_band_allows_is_replaced(up, landing, table):
    assert outcome(replaced_landing_script(up, landing)) == ([], [(64, "lock_earned"), (80, "carry")])
    assert "carry_landing" in outcome(replaced_landing_script(up, table))[0]


def test_carry_lands_from_the_measured_gain():
    """The landing word keeps the measured 64, and the landing window's step takes the gain in use."""
    assert outcome(overridden_carry_script(LANDING))[0] == []
    assert "carry_landing" in outcome(overridden_carry_script(16383 - 6 * 60 * 200 * 128 // 1024))[0]


def hold_short_carry_script():
    """The carry under hold_short: no landing window, the short loop goes on."""
    return carried().short(107, -16, fine_word=LANDING + 256).at(120)


def test_carry_under_hold_short_stays_on_the_short_loop():
    assert outcome(hold_short_carry_script(), hold_short=True) == ([], [(64, "lock_earned"), (80, "carry")])
    assert "carry_rule" in outcome(hold_short_carry_script())[0]

    # A landing window at five times the law, to the long loop or kept on the short one
    assert "hold_short_rule" in outcome(carry_script(), hold_short=True)[0]
    assert "fine_law" in outcome(carry_script().at(113, state=model.FINE_SHORT), hold_short=True)[0]


def calibration_carry_script(band=16):
    """A calibration from cold past its gear shift: a push past the top rail of the long loop carries
    to the acquisition, or at band 31 raises lol with its cause."""
    script = Script(state=model.IDLE, band=band, fine_word=16200)
    script.issued[1] = model.START
    script.at(1, state=model.RESET).at(12, state=model.FINE_SHORT)
    for edge in range(16, 32, 4):
        script.short(edge, 0)
    script.short(32, 0, state=model.FINE_LONG)
    if band == 31:
        return script.window(48, -48, lol=1, fine_word=16383, flags=model.LOL | model.LOL_BAND).at(60)
    script.window(48, -48, state=common.CARRY)
    script.at(49, state=common.MOVE, fine_word=LANDING).at(60, band=17, state=model.FINE_SHORT)
    return script.window(81, -32, state=model.FINE_LONG).at(82, fine_word=LANDING + 640).at(90)


@pytest.mark.parametrize("band, event", [(16, "carry"), (31, "band_end")])
def test_carry_from_the_long_loop_of_a_calibration(band, event):
    assert outcome(calibration_carry_script(band)) == ([], [(48, event)])
    garbled = calibration_carry_script(band)
    if band == 31:
        garbled.at(48, state=model.FAIL, cal_fail=1, lol=0, flags=0)
        assert "rail_rule" in outcome(garbled)[0]
    else:
        garbled.at(81, state=model.FINE_SHORT)
        assert "carry_rule" in outcome(garbled)[0]


@pytest.mark.parametrize("landed, pushed, railed, missed", [
    (1.004, 0.99, 0.98, False), (1.006, 0.99, 0.98, True), (1.006, 1.004, 0.98, True),
    (1.02, 1.03, 0.98, False), (1.03, 1.02, 0.98, True),
    (1.02, 0.98, 1.03, False), (1.03, 0.98, 1.02, True),
    (1.02, 1.01, 1.03, False), (1.02, 1.03, 1.01, False),
    (1.04, 1.01, 1.03, True), (1.04, 1.03, 1.01, True),
])
def test_carry_high_against_the_pushing_window(landed, pushed, railed, missed):
    """The ceiling is the highest of target + 0.5%, the pushing window's mean and the ring at the
    band and fine code that pushed."""
    misses = outcome(carry_script(), landed=landed, pushed=pushed, railed=railed)[0]
    assert ("carry_high" in misses) == missed


def pushed_landing_script(error, carries, stepped=0, band=10):
    """A stall down at gain 8, landing (8 x 27 >> 6) x 75 = 225 LSBs above the bottom of the band
    below, still at code 0, then a landing window of the given error: within the plain long law's
    reach of the bottom rail it steps five times the law on the next edge, clamped at the rail, and
    past it carries again. From band 1 the landing is (8 x 22 >> 6) x 75 = 150 LSBs up and the push
    ends at band 0."""
    script = Script(band=band, fine_word=100, gain=8)
    for edge in (16, 32, 48):
        script.window(edge, 0)
    script.window(64, 16, state=common.CARRY)
    script.at(65, band=band - 1, state=model.FINE_SHORT, fine_word=225 if band > 1 else 150)
    if carries and band == 1:
        return script.window(86, error, lol=1, fine_word=0, flags=model.LOL | model.LOL_BAND).at(95)
    if carries:
        script.window(86, error, state=common.CARRY)
        return script.at(87, band=band - 2, state=model.FINE_SHORT, fine_word=225).at(95)
    return script.window(86, error, state=model.FINE_LONG).at(87, fine_word=stepped).at(95)


@pytest.mark.parametrize("error, carries, stepped", [
    (472, True, None),                      # the law ends 11 LSBs below the rail
    (440, False, 0),                        # the law 5 LSBs above it, five times the law 875 below
    (80, False, 25),                        # 185 and 25 above
])
def test_landing_window_pushed_past_the_rail_carries(error, carries, stepped):
    misses, events = outcome(pushed_landing_script(error, carries, stepped))
    assert misses == [] and events == [(64, "stall")] + ([(86, "carry")] if carries else [])
    garbled = pushed_landing_script(error, not carries, stepped or 0)
    assert ("rail_rule" if carries else "carry_rule") in outcome(garbled)[0]


def test_landing_window_pushed_past_band_zero_ends_at_the_band():
    # The law ends 10 LSBs below the rail
    assert outcome(pushed_landing_script(320, True, band=1)) == ([], [(64, "stall"), (86, "band_end")])
    assert "rail_rule" in outcome(pushed_landing_script(320, False, band=1))[0]


def acquisition_at_a_rail_script(fine_word, carries):
    """A go down to band 16 at the given fine word and a large window 80 sixteenths slow: the law
    moves the word by 320 LSBs, past the top rail from code 63, and then the acquisition carries
    rather than records the window."""
    script = Script(band=18, fine_word=5000, lock=1, state=model.LOCKED)
    script.issued[1] = model.GO
    script.points[1] = {"valid": 1, "fallback": 0, "n16": 200, "band": 16, "gain": 64, "fine_word": fine_word}
    script.at(1, band=16, fine_word=fine_word, lock=0, state=model.RELOCK).at(6, state=model.FINE_LONG)
    if carries:
        script.window(22, -80, state=common.CARRY)
        return script.at(23, state=common.MOVE, fine_word=LANDING).at(34, band=17, state=model.FINE_SHORT).at(40)
    return script.window(22, -80).at(40)


@pytest.mark.parametrize("fine_word, carries", [(16200, True), (15800, False)])
def test_acquisition_at_a_pushed_rail_carries(fine_word, carries):
    assert outcome(acquisition_at_a_rail_script(fine_word, carries)) == ([], [(22, "carry")] if carries else [])
    assert "rail_rule" in outcome(acquisition_at_a_rail_script(fine_word, not carries))[0]


# TABLE LOOK-UPS

@pytest.mark.parametrize("band, hertz", [(16, 2.0e9), (28, 4.0e9)])
def test_code_at_hits_the_frequency(fit, band, hertz):
    code = rails.code_at(fit, band, hertz, fit.vdd)
    assert 0 < code < 63
    assert math.isclose(fit.frequency(band, code), hertz, rel_tol=1e-9)
    assert rails.code_at(fit, band, hertz, fit.vdd - 0.035) > code + 1


def test_code_at_reports_both_ends(fit):
    assert rails.code_at(fit, 0, fit.frequency(0, 0) * 0.99, fit.vdd) == -1.0
    assert rails.code_at(fit, 31, fit.frequency(31, 63) * 1.01, fit.vdd) == 64.0


def test_rail_setup_sits_near_the_rail(fit):
    for volts in (common.DROOP_V, -common.DROOP_V):
        n16, band = rails.rail_setup(fit, volts)
        start = rails.code_at(fit, band, n16 / 16 * model.F_REF, fit.vdd)
        assert (start >= 40) if volts > 0 else (start <= 23)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "typical_fit.json"
    with pytest.raises(model.FitError):
        logic.load_table(table)
    table.write_text("{ not json")
    with pytest.raises(model.FitError):
        logic.load_table(table)
    table.write_text('{"corner": "tt"}')
    with pytest.raises(model.FitError):
        logic.load_table(table)
    table.write_text(model.development_fit("ss").to_json())
    with pytest.raises(model.FitError, match="not at tt"):
        logic.load_table(table)
    table.write_text(model.development_fit("tt").to_json())
    assert logic.load_table(table)[1] == "typical table typical_fit.json"


# CO-SIMULATION LIBRARY
# One deck drives a fixed ring state and a 562.5 MHz div_clk into the library, cold start at
# N = 9; the band search must then move the band outputs. Without a full preset file the
# run must end with an error.

DECK = """* pcl_cosim load check
.model to_logic adc_bridge(in_low=0.3 in_high=0.4 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model control d_cosim(simulation="{library}")
vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vdiv div 0 pulse(0 0.7 0.5n 20p 20p 0.87n 1.78n)
vrst rst 0 pwl(0 0 6n 0 6.02n 0.7)
abin [ref div rst 0 0 0 0] [dref ddiv drst ds3 ds2 ds1 ds0] to_logic
actrl [dref ddiv drst ds3 ds2 ds1 ds0] [db4 db3 db2 db1 db0 df5 df4 df3 df2 df1 df0 dlock dlol dfail dlong dtoggle dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dq3 dq2 dq1 dq0 dfallback dgate] control
about [db4 db3 db2 db1 db0 df5 df4 df3 df2 df1 df0 dlock dlol dfail] [b4 b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 lock lol fail] from_logic
.tran 20p 200n
.control
run
wrdata codes.txt v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
"""


@pytest.fixture(scope="module")
def library():
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        pytest.fail("ngspice or verilator is not installed")
    result = make("cosim", timeout=900)
    assert result.returncode == 0 and COSIM.is_file(), result.stdout[-3000:] + result.stderr[-3000:]
    return COSIM


def run_deck(folder, library, preset):
    folder.mkdir()
    (folder / "load.cir").write_text(DECK.format(library=library))
    if preset is not None:
        (folder / "pcl_preset.hex").write_text(preset)
    return subprocess.run(["ngspice", "-b", "load.cir"], cwd=folder, capture_output=True, text=True, timeout=120)


def band_codes(path):
    codes = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) == 10:
            bits = [float(value) > 0.35 for value in fields[1::2]]
            codes.append(sum(bit << (4 - index) for index, bit in enumerate(bits)))
    return codes


def test_cosim_responds(library, tmp_path):
    result = run_deck(tmp_path / "cold", library, "0\n90\n0\n2000\n0\n")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    codes = band_codes(tmp_path / "cold" / "codes.txt")
    assert codes and codes[0] == 0, "band must start at 0"
    assert 16 in codes, "the band search must try band 16"
    assert len(set(codes)) >= 3, f"band took only {sorted(set(codes))}"


@pytest.mark.parametrize("preset", [None, "1\n90\n", "7\n90\n0\n0\n0\n"], ids=["missing", "short", "bad_mode"])
def test_cosim_refuses_preset(library, tmp_path, preset):
    result = run_deck(tmp_path / "refused", library, preset)
    assert result.returncode != 0
    assert "pcl_cosim:" in result.stdout + result.stderr


@pytest.mark.parametrize("slow_cycles, outcome, missed", [(1, "carry", True), (1, "held", False), (1, "stepped", True),
                                                         (2, "carry", False), (2, "held", True), (10, "stepped", True)])
def test_rail_rule_in_lock_carries(locked_loop, slow_cycles, outcome, missed):
    # A long window in lock with the code at its top rail and the ring slow: the law pushes the
    # word past the rail, and the window carries, with the codes left where they were, when the
    # lock span with it lies beyond 3/4 of the hold threshold (31 sixteenths at N16 = 171: two
    # cycles slow), and holds the rail within it (one cycle slow); beyond the hold threshold the
    # window starts a ride. None steps the band at once.
    tally, loop = locked_loop
    record = windows_of(loop, True)[-1]
    before = loop.records[record.cycle - 1]
    assert before.state == model.LOCKED and before.band < 31
    before.fine, before.fine_word = 63, 16383
    record.window_count = loop.targets[record.cycle - 1] - slow_cycles
    record.fine, record.fine_word = 63, 16383
    if outcome == "carry":
        record.state, record.lock = common.CARRY, 0
    elif outcome == "stepped":
        record.band, record.fine, record.fine_word = before.band + 1, 32, 32 << 8
    tally.check_records()
    # The altered count itself always reads as a window_count miss
    assert bool(set(tally.misses) - {"window_count"}) == missed


# GATE CHECKS
# The locked loop's calibration with single records altered: the gate open during the band search,
# the supply changed behind an open gate, and the gate opened too soon after a change.

def test_gate_checks_pass_untouched(locked_loop):
    tally, loop = locked_loop
    tally.check_records()
    assert not {"gate_closed", "gate_supply", "gate_settle"} & set(tally.misses)


def test_gate_open_in_band_search_is_caught(locked_loop):
    tally, loop = locked_loop
    next(record for record in loop.records if record.state == model.BAND_SEARCH).clk_en = 1
    tally.check_records()
    assert tally.misses["gate_closed"] == 1


def test_supply_change_behind_an_open_gate_is_caught(locked_loop):
    tally, loop = locked_loop
    locked = next(record for record in loop.records if record.lock)
    for record in loop.records[locked.cycle:]:
        record.fallback = 1
    tally.check_records()
    assert tally.misses["gate_supply"] == 1


@pytest.mark.parametrize("before, missed", [(3, True), (7, True), (8, False), (20, False)])
def test_gate_opened_within_the_settling_time_is_caught(locked_loop, before, missed):
    tally, loop = locked_loop
    opened = next(record for record in loop.records[1:] if record.clk_en and not loop.records[record.cycle - 1].clk_en)
    for record in loop.records[opened.cycle - before:]:
        record.fallback = 1
    tally.check_records()
    assert (tally.misses.get("gate_settle", 0) == 1) == missed
    assert "gate_supply" not in tally.misses


@pytest.mark.parametrize("shift, missed", [(-1, "gate_early"), (1, "gate_opens")])
def test_gate_opens_at_the_gear_shift(locked_loop, shift, missed):
    tally, loop = locked_loop
    gear = next(record for record in loop.records[1:]
                if record.state == model.FINE_LONG and loop.records[record.cycle - 1].state == model.FINE_SHORT)
    assert gear.clk_en and not loop.records[gear.cycle - 1].clk_en
    for record in loop.records[gear.cycle + min(shift, 0):gear.cycle + max(shift, 0)]:
        record.clk_en = int(shift < 0)
    tally.check_gate(loop)
    assert tally.misses == {missed: 1}


def go_up_script(errors=(16, 0, 0)):
    """A go from band 10 up to band 12: the gate closes at the go and opens at the third long window,
    where two in a row at the same codes sum to 0, within gate_bound(2, 200) = 12 sixteenths; the
    windows alone are over gate_bound(1, 200) = -4, and the first two together too."""
    script = Script(lock=1, state=model.LOCKED)
    script.issued[1] = model.GO
    script.points[1] = {"valid": 1, "fallback": 0, "n16": 200, "band": 12, "gain": 64, "fine_word": 8192}
    script.at(1, state=common.MOVE, lock=0, clk_en=0).at(12, band=12, state=model.RELOCK).at(15, state=model.FINE_LONG)
    return script.window(31, errors[0]).window(47, errors[1]).window(63, errors[2], clk_en=1).at(70)


@pytest.mark.parametrize("garble, missed", [
    (None, None),
    (lambda script: script.at(1, clk_en=1), "gate_go_up"),
    (lambda script: [script.at(edge, clk_en=1) for edge in range(47, 63)], "gate_early"),
    (lambda script: [script.at(edge, clk_en=0) for edge in range(63, 71)], "gate_opens"),
])
def test_gate_after_a_go_up(garble, missed):
    script = go_up_script()
    if garble:
        garble(script)
    tally = Tally(echo=False)
    tally.check_gate(script.loop())
    assert set(tally.misses) == ({missed} if missed else set())



@pytest.mark.parametrize("moved, missed", [(False, "gate_opens"), (True, None)])
def test_gate_sums_only_windows_at_the_same_codes(moved, missed):
    # Three windows on target, the gate open from the third: at the same codes the second opens it
    # (0 within gate_bound(2, 200) = 12), and after a move of the codes between the first two, the third
    script = go_up_script(errors=(0, 0, 0))
    if moved:
        script.at(32, fine_word=8000)
    tally = Tally(echo=False)
    tally.check_gate(script.loop())
    assert set(tally.misses) == ({missed} if missed else set())


def go_up_steps_script():
    """A go up whose acquisition reads three large windows below target and steps: the window within a
    count after the step, one count short, opens the gate, not the large ones before it."""
    script = Script(lock=1, state=model.LOCKED)
    script.issued[1] = model.GO
    script.points[1] = {"valid": 1, "fallback": 0, "n16": 200, "band": 12, "gain": 64, "fine_word": 8192}
    script.at(1, state=common.MOVE, lock=0, clk_en=0).at(12, band=12, state=model.RELOCK).at(15, state=model.FINE_LONG)
    script.window(31, -64).window(47, -64).window(63, -64).at(64, fine_word=9000).window(84, -16, clk_en=1)
    return script.at(94)


@pytest.mark.parametrize("garble, missed", [
    (None, None),
    (lambda script: [script.at(edge, clk_en=1) for edge in range(47, 84)], "gate_early"),
    (lambda script: [script.at(edge, clk_en=1) for edge in range(64, 84)], "gate_early"),
    (lambda script: [script.at(edge, clk_en=0) for edge in range(84, 95)], "gate_opens"),
])
def test_gate_waits_for_the_acquisition_steps(garble, missed):
    script = go_up_steps_script()
    if garble:
        garble(script)
    tally = Tally(echo=False)
    tally.check_gate(script.loop(), [(63, "step")])
    assert set(tally.misses) == ({missed} if missed else set())


@pytest.mark.parametrize("events, missed", [([(47, "step"), (47, "small_step_up")], None),
                                            ([(47, "step")], "gate_early")])
def test_gate_opens_on_a_small_step_up(events, missed):
    # The second window, one count short, shows the ring under target; a step up of at most a count
    # on it lets the gate open there, a larger one does not
    script = go_up_script(errors=(0, -16, 0))
    for edge in range(47, 63):
        script.at(edge, clk_en=1)
    script.at(48, fine_word=8300)
    tally = Tally(echo=False)
    tally.check_gate(script.loop(), events)
    assert set(tally.misses) == ({missed} if missed else set())

def test_fallback_ring_ignores_vtile(fit):
    loop = model.Loop(fit, 12.0)
    loop.excursion(0.0, 1.0, -0.035)
    assert loop.ring_supply(1e-7) == pytest.approx(fit.vdd - 0.035, rel=1e-12)
    loop._ring_fallback = 1
    assert loop.ring_supply(1e-7) == fit.vdd
    assert loop.supply(1e-7) == pytest.approx(fit.vdd - 0.035, rel=1e-12)


@pytest.mark.parametrize("target, margin", [(128, 24), (160, 30), (196, 36), (256, 48)])
def test_rail_margin_is_three_quarters_of_the_hold_threshold(target, margin):
    assert expectations.rail_margin(target) == margin


@pytest.mark.parametrize("up, down, total, held", [(True, False, -36, True), (True, False, -37, False),
                                                   (True, False, 40, True), (False, True, 36, True),
                                                   (False, True, 37, False), (False, True, -40, True),
                                                   (True, False, None, True), (False, False, -100, False)])
def test_a_push_in_lock_carries_only_beyond_the_rail_margin(up, down, total, held):
    assert expectations.rail_held(up, down, total, 196) == held


def test_pair_limit_and_gate_credit():
    assert expectations.pair_limit(128) == 136 and expectations.pair_limit(203) == 215
    # 9/16 of a step down's aim on each window: 66 over two windows gives 24, a step up none
    assert expectations.gate_credit(2, 66) == 24 and expectations.gate_credit(1, 66) == 12
    assert expectations.gate_credit(2, -66) == 0 and expectations.gate_credit(3, 0) == 0
