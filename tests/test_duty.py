"""Duty bench measurements."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import duty  # noqa: E402

PERIOD = 1 / 3.2e9


def square(duty_fraction, cycles=10, points=400, edge=20e-12, vdd=1.8):
    """A trapezoid clock with linear edges, high for duty_fraction of each period at vdd/2."""
    t = np.linspace(0, cycles * PERIOD, cycles * points, endpoint=False) + 0.37 * PERIOD / points
    phase = (t / PERIOD) % 1.0
    high = duty_fraction
    # Distance inside the high part, measured at mid-rail
    v = np.clip(0.5 + np.minimum(phase, high - phase) * PERIOD / edge, 0, 1)
    v = np.where(phase > high + (1 - high) / 2, np.clip(0.5 + (phase - 1) * PERIOD / edge, 0, 1), v)
    return t, v * vdd


# duty_cycle

@pytest.mark.parametrize("fraction", [0.5, 0.47, 0.531])
def test_duty_of_a_known_clock(fraction):
    t, v = square(fraction)
    assert duty.duty_cycle(t, v, 0.9) == pytest.approx(100 * fraction, abs=0.02)


def test_inverted_clock_gives_the_complement():
    t, v = square(0.46)
    assert duty.duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(54.0, abs=0.02)


def test_duty_needs_cycles():
    t, v = square(0.5, cycles=1)
    with pytest.raises(ValueError):
        duty.duty_cycle(t, v, 0.9)
    with pytest.raises(ValueError):
        duty.duty_cycle(t, np.full_like(t, 1.8), 0.9)


def test_duty_refuses_garbled_records():
    t, v = square(0.5)
    with pytest.raises(ValueError):
        duty.duty_cycle(t[::-1], v, 0.9)
    with pytest.raises(ValueError):
        duty.duty_cycle(t, v[:-3], 0.9)
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        duty.duty_cycle(t, bad, 0.9)


# swing

def test_swing_of_a_sinusoid():
    t = np.linspace(0, 6 * PERIOD, 1201)
    v = 1.79 + 0.38 * np.sin(2 * np.pi * t / PERIOD)
    edges = np.arange(7) * PERIOD
    amplitude, mean = duty.swing(t, v, edges)
    assert amplitude == pytest.approx(0.38, abs=0.002)
    assert mean == pytest.approx(1.79, abs=0.002)


def test_swing_takes_the_median_cycle():
    t = np.linspace(0, 6 * PERIOD, 1201)
    v = 1.8 + 0.3 * np.sin(2 * np.pi * t / PERIOD)
    # One cycle with a spike must not move the figure
    v[(t > 2.2 * PERIOD) & (t < 2.3 * PERIOD)] += 0.5
    amplitude, _ = duty.swing(t, v, np.arange(7) * PERIOD)
    assert amplitude == pytest.approx(0.3, abs=0.002)


def test_swing_refuses_too_few_cycles_or_points():
    t = np.linspace(0, 6 * PERIOD, 1201)
    v = 1.8 + 0.3 * np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(ValueError):
        duty.swing(t, v, [0, PERIOD])
    with pytest.raises(ValueError):
        duty.swing(t[::200], v[::200], np.arange(7) * PERIOD)


# nearest_trim and bracketed

def test_nearest_trim_picks_the_code_nearest_50():
    duties = {8: 51.0, 4: 48.8, 6: 49.8, 7: 50.3}
    assert duty.nearest_trim(duties) == 6
    assert duty.nearest_trim(dict(reversed(list(duties.items())))) == 6


def test_nearest_trim_from_either_side():
    assert duty.nearest_trim({8: 49.9, 9: 50.3}) == 8
    assert duty.nearest_trim({9: 50.3, 8: 49.6}) == 9


def test_nearest_trim_tie_goes_toward_the_centre():
    assert duty.nearest_trim({6: 49.5, 7: 50.5}) == 7
    assert duty.nearest_trim({9: 49.5, 10: 50.5}) == 9


def test_nearest_trim_refuses_garbled_input():
    for bad in ({}, {16: 50.0}, {-1: 50.0}, {8: float("nan")}, {8: 0.0}, {8: 150.0}, {True: 50.0}, [(8, 50.0)]):
        with pytest.raises(ValueError):
            duty.nearest_trim(bad)


def test_bracketed_needs_adjacent_codes_or_an_end():
    assert duty.bracketed({8: 50.1, 4: 48.0, 6: 49.0, 7: 49.6})
    assert not duty.bracketed({8: 50.1, 4: 48.0, 6: 49.0})
    assert duty.bracketed({8: 50.5, 4: 50.3, 2: 50.2, 1: 50.1, 0: 50.05})
    assert not duty.bracketed({8: 50.5, 4: 50.3, 2: 50.2, 1: 50.1})
    assert duty.bracketed({8: 49.0, 12: 49.5, 14: 49.7, 15: 49.9})
    assert not duty.bracketed({8: 49.0, 12: 49.5, 14: 49.7})


# Deck

def test_converter_deck_wires_each_phase_to_its_tank_nodes():
    class Corner:
        header, netlist, vdd = Path("h.spice"), Path("n.spice"), 1.8

    text = duty.converter_deck(Corner(), 0.35, 1.79)
    assert "xclk0 ip in clk0 t0_0 t0_1 t0_2 t0_3 nbias vdd 0 cml2cmos" in text
    assert "xclk90 qp qn clk90 t1_0" in text
    assert "xclk180 in ip clk180 t2_0" in text
    assert "xclk270 qn qp clk270 t3_0" in text
    # Q lags I by a quarter of a 3.2 GHz cycle
    assert "vsqp sqp 0 sin(1.7900 0.3500 3.200000e+09 7.812500e-11 0 0)" in text
    assert "vsin sin 0 sin(1.7900 0.3500 3.200000e+09 0.000000e+00 0 180)" in text
    assert "trnoise" not in text


# Trim search in ngspice

def search_deck(percent_at_zero, percent_per_code):
    """Four ideal clocks whose duty follows their code, with the bench's own search block."""
    lines = ["* trim search test", ".param " + " ".join(f"code{index}=8" for index in range(4))]
    for index, phase in enumerate(duty.PHASES):
        high = f"{{({percent_at_zero[index]}+{percent_per_code}*code{index})/100*{PERIOD}-20p}}"
        lines.append(f"v{phase} {phase} 0 pulse(0 1.8 0.1n 20p 20p {high} {PERIOD})")
        lines.append(f"r{phase} {phase} 0 1k")
    lines += duty.search_control(0.9, duty.DRIVE_SETTLE_S + duty.DRIVE_WINDOW_S)
    return "\n".join(lines + [".end", ""])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_search_finds_the_code_nearest_50_and_both_ends(tmp_path):
    print("test: trim search on ideal clocks in ngspice", flush=True)
    # Crossings at codes 10 and 3, then duties that stay below and above 50% over the whole range
    decks.run_deck(tmp_path, "trim", search_deck([40.3, 46.8, 30.0, 60.0], 1.0))
    duties = duty.read_search(tmp_path, 0.9)
    chosen = {phase: duty.nearest_trim(duties[phase]) for phase in duty.PHASES}
    assert chosen == {"clk0": 10, "clk90": 3, "clk180": 15, "clk270": 0}
    assert duties["clk0"][10] == pytest.approx(50.3, abs=0.05)
    assert duties["clk90"][3] == pytest.approx(49.8, abs=0.05)
    assert 9 in duties["clk0"] and 4 in duties["clk90"]
