import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from logic_cases import rides  # noqa: E402
from pcl.model import F_REF, REF_PERIOD  # noqa: E402

N16 = 192


def cycle_records(errors, *, lock=None, holding=(), n16=N16):
    """One record an edge, the ring off target by errors[i] over the cycle before edge i."""
    records, phase = [], 0.0
    for edge, error in enumerate(errors):
        phase += n16 / 16 * F_REF * (1 + error) * REF_PERIOD if edge else 0.0
        records.append(SimpleNamespace(cycle=edge, phase=phase, lock=1 if lock is None else lock[edge],
                                       holding=1 if edge in holding else 0))
    return records


# LOCK TRUTH

def test_lock_truth_known_answer():
    records = cycle_records([0.0] * 41)
    spans, worst = rides.lock_truth(records, [N16] * 41, cycles=10, pending=0)
    assert spans == 31
    assert abs(worst[1]) < 1e-12


@pytest.mark.parametrize("first, second, edge", [(0.002, -0.004, 30), (-0.004, 0.002, 0)])
def test_lock_truth_picks_the_worst_span_in_either_order(first, second, edge):
    errors = [0.0] + [first] * 10 + [0.0] * 20 + [second] * 10
    spans, worst = rides.lock_truth(cycle_records(errors), [N16] * 41, cycles=10, pending=0)
    assert spans == 31
    assert worst[0] == edge
    assert math.isclose(worst[1], -0.004, rel_tol=1e-6)


def test_lock_truth_leaves_out_low_lock_rides_and_their_approach():
    errors = [0.0] * 31 + [0.01] * 10 + [0.0] * 40
    lock = [1] * 81
    lock[60] = 0
    records = cycle_records(errors, lock=lock, holding=range(45, 50))
    spans, worst = rides.lock_truth(records, [N16] * 81, cycles=10, pending=15)
    # Edges 30 to 49 count as riding and edge 60 has lock low: spans start at 0 to 19 and 61 to 70
    assert spans == 20 + 10
    assert abs(worst[1]) < 1e-12
    assert rides.lock_truth(records, [N16] * 81, cycles=10, pending=0)[1][1] > 0.005


def test_lock_truth_splits_spans_at_a_target_change():
    records = cycle_records([0.0] * 30)
    targets = [N16] * 15 + [N16 + 8] * 15
    spans, worst = rides.lock_truth(records, targets, cycles=10, pending=0)
    assert spans == 5 + 5
    assert math.isclose(worst[1], N16 / (N16 + 8) - 1, rel_tol=1e-9)


def test_lock_truth_without_a_span():
    assert rides.lock_truth(cycle_records([0.0] * 20), [N16] * 20, cycles=25, pending=0) == (0, None)


@pytest.mark.parametrize("garble", ["empty", "targets", "jump", "phase", "backwards", "target"])
def test_lock_truth_refuses_garbled_records(garble):
    records, targets = cycle_records([0.0] * 30), [N16] * 30
    if garble == "empty":
        records, targets = [], []
    elif garble == "targets":
        targets = targets[:-1]
    elif garble == "jump":
        del records[12]
        targets = targets[:-1]
    elif garble == "phase":
        records[7].phase = math.nan
    elif garble == "backwards":
        records[7].phase = records[6].phase - 1
    else:
        targets[3] = 300
    with pytest.raises(ValueError):
        rides.lock_truth(records, targets, cycles=10)


# RIDES

def test_ride_spans_and_their_cycles():
    records = cycle_records([0.0] * 30, holding=set(range(5, 9)) | set(range(20, 30)))
    assert rides.ride_spans(records) == [(5, 8), (20, None)]
    assert rides.ride_spans(records[10:20]) == []
    assert rides.ride_cycles(records, 0, 29) == 4 + 9
    assert rides.ride_cycles(records, 6, 12) == 3


def test_ride_spans_refuse_a_gap():
    records = cycle_records([0.0] * 10, holding={3})
    with pytest.raises(ValueError):
        rides.ride_spans(records[:4] + records[5:])


# LOCK SPAN

def window_loop(windows, n16=N16, length=120):
    """Records with windows closing at the given edges: {edge: (long, count)}."""
    records = []
    for edge in range(length):
        long_window, count = windows.get(edge, (0, 0))
        records.append(SimpleNamespace(cycle=edge, window_done=int(edge in windows), window_long=long_window,
                                       window_count=count))
    return SimpleNamespace(records=records, targets=[n16] * length)


@pytest.mark.parametrize("counts, earned, error", [((0, 0, 1, 0), True, 16), ((0, -1, 0, 0), True, -16),
                                                   ((1, 0, 1, 0), False, 32), ((0, -1, 0, -1), False, -32)])
def test_lock_earned_on_four_long_windows(counts, earned, error):
    loop = window_loop({20 + 16 * k: (1, N16 + count) for k, count in enumerate(counts)})
    assert rides.lock_earned(loop, 68) == (earned, error)


def test_lock_earned_across_the_gear_shift():
    windows = {4 * k: (0, N16 // 4) for k in range(1, 9)}
    windows.update({48: (1, N16), 64: (1, N16 + 1)})
    assert rides.lock_earned(window_loop(windows), 64) == (True, 16)
    windows[64] = (1, N16 + 2)
    assert rides.lock_earned(window_loop(windows), 64) == (False, 32)


def test_lock_earned_needs_back_to_back_windows():
    loop = window_loop({20: (1, N16), 36: (1, N16), 55: (1, N16), 71: (1, N16)})
    assert rides.lock_earned(loop, 71) == (False, None)
    assert rides.lock_earned(window_loop({}), 71)[0] is False
