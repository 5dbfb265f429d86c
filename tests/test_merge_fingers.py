"""Finger merge of the extracted core."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def params(fields):
    return {key: float(value) for key, _, value in (field.partition("=") for field in fields[6:])}


# Parallel fingers

def test_fingers_in_both_orders_become_one_device():
    lines = [
        ".subckt core a b s vss",
        f"X0 a b s vss {NFET} ad=0.4 pd=3 as=0.1 ps=1 w=3 l=0.15",
        f"X1 s b a vss {NFET} ad=0.2 pd=2 as=0.8 ps=5 w=3 l=0.15",
        f"X2 a b s vss {NFET} ad=0.4 pd=3 as=0.1 ps=1 w=3 l=0.15",
        "C0 a vss 1e-15",
        ".ends",
    ]
    merged = merge_fingers.merge(lines)
    (device,) = devices(merged)
    assert device[1:5] == ["a", "b", "s", "vss"]
    values = params(device)
    assert values["w"] == pytest.approx(9)
    assert values["nf"] == 3
    assert values["ad"] == pytest.approx(0.4 + 0.8 + 0.4)
    assert values["as"] == pytest.approx(0.1 + 0.2 + 0.1)
    assert values["pd"] == pytest.approx(3 + 5 + 3)
    assert values["ps"] == pytest.approx(1 + 2 + 1)
    assert "C0 a vss 1e-15" in merged


def test_other_gate_length_or_width_stays_apart():
    lines = [
        ".subckt core a b c s vss",
        f"X0 a b s vss {NFET} w=3 l=0.15",
        f"X1 a c s vss {NFET} w=3 l=0.15",
        f"X2 a b s vss {NFET} w=3 l=0.3",
        f"X3 a b s vss {NFET} w=2 l=0.15",
        ".ends",
    ]
    found = devices(merge_fingers.merge(lines))
    assert len(found) == 4
    assert all(params(device)["nf"] == 1 for device in found)


def test_other_lines_pass_unchanged():
    lines = [
        "* title",
        ".subckt core a b vss",
        "X5 a b vss sky130_fd_pr__res_high_po w=1 l=0.8",
        "X6 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
        ".ends",
    ]
    assert merge_fingers.merge(lines) == lines


# Garbled input

@pytest.mark.parametrize("lines", [
    [".subckt core a vss", f"X0 a a a vss {NFET} w=3 l=0.15"],
    [".ends"],
    [".subckt core a vss", f"X0 a a a vss {NFET} w=three l=0.15", ".ends"],
    [".subckt core a vss", f"X0 a a a vss {NFET} w=3", ".ends"],
    [".subckt core a vss", f"X0 a a a vss {NFET} w=30 l=0.15 nf=10", ".ends"],
    [".subckt core a vss", f"X0 a a a vss {NFET} w=3 l", ".ends"],
])
def test_garbled_netlists_fail(lines):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
