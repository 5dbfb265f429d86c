"""Core bench measurements and code choice."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core  # noqa: E402
import quad  # noqa: E402

TARGET = 3.2e9
STEP_HZ = 46e6
GAIN_HZ = 0.39e6


def tanks(q_lag_deg=90.0, i_offset=0.0, i_amplitude=0.3, q_amplitude=0.3, cycles=10, vdd=1.8):
    """Tank nodes of a 3.2 GHz oscillation, Q lagging I by q_lag_deg, with an offset on the I difference."""
    t = np.arange(0, cycles / TARGET, 1 / (TARGET * 400))
    angle = 2 * np.pi * TARGET * t
    i = i_amplitude * np.sin(angle) + i_offset / 2
    q = q_amplitude * np.sin(angle - np.radians(q_lag_deg))
    return {"time": t, "v(ip)": vdd + i, "v(in)": vdd - i, "v(qp)": vdd + q, "v(qn)": vdd - q}


def error_of(data):
    phases = quad.pair_phases(core.tank_edges(data), data["time"][0])
    return phases, quad.quad_error(phases)


# Tank quadrature

def test_ideal_tanks_read_no_error():
    phases, error = error_of(tanks())
    assert error == pytest.approx(0.0, abs=0.01)
    assert all(value == pytest.approx(90.0, abs=0.01) for value in phases.values())


@pytest.mark.parametrize("lag", [93.0, 87.0])
def test_a_known_lag_reads_its_error_either_way(lag):
    phases, error = error_of(tanks(q_lag_deg=lag))
    assert error == pytest.approx(3.0, abs=0.01)
    assert phases[("clk0", "clk90")] == pytest.approx(lag, abs=0.01)
    assert phases[("clk90", "clk180")] == pytest.approx(180 - lag, abs=0.01)


def test_an_offset_moves_rising_and_falling_crossings_apart():
    # An offset of sin(2 deg) on the I difference, so its rise comes 2 deg early and its fall 2 deg late
    phases, error = error_of(tanks(i_offset=2 * 0.3 * math.sin(math.radians(2))))
    assert error == pytest.approx(2.0, abs=0.01)
    assert phases[("clk0", "clk90")] == pytest.approx(92.0, abs=0.01)
    assert phases[("clk90", "clk180")] == pytest.approx(92.0, abs=0.01)
    assert phases[("clk180", "clk270")] == pytest.approx(88.0, abs=0.01)
    assert phases[("clk270", "clk0")] == pytest.approx(88.0, abs=0.01)


def test_the_other_mode_reads_as_a_large_error():
    _, error = error_of(tanks(q_lag_deg=-90.0))
    assert error == pytest.approx(180.0, abs=0.01)


def test_missing_tank_node_fails():
    data = tanks()
    del data["v(qn)"]
    with pytest.raises(ValueError, match="qn"):
        core.tank_edges(data)


def test_flat_tanks_have_too_few_edges():
    data = tanks(i_amplitude=0.0, i_offset=0.01)
    with pytest.raises(ValueError):
        error_of(data)


# Swing

@pytest.mark.parametrize("i_amplitude, q_amplitude", [(0.3, 0.2), (0.2, 0.3)])
def test_swing_is_a_node_amplitude_of_each_tank(i_amplitude, q_amplitude):
    found = core.swings(tanks(i_amplitude=i_amplitude, q_amplitude=q_amplitude))
    assert found["i"] == pytest.approx(i_amplitude, rel=1e-3)
    assert found["q"] == pytest.approx(q_amplitude, rel=1e-3)


def test_swing_of_garbled_data_fails():
    data = tanks()
    data["v(ip)"] = data["v(ip)"].copy()
    data["v(ip)"][5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        core.swings(data)


# Code choice

def frequency_at(bank, offset_banks):
    """Frequency at bank when target lies offset_banks above it, 1/f^2 linear at the slope of STEP_HZ."""
    slope = 2 * STEP_HZ / TARGET ** 3
    return (TARGET ** -2 - offset_banks * slope) ** -0.5


def test_one_bank_step_high_moves_one_bank_up():
    assert core.next_codes(7, 128, TARGET + STEP_HZ, STEP_HZ, GAIN_HZ, TARGET)[0] == 8


def test_two_banks_high_moves_two_banks_up():
    assert core.next_codes(7, 128, frequency_at(7, 2.0), STEP_HZ, GAIN_HZ, TARGET) == (9, 128)


def test_two_banks_low_moves_two_banks_down():
    assert core.next_codes(7, 128, frequency_at(7, -2.0), STEP_HZ, GAIN_HZ, TARGET) == (5, 128)


def test_a_small_error_moves_the_fine_code_only():
    assert core.next_codes(7, 128, TARGET + 10 * GAIN_HZ, STEP_HZ, GAIN_HZ, TARGET) == (7, 118)
    assert core.next_codes(7, 128, TARGET - 10 * GAIN_HZ, STEP_HZ, GAIN_HZ, TARGET) == (7, 138)


def test_part_of_a_bank_goes_to_the_fine_code():
    # Two whole banks, then a quarter bank of 46 MHz still above target, taken down at 0.39 MHz a code
    bank, fine = core.next_codes(7, 128, frequency_at(7, 2.25), STEP_HZ, GAIN_HZ, TARGET)
    assert bank == 9
    assert fine == pytest.approx(128 - 0.25 * STEP_HZ / GAIN_HZ, abs=2)
    bank, fine = core.next_codes(7, 128, frequency_at(7, -2.25), STEP_HZ, GAIN_HZ, TARGET)
    assert bank == 5
    assert fine == pytest.approx(128 + 0.25 * STEP_HZ / GAIN_HZ, abs=2)


def test_the_bank_that_puts_the_code_nearer_the_middle_is_taken():
    # From a code near either end, the neighbouring bank brings the code toward 128
    bank, fine = core.next_codes(7, 41, TARGET + 2 * GAIN_HZ, STEP_HZ, GAIN_HZ, TARGET)
    assert bank == 8
    assert fine == pytest.approx(41 - 2 + STEP_HZ / GAIN_HZ, abs=3)
    bank, fine = core.next_codes(7, 215, TARGET - 2 * GAIN_HZ, STEP_HZ, GAIN_HZ, TARGET)
    assert bank == 6
    assert fine == pytest.approx(215 + 2 - STEP_HZ / GAIN_HZ, abs=3)


def test_a_held_bank_moves_the_code_alone():
    assert core.next_codes(7, 128, frequency_at(7, 2.25), STEP_HZ, GAIN_HZ, TARGET, hold_bank=True)[0] == 7
    assert core.next_codes(7, 128, TARGET + 10 * GAIN_HZ, STEP_HZ, GAIN_HZ, TARGET, hold_bank=True) == (7, 118)


def test_codes_stay_in_range():
    assert core.next_codes(14, 128, frequency_at(14, 3.4), STEP_HZ, GAIN_HZ, TARGET)[0] == 15
    assert core.next_codes(1, 128, frequency_at(1, -3.4), STEP_HZ, GAIN_HZ, TARGET)[0] == 0
    assert core.next_codes(7, 250, TARGET - 40 * GAIN_HZ, STEP_HZ, GAIN_HZ, TARGET, hold_bank=True) == (7, 255)
    assert core.next_codes(7, 5, TARGET + 40 * GAIN_HZ, STEP_HZ, GAIN_HZ, TARGET, hold_bank=True) == (7, 0)


@pytest.mark.parametrize("frequency, step, gain", [(float("nan"), STEP_HZ, GAIN_HZ), (-3.2e9, STEP_HZ, GAIN_HZ),
                                                   (TARGET, 0.0, GAIN_HZ), (TARGET, STEP_HZ, -GAIN_HZ)])
def test_garbled_inputs_fail(frequency, step, gain):
    with pytest.raises(ValueError):
        core.next_codes(7, 41, frequency, step, gain, TARGET)


class Tanks:
    """Bands of a tank law with 1/f^2 linear in the bank and a straight fine law, lowered by a share."""

    def __init__(self, lowered=0.0, step=STEP_HZ, gain=GAIN_HZ):
        self.scale = 1 - lowered
        self.step = step
        self.gain = gain
        self.runs = []

    def __call__(self, bank, fine):
        slope = 2 * self.step / TARGET ** 3
        frequency = self.scale * ((TARGET ** -2 + (bank - 7) * slope) ** -0.5 + (fine - 41) * self.gain)
        self.runs.append((bank, fine))
        return {"bank": bank, "fine": fine, "frequency": frequency}


def test_start_on_target_takes_one_run():
    runner = Tanks()
    run = core.find_codes((7, 41), runner, STEP_HZ, GAIN_HZ, TARGET)
    assert runner.runs == [(7, 41)]
    assert run["frequency"] == pytest.approx(TARGET)


@pytest.mark.parametrize("lowered", [0.03, -0.03])
def test_a_shifted_band_lands_near_target(lowered):
    runner = Tanks(lowered=lowered, step=STEP_HZ * 1.15, gain=GAIN_HZ * 0.8)
    run = core.find_codes((7, 41), runner, STEP_HZ, GAIN_HZ, TARGET)
    assert len(runner.runs) <= 1 + core.CORRECTIONS
    assert abs(run["frequency"] - TARGET) <= core.TOLERANCE_HZ
    assert (run["bank"] < 7) == (lowered > 0)
    assert len({bank for bank, _ in runner.runs[1:]}) == 1


def test_a_target_beyond_the_range_stops_off_target():
    runner = Tanks(lowered=-0.3)
    run = core.find_codes((7, 41), runner, STEP_HZ, GAIN_HZ, TARGET)
    assert len(runner.runs) <= 1 + core.CORRECTIONS
    assert abs(run["frequency"] - TARGET) > core.TOLERANCE_HZ


# Deck

def test_deck_holds_the_blocks_and_the_codes(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=1.8)
    deck = core.core_deck(corner, 5, 3, 12e-9)
    lines = deck.splitlines()
    for path in core.BLOCKS:
        assert f'.include "{core.ROOT / path}"' in lines
    assert "vc_b0 cs_b0 0 1.8" in lines and "vc_b1 cs_b1 0 0.0" in lines and "vc_b2 cs_b2 0 1.8" in lines
    assert "vc_d0 cs_d0 0 1.8" in lines and "vc_d1 cs_d1 0 1.8" in lines and "vc_d2 cs_d2 0 0.0" in lines
    assert not any(line.startswith(("vc_t", "rc_t")) for line in lines)
    assert any(line.startswith("xcore ip in qp qn csi csq ti tq b0 b1 b2 b3 m mn vdd 0 qvco_core") for line in lines)
    assert any(line.startswith("tran 1.5625") and " 1.5000" in line for line in lines)
