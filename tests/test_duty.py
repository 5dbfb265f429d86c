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


# nearest_trim, missing_neighbours and choose_trim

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


def test_missing_neighbours_of_a_far_side_centre():
    # The centre code reads just above 50% and the bisection moved away from it
    duties = {8: 50.01, 12: 52.9, 10: 51.5, 9: 50.8}
    assert duty.missing_neighbours(duties) == [7]
    assert duty.missing_neighbours({8: 49.99, 4: 47.1, 6: 48.5, 7: 49.2}) == [9]
    assert duty.missing_neighbours({10: 49.9993, 8: 48.4, 12: 51.6, 9: 49.2}) == [11]


def test_missing_neighbours_stop_at_the_ends():
    assert duty.missing_neighbours({15: 49.0, 14: 48.2}) == []
    assert duty.missing_neighbours({0: 50.5, 8: 57.0}) == [1]


def test_choose_trim_keeps_the_best_code_seen():
    duties = {8: 50.01, 12: 52.9, 10: 51.5, 9: 50.8, 7: 49.3}
    assert duty.choose_trim(duties) == 8
    assert duty.choose_trim({8: 49.99, 4: 47.1, 6: 48.5, 7: 49.2, 9: 50.7}) == 8
    assert duty.choose_trim({9: 50.4, 8: 49.5, 10: 51.2}) == 9
    assert duty.choose_trim({10: 50.2, 9: 49.7, 11: 51.2}) == 10


def test_choose_trim_needs_both_neighbours():
    with pytest.raises(ValueError, match="neighbours"):
        duty.choose_trim({10: 49.9993, 8: 48.4, 12: 51.6, 9: 49.2})
    with pytest.raises(ValueError, match="neighbours"):
        duty.choose_trim({8: 50.01, 12: 52.9, 10: 51.5, 9: 50.8})


def test_choose_trim_accepts_an_end_within_half_a_step():
    assert duty.choose_trim({15: 49.7, 14: 49.0, 8: 44.0}) == 15
    assert duty.choose_trim({0: 50.3, 1: 51.0, 8: 56.0}) == 0


def test_choose_trim_ends_with_the_duty_falling_as_the_code_rises():
    # The range reaches 50% within half a step of an end, or crosses it between the end and its neighbour
    assert duty.choose_trim({15: 50.3, 14: 51.0, 8: 53.0}) == 15
    assert duty.choose_trim({0: 49.7, 1: 50.4, 8: 52.0}) == 0
    assert duty.choose_trim({0: 50.1, 1: 49.8, 8: 48.0}) == 0
    with pytest.raises(duty.TrimRangeError, match="code 15"):
        duty.choose_trim({8: 56.0, 14: 54.0, 15: 53.6})
    with pytest.raises(duty.TrimRangeError, match="code 0"):
        duty.choose_trim({8: 44.0, 1: 46.0, 0: 46.4})


# slope_code

def test_slope_code_of_a_falling_trim():
    # 0.25 % a code, 50 % at code 6
    assert duty.slope_code({8: 49.5, 4: 50.5}) == 6
    assert duty.slope_code({4: 50.5, 8: 49.5}) == 6
    # 0.5 % a code, 50 % between codes 10 and 11, nearer 11
    assert duty.slope_code({8: 51.3, 12: 49.3}) == 11


def test_slope_code_stays_in_the_range():
    assert duty.slope_code({8: 45.0, 4: 46.0}) == 0
    assert duty.slope_code({8: 55.0, 12: 54.0}) == 15


def test_slope_code_refuses_a_wrong_slope_or_garbled_input():
    with pytest.raises(ValueError, match="wrong way"):
        duty.slope_code({8: 49.5, 12: 50.5})
    with pytest.raises(ValueError, match="wrong way"):
        duty.slope_code({8: 49.5, 4: 49.5})
    for bad in ({8: 49.5}, {8: 49.5, 16: 48.0}, {8: float("nan"), 4: 50.0}, None):
        with pytest.raises(ValueError):
            duty.slope_code(bad)


def test_choose_trim_fails_when_the_range_ends_short_of_50():
    # The ss sample whose clk90 ran 25.4% untrimmed and ended at 45.9% at code 15
    with pytest.raises(duty.TrimRangeError, match="code 15"):
        duty.choose_trim({8: 25.4, 12: 36.0, 14: 43.6, 15: 45.9})
    with pytest.raises(duty.TrimRangeError, match="code 0"):
        duty.choose_trim({8: 61.0, 4: 57.0, 2: 55.0, 1: 54.1, 0: 53.2})
    assert issubclass(duty.TrimRangeError, ValueError)


def test_choose_trim_refuses_garbled_input():
    for bad in ({}, {16: 50.0}, {8: float("nan")}, None):
        with pytest.raises(ValueError):
            duty.choose_trim(bad)


# Tank settling

def tank_record(growth):
    """Four tank nodes in quadrature for 8 cycles, their swing multiplied by growth over the record."""
    t = np.linspace(0, 8 * PERIOD, 8 * 400, endpoint=False)
    amplitude = 0.3 * growth ** (t / t[-1])
    starts = {"ip": 0.0, "in": np.pi, "qp": -np.pi / 2, "qn": np.pi / 2}
    data = {"time": t}
    for node, start in starts.items():
        data[f"v(xpll.{node})"] = 1.8 + amplitude * np.sin(2 * np.pi * 3.2e9 * t + start)
    if growth < 1:
        data["v(xpll.qn)"] = 1.8 + 0.3 * np.sin(2 * np.pi * 3.2e9 * t + np.pi / 2)
    return t, data


def test_settled_tank_reads_its_swing():
    t, data = tank_record(1.0)
    swings = duty.tank_swings(t, data)
    assert swings["ip"][0] == pytest.approx(0.3, rel=0.01)
    assert swings["qn"][1] == pytest.approx(1.8, abs=0.005)
    assert duty.unsettled(swings) is None


def test_growing_or_shrinking_tank_is_unsettled():
    t, data = tank_record(3.0)
    swings = duty.tank_swings(t, data)
    assert duty.unsettled(swings) == "ip"
    assert swings["ip"][3] > 1.5 * swings["ip"][2]
    t, data = tank_record(0.9)
    assert duty.unsettled(duty.tank_swings(t, data)) == "ip"
    t, data = tank_record(1.03)
    assert duty.unsettled(duty.tank_swings(t, data)) is None


def test_tank_swings_refuse_a_garbled_record():
    t, data = tank_record(1.0)
    data["v(xpll.qp)"] = data["v(xpll.qp)"][:-5]
    with pytest.raises(ValueError):
        duty.tank_swings(t, data)


# read_round

def write_round(path, fractions):
    t, _ = square(0.5)
    columns = [t] + [square(fraction)[1] for fraction in fractions]
    header = "time " + " ".join(f"v({phase})" for phase in duty.PHASES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_read_round_adds_each_phase_at_its_code(tmp_path):
    write_round(tmp_path / "check_1", [0.47, 0.5, 0.531, 0.49])
    duties = {phase: {8: 45.0} for phase in duty.PHASES}
    duty.read_round(tmp_path, "check_1", [7, 9, 15, 0], 0.9, duties, {phase: {} for phase in duty.PHASES})
    assert duties["clk0"][7] == pytest.approx(47.0, abs=0.02)
    assert duties["clk90"][9] == pytest.approx(50.0, abs=0.02)
    assert duties["clk180"][15] == pytest.approx(53.1, abs=0.02)
    assert duties["clk270"][0] == pytest.approx(49.0, abs=0.02)


def test_read_round_stops_when_a_repeated_code_disagrees(tmp_path):
    write_round(tmp_path / "check_1", [0.47, 0.5, 0.531, 0.49])
    duties = {phase: {8: 50.0} for phase in duty.PHASES}
    duties["clk180"][15] = 53.0
    partners = {phase: {} for phase in duty.PHASES}
    partners["clk180"][15] = 7
    with pytest.raises(SystemExit, match="same mismatch"):
        duty.read_round(tmp_path, "check_1", [7, 9, 15, 0], 0.9, duties, partners)
    with pytest.raises((OSError, ValueError)):
        duty.read_round(tmp_path, "check_2", [7, 9, 15, 0], 0.9, duties, partners)


def test_read_round_compares_a_repeat_only_at_the_same_partner_code(tmp_path):
    # clk180 repeats code 3 while its partner clk0 moves from 3 to 1: a small move is the latch, not a new draw
    write_round(tmp_path / "check_1", [0.5062, 0.5062, 0.49729, 0.4968])
    duties = {phase: {3: 49.78} for phase in duty.PHASES}
    partners = {phase: {3: 3} for phase in duty.PHASES}
    duty.read_round(tmp_path, "check_1", [1, 1, 3, 3], 0.9, duties, partners)
    assert duties["clk180"][3] == pytest.approx(49.78)
    assert duties["clk0"][1] == pytest.approx(50.62, abs=0.02)
    assert partners["clk0"][1] == 3 and partners["clk180"][3] == 3
    # The same move of clk180 with its partner where it was is a disagreement
    write_round(tmp_path / "check_2", [0.4978, 0.4978, 0.49729, 0.4978])
    with pytest.raises(SystemExit, match="clk180 read 49.7"):
        duty.read_round(tmp_path, "check_2", [3, 3, 3, 3], 0.9, duties, partners)


# Deck

def test_converter_deck_wires_each_phase_to_its_tank_nodes():
    class Corner:
        header, netlist, vdd = Path("h.spice"), Path("n.spice"), 1.8

    text = duty.converter_deck(Corner(), 0.35, 1.79)
    assert ("xconvi ip in clk0 clk180 t0_0 t0_1 t0_2 t0_3 t2_0 t2_1 t2_2 t2_3 q0 q1 q2 q3 q0 q1 q2 q3 nbias vdd 0 "
            "cml2cmos") in text
    assert ("xconvq qp qn clk90 clk270 t1_0 t1_1 t1_2 t1_3 t3_0 t3_1 t3_2 t3_3 q0 q1 q2 q3 q0 q1 q2 q3 nbias vdd 0 "
            "cml2cmos") in text
    assert text.count("cml2cmos") == 2
    # Every quadrature trim sits at code 8
    assert "vq3 qs3 0 {supply*1}" in text
    assert all(f"vq{bit} qs{bit} 0 {{supply*0}}" in text for bit in range(3))
    # Q lags I by a quarter of a 3.2 GHz cycle, both around the common mode 10 mV below the supply
    assert ".param supply=1.8 drop=0.0100" in text
    assert "vsqp sqp 0 sin({supply-drop} 0.3500 3.200000e+09 7.812500e-11 0 0)" in text
    assert "vsin sin 0 sin({supply-drop} 0.3500 3.200000e+09 0.000000e+00 0 180)" in text
    assert ".temp" not in text
    assert "trnoise" not in text


def test_converter_deck_at_other_conditions_overrides_the_header():
    class Corner:
        header, netlist, vdd = Path("h.spice"), Path("n.spice"), 1.71

    text = duty.converter_deck(Corner(), 0.25, 1.70, conditions=(27, 1.8))
    lines = text.splitlines()
    # The override follows the header, since the last .temp holds
    assert lines.index(".temp 27") > lines.index('.include "h.spice"')
    assert ".param supply=1.8 drop=0.0100" in text
    assert "vdd vdd 0 {supply}" in text
    assert "when v(clk0)=0.9 " in text


# Duty hold

def test_hold_control_sets_the_temperature_after_each_reset():
    lines = duty.hold_control(8.5e-9)
    for name, (temperature, supply) in duty.HOLD_CONDITIONS.items():
        reset = lines.index(f"alterparam supply={supply}") + 1
        assert lines[reset] == "reset"
        assert lines[reset + 1] == f"option temp={temperature}"
        assert lines[reset + 2].startswith("tran ")
        assert f"wrdata hold_{name} v(clk0) v(clk90) v(clk180) v(clk270)" in lines
    # The first run keeps the deck's own conditions
    assert lines.index("wrdata hold_trim v(clk0) v(clk90) v(clk180) v(clk270)") < lines.index("reset")


HOLD_LOG = """nbias_trim          =  8.642e-01 from=  6.0e-09 to=  8.5e-09
current_trim        = -5.85e-03 from=  6.0e-09 to=  8.5e-09
supply_trim         =  1.8e+00 from=  6.0e-09 to=  8.5e-09
nbias_cold          =  8.47e-01 from=  6.0e-09 to=  8.5e-09
current_cold        = -5.5e-03 from=  6.0e-09 to=  8.5e-09
supply_cold         =  1.89e+00 from=  6.0e-09 to=  8.5e-09
nbias_hot           =  9.11e-01 from=  6.0e-09 to=  8.5e-09
current_hot         = -6.7e-03 from=  6.0e-09 to=  8.5e-09
supply_hot          =  1.71e+00 from=  6.0e-09 to=  8.5e-09
"""


def test_read_hold_log_reads_each_run():
    values = duty.read_hold_log(HOLD_LOG)
    assert values["trim"] == pytest.approx((0.8642, -5.85e-3, 1.8))
    assert values["cold"] == pytest.approx((0.847, -5.5e-3, 1.89))
    assert values["hot"] == pytest.approx((0.911, -6.7e-3, 1.71))


def test_read_hold_log_refuses_a_missing_or_doubled_measure():
    with pytest.raises(ValueError, match="nbias_hot"):
        duty.read_hold_log(HOLD_LOG.replace("nbias_hot ", "nbias_hotx "))
    with pytest.raises(ValueError, match="current_cold"):
        duty.read_hold_log(HOLD_LOG + "current_cold = 1e-3\n")
    with pytest.raises(ValueError):
        duty.read_hold_log(HOLD_LOG.replace("supply_trim         =  1.8e+00", "supply_trim = failed"))


def test_hold_extremes_take_the_lowest_and_highest_phase():
    duties = {"cold": {"clk0": 49.2, "clk90": 50.1, "clk180": 49.6, "clk270": 50.8},
              "hot": {"clk0": 50.9, "clk90": 48.7, "clk180": 50.2, "clk270": 49.9}}
    assert duty.hold_extremes(duties) == {"cold": (49.2, 50.8), "hot": (48.7, 50.9)}
    swapped = {name: dict(reversed(list(values.items()))) for name, values in reversed(list(duties.items()))}
    assert duty.hold_extremes(swapped) == {"cold": (49.2, 50.8), "hot": (48.7, 50.9)}


def test_hold_extremes_refuse_garbled_input():
    good = {phase: 50.0 for phase in duty.PHASES}
    for bad in ({"cold": good}, {"cold": good, "hot": {"clk0": 50.0}}, {"cold": good, "hot": {**good, "clk90": 0.0}},
                {"cold": good, "hot": {**good, "clk90": float("nan")}}, None):
        with pytest.raises(ValueError):
            duty.hold_extremes(bad)


# Trim search in ngspice

def search_deck(percent_at_zero, percent_per_code):
    """Four ideal clocks whose duty follows their code, with the bench's own search block."""
    lines = ["* trim search test", ".param " + " ".join(f"code{index}=8" for index in range(4))]
    for index, phase in enumerate(duty.PHASES):
        high = f"{{({percent_at_zero[index]}{percent_per_code:+}*code{index})/100*{PERIOD}-20p}}"
        lines.append(f"v{phase} {phase} 0 pulse(0 1.8 0.1n 20p 20p {high} {PERIOD})")
        lines.append(f"r{phase} {phase} 0 1k")
    lines += duty.search_control(0.9, duty.DRIVE_SETTLE_S + duty.DRIVE_WINDOW_S)
    return "\n".join(lines + [".end", ""])


def test_search_finds_the_code_nearest_50_and_both_ends(tmp_path):
    print("test: trim search on ideal clocks in ngspice", flush=True)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    # The duty falls as the code rises. Crossings at codes 10 and 3, then duties that stay below and
    # above 50% over the whole range.
    assert not duty.CODE_RAISES_DUTY
    decks.run_deck(tmp_path, "trim", search_deck([60.3, 52.8, 45.0, 80.0], -1.0))
    duties = duty.read_search(tmp_path, 0.9, {phase: {} for phase in duty.PHASES})
    chosen = {phase: duty.nearest_trim(duties[phase]) for phase in duty.PHASES}
    assert chosen == {"clk0": 10, "clk90": 3, "clk180": 0, "clk270": 15}
    assert duties["clk0"][10] == pytest.approx(50.3, abs=0.05)
    assert duties["clk90"][3] == pytest.approx(49.8, abs=0.05)
    assert 11 in duties["clk0"] and 2 in duties["clk90"]
