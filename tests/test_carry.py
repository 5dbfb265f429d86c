"""Carry glitch measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import carry  # noqa: E402

PS = 1e-12
NS = 1e-9
F_BEFORE = 3.2e9
F_AFTER = 3.2002e9
STEP_S = 5 * NS


def edges_for(bumps, stop=11 * NS, points=2_000_001):
    """Rising edges of a tank at F_BEFORE that steps to F_AFTER at STEP_S, with (start, length, Hz) bumps added."""
    t = np.linspace(0, stop, points)
    frequency = np.where(t < STEP_S, F_BEFORE, F_AFTER)
    for start, length, offset in bumps:
        frequency = frequency + np.where((t >= start) & (t < start + length), offset, 0.0)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))]) + 0.3
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, t)


def measured(bumps):
    print(f"carry_hit on a step with bumps {bumps}")
    return carry.carry_hit(edges_for(bumps), STEP_S, 2 * NS, 2.5 * NS)


def test_dip_reads_late_edges():
    result = measured([(STEP_S + 0.5 * NS, 2 * NS, -30e6)])
    # 30 MHz for 2 ns loses 0.06 cycles, 18.75 ps at 3.2 GHz
    assert result["hit_s"] == pytest.approx(0.06 / F_AFTER, abs=0.3 * PS)
    assert result["peak_hz"] == pytest.approx(-30e6, rel=0.05)
    assert result["duration_s"] == pytest.approx(2 * NS, abs=0.35 * NS)
    assert result["f_before"] == pytest.approx(F_BEFORE, abs=0.02e6)
    assert result["f_after"] == pytest.approx(F_AFTER, abs=0.02e6)


def test_bump_reads_early_edges():
    result = measured([(STEP_S + 0.5 * NS, 1 * NS, 20e6)])
    assert result["hit_s"] == pytest.approx(-0.02 / F_AFTER, abs=0.3 * PS)
    assert result["peak_hz"] == pytest.approx(20e6, rel=0.05)
    assert result["duration_s"] == pytest.approx(1 * NS, abs=0.35 * NS)


def test_clean_step_reads_no_hit():
    result = measured([])
    assert abs(result["hit_s"]) < 0.05 * PS


@pytest.mark.parametrize("order", [(-30e6, 10e6), (10e6, -30e6)])
def test_peak_is_the_larger_deviation_in_either_order(order):
    first, second = order
    result = measured([(STEP_S + 0.5 * NS, 1 * NS, first), (STEP_S + 2 * NS, 1 * NS, second)])
    assert result["peak_hz"] == pytest.approx(-30e6, rel=0.05)
    assert result["hit_s"] == pytest.approx(0.02 / F_AFTER, abs=0.3 * PS)


def test_missing_or_garbled_edges_fail():
    edges = edges_for([])
    with pytest.raises(ValueError):
        carry.carry_hit([], STEP_S, 2 * NS, 2.5 * NS)
    with pytest.raises(ValueError):
        carry.carry_hit(np.where(np.arange(edges.size) == 5, np.nan, edges), STEP_S, 2 * NS, 2.5 * NS)
    with pytest.raises(ValueError):
        carry.carry_hit(edges[::-1], STEP_S, 2 * NS, 2.5 * NS)
    with pytest.raises(ValueError):
        carry.carry_hit(edges[edges < 6 * NS], STEP_S, 2 * NS, 2.5 * NS)
    with pytest.raises(ValueError):
        carry.carry_hit(edges, "five", 2 * NS, 2.5 * NS)


@pytest.mark.parametrize("hits", [[0.2 * PS, -0.45 * PS, 0.3 * PS], [-0.45 * PS, 0.3 * PS, 0.2 * PS]])
def test_worst_magnitude_takes_the_largest_of_either_sign_in_any_order(hits):
    print(f"worst_magnitude of {hits}")
    assert carry.worst_magnitude(hits) == pytest.approx(0.45 * PS)
    assert carry.worst_magnitude([-hit for hit in hits]) == pytest.approx(0.45 * PS)


def test_worst_magnitude_refuses_missing_or_garbled_hits():
    with pytest.raises(ValueError):
        carry.worst_magnitude([])
    with pytest.raises(ValueError):
        carry.worst_magnitude([0.1 * PS, float("nan")])
    with pytest.raises(ValueError):
        carry.worst_magnitude([0.1 * PS, "late"])



def test_schedule_runs_the_steps_in_order_with_a_jump_where_the_code_differs():
    print("step_schedule of the three carry steps from code 127")
    changes, steps, stop = carry.step_schedule(127, [(127, 128), (128, 127), (121, 129)], 20 * NS, 5 * NS, 6 * NS)
    assert [code for code, _ in changes] == [128, 127, 121, 129]
    assert [time / NS for _, time in changes] == pytest.approx([20, 26, 32, 37])
    assert [(first, second) for first, second, _ in steps] == [(127, 128), (128, 127), (121, 129)]
    assert [time / NS for _, _, time in steps] == pytest.approx([20, 26, 37])
    assert stop == pytest.approx(43 * NS)


def test_schedule_jumps_before_a_first_step_away_from_the_start():
    changes, steps, stop = carry.step_schedule(127, [(121, 129)], 20 * NS, 5 * NS, 6 * NS)
    assert [(code, round(time / NS, 6)) for code, time in changes] == [(121, 20), (129, 25)]
    assert steps[0][2] == pytest.approx(25 * NS)
    assert stop == pytest.approx(31 * NS)


def test_schedule_refuses_missing_or_garbled_steps():
    with pytest.raises(ValueError):
        carry.step_schedule(127, [], 20 * NS, 5 * NS, 6 * NS)
    with pytest.raises(ValueError):
        carry.step_schedule(127, [(127, 127)], 20 * NS, 5 * NS, 6 * NS)
    with pytest.raises(ValueError):
        carry.step_schedule(127, [(127, 128)], 20 * NS, -5 * NS, 6 * NS)
    with pytest.raises(ValueError):
        carry.step_schedule(127, [(127, 128)], "soon", 5 * NS, 6 * NS)


def test_bias_nodes_are_the_bias_blocks_own_nets():
    nodes = carry.bias_nodes()
    print(f"bias nodes {nodes}")
    assert nodes[0] == "nbias"
    assert {"xbias.vp", "xbias.vn", "xbias.vsrc"} <= set(nodes)
    assert not {"xbias.en", "xbias.vdd", "xbias.vss", "xbias.nbias"} & set(nodes)
