"""ngspice log screening."""

import sys
import types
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


# Shared ngspice slots

def test_slot_count_reads_a_whole_number():
    assert decks.slot_count(None) is None
    assert decks.slot_count(" ") is None
    assert decks.slot_count("2") == 2
    for bad in ("0", "-1", "two", "1.5"):
        with pytest.raises(SystemExit, match="SPICE_SLOTS"):
            decks.slot_count(bad)


def test_slots_are_taken_one_a_run_until_none_is_free(tmp_path):
    print("test: two slots, three takers", flush=True)
    first = decks.take_slot(tmp_path, 2)
    second = decks.take_slot(tmp_path, 2)
    assert Path(first.name).name == "slot0" and Path(second.name).name == "slot1"
    assert decks.take_slot(tmp_path, 2) is None
    first.close()
    again = decks.take_slot(tmp_path, 2)
    assert Path(again.name).name == "slot0"
    again.close()
    second.close()


def test_a_held_slot_is_released_after_the_run(tmp_path):
    with decks.spice_slot(1, tmp_path) as held:
        assert held is not None
        assert decks.take_slot(tmp_path, 1) is None
    free = decks.take_slot(tmp_path, 1)
    assert free is not None
    free.close()


def test_no_slot_is_taken_without_a_count(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_SLOTS", raising=False)
    with decks.spice_slot(folder=tmp_path) as held:
        assert held is None
    assert not any(tmp_path.iterdir())


def test_fine_steps_follow_each_other_on_every_fine_line():
    corner = types.SimpleNamespace(vdd=1.8)
    print("test: static_codes with fine steps 127 to 128 at 20 ns and back at 26 ns", flush=True)
    text = decks.static_codes(corner, 8, 127, 0, [(128, 20e-9, 50e-12), (127, 26e-9, 50e-12)])
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vc_fine7"] == ("vc_fine7 cs_fine7 0 pwl(0 0.0 2.000000e-08 0.0 2.005000e-08 1.8 "
                                 "2.600000e-08 1.8 2.605000e-08 0.0)")
    assert lines["vc_fine0"] == ("vc_fine0 cs_fine0 0 pwl(0 1.8 2.000000e-08 1.8 2.005000e-08 0.0 "
                                 "2.600000e-08 0.0 2.605000e-08 1.8)")
    assert lines["vc_bank3"] == "vc_bank3 cs_bank3 0 1.8"


def test_fine_steps_out_of_order_are_refused():
    corner = types.SimpleNamespace(vdd=1.8)
    with pytest.raises(ValueError):
        decks.static_codes(corner, 8, 127, 0, [(128, 26e-9, 50e-12), (127, 20e-9, 50e-12)])
    with pytest.raises(ValueError):
        decks.static_codes(corner, 8, 127, 0, [(128, 20e-9, 50e-12), (127, 20.01e-9, 50e-12)])
