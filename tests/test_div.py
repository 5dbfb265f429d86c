"""Divider bench measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import div  # noqa: E402

PERIOD = 1 / 3.2e9


def chain(ratio, cycles=400, offset=0.3):
    inputs = (np.arange(cycles) + offset) * PERIOD
    outputs = np.arange(0, cycles, ratio) * PERIOD + 0.1 * PERIOD
    return inputs, outputs


# division_counts

def test_counts_32_for_a_divide_by_32():
    inputs, outputs = chain(32)
    counts = div.division_counts(inputs, outputs, 5e-9, 4)
    assert counts.tolist() == [32, 32, 32, 32]
    assert div.divides_exactly(counts, 32, 4)


def test_divide_by_16_fails():
    inputs, outputs = chain(16)
    counts = div.division_counts(inputs, outputs, 5e-9, 4)
    assert counts.tolist() == [16, 16, 16, 16]
    assert not div.divides_exactly(counts, 32, 4)


def test_one_slipped_period_fails():
    inputs, outputs = chain(32)
    outputs = np.sort(np.append(outputs[outputs < 25e-9], outputs[outputs >= 25e-9] + PERIOD))
    counts = div.division_counts(inputs, outputs, 5e-9, 4)
    assert 33 in counts.tolist()
    assert not div.divides_exactly(counts, 32, 4)


def test_periods_before_settling_are_left_out():
    inputs, outputs = chain(32)
    # A glitch before the settling time must not count
    glitched = np.sort(np.append(outputs, 2e-9))
    assert div.division_counts(inputs, glitched, 5e-9, 4).tolist() == [32] * 4


def test_too_few_output_edges_is_a_fail_not_a_crash():
    inputs, outputs = chain(32, cycles=100)
    assert div.division_counts(inputs, outputs, 5e-9, 4) is None
    assert not div.divides_exactly(None, 32, 4)


def test_garbled_edges_raise():
    inputs, outputs = chain(32)
    with pytest.raises(ValueError):
        div.division_counts(inputs[::-1], outputs, 5e-9, 4)
    with pytest.raises(ValueError):
        div.division_counts(inputs, np.append(outputs, np.nan), 5e-9, 4)
    with pytest.raises(ValueError):
        div.division_counts(inputs, outputs, 5e-9, 0)
    with pytest.raises(ValueError):
        div.divides_exactly([32, 32], 32, 4)


def test_input_record_must_cover_the_periods():
    inputs, outputs = chain(32)
    with pytest.raises(ValueError):
        div.division_counts(inputs[:150], outputs, 5e-9, 4)


# highest_passing

def test_highest_passing_in_either_order():
    frequencies = [2.6, 2.8, 3.0, 3.2]
    assert div.highest_passing(frequencies, [True, True, True, False]) == 3.0
    assert div.highest_passing(frequencies[::-1], [False, True, True, True]) == 3.0
    assert div.highest_passing(frequencies, [True] * 4) == 3.2


def test_a_hole_ends_the_run():
    assert div.highest_passing([2.6, 2.8, 3.0, 3.2], [True, False, True, True]) == 2.6


def test_failing_lowest_frequency_raises():
    with pytest.raises(ValueError):
        div.highest_passing([2.6, 2.8], [False, True])


def test_garbled_list_raises():
    with pytest.raises(ValueError):
        div.highest_passing([2.6, 2.8], [True])
    with pytest.raises(ValueError):
        div.highest_passing([2.6, 2.6], [True, True])
    with pytest.raises(ValueError):
        div.highest_passing([2.6, 2.8], [1, 0])
    with pytest.raises(ValueError):
        div.highest_passing([], [])


# stop_time

@pytest.mark.parametrize("first_after", [0.0, 0.5, 0.99])
def test_stop_leaves_room_for_the_counted_periods(first_after):
    frequency = 4.6e9
    period = 32 / frequency
    print(f"stop_time at 4.6 GHz with the first output edge {first_after} period after the settling")
    inputs = (np.arange(0, 200) + 0.3) / frequency
    outputs = 5e-9 + (first_after + np.arange(0, 5)) * period
    stop = div.stop_time(frequency)
    counts = div.division_counts(inputs[inputs <= stop], outputs[outputs <= stop], 5e-9, div.COUNTED_PERIODS)
    assert div.divides_exactly(counts, 32, div.COUNTED_PERIODS)
    assert stop < 5e-9 + (div.COUNTED_PERIODS + 1.5) * period


def test_stop_refuses_a_garbled_frequency():
    for frequency in (0, -3e9, float("nan"), "fast"):
        with pytest.raises(ValueError):
            div.stop_time(frequency)


# pair_skew
def square(t, period, delay, high):
    phase = np.mod(t - delay, period)
    return np.where(phase < high, 1.8, 0.0)


def test_pair_skew_reads_each_edge():
    print("fb rises 2 ps after fb_clkb falls and falls 5 ps before it rises")
    t = np.arange(0, 40e-9, 0.1e-12)
    fb = square(t, 10e-9, 1.002e-9, 6e-9 - 0.007e-9)
    fbb = 1.8 - square(t, 10e-9, 1.0e-9, 6e-9)
    rise, fall = div.pair_skew(t, fb, fbb, 0.9, 5e-9)
    assert rise == pytest.approx(2e-12, abs=0.2e-12)
    assert fall == pytest.approx(-5e-12, abs=0.2e-12)


def test_pair_skew_without_edges_is_none():
    t = np.arange(0, 20e-9, 1e-12)
    assert div.pair_skew(t, np.zeros_like(t), np.full_like(t, 1.8), 0.9, 5e-9) is None
