from pathlib import Path

import numpy as np
import pytest

from pcl import fine
from pcl.measure import MeasureError, cycle_series, read_wrdata, ripple, settling

CASES = Path(__file__).parent / "cases"
VDD = 0.7
LSB = VDD / 64
F_RING = 4.0e9
STEP_S = 3e-9


def clock(t, frequency=F_RING):
    return VDD / 2 + VDD / 2 * np.tanh(8 * np.sin(2 * np.pi * frequency * t))


def fine_wave(t, start, final, tau, ripple_pp, frequency=F_RING):
    level = np.where(t < STEP_S, start, final + (start - final) * np.exp(-(t - STEP_S) / tau))
    return level + ripple_pp / 2 * np.sin(2 * np.pi * 3 * frequency * t + 0.4)


def times(stop=33e-9):
    return np.arange(0, stop, 1e-12)


# CYCLES AND RIPPLE

def test_cycle_means_drop_the_third_harmonic():
    t = times(5e-9)
    centres, means, swings = cycle_series(t, clock(t), VDD / 2, 0.4 + 0.02 * np.sin(2 * np.pi * 12e9 * t))
    assert means == pytest.approx(0.4, abs=2e-5)
    assert swings == pytest.approx(0.04, rel=0.01)
    assert np.diff(centres) == pytest.approx(0.25e-9, rel=1e-3)


@pytest.mark.parametrize("pp_lsb", [0.5, 1.0])
def test_ripple_of_a_known_sine(pp_lsb):
    t = times(5e-9)
    wave = 0.46 + pp_lsb * LSB / 2 * np.sin(2 * np.pi * 12e9 * t)
    assert ripple(t, clock(t), VDD / 2, wave, 0, 5e-9) / LSB == pytest.approx(pp_lsb, rel=0.01)


@pytest.mark.parametrize("growing", [True, False])
def test_ripple_takes_the_largest_cycle_either_way(growing):
    t = times(5e-9)
    envelope = np.interp(t, [0, 5e-9], [0.3, 1.2] if growing else [1.2, 0.3])
    wave = 0.46 + envelope * LSB / 2 * np.sin(2 * np.pi * 12e9 * t)
    assert ripple(t, clock(t), VDD / 2, wave, 0, 5e-9) / LSB == pytest.approx(1.2, rel=0.05)


def test_ripple_needs_whole_cycles():
    t = times(5e-9)
    with pytest.raises(MeasureError):
        ripple(t, clock(t), VDD / 2, np.full(t.size, 0.4), 1e-9, 1.2e-9)


# SETTLING

@pytest.mark.parametrize("tau", [4e-9, 8e-9])
@pytest.mark.parametrize("start, final", [(0.58, 0.40), (0.28, 0.46)])
def test_settling_of_a_known_exponential(tau, start, final):
    centres = np.arange(STEP_S + 0.125e-9, 33e-9, 0.25e-9)
    found = settling(centres, final + (start - final) * np.exp(-(centres - STEP_S) / tau), STEP_S, final)
    assert found["tau_s"] == pytest.approx(tau, rel=0.01)
    assert found["slow_share"] == 0.0


def test_settling_finds_a_slow_pole():
    centres = np.arange(0.125e-9, 150e-9, 0.25e-9)
    error = 0.1 * (0.8 * np.exp(-centres / 4e-9) + 0.2 * np.exp(-centres / 30e-9))
    found = settling(centres, 0.3 - error, 0.0, 0.3)
    assert found["fast_tau_s"] == pytest.approx(4e-9, rel=0.05)
    assert found["slow_tau_s"] == pytest.approx(30e-9, rel=0.05)
    assert found["slow_share"] == pytest.approx(0.2, rel=0.05)


@pytest.mark.parametrize("final", [0.30, 0.62])
def test_settling_refuses_a_wrong_final_value(final):
    centres = np.arange(STEP_S + 0.125e-9, 33e-9, 0.25e-9)
    with pytest.raises(MeasureError):
        settling(centres, 0.40 + 0.18 * np.exp(-(centres - STEP_S) / 5e-9), STEP_S, final)


def test_settling_refuses_garbled_samples():
    centres = np.arange(STEP_S + 0.125e-9, 33e-9, 0.25e-9)
    values = 0.40 + 0.18 * np.exp(-(centres - STEP_S) / 5e-9)
    values[10] = np.nan
    with pytest.raises(MeasureError):
        settling(centres, values, STEP_S, 0.40)
    with pytest.raises(MeasureError):
        settling(centres[:5], values[:5], STEP_S, 0.40)
    with pytest.raises(MeasureError):
        settling(centres[::-1], values, STEP_S, 0.40)


# LOADED STEP

@pytest.mark.parametrize("tau, pp_lsb", [(4e-9, 0.5), (8e-9, 1.0)])
def test_analyse_reads_ripple_and_time_constant(tau, pp_lsb):
    t = times()
    found = fine.analyse(t, clock(t), fine_wave(t, 0.58, 0.40, tau, pp_lsb * LSB), VDD, STEP_S, 0.40)
    assert found["ripple_lsb"] == pytest.approx(pp_lsb, rel=0.02)
    assert found["ripple_after_lsb"] == pytest.approx(pp_lsb, rel=0.05)
    assert found["tau_s"] == pytest.approx(tau, rel=0.03)


def test_analyse_fails_on_a_stopped_ring():
    t = times()
    with pytest.raises(MeasureError):
        fine.analyse(t, np.zeros(t.size), fine_wave(t, 0.58, 0.40, 5e-9, LSB), VDD, STEP_S, 0.40)


@pytest.mark.parametrize("name", ["fine_step_garbled.txt", "fine_step_missing.txt"])
def test_step_waveform_garbled_or_missing(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, list(fine.PROBES))


def test_stepped_deck_drives_every_bit():
    deck = "".join(f"vfine{bit} fine_source{bit} 0 {0.7 * ((53 >> bit) & 1):g}\n" for bit in range(6))
    text = fine.stepped(deck, VDD, 53, 37, 3.0)
    for bit in range(6):
        before, after = VDD * ((53 >> bit) & 1), VDD * ((37 >> bit) & 1)
        assert f"vfine{bit} fine_source{bit} 0 pwl(0 {before:g} 3n {before:g} 3.02n {after:g})" in text
    with pytest.raises(RuntimeError):
        fine.stepped(deck.split("\n", 1)[1], VDD, 53, 37, 3.0)


def test_step_target_heads_for_mid_range():
    assert fine.step_target(53) == 37
    assert fine.step_target(20) == 36
