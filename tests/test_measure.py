"""Loop bench measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

# Made by ngspice-45 from tests/cases/wrdata_sine.cir (1 GHz unit sine, 1.8 V into 1 kOhm)
SINE_CASE = Path(__file__).parent / "cases" / "wrdata_sine.txt"

PS = 1e-12


def sine(frequency, phase, start=0.0, stop=10e-9, points=4001):
    t = np.linspace(start, stop, points)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def write(path, text):
    path.write_text(text)
    return path


# read_wrdata

def test_read_ngspice_file():
    data = measure.read_wrdata(SINE_CASE, ["v(in)", "i(vsup)"])
    assert set(data) == {"time", "v(in)", "i(vsup)"}
    assert data["time"].size == 158
    assert data["time"][-1] == pytest.approx(3e-9)
    assert np.allclose(data["i(vsup)"], -1.8e-3)

    rises = measure.crossings(data["time"], data["v(in)"], 0.5, "rise")
    assert np.allclose(rises, (np.arange(3) + 1 / 12) * 1e-9, atol=1 * PS)
    assert measure.frequency(rises) == pytest.approx(1e9, rel=1e-3)


def test_read_pairs_without_header(tmp_path):
    path = write(tmp_path / "plain.txt", " 0 1 0 -2 \n 1e-9 3 1e-9 -4 \n 2e-9 5 2e-9 -6 \n\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert np.array_equal(data["time"], [0, 1e-9, 2e-9])
    assert np.array_equal(data["a"], [1, 3, 5])
    assert np.array_equal(data["b"], [-2, -4, -6])


def test_read_single_scale(tmp_path):
    path = write(tmp_path / "single.txt", " time a b\n 0 1 -2\n 1e-9 3 -4\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert np.array_equal(data["a"], [1, 3])
    assert np.array_equal(data["b"], [-2, -4])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time a time b\n",
        " 0 1 0 2\n 1e-9 3 1e-9\n",
        " 0 1 0 2\n 1e-9 3 1e-9 x\n",
        " 0 1 0 2\n 1e-9 nan 1e-9 4\n",
        " 0 1 0 2\n 1e-9 3 2e-9 4\n",
        " 0 1 0 2\n 0 3 0 4\n",
        " 1e-9 1 1e-9 2\n 0 3 0 4\n",
        " 0 1 0 2 0 5\n 1e-9 3 1e-9 4 1e-9 6\n",
        " time b time a\n 0 1 0 2\n",
        " time a b b\n 0 1 0 2\n",
    ],
    ids=[
        "empty", "header only", "short row", "non-number", "nan",
        "time columns differ", "repeated time", "time backwards",
        "extra vector", "swapped header", "bad header",
    ],
)
def test_read_garbled_raises(tmp_path, text):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("names", [[], ["a", "a"], ["time", "a"], [""]])
def test_read_bad_names_raise(tmp_path, names):
    path = write(tmp_path / "ok.txt", " 0 1 0 2\n 1e-9 3 1e-9 4\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, names)


# crossings

def test_crossings_rise_and_fall():
    frequency = 1e9
    phase = 0.3
    t, v = sine(frequency, phase)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")

    # Zero crossings of sin(wt + phase) rise at t = (k - phase / 2pi) / f
    first_rise = (1 - phase / (2 * np.pi)) / frequency
    assert rises.size == 10 and falls.size == 10
    assert np.allclose(rises, first_rise + np.arange(10) / frequency, atol=0.05 * PS)
    assert np.allclose(falls, first_rise - 0.5 / frequency + np.arange(10) / frequency, atol=0.05 * PS)


def test_crossings_level_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 2.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.125])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])


def test_crossings_sample_on_level():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, -1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, v, 0.0, "rise"), [1.0, 3.0])
    assert np.allclose(measure.crossings(t, v, 0.0, "fall"), [1.0])


def test_crossings_none():
    t = np.linspace(0, 1, 11)
    assert measure.crossings(t, np.ones(11), 0.5, "fall").size == 0


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        ([0, 1, 1, 2], [0, 1, 0, 1], 0.5, "rise"),
        ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
        ([0, 1, 2], [0, 1], 0.5, "rise"),
        ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
        ([], [], 0.5, "rise"),
        ([0, 1], [0, 1], np.nan, "rise"),
        ([0, 1], [0, 1], 0.5, "up"),
        ([0, 1], ["a", "b"], 0.5, "rise"),
    ],
    ids=["repeated time", "time backwards", "length", "nan", "empty", "nan level", "edge name", "text"],
)
def test_crossings_garbled_raises(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# frequency

def test_frequency_known():
    period = 1 / 3.2e9
    jitter = np.tile([2 * PS, -2 * PS], 20)
    edges = 5e-9 + np.arange(40) * period + jitter
    assert measure.frequency(edges) == pytest.approx(3.2e9, rel=1e-4)
    assert measure.frequency(edges[::2]) == pytest.approx(1.6e9, rel=1e-4)


@pytest.mark.parametrize(
    "times",
    [[], [0.0, 1e-9], [0, 2e-9, 1e-9], [0, 1e-9, 1e-9], [0, np.nan, 2e-9]],
    ids=["empty", "two edges", "backwards", "repeated", "nan"],
)
def test_frequency_bad_raises(times):
    with pytest.raises(ValueError):
        measure.frequency(times)


# phase_errors

def test_phase_errors_sign_and_pairing():
    reference = np.arange(8) * 10e-9
    expected = np.array([-15, 12, -3, 0, 4.5, -20, 18, 1]) * PS
    feedback = reference + expected
    assert np.allclose(measure.phase_errors(reference, feedback), expected, atol=1e-6 * PS)

    # Ignore fb edges out of reach before and after
    padded = np.concatenate(([-20e-9], feedback, [90e-9]))
    assert np.allclose(measure.phase_errors(reference, padded), expected, atol=1e-6 * PS)


def test_phase_errors_large_offset_keeps_sign():
    reference = np.arange(5) * 10e-9
    assert np.allclose(measure.phase_errors(reference, reference + 4.9e-9), 4.9e-9)
    assert np.allclose(measure.phase_errors(reference, reference - 4.9e-9), -4.9e-9)


def test_phase_errors_slip_raises():
    reference = np.arange(6) * 10e-9
    feedback = np.delete(reference + 2 * PS, 3)
    with pytest.raises(ValueError, match="slip"):
        measure.phase_errors(reference, feedback)
    with pytest.raises(ValueError, match="slip"):
        measure.phase_errors(reference, reference + 5.1e-9)


def test_phase_errors_out_of_reach_raises():
    reference = np.array([0, 10, 20]) * 1e-9
    feedback = np.array([2 * PS, 10e-9 + 2 * PS, 25.5e-9])
    with pytest.raises(ValueError, match="no fb edge"):
        measure.phase_errors(reference, feedback)


def test_phase_errors_shared_edge_raises():
    reference = np.array([0, 10, 20, 30, 34]) * 1e-9
    feedback = np.array([0, 10, 20, 32]) * 1e-9
    with pytest.raises(ValueError, match="share"):
        measure.phase_errors(reference, feedback)


@pytest.mark.parametrize(
    "reference, feedback",
    [([0.0], [0.0]), ([0, 1e-8], []), ([1e-8, 0], [0, 1e-8]), ([0, 1e-8], [np.nan, 1e-8])],
    ids=["one reference edge", "no fb", "backwards", "nan"],
)
def test_phase_errors_bad_raises(reference, feedback):
    with pytest.raises(ValueError):
        measure.phase_errors(reference, feedback)


# cycle_counts

def test_cycle_counts_known():
    period = 1 / 3.2e9
    oscillator = np.arange(200) * period + 0.1 * period
    feedback = oscillator[[1, 33, 65, 97]] + 40 * PS
    assert measure.cycle_counts(oscillator, feedback).tolist() == [32, 32, 32]


@pytest.mark.parametrize("picks, counts", [([1, 32, 65], [31, 33]), ([1, 34, 65], [33, 31])])
def test_cycle_counts_unequal_both_orders(picks, counts):
    oscillator = np.arange(100) * 1e-9
    feedback = oscillator[picks] + 0.2e-9
    assert measure.cycle_counts(oscillator, feedback).tolist() == counts


def test_cycle_counts_edge_on_boundary():
    oscillator = np.arange(10) * 1.0
    assert measure.cycle_counts(oscillator, [2.0, 5.5]).tolist() == [4]
    assert measure.cycle_counts(oscillator, [1.5, 5.0]).tolist() == [3]


@pytest.mark.parametrize(
    "oscillator, feedback",
    [
        (np.arange(10.0), [0.0, 5.0]),
        (np.arange(10.0), [5.0, 9.5]),
        (np.arange(10.0), [5.0]),
        ([], [1.0, 2.0]),
        ([0, 2, 1, 3], [0.5, 2.5]),
    ],
    ids=["starts before oscillator", "ends after oscillator", "one fb edge", "no oscillator", "backwards"],
)
def test_cycle_counts_bad_raises(oscillator, feedback):
    with pytest.raises(ValueError):
        measure.cycle_counts(oscillator, feedback)


# peak_to_peak

@pytest.mark.parametrize("values", [[1.0, 5.0, -2.0, 0.5], [0.5, -2.0, 5.0, 1.0]])
def test_peak_to_peak_both_orders(values):
    assert measure.peak_to_peak(values) == pytest.approx(7.0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]], ids=["empty", "nan", "2-D"])
def test_peak_to_peak_bad_raises(values):
    with pytest.raises(ValueError):
        measure.peak_to_peak(values)


# lock_decision

def locked_pattern(cycles=40):
    early = np.tile([1, 1, 0, 0], cycles // 4)
    errors = np.where(early == 1, -1.5 * PS, 1.5 * PS)
    return errors, early


def test_lock_decision_locked():
    errors, early = locked_pattern()
    locked, details = measure.lock_decision(errors, early)
    assert locked
    assert details["early_high"] == 16 and details["early_low"] == 16
    assert details["pp_s"] == pytest.approx(3 * PS)


def test_lock_decision_uses_last_window():
    errors, early = locked_pattern(48)
    errors[:16] = np.linspace(-200, 200, 16) * PS
    early[:16] = 1
    assert measure.lock_decision(errors, early)[0]
    assert not measure.lock_decision(errors, early, window=40)[0]


@pytest.mark.parametrize("where", [0, -1], ids=["peak first", "peak last"])
def test_lock_decision_wide_error_both_orders(where):
    errors, early = locked_pattern(32)
    errors[where] = 9 * PS if where == 0 else -9 * PS
    locked, details = measure.lock_decision(errors, early)
    assert not locked
    assert details["pp_s"] == pytest.approx(10.5 * PS)


def test_lock_decision_just_under_limit():
    errors, early = locked_pattern(32)
    errors[5] = 8 * PS
    assert measure.lock_decision(errors, early)[0]


@pytest.mark.parametrize("value", [1, 0], ids=["early high", "early low"])
def test_lock_decision_needs_both_signs(value):
    errors, early = locked_pattern(32)
    early[:] = value
    early[[3, 9, 20]] = 1 - value
    locked, details = measure.lock_decision(errors, early)
    assert not locked
    assert min(details["early_high"], details["early_low"]) == 3

    early[27] = 1 - value
    assert measure.lock_decision(errors, early)[0]


@pytest.mark.parametrize(
    "errors, early, window",
    [
        (np.zeros(31), np.tile([0, 1], 16)[:31], 32),
        (np.zeros(32), np.tile([0, 1], 15), 32),
        (np.zeros(32), np.full(32, 0.5), 32),
        (np.full(32, np.nan), np.tile([0, 1], 16), 32),
        (np.zeros(32), np.tile([0, 1], 16), 4),
        (np.zeros(32), np.tile([0, 1], 16), 16.5),
    ],
    ids=["short", "length mismatch", "early not logic", "nan", "window too small", "window not integer"],
)
def test_lock_decision_bad_raises(errors, early, window):
    with pytest.raises(ValueError):
        measure.lock_decision(errors, early, window=window)


# sign_check

def test_sign_check_good():
    errors = np.array([-5, 5, -1, 1, 3, -2]) * PS
    early = np.array([1, 0, 0, 1, 0, 1])
    ok, checked, bad = measure.sign_check(errors, early, 1 - early)
    assert ok and checked == 4 and bad == []


@pytest.mark.parametrize("index", [0, 1], ids=["fb behind", "fb ahead"])
def test_sign_check_wrong_sign(index):
    errors = np.array([5, -5, 4, -4]) * PS
    early = np.array([0, 1, 0, 1])
    early[index] ^= 1
    ok, checked, bad = measure.sign_check(errors, early, 1 - early)
    assert not ok and checked == 4 and bad == [index]


def test_sign_check_wrong_p():
    errors = np.array([5, -5, 4, -4]) * PS
    early = np.array([0, 1, 0, 1])
    p_next = 1 - early
    p_next[2] = 0
    ok, checked, bad = measure.sign_check(errors, early, p_next)
    assert not ok and bad == [2]

    # Flag p copied from early rather than inverted
    ok, checked, bad = measure.sign_check(errors, early, early)
    assert not ok and bad == [0, 1, 2, 3]


def test_sign_check_nothing_to_check():
    errors = np.array([1, -1, 0.5]) * PS
    early = np.array([1, 0, 1])
    ok, checked, bad = measure.sign_check(errors, early, 1 - early)
    assert not ok and checked == 0 and bad == []


@pytest.mark.parametrize(
    "errors, early, p_next, threshold",
    [
        ([], [], [], 2 * PS),
        ([5 * PS, -5 * PS], [0], [1], 2 * PS),
        ([5 * PS, -5 * PS], [0, 1], [1], 2 * PS),
        ([5 * PS, -5 * PS], [0, 2], [1, 0], 2 * PS),
        ([5 * PS, np.nan], [0, 1], [1, 0], 2 * PS),
        ([5 * PS, -5 * PS], [0, 1], [1, 0], -1 * PS),
    ],
    ids=["empty", "early short", "p short", "early not logic", "nan", "negative threshold"],
)
def test_sign_check_bad_raises(errors, early, p_next, threshold):
    with pytest.raises(ValueError):
        measure.sign_check(errors, early, p_next, threshold_s=threshold)


# average_power

def test_average_power_constant():
    t = np.linspace(0, 1e-6, 11)
    current = np.full(11, -10e-3)
    assert measure.average_power(t, current, 1.8, 0, 1e-6) == pytest.approx(18e-3)
    assert measure.average_power(t, -current, 1.8, 0, 1e-6) == pytest.approx(-18e-3)


def test_average_power_window_between_samples():
    t = np.linspace(0, 1e-6, 5)
    current = -np.linspace(0, 20e-3, 5)
    assert measure.average_power(t, current, 1.8, 0.3e-6, 0.7e-6) == pytest.approx(18e-3)
    assert measure.average_power(t, current, 1.8, 0.0, 0.5e-6) == pytest.approx(9e-3)


def test_average_power_pulse_tail():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-6
    current = np.array([0.0, -30e-3, 0.0, 0.0])
    assert measure.average_power(t, current, 1.8, 1.5e-6, 2.5e-6) == pytest.approx(1.8 * 3.75e-3)


def test_average_power_step_both_orders():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0]) * 1e-6
    rising = np.array([-10e-3, -10e-3, -30e-3, -30e-3])
    falling = rising[::-1]
    assert measure.average_power(t, rising, 1.8, 0, 3e-6) == pytest.approx(1.8 * (10 + 60) / 3 * 1e-3, rel=1e-3)
    assert measure.average_power(t, falling, 1.8, 0, 3e-6) == pytest.approx(1.8 * (30 + 20) / 3 * 1e-3, rel=1e-3)


@pytest.mark.parametrize(
    "t, current, vdd, t0, t1",
    [
        ([0, 1e-6], [-1e-3, -1e-3], 1.8, -1e-9, 1e-6),
        ([0, 1e-6], [-1e-3, -1e-3], 1.8, 0, 1.1e-6),
        ([0, 1e-6], [-1e-3, -1e-3], 1.8, 5e-7, 5e-7),
        ([0, 1e-6], [-1e-3, -1e-3], 1.8, 6e-7, 5e-7),
        ([0, 1e-6], [-1e-3], 1.8, 0, 1e-6),
        ([1e-6, 0], [-1e-3, -1e-3], 1.8, 0, 1e-6),
        ([0, 1e-6], [-1e-3, np.nan], 1.8, 0, 1e-6),
        ([0, 1e-6], [-1e-3, -1e-3], 0.0, 0, 1e-6),
        ([0, 1e-6], [-1e-3, -1e-3], np.nan, 0, 1e-6),
        ([], [], 1.8, 0, 1e-6),
    ],
    ids=[
        "starts early", "ends late", "empty window", "reversed window", "length",
        "backwards", "nan", "zero supply", "nan supply", "empty",
    ],
)
def test_average_power_bad_raises(t, current, vdd, t0, t1):
    with pytest.raises(ValueError):
        measure.average_power(t, current, vdd, t0, t1)


# step_sign_check

def step_case():
    errors = np.array([100, 93, 86, -4, 5, 80]) * PS
    early = [0, 0, 0, 1, 0, 0]
    fine_next = [106, 106, 106, 94, 106, 106]
    return errors, early, fine_next


def test_step_sign_check_good():
    errors, early, fine_next = step_case()
    assert measure.step_sign_check(errors, early, fine_next, 100.4) == (True, 6, [])


@pytest.mark.parametrize("index", [0, 3])
def test_step_sign_check_swapped_early(index):
    errors, early, fine_next = step_case()
    early[index] = 1 - early[index]
    ok, _, bad = measure.step_sign_check(errors, early, fine_next, 100.4)
    assert not ok and index in bad


def test_step_sign_check_code_moved_the_wrong_way():
    errors, early, fine_next = step_case()
    fine_next[3] = 106
    ok, _, bad = measure.step_sign_check(errors, early, fine_next, 100.4)
    assert not ok and bad == [3]


def test_step_sign_check_small_error_checks_the_code_only():
    errors, early, fine_next = step_case()
    errors[3] = 1 * PS
    assert measure.step_sign_check(errors, early, fine_next, 100.4) == (True, 5, [])


def test_step_sign_check_bad_raises():
    errors, early, fine_next = step_case()
    with pytest.raises(ValueError):
        measure.step_sign_check(errors, early, fine_next[:-1], 100.4)
    with pytest.raises(ValueError):
        measure.step_sign_check(errors, [0, 0, 0, 2, 0, 0], fine_next, 100.4)
    with pytest.raises(ValueError):
        measure.step_sign_check(errors, early, fine_next, float("nan"))


# agreement_pct

def test_agreement_pct_known_answer():
    assert measure.agreement_pct(-60 * PS, -66 * PS) == pytest.approx(10.0)
    assert measure.agreement_pct(-60 * PS, -54 * PS) == pytest.approx(10.0)


def test_agreement_pct_is_relative_to_the_transistors():
    assert measure.agreement_pct(-30 * PS, -60 * PS) == pytest.approx(100.0)
    assert measure.agreement_pct(-60 * PS, -30 * PS) == pytest.approx(50.0)


def test_agreement_pct_opposite_sign_is_over_100():
    assert measure.agreement_pct(-60 * PS, 60 * PS) == pytest.approx(200.0)


def test_agreement_pct_bad_raises():
    with pytest.raises(ValueError):
        measure.agreement_pct(0.0, -60 * PS)
    with pytest.raises(ValueError):
        measure.agreement_pct("x", -60 * PS)


# lock_failure

def test_lock_failure_names_a_one_sided_window():
    errors = np.linspace(40, 1, 40) * PS
    early = [0] * 40
    locked, details = measure.lock_decision(errors, early, 32)
    assert not locked
    text = measure.lock_failure(details, errors, early)
    print(text)
    assert "early was low in 32 of the last 32" in text
    assert "ps over the window" in text
    assert "-1.000 ps a cycle" in text


def test_lock_failure_names_a_wide_window_only():
    errors = np.array([12, -12] * 20) * PS
    early = [0, 1] * 20
    locked, details = measure.lock_decision(errors, early, 32)
    text = measure.lock_failure(details, errors, early)
    assert not locked and "walking" not in text and "24.00 ps over the window" in text


def test_core_source_reads_the_cells_heading(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "cells.spice").write_text("* The cells of bench osc\n* qvco_core, extracted by the project\n"
                                           "* qvco_core\n.subckt qvco_core ip in\n.ends\n* coil\n")
    schematic = tmp_path / "schematic"
    schematic.mkdir()
    (schematic / "cells.spice").write_text("* The cells of bench osc\n* qvco_core\n.subckt qvco_core ip in\n.ends\n"
                                           "* coil, extracted by the project\n")
    assert measure.core_source(extracted) == "extracted core"
    assert measure.core_source(schematic) == "schematic"


def test_core_source_fails_without_the_core(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.core_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench div\n* cml_div2\n")
    with pytest.raises(ValueError, match="names no qvco_core"):
        measure.core_source(tmp_path)


# integrated_jitter

SAMPLE_HZ = 100e6
CYCLES = 1 << 16


def tone(frequency, amplitude=1 * PS, cycles=CYCLES):
    k = np.arange(cycles)
    return amplitude * np.sin(2 * np.pi * frequency * k / SAMPLE_HZ + 0.3)


def test_jitter_of_a_tone_in_the_band():
    rms, offsets, levels = measure.integrated_jitter(tone(1.234e6), SAMPLE_HZ, 10e3, 50e6)
    assert rms == pytest.approx(PS / np.sqrt(2), rel=0.02)
    assert offsets[np.argmax(levels)] == pytest.approx(1.234e6, abs=SAMPLE_HZ / 16384)


def test_jitter_of_a_tone_outside_the_band():
    assert measure.integrated_jitter(tone(30e6), SAMPLE_HZ, 10e3, 10e6)[0] < 0.01 * PS
    assert measure.integrated_jitter(tone(30e3), SAMPLE_HZ, 1e6, 50e6)[0] < 0.01 * PS


def test_jitter_adds_two_tones_in_either_order():
    pair = tone(2e6, 2 * PS) + tone(20e6, 1 * PS)
    both = measure.integrated_jitter(pair, SAMPLE_HZ, 10e3, 50e6)[0]
    assert both == pytest.approx(np.sqrt(5 / 2) * PS, rel=0.02)
    assert measure.integrated_jitter(pair, SAMPLE_HZ, 10e3, 10e6)[0] == pytest.approx(np.sqrt(2) * PS, rel=0.02)
    assert measure.integrated_jitter(pair, SAMPLE_HZ, 10e6, 50e6)[0] == pytest.approx(PS / np.sqrt(2), rel=0.02)


def test_jitter_takes_the_band_share_of_white_noise():
    sigma = 1 * PS
    white = np.random.default_rng(7).normal(0, sigma, CYCLES)
    rms = measure.integrated_jitter(white, SAMPLE_HZ, 1e6, 26e6)[0]
    assert rms == pytest.approx(sigma * np.sqrt(0.5), rel=0.03)

    # One-sided S = 2 sigma^2 / fs, so L = (2 pi f0)^2 sigma^2 / fs
    _, _, levels = measure.integrated_jitter(white, SAMPLE_HZ, 10e3, 50e6, carrier_hz=3.2e9)
    expected = 10 * np.log10((2 * np.pi * 3.2e9) ** 2 * sigma ** 2 / SAMPLE_HZ)
    assert 10 * np.log10(np.mean(10 ** (levels / 10))) == pytest.approx(expected, abs=0.3)


def test_jitter_ignores_a_ramp():
    ramp = np.arange(CYCLES) * 1e-15
    assert measure.integrated_jitter(ramp + tone(3e6), SAMPLE_HZ, 10e3, 50e6)[0] == pytest.approx(PS / np.sqrt(2), rel=0.02)


@pytest.mark.parametrize("phase, sample, low, high", [
    ([], SAMPLE_HZ, 10e3, 50e6),
    (np.zeros(2 * 16384 - 1), SAMPLE_HZ, 10e3, 50e6),
    (np.r_[np.zeros(CYCLES - 1), np.nan], SAMPLE_HZ, 10e3, 50e6),
    (["1e-12"] * 3 + ["x"] * (CYCLES - 3), SAMPLE_HZ, 10e3, 50e6),
    (np.zeros((2, CYCLES)), SAMPLE_HZ, 10e3, 50e6),
    (np.zeros(CYCLES), SAMPLE_HZ, 10e3, 60e6),
    (np.zeros(CYCLES), SAMPLE_HZ, 1e6, 1e6),
    (np.zeros(CYCLES), -SAMPLE_HZ, 10e3, 50e6),
    (np.zeros(CYCLES), SAMPLE_HZ, "low", 50e6),
], ids=["empty", "short", "nan", "text", "2-D", "above Nyquist", "no band", "negative rate", "garbled band"])
def test_jitter_bad_raises(phase, sample, low, high):
    with pytest.raises(ValueError):
        measure.integrated_jitter(phase, sample, low, high)


# Divided edge after a state

def test_next_divided_edge_counts_tank_cycles_from_a_known_edge():
    print("test: divided edge after a stop, counted in tank cycles", flush=True)
    period = 1 / 3.2e9
    edges = np.arange(100) * period
    # a divided edge 20 ps after tank edge 10, so the next ones follow tank edges 42, 74, 106
    found = measure.next_divided_edge(edges, 10 * period + 20e-12, 32, 50 * period, 3.2e9)
    assert found == pytest.approx(74 * period + 20e-12, abs=1e-15)
    found = measure.next_divided_edge(edges, 10 * period + 20e-12, 32, 99 * period, 3.2e9)
    assert found == pytest.approx(106 * period + 20e-12, abs=1e-15)


def test_next_divided_edge_follows_a_change_of_frequency():
    print("test: divided edge across a step of the tank frequency", flush=True)
    slow, fast = 1 / 3.1e9, 1 / 3.3e9
    edges = np.concatenate([np.arange(20) * slow, 19 * slow + np.arange(1, 60) * fast])
    found = measure.next_divided_edge(edges, 0.0, 32, edges[40] + 1e-12, 3.3e9)
    assert found == pytest.approx(19 * slow + 45 * fast, abs=1e-15)
    # beyond the last tank edge the count runs on at the given frequency, not the first one
    found = measure.next_divided_edge(edges, 0.0, 32, edges[-1] + 1e-12, 3.3e9)
    assert found == pytest.approx(19 * slow + 77 * fast, abs=1e-15)


@pytest.mark.parametrize("arguments", [
    ([0.0], 0.0, 32, 1e-9, 3.2e9),
    ([0.0, 2e-10, 1e-10], 0.0, 32, 1e-10, 3.2e9),
    ([0.0, 1e-10, 2e-10], 5e-10, 32, 1e-10, 3.2e9),
    ([0.0, 1e-10, 2e-10], 0.0, 0, 1e-10, 3.2e9),
    ([0.0, 1e-10, 2e-10], 0.0, 32, 1e-10, -3.2e9),
    ([0.0, 1e-10, 2e-10], float("nan"), 32, 1e-10, 3.2e9),
    ([0.0, 1e-10, 2e-10], 0.0, 32, -1e-10, 3.2e9),
])
def test_next_divided_edge_refuses_missing_or_garbled_input(arguments):
    print(f"test: divided edge from {arguments}", flush=True)
    with pytest.raises(ValueError):
        measure.next_divided_edge(*arguments)
