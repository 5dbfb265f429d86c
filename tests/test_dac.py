"""DAC bench measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dac  # noqa: E402

LSB = 5e-6


# transfer

def test_ideal_ramp_has_no_error():
    law = dac.transfer(3e-3 + LSB * np.arange(256))
    assert law["span"] == pytest.approx(255 * LSB)
    assert law["lsb"] == pytest.approx(LSB)
    assert np.max(np.abs(law["dnl"])) < 1e-9
    assert np.max(np.abs(law["inl"])) < 1e-9


def test_double_step_at_the_carry():
    values = LSB * np.arange(256)
    values[128:] += LSB
    law = dac.transfer(values)
    # The end points span 256 steps over 255 codes
    assert law["lsb"] == pytest.approx(256 * LSB / 255)
    assert law["dnl"][127] == pytest.approx(2 * 255 / 256 - 1)
    assert dac.worst(law["dnl"]) == (pytest.approx(2 * 255 / 256 - 1), 127)


def test_missing_step_is_minus_one():
    values = LSB * np.arange(256, dtype=float)
    values[64:] -= LSB
    law = dac.transfer(values)
    assert law["dnl"][63] == pytest.approx(-1.0)


def test_twice_the_current_is_twice_the_span():
    one = dac.transfer(LSB * np.arange(256))
    two = dac.transfer(2 * LSB * np.arange(256))
    assert two["span"] == pytest.approx(2 * one["span"])
    assert np.allclose(two["dnl"], one["dnl"])


def test_a_falling_output_has_a_negative_span():
    law = dac.transfer(2.5e-3 - LSB * np.arange(256))
    assert law["span"] == pytest.approx(-255 * LSB)
    assert np.max(np.abs(law["dnl"])) < 1e-9


@pytest.mark.parametrize("values", [[1.0, 2.0], [[1.0, 2.0, 3.0]], [1.0, np.nan, 3.0], [1.0, 1.0, 1.0]])
def test_bad_transfer_raises(values):
    with pytest.raises(ValueError):
        dac.transfer(values)


# worst and span_extremes

def test_worst_keeps_the_sign_in_both_orders():
    assert dac.worst([0.1, -0.3]) == (-0.3, 1)
    assert dac.worst([-0.3, 0.1]) == (-0.3, 0)
    assert dac.worst([0.3, -0.1]) == (0.3, 0)


@pytest.mark.parametrize("values", [[], [0.1, np.nan]])
def test_worst_of_bad_values_raises(values):
    with pytest.raises(ValueError):
        dac.worst(values)


def test_span_extremes_in_both_orders():
    assert dac.span_extremes({"csi": 1.2e-3, "csq": 1.4e-3}) == (1.2e-3, 1.4e-3)
    assert dac.span_extremes({"csi": 1.4e-3, "csq": 1.2e-3}) == (1.2e-3, 1.4e-3)


@pytest.mark.parametrize("spans", [{}, {"csi": np.nan}])
def test_span_extremes_of_nothing_raises(spans):
    with pytest.raises(ValueError):
        dac.span_extremes(spans)


# read_currents

def sweep_text(codes=256, names=("csi", "ti"), value=lambda net, code: -(1e-3 + code * LSB)):
    header = " ".join(f"v-sweep i(vhold_{net})" for net in names)
    rows = [" ".join(f"{code:.8e} {value(net, code):.8e}" for net in names) for code in range(codes)]
    return "\n".join([header, *rows]) + "\n"


def test_currents_are_read_into_the_outputs():
    currents = dac.read_currents(sweep_text(), ["csi", "ti"], 256)
    assert currents["csi"][0] == pytest.approx(1e-3)
    assert currents["csi"][255] == pytest.approx(1e-3 + 255 * LSB)
    assert len(currents["ti"]) == 256


def test_each_output_keeps_its_own_column():
    text = sweep_text(value=lambda net, code: -(1e-3 if net == "csi" else 2e-3))
    currents = dac.read_currents(text, ["ti", "csi"], 256)
    assert currents["csi"][7] == pytest.approx(1e-3)
    assert currents["ti"][7] == pytest.approx(2e-3)


def test_a_missing_output_column_fails():
    with pytest.raises(ValueError, match="no column"):
        dac.read_currents(sweep_text(names=("csi",)), ["csi", "ti"], 256)


def test_a_short_sweep_fails():
    with pytest.raises(ValueError):
        dac.read_currents(sweep_text(codes=200), ["csi", "ti"], 256)


def test_codes_out_of_order_fail():
    lines = sweep_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    with pytest.raises(ValueError, match="in order"):
        dac.read_currents("\n".join(lines), ["csi", "ti"], 256)


def test_a_garbled_value_fails():
    lines = sweep_text().splitlines()
    lines[10] = lines[10].replace("e-03", "e-0x", 1)
    with pytest.raises(ValueError):
        dac.read_currents("\n".join(lines), ["csi", "ti"], 256)


def test_an_empty_file_fails():
    with pytest.raises(ValueError):
        dac.read_currents("", ["csi"], 256)


@pytest.mark.parametrize("temperature, options", [(-40, [".option noopiter"]), (27, []), (125, []), (None, [])])
def test_only_a_cold_sweep_skips_plain_newton(temperature, options):
    print(f"sweep options at {temperature} C")
    assert dac.sweep_options(temperature) == options


def test_a_garbled_temperature_fails():
    with pytest.raises((ValueError, TypeError)):
        dac.sweep_options(float("nan"))
    with pytest.raises((ValueError, TypeError)):
        dac.sweep_options("cold")
