import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac  # noqa: E402
from pcl.measure import MeasureError  # noqa: E402

VDD = 0.7
CODES = np.arange(64, dtype=float)


def ramp(*moves):
    """Ideal taps at k/64 of VDD, with the given (code, LSB) shifts applied from that code upward."""
    volts = VDD * CODES / 64
    for code, shift in moves:
        volts[code:] += shift * VDD / 64
    return volts


def test_ideal_string():
    found = dac.transfer(CODES, ramp(), np.full(64, -19e-6), VDD)
    assert found["monotonic"]
    assert found["dnl_min"] == pytest.approx(0, abs=1e-9)
    assert found["lsb"] == pytest.approx(VDD / 64)
    assert found["power_uw"] == pytest.approx(13.3)


@pytest.mark.parametrize("short, long", [(32, 50), (50, 32)])
def test_dnl_both_ways(short, long):
    # The end points set the LSB, so two equal and opposite shifts keep it exact.
    found = dac.transfer(CODES, ramp((short, -0.2), (long, 0.2)), np.zeros(64), VDD)
    assert found["dnl_min"] == pytest.approx(-0.2, abs=1e-6)
    assert found["dnl_max"] == pytest.approx(0.2, abs=1e-6)
    assert found["dnl_code"] == short


def test_missing_code_is_not_monotonic():
    found = dac.transfer(CODES, ramp((31, -1.0), (40, 1.0)), np.zeros(64), VDD)
    assert not found["monotonic"]
    assert found["dnl_min"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("codes, volts", [
    (CODES[:63], ramp()[:63]),
    (CODES[::-1], ramp()),
    (CODES, np.where(CODES == 7, np.nan, ramp())),
    (CODES, ramp()[::-1]),
])
def test_garbled_tables_fail(codes, volts):
    with pytest.raises(MeasureError):
        dac.transfer(codes, volts, np.zeros(codes.size), VDD)
