import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import shaping  # noqa: E402


def test_half_fraction_alternates_between_neighbours():
    assert shaping.shaped([(40 << 8) | 0x80] * 6) == [40, 41, 40, 41, 40, 41]


def test_quarter_fraction_carries_once_in_four():
    codes = shaping.shaped([(12 << 8) | 0x40] * 8)
    assert codes == [12, 12, 12, 13, 12, 12, 12, 13]
    assert sum(codes) / len(codes) == 12.25


def test_whole_code_stays_and_rail_holds():
    assert shaping.shaped([(7 << 8)] * 4) == [7] * 4
    assert shaping.shaped([(63 << 8) | 0xff] * 4) == [63] * 4
