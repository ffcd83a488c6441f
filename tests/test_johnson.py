import numpy as np
import pytest

from pcl.johnson import (LEGAL_CYCLE, DecodeError, check_sequence, entry_cycle, next_state,
                         parse_state, sample_states, start_levels)

VDD = 0.7
PERIOD = 250e-12


def chain(start, cycles):
    states = [start]
    for _ in range(cycles):
        states.append(next_state(states[-1]))
    return states


def waveforms(states, delay=0.25, points=100):
    # Clock edges at (k + 1/2) periods; each bit moves a quarter period after its edge.
    cycles = len(states) - 1
    time = np.linspace(0, (cycles + 1) * PERIOD, (cycles + 1) * points + 1)
    phase = (time / PERIOD) % 1
    clk = np.where((phase >= 0.5), VDD, 0.0)
    bits = []
    for k in range(4):
        level = np.empty_like(time)
        for index, t in enumerate(time):
            edges_passed = int(np.floor(t / PERIOD - 0.5 - delay)) + 1
            state = states[min(max(edges_passed, 0), cycles)]
            level[index] = VDD * ((state >> k) & 1)
        bits.append(level)
    return time, clk, bits


def test_next_state_follows_legal_cycle():
    for index, state in enumerate(LEGAL_CYCLE):
        assert next_state(state) == LEGAL_CYCLE[(index + 1) % 8]


def test_every_illegal_state_rejoins_within_five_cycles():
    entries = {start: entry_cycle(chain(start, 8)) for start in range(16)}
    assert max(entries.values()) == 5
    assert entries[0b1001] == 5 and entries[0b1011] == 5
    assert entries[0b0101] == 3


def test_decodes_legal_cycle():
    states = chain(0b0000, 16)
    time, clk, bits = waveforms(states)
    decoded = sample_states(time, clk, bits, VDD, 16)
    assert decoded == states
    assert decoded[:5] == [0b0000, 0b0001, 0b0011, 0b0111, 0b1111]
    assert check_sequence(decoded, start=0) == []


def test_illegal_start_passes_and_rejoins():
    states = chain(0b1001, 16)
    time, clk, bits = waveforms(states)
    decoded = sample_states(time, clk, bits, VDD, 16)
    assert decoded[:6] == [0b1001, 0b0010, 0b0101, 0b1010, 0b0100, 0b1000]
    assert check_sequence(decoded, start=0b1001) == []


def test_swapped_bit_order_is_caught():
    states = chain(0b0000, 16)
    time, clk, bits = waveforms(states)
    decoded = sample_states(time, clk, bits[::-1], VDD, 16)
    assert decoded[1] == 0b1000
    assert check_sequence(decoded, start=0) != []


def test_counter_without_feedback_fails():
    # A plain Johnson counter keeps the second cycle of eight states forever.
    states = [0b0010]
    for _ in range(16):
        s = states[-1]
        states.append(((s << 1) & 0b1110) | (1 - (s >> 3)))
    assert check_sequence(states, start=0b0010) != []


def test_counter_at_half_rate_fails():
    states = [s for s in chain(0b0000, 8) for _ in (0, 1)][:17]
    time, clk, bits = waveforms(states)
    assert check_sequence(sample_states(time, clk, bits, VDD, 16), start=0) != []


def test_wrong_start_fails():
    assert check_sequence(chain(0b0000, 16), start=0b0101) != []


def test_short_sequence_fails():
    assert check_sequence(chain(0b1001, 10), start=0b1001) != []


def test_bit_at_mid_rail_fails():
    time, clk, bits = waveforms(chain(0b0000, 16))
    bits[2] = np.full_like(time, VDD / 2)
    with pytest.raises(DecodeError):
        sample_states(time, clk, bits, VDD, 16)


def test_late_bit_fails():
    # Bits that move just before the next edge are not settled.
    time, clk, bits = waveforms(chain(0b0000, 16), delay=0.85)
    with pytest.raises(DecodeError):
        sample_states(time, clk, bits, VDD, 16)


@pytest.mark.parametrize("damage", ["missing", "empty", "nan", "short", "three", "no_clock"])
def test_broken_waveform_fails(damage):
    time, clk, bits = waveforms(chain(0b0000, 16))
    if damage == "missing":
        bits[1] = None
    elif damage == "empty":
        bits[0] = []
    elif damage == "nan":
        bits[3][40] = np.nan
    elif damage == "short":
        bits[2] = bits[2][:-5]
    elif damage == "three":
        bits = bits[:3]
    elif damage == "no_clock":
        clk = np.zeros_like(time)
    with pytest.raises(DecodeError):
        sample_states(time, clk, bits, VDD, 16)


def test_too_few_edges_fails():
    time, clk, bits = waveforms(chain(0b0000, 8))
    with pytest.raises(DecodeError):
        sample_states(time, clk, bits, VDD, 16)


@pytest.mark.parametrize("text", ["012", "0121", "10101", ""])
def test_bad_state_text_fails(text):
    with pytest.raises(ValueError):
        parse_state(text)


def test_state_text_order():
    assert parse_state("1000") == 0b1000
    assert parse_state("0001") == 1


def test_slow_rejoin_is_left_to_the_row_when_the_run_allows_it():
    # A counter that stays off the count for seven cycles: the prescaler bench's bound of
    # eight keeps the rejoin failure out and prints the entry for the row to judge.
    off_count = [0b0010, 0b0101, 0b1011, 0b0110, 0b1101, 0b1010, 0b0100]
    states = off_count + chain(0b1000, 9)
    assert entry_cycle(states) == 7
    assert any("legal cycle within 5" in failure for failure in check_sequence(states, rejoin=5))
    assert not any("legal cycle within" in failure for failure in check_sequence(states, rejoin=8))


def test_start_levels_hold_the_state_and_its_next_input():
    levels = start_levels(0b0001, "xpre.", ["a", "b", "c", "d"])
    assert [levels[net] for net in "abcd"] == [1, 0, 0, 0]
    assert [levels[f"xpre.qb{k}"] for k in range(4)] == [0, 1, 1, 1]
    # Stage 1 holds ~D: 0001 goes to 0011, so D is 1 for the first two flops.
    assert [levels[f"xpre.xstage{k}.n1"] for k in range(4)] == [0, 0, 1, 1]
    assert all(levels[f"xpre.xstage{k}.n2"] == 1 for k in range(4))
