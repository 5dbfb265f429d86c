"""ngspice log screening."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402

# Lines printed by ngspice-45 on broken decks that still exit 0 in batch mode
FAILURES = [
    "Error: Could not find include file nofile.sp",
    "Undefined parameter [nopar]",
    "Cannot compute substitute",
    "Error: unknown subckt: x1 a b nosub",
    "foo: no such command available in ngspice",
    " meas tran tt when v(a)=5 rise=1 failed!",
    "no simulations run!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-24: trouble with node \"a\"",
    "run simulation(s) aborted",
]

# Lines of a good run that must pass
CLEAN = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Warning : IC on non-existent node - xdivi.outp, ignored",
    "blocks: corner tt: quadrature error at the codes nearest 3.2 GHz",
    "No. of Data Rows : 59",
]


@pytest.mark.parametrize("line", FAILURES)
def test_failure_line_is_caught(line):
    print(f"test: ngspice failure line {line!r}", flush=True)
    assert decks.failed_lines("Circuit: deck\n" + line + "\ndone\n") == [line]


def test_clean_log_passes():
    print("test: warnings of a good run", flush=True)
    assert decks.failed_lines("\n".join(CLEAN)) == []


def test_every_failure_of_a_log_is_listed():
    print("test: two failures in one log", flush=True)
    text = "\n".join([CLEAN[0], FAILURES[1], CLEAN[1], FAILURES[5]])
    assert decks.failed_lines(text) == [FAILURES[1], FAILURES[5]]
