"""Osc and mode bench helper tests: band table, fine law, DNL, worst lead."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mode  # noqa: E402
import osc  # noqa: E402
import tanks  # noqa: E402
import tuning  # noqa: E402


# Band table

def bands(low_top=3.6e9, step=40e6, fine=100e6):
    """Sixteen bands falling by step, each with the given fine range."""
    return {bank: (low_top - bank * step, low_top - bank * step + fine) for bank in range(16)}


def test_band_figures_on_even_bands():
    figures = tuning.band_figures(bands())
    assert figures["fmin"] == pytest.approx(3.6e9 - 15 * 40e6)
    assert figures["fmax"] == pytest.approx(3.7e9)
    assert figures["steps"] == pytest.approx(np.full(15, 40e6))
    assert figures["ranges"] == pytest.approx(np.full(16, 100e6))
    assert figures["overlap_pct"] == pytest.approx(150.0)


def test_overlap_picks_the_tightest_pair_in_both_orders():
    rows = bands()
    rows[4] = (rows[4][0], rows[4][0] + 50e6)
    figures = tuning.band_figures(rows)
    assert figures["worst_pair"] == (3, 4)
    assert figures["overlap_pct"] == pytest.approx(25.0)
    rows = bands()
    rows[12] = (rows[12][0], rows[12][0] + 50e6)
    rows[5] = (rows[5][0], rows[5][0] + 60e6)
    figures = tuning.band_figures(rows)
    assert figures["worst_pair"] == (11, 12)
    assert figures["overlap_pct"] == pytest.approx(25.0)


def test_a_gap_between_bands_is_negative():
    rows = bands(step=60e6, fine=45e6)
    assert tuning.band_figures(rows)["overlap_pct"] == pytest.approx(-25.0)


def test_fmin_and_fmax_come_from_the_right_corners_of_the_table():
    rows = bands()
    rows[15] = (2.9e9, 3.1e9)
    rows[0] = (3.62e9, 3.75e9)
    figures = tuning.band_figures(rows)
    assert figures["fmin"] == pytest.approx(2.9e9)
    assert figures["fmax"] == pytest.approx(3.75e9)


def test_band_table_refuses_missing_reversed_or_garbled_bands():
    rows = bands()
    del rows[7]
    with pytest.raises(ValueError):
        tuning.band_figures(rows)
    rows = bands()
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(ValueError):
        tuning.band_figures(rows)
    rows = bands()
    rows[2] = (float("nan"), 3.5e9)
    with pytest.raises(ValueError):
        tuning.band_figures(rows)
    rows = bands()
    rows[2] = ("fast", 3.5e9)
    with pytest.raises(ValueError):
        tuning.band_figures(rows)


def test_nearest_band_holds_the_target_nearest_its_middle():
    rows = bands()
    # 3.2 GHz lies in banks 8 (3.28 to 3.38, outside), 9 to 12; bank 10 is centred at 3.25, bank 11 at 3.21
    assert tuning.nearest_band(rows, 3.2e9) == 11
    with pytest.raises(ValueError):
        tuning.nearest_band(rows, 4.5e9)


# Fine law

def law(gain=0.4e6, bend=0.0, start=3.1e9):
    """Frequency at every code, with an optional quadratic bend in Hz a code squared."""
    return {code: start + gain * code + bend * code * code for code in range(256)}


def test_step_errors_are_zero_on_a_straight_law():
    errors = tuning.step_errors(law(), osc.DNL_PAIRS)
    assert all(error == pytest.approx(0.0, abs=1e-9) for error in errors.values())


def test_step_error_reads_a_short_carry():
    points = law()
    for code in range(64, 256):
        points[code] -= 0.2e6
    errors = tuning.step_errors(points, osc.DNL_PAIRS)
    mean = (points[255] - points[0]) / 255
    assert errors[(63, 64)] == pytest.approx((0.4e6 - 0.2e6) / mean - 1)
    assert errors[(63, 64)] == pytest.approx(-0.5, abs=0.02)
    assert tuning.worst_error(errors) == ((63, 64), errors[(63, 64)])


def test_worst_error_keeps_the_sign_in_both_orders():
    assert tuning.worst_error({(15, 16): 0.3, (63, 64): -0.45}) == ((63, 64), -0.45)
    assert tuning.worst_error({(63, 64): -0.45, (15, 16): 0.3}) == ((63, 64), -0.45)
    assert tuning.worst_error({(15, 16): 0.6, (63, 64): -0.45}) == ((15, 16), 0.6)
    with pytest.raises(ValueError):
        tuning.worst_error({})


def test_step_errors_refuse_unmeasured_or_wide_pairs():
    points = {code: law()[code] for code in (0, 15, 16, 255)}
    with pytest.raises(ValueError):
        tuning.step_errors(points, [(15, 16), (31, 32)])
    with pytest.raises(ValueError):
        tuning.step_errors(points, [(15, 255)])
    with pytest.raises(ValueError):
        tuning.step_errors({15: 3.1e9, 16: 3.2e9}, [(15, 16)])


def test_falling_fine_range_fails():
    points = {0: 3.2e9, 15: 3.19e9, 16: 3.18e9, 255: 3.1e9}
    with pytest.raises(ValueError):
        tuning.mean_step(points)


def test_gain_ratio_of_a_bent_law():
    points = law(gain=0.6e6, bend=-1e3)
    ratio, gains = tuning.gain_ratio(points, (0, 128, 255))
    first = 0.6e6 - 1e3 * 128
    last = 0.6e6 - 1e3 * (128 + 255)
    assert gains == pytest.approx([first, last])
    assert ratio == pytest.approx(first / last)


def test_gain_ratio_of_a_straight_law_is_one_and_a_fall_fails():
    assert tuning.gain_ratio(law(), osc.GAIN_CODES)[0] == pytest.approx(1.0)
    points = law()
    points[64] = points[32] - 1e6
    with pytest.raises(ValueError):
        tuning.gain_ratio(points, osc.GAIN_CODES)
    with pytest.raises(ValueError):
        tuning.gain_ratio(law(), (16, 300))


def test_code_at_interpolates_and_refuses_outside():
    points = {0: 3.1e9, 100: 3.2e9, 255: 3.3e9}
    assert tuning.code_at(points, 3.15e9) == pytest.approx(50.0)
    assert tuning.code_at(points, 3.25e9) == pytest.approx(100 + 155 / 2)
    with pytest.raises(ValueError):
        tuning.code_at(points, 3.35e9)


def test_coupling_ratio_from_the_tails():
    # code 0: 3 mA coupling and 3 mA core; code 255: 4.5 mA and 1.5 mA
    assert tuning.coupling_ratio(0, (3e-3, 3e-3), (4.5e-3, 1.5e-3)) == pytest.approx(1.0)
    assert tuning.coupling_ratio(255, (3e-3, 3e-3), (4.5e-3, 1.5e-3)) == pytest.approx(3.0)
    assert tuning.coupling_ratio(127.5, (3e-3, 3e-3), (4.5e-3, 1.5e-3)) == pytest.approx(3.75 / 2.25)
    with pytest.raises(ValueError):
        tuning.coupling_ratio(255, (3e-3, 3e-3), (4.5e-3, 0.0))


# Trap shift

def test_trap_shift_at_a_hundred_points_a_cycle():
    shift = tuning.trap_shift(3.2e9, 1 / 3.2e11)
    assert shift == pytest.approx(3.2e9 * (2 * math.pi / 100) ** 2 / 12)
    assert shift / 1e6 == pytest.approx(1.053, abs=0.001)
    assert tuning.trap_shift(3.2e9, 1 / 6.4e11) == pytest.approx(shift / 4)


def test_restep_moves_toward_the_finer_step():
    moved = tuning.restep(3.2e9, 1 / 3.2e11, 1 / 6.4e11)
    assert moved - 3.2e9 == pytest.approx(1.053e6 * 0.75, rel=0.01)
    with pytest.raises(ValueError):
        tuning.restep(3.2e9, 0, 1e-12)


# Bench helpers

def test_segments_and_dwell():
    assert osc.dwell(63, 64) == osc.CARRY_DWELL_S
    assert osc.dwell(88, 89) == osc.STEP_DWELL_S
    assert osc.dwell(64, 63) == osc.CARRY_DWELL_S
    assert osc.dwell(32, 63) == osc.JUMP_DWELL_S
    times = osc.segments((15, 16, 31), 11e-9, osc.dwell)
    assert times[0] == (0.0, 11e-9)
    assert times[1] == pytest.approx((11e-9, 11e-9 + osc.CARRY_DWELL_S))
    assert times[2][1] - times[2][0] == pytest.approx(osc.JUMP_DWELL_S)


def test_swing_is_the_node_amplitude():
    t = np.linspace(0, 2e-9, 2001)
    data = {"v(ip)": 1.8 + 0.4 * np.sin(2 * np.pi * 3.2e9 * t), "v(in)": 1.8 - 0.4 * np.sin(2 * np.pi * 3.2e9 * t)}
    assert osc.swing(data) == pytest.approx(0.4, abs=1e-3)


class FakeCorner:
    vdd = 1.8
    header = "header.spice"
    netlist = "cells.spice"


def test_code_sources_step_only_the_lines_that_change():
    lines = tanks.code_sources(FakeCorner(), [(0.0, 8, 63, 0), (10e-9, 8, 64, 0)])
    text = "\n".join(lines)
    assert "vc_b3 cs_b3 0 1.8" in text
    assert "vc_b0 cs_b0 0 0.0" in text
    assert "vc_d6 cs_d6 0 pwl(0.000000e+00 0.0 1.000000e-08 0.0 1.005000e-08 1.8)" in text
    assert "vc_d0 cs_d0 0 pwl(0.000000e+00 1.8 1.000000e-08 1.8 1.005000e-08 0.0)" in text
    assert "rc_d0 cs_d0 d0 1k" in text
    with pytest.raises(ValueError):
        tanks.code_sources(FakeCorner(), [(1e-9, 8, 63, 0)])


def test_written_only_keeps_the_tank_nodes_and_the_probes():
    deck = tanks.oscillator_deck(FakeCorner(), "t", [(0.0, 0, 0, 0)], 3e-12, 1e-9, 0, probes=["v(clk0)"],
                                 options=[".option klu"], written_only=True).splitlines()
    assert ".save v(ip) v(in) v(qp) v(qn) v(clk0)" in deck
    assert deck.index(".option klu") < deck.index(".control")
    # Without it every vector stays, as the state dump needs
    plain = tanks.oscillator_deck(FakeCorner(), "t", [(0.0, 0, 0, 0)], 3e-12, 1e-9, 0, dump=True)
    assert ".save" not in plain and ".option" not in plain


def test_bank_alters_set_each_bank_line():
    alters = tanks.bank_alters(FakeCorner(), 9)
    assert alters == ["alter vc_b0 dc=1.8", "alter vc_b1 dc=0.0", "alter vc_b2 dc=0.0", "alter vc_b3 dc=1.8"]
    assert tanks.bank_alters(FakeCorner(), 6) == ["alter vc_b0 dc=0.0", "alter vc_b1 dc=1.8", "alter vc_b2 dc=1.8",
                                                  "alter vc_b3 dc=0.0"]


def test_reruns_repeat_the_transient_after_their_alters():
    deck = tanks.oscillator_deck(FakeCorner(), "t", [(0.0, 0, 0, 0)], 3e-12, 1e-9, 0, written_only=True,
                                 reruns=[("bank01", ["alter vc_b0 dc=1.8"]), ("bank02", ["alter vc_b1 dc=1.8"])])
    lines = deck.splitlines()
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 3
    assert lines.index("wrdata tanks.txt v(ip) v(in) v(qp) v(qn)") < lines.index("alter vc_b0 dc=1.8") < transients[1]
    assert lines.index("wrdata bank01.txt v(ip) v(in) v(qp) v(qn)") > transients[1]
    assert lines.index("wrdata bank02.txt v(ip) v(in) v(qp) v(qn)") > transients[2] > lines.index("alter vc_b1 dc=1.8")
    assert lines.count("destroy all") == 2
    started = tanks.oscillator_deck(FakeCorner(), "t", [(0.0, 0, 0, 0)], 3e-12, 1e-9, 0,
                                    state_lines=[".ic v(ip)=1.9"], reruns=[("again", [])]).splitlines()
    assert all(line.endswith(" uic") for line in started if line.startswith("tran "))
    with pytest.raises(ValueError):
        tanks.oscillator_deck(FakeCorner(), "t", [(0.0, 0, 0, 0)], 3e-12, 1e-9, 0, dump=True, reruns=[("again", [])])


def test_band_groups_hold_every_bank_once():
    groups = osc.band_groups()
    assert len(groups) == osc.WORKERS
    assert sorted(bank for group in groups for bank in group) == list(range(16))
    assert groups[0] == [0, 4, 8, 12] and groups[3] == [3, 7, 11, 15]


def test_fine_law_moves_to_the_finer_step():
    assert osc.CHAIN_STEP == osc.BAND_STEP
    moved = tuning.restep(3.2e9, osc.CHAIN_STEP, osc.STEP)
    assert moved - 3.2e9 == pytest.approx(tuning.trap_shift(3.2e9, osc.CHAIN_STEP) * 0.75, rel=0.01)


# Mode bench

def test_worst_lead_is_farthest_from_ninety_in_both_orders():
    assert mode.worst_lead({15: 91.0, 0: 84.0}) == (0, 84.0)
    assert mode.worst_lead({0: 84.0, 15: 91.0}) == (0, 84.0)
    assert mode.worst_lead({15: 270.0, 0: 90.0}) == (15, 270.0)
    assert mode.worst_lead({0: 90.0, 15: 270.0}) == (15, 270.0)


def test_mode_judges_two_ns_from_35_ns():
    assert mode.JUDGED_FROM_S == pytest.approx(35e-9)
    assert mode.OTHER_S - mode.JUDGED_FROM_S == pytest.approx(2e-9)


def test_worst_lead_refuses_nothing_or_garbage():
    with pytest.raises(ValueError):
        mode.worst_lead({})
    with pytest.raises(ValueError):
        mode.worst_lead({15: float("nan"), 0: 90.0})
    with pytest.raises(ValueError):
        mode.worst_lead({15: "90", 0: 90.0})
