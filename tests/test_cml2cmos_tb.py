"""Input capacitance measurement of the converter testbench."""

import re
import subprocess
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parents[1] / "benches/cml2cmos_tb.sp"


def measurement_deck(inp_load, inn_load):
    """The testbench's drive and capacitance measures around plain loads in place of the converter."""
    text = TB.read_text()
    keep = [line for line in text.splitlines()
            if line.startswith((".param", "vref", "vip", "vin", "rsp", "rsn", "bcos", "bsin"))
            or re.match(r"\.meas tran (vc|vs|ic|is)[pn] ", line) or line.startswith(".meas tran cin_ff")]
    return "\n".join(["* cin_ff test", *keep, f"xloadp inp vdd {inp_load}", f"xloadn inn vdd {inn_load}",
                      ".subckt c10 a b", "c1 a b 10f", ".ends", ".subckt c5 a b", "c1 a b 5f", ".ends",
                      ".subckt r2k a b", "r1 a b 2k", ".ends",
                      ".tran 1p 8n 0 1p", ".control", "set num_threads=1", "run", ".endc", ".end", ""])


def cin(tmp_path, inp_load, inn_load):
    deck = tmp_path / "cin.sp"
    deck.write_text(measurement_deck(inp_load, inn_load))
    print(f"test: cin_ff with {inp_load} on inp and {inn_load} on inn", flush=True)
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    found = re.search(r"^cin_ff\s*=\s*(\S+)", log, re.M)
    assert found, log[-2000:]
    return float(found[1])


def test_cin_adds_both_inputs(tmp_path):
    assert cin(tmp_path, "c10", "c5") == pytest.approx(15.0, rel=0.02)
    assert cin(tmp_path, "c5", "c10") == pytest.approx(15.0, rel=0.02)
    assert cin(tmp_path, "c10", "c10") == pytest.approx(20.0, rel=0.02)


def test_cin_of_a_resistor_is_near_zero(tmp_path):
    assert abs(cin(tmp_path, "r2k", "r2k")) < 0.3


def test_cin_fails_without_a_drive(tmp_path):
    deck = tmp_path / "cin.sp"
    deck.write_text(measurement_deck("c10", "c5").replace("\nvin ", "\n* vin "))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert "unknown controlling source vin" in log
    assert re.search(r"^cin_ff\s*=\s*[-\d.]", log, re.M) is None
