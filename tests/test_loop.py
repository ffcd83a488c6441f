import numpy as np
import pytest

from pcl import loop, measure

VDD = 0.7
N16 = 247


def square(time, hertz, delay=0.0):
    return VDD * (np.sin(2 * np.pi * hertz * (time - delay)) > 0)


def timeline(stop, step=2e-12):
    return np.arange(0, stop, step)


def run_columns(time, ring_hz, lock_at, lol_at=None):
    columns = {"v(xana.ring_clk)": square(time, ring_hz), "v(ref_clk)": square(time, loop.F_REF, 0.5e-9),
               "v(lock)": VDD * (time >= lock_at), "v(lol)": np.zeros_like(time), "v(cal_fail)": np.zeros_like(time)}
    if lol_at is not None:
        columns["v(lol)"] = VDD * (time >= lol_at)
    for name in loop.OUTPUTS:
        columns.setdefault(f"v({name})", np.zeros_like(time))
    return columns


# LOCK JUDGEMENT

def test_judge_accepts_a_held_lock():
    time = timeline(600e-9)
    verdict = loop.judge(time, run_columns(time, N16 / 16 * loop.F_REF, 200e-9), N16, VDD)
    assert verdict.locked == 1, verdict.reasons
    assert verdict.lock_ns == pytest.approx(200, abs=0.01)
    assert abs(verdict.span_error_cycles) <= 1


def test_judge_refuses_a_wrong_count():
    time = timeline(600e-9)
    verdict = loop.judge(time, run_columns(time, N16 / 16 * loop.F_REF * 1.003, 200e-9), N16, VDD)
    assert verdict.locked == 0
    assert verdict.span_error_cycles == pytest.approx(3, abs=1)


@pytest.mark.parametrize("lock_at, lol_at", [(500e-9, None), (200e-9, 400e-9), (1e-6, None)])
def test_judge_refuses_short_lost_or_absent_lock(lock_at, lol_at):
    time = timeline(600e-9)
    assert loop.judge(time, run_columns(time, N16 / 16 * loop.F_REF, lock_at, lol_at), N16, VDD).locked == 0


def test_judge_refuses_a_lock_that_fell():
    time = timeline(600e-9)
    columns = run_columns(time, N16 / 16 * loop.F_REF, 100e-9)
    columns["v(lock)"][(time > 150e-9) & (time < 160e-9)] = 0
    verdict = loop.judge(time, columns, N16, VDD)
    assert verdict.locked == 0 and any("fell" in reason for reason in verdict.reasons)


def test_judge_needs_its_columns():
    time = timeline(100e-9)
    columns = run_columns(time, 3.86e9, 10e-9)
    del columns["v(lock)"]
    with pytest.raises(KeyError):
        loop.judge(time, columns, N16, VDD)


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
    assert [(count, fine, band) for _, count, _, fine, band in found] == [(61, 40.5, 27), (62, 39.25, 27), (1000, 3.0625, 27)]
    assert [close for close, *_ in found] == pytest.approx([20e-9, 36e-9, 52e-9], abs=20e-12)


def test_count_mismatches_known_answer():
    refs = np.arange(40) * 4e-9
    rings = np.arange(0, 160e-9, 1 / (N16 / 16 * loop.F_REF)) + 1e-12
    closes = refs[[12, 16, 20]] + 1e-10
    truths = [int(np.searchsorted(rings, refs[k - 4]) - np.searchsorted(rings, refs[k - 8])) for k in (12, 16, 20)]
    good = [(close, truth, False, 0.0, 27) for close, truth in zip(closes, truths)]
    assert loop.count_mismatches(good, rings, refs, delay=4) == []
    bad = good[:1] + [(closes[1], truths[1] + 1, False, 0.0, 27)] + good[2:]
    assert [count for _, count, _ in loop.count_mismatches(bad, rings, refs, delay=4)] == [truths[1] + 1]


def test_count_mismatches_sees_a_wrong_delay():
    refs = np.arange(40) * 4e-9
    rings = np.sort(np.concatenate([np.arange(0, 80e-9, 1 / 3.0e9), np.arange(80e-9, 160e-9, 1 / 4.5e9)]))
    closes = refs[[20, 24, 28]] + 1e-10
    truths = [int(np.searchsorted(rings, refs[k - 4]) - np.searchsorted(rings, refs[k - 8])) for k in (20, 24, 28)]
    windows = [(close, truth, False, 0.0, 27) for close, truth in zip(closes, truths)]
    assert loop.count_mismatches(windows, rings, refs, delay=4) == []
    assert loop.count_mismatches(windows, rings, refs, delay=3) != []


def test_count_mismatches_reads_long_windows():
    refs = np.arange(60) * 4e-9
    rings = np.arange(0, 240e-9, 1 / (N16 / 16 * loop.F_REF)) + 1e-12
    windows = [(refs[40] + 1e-10, 247, True, 0.0, 27)]
    assert loop.count_mismatches(windows, rings, refs, delay=4) == []
    assert loop.count_mismatches([(refs[40] + 1e-10, 247, False, 0.0, 27)], rings, refs, delay=4) != []


def test_wrong_corrections_in_both_directions():
    slow = [(1e-9, 61, False, 41.0, 27)]   # 976 - 988 < 0, so fine must rise
    fast = [(1e-9, 62, False, 39.5, 27)]   # 992 - 988 > 0, so fine must fall
    assert loop.wrong_corrections(slow, 40.0, 27, N16) == []
    assert loop.wrong_corrections(fast, 40.0, 27, N16) == []
    assert len(loop.wrong_corrections(slow, 42.0, 27, N16)) == 1
    assert len(loop.wrong_corrections(fast, 39.0, 27, N16)) == 1
    assert len(loop.wrong_corrections(slow, 41.0, 27, N16)) == 1  # no move at all


def test_wrong_corrections_judges_a_band_step_by_its_direction():
    up = [(1e-9, 61, False, 32.0, 28)]     # fine railed high, band stepped up, fine moved back
    down = [(1e-9, 62, False, 32.0, 26)]
    assert loop.wrong_corrections(up, 63.0, 27, N16) == []
    assert loop.wrong_corrections(down, 0.0, 27, N16) == []
    assert len(loop.wrong_corrections([(1e-9, 61, False, 32.0, 26)], 63.0, 27, N16)) == 1
    assert len(loop.wrong_corrections([(1e-9, 62, False, 32.0, 28)], 0.0, 27, N16)) == 1


# DELAYS AND GAIN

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


def test_short_gain_word():
    assert loop.short_gain(9.2e6, 0.25) == 109
    assert loop.short_gain(4.6e6, 0.25) == 217
    assert loop.short_gain(9.2e6, 0.5) == 217


# TRIM

def test_trim_follows_the_band_rule(monkeypatch, tmp_path):
    def ring(run, band, fine, stop_ns=10.0):
        hertz = 1.0e9 + band * 0.1e9 + fine * 5e6
        run.runs.append((band, fine, hertz))
        return hertz

    monkeypatch.setattr(loop, "ring_frequency", ring)
    run = loop.Setup("tt", VDD, tmp_path, tmp_path / "h", tmp_path / "n")
    band, fine, per_code = loop.trim(run, 3.55e9)
    # bands at fine 32 sit at 1.16 GHz + 0.1 GHz a band, so band 23 is the last at or below target
    assert band == 23
    assert fine == pytest.approx((3.55e9 - 3.3e9) / 5e6)
    assert per_code == pytest.approx(5e6)


def test_trim_refuses_a_falling_fine_control(monkeypatch, tmp_path):
    def ring(run, band, fine, stop_ns=10.0):
        hertz = 1.0e9 + band * 0.1e9 - fine * 5e6
        run.runs.append((band, fine, hertz))
        return hertz

    monkeypatch.setattr(loop, "ring_frequency", ring)
    with pytest.raises(RuntimeError):
        loop.trim(loop.Setup("tt", VDD, tmp_path, tmp_path / "h", tmp_path / "n"), 3.0e9)


def test_trim_straddles_the_target_on_a_curved_fine_control(monkeypatch, tmp_path):
    # Slope rises fourfold over the fine range, so a straight line through codes 0 and 63 misses.
    def ring(run, band, fine, stop_ns=10.0):
        hertz = 1.0e9 + band * 0.1e9 + 2e6 * fine + 0.1e6 * fine ** 2
        run.runs.append((band, fine, hertz))
        return hertz

    monkeypatch.setattr(loop, "ring_frequency", ring)
    target = 1.0e9 + 23 * 0.1e9 + 2e6 * 40.3 + 0.1e6 * 40.3 ** 2
    band, fine, per_code = loop.trim(loop.Setup("tt", VDD, tmp_path, tmp_path / "h", tmp_path / "n"), target)
    assert band == 23
    assert fine == pytest.approx(40.3, abs=0.02)
    assert per_code == pytest.approx(2e6 + 0.1e6 * (41 ** 2 - 40 ** 2), rel=1e-6)
