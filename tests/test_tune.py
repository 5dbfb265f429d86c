"""Bank and code search on a synthetic band table."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tune  # noqa: E402

TOP_HZ = 3.70e9
BOTTOM_HZ = 3.00e9
FINE_SHARE = 0.03


class Table:
    """Bands with 1/f^2 linear in the bank code and a compressing fine law, as the tanks show."""

    def __init__(self, curvature=0.0, lead_deg=90.0, odd_even=0.0):
        self.curvature = curvature
        self.lead_deg = lead_deg
        self.odd_even = odd_even
        self.calls = []

    def frequency(self, bank, code):
        inverse = TOP_HZ ** -2 + (BOTTOM_HZ ** -2 - TOP_HZ ** -2) * (bank / 15 + self.curvature * bank * (15 - bank) / 225)
        share = (code + self.odd_even * (code % 2)) / 255
        return inverse ** -0.5 * (1 + FINE_SHARE * (2 * share - share ** 2) + 0.004 * share ** 3)

    def __call__(self, bank, fine, settle, state_run):
        self.calls.append((bank, fine, settle, state_run))
        return {"bank": bank, "fine": fine, "frequency": self.frequency(bank, fine), "drift": 0.0,
                "lead_deg": self.lead_deg, "folder": Path(f"/none/b{bank}_f{fine}"), "state": None}


def target_between(table, bank, code, fraction):
    low, high = table.frequency(bank, code), table.frequency(bank, code + 1)
    return low + fraction * (high - low)


def test_finds_a_known_bank_and_code():
    table = Table()
    target = target_between(table, 7, 100, 0.3)
    print(f"target {target / 1e9:.6f} GHz")
    found = tune.tune(None, target, runner=table)
    print(f"found bank {found['bank']}, code {found['code']:.4f}, {len(table.calls)} runs")
    assert found["bank"] == 7
    assert found["code"] == pytest.approx(100.3, abs=1e-6)
    assert found["bracketed"]
    assert found["gain"] == pytest.approx(table.frequency(7, 101) - table.frequency(7, 100))
    assert found["nearest"]["fine"] == 100
    assert len(table.calls) <= 10
    assert {call[0] for call in table.calls[:2]} == {0, 15}


def test_later_runs_start_from_the_confirming_run():
    table = Table()
    found = tune.tune(None, target_between(table, 7, 100, 0.3), runner=table)
    warm = [call for call in table.calls if call[3] is not None]
    assert len(warm) == len(table.calls) - 3
    assert all(call[3] is found["confirm"] and call[0] == 7 for call in warm)


@pytest.mark.parametrize("bank, code, fraction", [(0, 230, 0.5), (15, 20, 0.25), (3, 140, 0.9)])
def test_other_places_in_the_table(bank, code, fraction):
    table = Table()
    found = tune.tune(None, target_between(table, bank, code, fraction), runner=table)
    assert found["bank"] == bank
    assert found["code"] == pytest.approx(code + fraction, abs=1e-6)


def test_an_odd_even_step_pattern_still_brackets():
    table = Table(odd_even=0.4)
    target = target_between(table, 5, 141, 0.8)
    found = tune.tune(None, target, runner=table)
    print(f"found code {found['code']:.4f} in {len(table.calls)} runs")
    assert found["bank"] == 5
    assert found["code"] == pytest.approx(141.8, abs=1e-6)
    assert found["gain"] == pytest.approx(table.frequency(5, 142) - table.frequency(5, 141))


def test_a_curved_bank_law_takes_a_second_confirming_run():
    table = Table(curvature=0.25)
    target = table.frequency(9, 128)
    first_guess = tune.bank_estimate({"bank": 0, "frequency": table.frequency(0, 128)},
                                     {"bank": 15, "frequency": table.frequency(15, 128)}, target)[0]
    print(f"first estimate {first_guess:.2f} for bank 9")
    assert round(first_guess) != 9
    found = tune.tune(None, target, runner=table)
    assert found["bank"] == 9
    assert found["code"] == pytest.approx(128, abs=1e-6)
    assert [call[0] for call in table.calls if call[1] == tune.MIDDLE_CODE][2:] == [round(first_guess), 9]


@pytest.mark.parametrize("target", [TOP_HZ * (1 + FINE_SHARE) * 1.01, BOTTOM_HZ * 0.99])
def test_a_target_off_either_end_fails(target):
    with pytest.raises(tune.TuneError, match="lies"):
        tune.tune(None, target, runner=Table())


def test_the_other_mode_fails():
    with pytest.raises(tune.TuneError, match="I leading Q"):
        tune.tune(None, 3.3e9, runner=Table(lead_deg=270.0))


def test_interpolate_code_passes_over_a_falling_step():
    runs = [{"fine": code, "frequency": frequency}
            for code, frequency in [(63, 3.200208e9), (64, 3.199873e9), (65, 3.200608e9), (66, 3.201031e9)]]
    assert tune.interpolate_code(runs, 3.2e9) == pytest.approx(64 + 0.127 / 0.735)
    assert tune.interpolate_code(runs, 3.21e9) is None


def test_bank_estimate_from_both_ends():
    low = {"bank": 0, "frequency": 3.6e9}
    high = {"bank": 15, "frequency": 3.0e9}
    target = (3.6e9 ** -2 + (3.0e9 ** -2 - 3.6e9 ** -2) * 6 / 15) ** -0.5
    assert tune.bank_estimate(low, high, target)[0] == pytest.approx(6.0)
    assert tune.bank_estimate(high, low, target)[0] == pytest.approx(6.0)
    with pytest.raises(tune.TuneError):
        tune.bank_estimate({"bank": 0, "frequency": 3.0e9}, {"bank": 15, "frequency": 3.6e9}, 3.3e9)


def test_the_band_deck_saves_only_what_it_reads_unless_it_dumps(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        vdd = 1.8
    quiet = tune.band_deck(Corner, 7, 100, 0, dump=False, settle=5e-9, window=4e-9)
    dumped = tune.band_deck(Corner, 7, 100, 0, dump=True, settle=5e-9, window=4e-9)
    assert ".save v(xpll.ip)" in quiet and "write state.raw" not in quiet
    assert ".save" not in dumped and "write state.raw" in dumped
    assert "tran 1.562500e-12 9.000000e-09 5.000000e-09 1.562500e-12" in quiet
    assert np.isclose(float(quiet.split("vc_bank0 cs_bank0 0 ")[1].split()[0]), 1.8)


def test_the_band_deck_stores_a_record_longer_than_its_window(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        vdd = 1.8
    print("test: a 3 ns window in a 10.5 ns record", flush=True)
    longer = tune.band_deck(Corner, 7, 100, 0, dump=True, settle=8e-9, window=3e-9, record=10.5e-9)
    assert "tran 1.562500e-12 1.100000e-08 5.000000e-10 1.562500e-12" in longer
    # a record longer than the whole run stores it all, and a shorter one than the window the window
    whole = tune.band_deck(Corner, 7, 100, 0, dump=True, settle=8e-9, window=3e-9, record=20e-9)
    assert "tran 1.562500e-12 1.100000e-08 0.000000e+00 1.562500e-12" in whole
    short = tune.band_deck(Corner, 7, 100, 0, dump=True, settle=8e-9, window=3e-9, record=1e-9)
    assert "tran 1.562500e-12 1.100000e-08 8.000000e-09 1.562500e-12" in short


def test_without_refining_the_spread_gives_the_estimate():
    table = Table()
    target = target_between(table, 7, 100, 0.3)
    found = tune.tune(None, target, runner=table, refine=False)
    print(f"estimate {found['code']:.3f} from {len(table.calls)} runs")
    assert len(table.calls) == 6
    assert not found["bracketed"]
    assert found["code"] == pytest.approx(100.3, abs=2.0)
    assert found["confirm"]["fine"] == tune.MIDDLE_CODE


# from_guess

def test_known_codes_give_the_code_from_the_gain():
    table = Table()
    gain = table.frequency(7, 101) - table.frequency(7, 100)
    target = target_between(table, 7, 104, 0.25)
    found, run = tune.from_guess(None, 7, 100, gain, target, runner=table)
    assert len(table.calls) == 1
    assert table.calls[0][2] == tune.CONFIRM_SETTLE_S
    assert found["bank"] == 7
    assert found["code"] == pytest.approx(104.25, abs=0.05)
    assert found["runs"] == [run] and found["nearest"] is run
    # Below the known code the estimate falls below it
    found, _ = tune.from_guess(None, 7, 100, gain, target_between(table, 7, 96, 0.5), runner=table)
    assert found["code"] == pytest.approx(96.5, abs=0.05)


def test_twice_the_gain_halves_the_move():
    table = Table()
    gain = table.frequency(7, 101) - table.frequency(7, 100)
    target = target_between(table, 7, 110, 0.0)
    one, _ = tune.from_guess(None, 7, 100, gain, target, runner=table)
    two, _ = tune.from_guess(None, 7, 100, 2 * gain, target, runner=table)
    assert two["code"] - 100 == pytest.approx((one["code"] - 100) / 2, rel=1e-9)


def test_stale_known_codes_fall_back_to_the_search():
    table = Table()
    gain = table.frequency(7, 101) - table.frequency(7, 100)
    # The target sits in another bank, far beyond the reach
    found, run = tune.from_guess(None, 7, 100, gain, table.frequency(3, 100), runner=table)
    assert found is None
    assert run["bank"] == 7


def test_known_codes_off_the_range_fall_back():
    table = Table()
    gain = table.frequency(7, 101) - table.frequency(7, 100)
    # The estimate is code 260, within the reach but past code 255
    found, _ = tune.from_guess(None, 7, 250, gain, table.frequency(7, 250) + 10 * gain, runner=table, reach=40)
    assert found is None
    found, _ = tune.from_guess(None, 7, 250, gain, table.frequency(7, 250) + 4 * gain, runner=table, reach=40)
    assert found["code"] == pytest.approx(254.0)


def test_known_codes_in_the_other_mode_fall_back():
    table = Table(lead_deg=-90.0)
    found, _ = tune.from_guess(None, 7, 100, 1e5, table.frequency(7, 100), runner=table)
    assert found is None


@pytest.mark.parametrize("gain", [0.0, -1e5, float("nan")])
def test_a_bad_gain_raises(gain):
    with pytest.raises(ValueError):
        tune.from_guess(None, 7, 100, gain, 3.2e9, runner=Table())
