"""Tests of the logic bench's log reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

GOOD = """logic_tb: tt lock from enable: locked after 17.4 us
cases_run = 21
failures = 3
unknown_outputs = 0
"""


def test_reads_each_figure():
    assert logic.figures(GOOD) == {"cases_run": 21, "failures": 3, "unknown_outputs": 0}


def test_keeps_failures_apart_from_cases():
    text = GOOD.replace("cases_run = 21", "cases_run = 3").replace("failures = 3", "failures = 21")
    assert logic.figures(text) == {"cases_run": 3, "failures": 21, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    GOOD.replace("unknown_outputs = 0\n", ""),
    GOOD + "failures = 0\n",
    GOOD.replace("failures = 3", "failures = x"),
    GOOD.replace("failures = 3", "failures = -1"),
    GOOD.replace("cases_run = 21", "cases_run = 0"),
    "",
])
def test_rejects_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        logic.figures(text)
