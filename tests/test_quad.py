"""Quad bench measurements."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import quad  # noqa: E402

PERIOD = 1 / 3.2e9


def clocks(offsets_deg, cycles=12, jitter=0.0):
    """Rising edges of the four outputs, each delayed by its offset in degrees."""
    rng = np.random.default_rng(3)
    base = np.arange(cycles) * PERIOD + 0.2e-9
    return {phase: base + offset / 360 * PERIOD + jitter * rng.standard_normal(cycles)
            for phase, offset in zip(quad.PHASES, offsets_deg)}


# pair_phases

def test_ideal_quadrature_gives_90_everywhere():
    phases = quad.pair_phases(clocks([0, 90, 180, 270]), 0)
    for value in phases.values():
        assert value == pytest.approx(90.0, abs=1e-6)
    assert quad.quad_error(phases) == pytest.approx(0.0, abs=1e-6)


def test_known_error_lands_on_its_pairs():
    phases = quad.pair_phases(clocks([0, 93, 180, 268]), 0)
    assert phases[("clk0", "clk90")] == pytest.approx(93.0, abs=1e-6)
    assert phases[("clk90", "clk180")] == pytest.approx(87.0, abs=1e-6)
    assert phases[("clk180", "clk270")] == pytest.approx(88.0, abs=1e-6)
    assert phases[("clk270", "clk0")] == pytest.approx(92.0, abs=1e-6)
    assert quad.quad_error(phases) == pytest.approx(3.0, abs=1e-6)


def test_phases_add_up_to_a_cycle():
    phases = quad.pair_phases(clocks([0, 95.5, 181, 266], jitter=0.2e-12), 0)
    assert sum(phases.values()) == pytest.approx(360.0, abs=0.2)


def test_other_mode_shows_as_a_large_error():
    # Q leading I puts clk90 a quarter cycle before clk0
    phases = quad.pair_phases(clocks([0, 270, 180, 90]), 0)
    assert phases[("clk0", "clk90")] == pytest.approx(270.0, abs=1e-6)
    assert quad.quad_error(phases) == pytest.approx(180.0, abs=1e-6)


def test_swapped_outputs_are_caught():
    phases = quad.pair_phases(clocks([0, 180, 90, 270]), 0)
    assert phases[("clk0", "clk90")] == pytest.approx(180.0, abs=1e-6)
    assert quad.quad_error(phases) == pytest.approx(180.0, abs=1e-6)


def test_edges_before_start_are_left_out():
    edges = clocks([0, 90, 180, 270])
    # A stray early edge of clk90 must not count once start is past it
    edges["clk90"] = np.sort(np.append(edges["clk90"], 0.05e-9))
    phases = quad.pair_phases(edges, 0.15e-9)
    assert quad.quad_error(phases) == pytest.approx(0.0, abs=1e-6)


def test_missing_or_garbled_edges_raise():
    edges = clocks([0, 90, 180, 270])
    with pytest.raises(ValueError):
        quad.pair_phases({phase: edges[phase] for phase in quad.PHASES[:3]}, 0)
    with pytest.raises(ValueError):
        quad.pair_phases(edges | {"clk90": edges["clk90"][::-1]}, 0)
    with pytest.raises(ValueError):
        quad.pair_phases(edges | {"clk180": np.array([])}, 0)
    with pytest.raises(ValueError):
        quad.pair_phases(edges, 10e-9)


# quad_error

def test_quad_error_takes_the_worst_in_either_order():
    phases = {pair: 90.0 for pair in quad.PAIRS}
    phases[quad.PAIRS[0]] = 91.0
    phases[quad.PAIRS[3]] = 87.5
    assert quad.quad_error(phases) == pytest.approx(2.5)
    phases[quad.PAIRS[0]], phases[quad.PAIRS[3]] = 87.5, 91.0
    assert quad.quad_error(phases) == pytest.approx(2.5)


def test_quad_error_refuses_garbled_input():
    good = {pair: 90.0 for pair in quad.PAIRS}
    with pytest.raises(ValueError):
        quad.quad_error({pair: 90.0 for pair in quad.PAIRS[:3]})
    with pytest.raises(ValueError):
        quad.quad_error(good | {quad.PAIRS[1]: float("nan")})
    with pytest.raises(ValueError):
        quad.quad_error(good | {quad.PAIRS[2]: -5.0})


# raw_columns

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, "<f8").tobytes())
    return path


def test_raw_columns_reads_every_point_of_the_named_vectors(tmp_path):
    rows = [[0.0, 1.0, 2.0, 3.0], [1e-12, 1.1, 2.1, 3.1], [2e-12, 1.2, 2.2, 3.2]]
    path = write_raw(tmp_path / "a.raw", ["time", "v(clk0)", "v(x)", "v(clk90)"], rows)
    columns = quad.raw_columns(path, ["v(clk90)", "v(clk0)"])
    assert columns["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert columns["v(clk90)"].tolist() == [3.0, 3.1, 3.2]
    assert columns["v(clk0)"].tolist() == [1.0, 1.1, 1.2]


def test_raw_columns_refuses_missing_vectors_and_short_files(tmp_path):
    rows = [[0.0, 1.0], [1e-12, 1.1]]
    path = write_raw(tmp_path / "b.raw", ["time", "v(clk0)"], rows)
    with pytest.raises(ValueError):
        quad.raw_columns(path, ["v(clk90)"])
    short = write_raw(tmp_path / "c.raw", ["time", "v(clk0)"], rows, points=5)
    with pytest.raises(ValueError):
        quad.raw_columns(short, ["v(clk0)"])
    with pytest.raises(ValueError):
        quad.raw_columns(tmp_path / "none.raw", ["v(clk0)"])


# tail_ratio

LOG = """
i(vcsi) = -3.850000e-03
i(vcsq) = -3.840000e-03
i(vti) = -2.150000e-03
i(vtq) = -2.160000e-03
"""


def test_tail_ratio_is_coupling_over_core():
    assert quad.tail_ratio(LOG, ["csi", "csq", "ti", "tq"]) == pytest.approx(3.85 / 2.15)


def test_tail_ratio_refuses_missing_or_reversed_currents():
    with pytest.raises(ValueError):
        quad.tail_ratio(LOG.replace("i(vti)", "i(vtx)"), ["csi", "csq", "ti", "tq"])
    with pytest.raises(ValueError):
        quad.tail_ratio(LOG.replace("-2.15", "2.15"), ["csi", "csq", "ti", "tq"])
    with pytest.raises(ValueError):
        quad.tail_ratio(LOG, ["csq", "tq"])
    with pytest.raises(ValueError):
        quad.tail_ratio(LOG + "i(vcsi) = -1e-3\n", ["csi", "ti"])


# settled_run

def fake_band(drifts):
    """A run_once that reads its drift (MHz) from the settling time in ns, recording each call."""
    calls = []

    def run_once(settle):
        calls.append(round(settle * 1e9))
        return {"bank": 8, "fine": 128, "frequency": 3.2e9, "drift": drifts[round(settle * 1e9)] * 1e6}
    return run_once, calls


def test_settled_run_keeps_a_settled_start():
    run_once, calls = fake_band({6: -0.3})
    assert quad.settled_run(run_once, 6e-9)["drift"] == pytest.approx(-0.3e6)
    assert calls == [6]


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_run_doubles_the_settling_either_way(sign):
    run_once, calls = fake_band({6: sign * 41.2, 12: sign * 5.0, 24: sign * 0.4})
    assert quad.settled_run(run_once, 6e-9)["drift"] == pytest.approx(sign * 0.4e6)
    assert calls == [6, 12, 24]


def test_settled_run_fails_when_the_start_never_settles():
    run_once, calls = fake_band({6: -41.2, 12: -20.0, 24: -10.0})
    with pytest.raises(quad.TuneError, match="still drifts -10.00 MHz after 24 ns"):
        quad.settled_run(run_once, 6e-9)
    assert calls == [6, 12, 24]
    run_once, _ = fake_band({6: float("nan")})
    with pytest.raises(quad.TuneError):
        quad.settled_run(run_once, 6e-9)


# near_target

def test_near_target_takes_10_mhz_either_side():
    assert quad.near_target(3.19943e9)
    assert quad.near_target(3.209e9) and quad.near_target(3.191e9)
    assert not quad.near_target(3.13087e9)
    assert not quad.near_target(3.211e9)


def test_near_target_refuses_a_garbled_frequency():
    for bad in (float("nan"), 0.0, -3.2e9):
        with pytest.raises(ValueError):
            quad.near_target(bad)


# settled_start

def chain(drifts):
    """first and again for settled_start: each run carries the next drift (MHz) and 6 ns more since the kick."""
    calls = []

    def make(previous):
        index = len(calls)
        calls.append(previous)
        since = (previous["since_kick"] if previous else 0.0) + 6e-9
        return {"bank": 8, "fine": 188, "frequency": 3.2e9, "drift": drifts[index] * 1e6, "since_kick": since}
    return (lambda: make(None)), make, calls


def test_settled_start_keeps_a_settled_first_run():
    first, again, calls = chain([0.4])
    assert quad.settled_start(first, again)["since_kick"] == pytest.approx(6e-9)
    assert calls == [None]


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_start_runs_on_from_the_last_end_either_way(sign):
    first, again, calls = chain([sign * 41.2, sign * 5.0, sign * 0.4])
    run = quad.settled_start(first, again)
    assert run["drift"] == pytest.approx(sign * 0.4e6)
    assert run["since_kick"] == pytest.approx(18e-9)
    # Each run starts from the end of the one before
    assert calls[0] is None
    assert calls[1]["drift"] == pytest.approx(sign * 41.2e6)
    assert calls[2]["drift"] == pytest.approx(sign * 5.0e6)


def test_settled_start_fails_when_the_drift_stays():
    first, again, calls = chain([-41.2, -20.0, -10.0, 0.0])
    with pytest.raises(quad.TuneError, match="still drifts -10.00 MHz 18 ns after the kick"):
        quad.settled_start(first, again)
    assert len(calls) == 3
    first, again, _ = chain([float("nan")])
    with pytest.raises(quad.TuneError):
        quad.settled_start(first, again)


# approach

GAIN = 0.34e6
BANK_STEP = 48e6


def mover(frequency_of):
    """move for approach: a run at the new codes reads frequency_of(bank, fine)."""
    moves = []

    def move(last, bank, fine):
        moves.append((last["bank"], last["fine"], bank, fine))
        return {"bank": bank, "fine": fine, "frequency": frequency_of(bank, fine)}
    return move, moves


def test_approach_keeps_a_run_within_tolerance():
    move, moves = mover(lambda bank, fine: 0.0)
    run = {"bank": 8, "fine": 188, "frequency": 3.2e9 + 1.9e6}
    assert quad.approach(run, move, BANK_STEP, GAIN) is run
    assert moves == []


@pytest.mark.parametrize("codes_off", [10, -10])
def test_approach_moves_the_code_by_the_gain_either_way(codes_off):
    move, moves = mover(lambda bank, fine: 3.2e9 + 0.1e6)
    run = {"bank": 8, "fine": 188, "frequency": 3.2e9 + codes_off * GAIN}
    moved = quad.approach(run, move, BANK_STEP, GAIN)
    assert moves == [(8, 188, 8, 188 - codes_off)]
    assert moved["fine"] == 188 - codes_off


def test_approach_moves_the_bank_only_first_and_stops_after_two_moves():
    # Every run reads 3 MHz high, so both moves are taken and the last run is kept
    move, moves = mover(lambda bank, fine: 3.2e9 + 3e6)
    run = {"bank": 8, "fine": 128, "frequency": 3.2e9 + BANK_STEP}
    last = quad.approach(run, move, BANK_STEP, GAIN)
    assert [entry[2] for entry in moves] == [9, 9]
    assert len(moves) == quad.CORRECTIONS
    assert last["frequency"] == pytest.approx(3.2e9 + 3e6)


def test_approach_holds_the_bank_while_the_code_stays_in_range():
    # 3.74 MHz low at code 188: bank 7 would put the code nearer the middle, but the bank holds
    move, moves = mover(lambda bank, fine: 3.2e9 - 0.1e6)
    run = {"bank": 8, "fine": 188, "frequency": 3.2e9 - 3.74e6}
    quad.approach(run, move, 39e6, GAIN)
    assert moves == [(8, 188, 8, 199)]


def test_moved_steps_the_running_session_or_starts_again_on_a_bank_change(monkeypatch):
    calls = []

    class FakeSession:
        def set_codes(self, fine=None, trims=None):
            calls.append(("codes", fine))

        def close(self):
            calls.append(("close",))

    def fake_advance(session, length, window, name, tank=True):
        calls.append(("advance", round(length * 1e12), name))
        return {"bank": 8, "fine": 199, "frequency": 3.2e9, "drift": 0.0, "since_kick": 10e-9}

    def fake_started(corner, bank, fine, count):
        calls.append(("start", bank, fine))
        return {"bank": bank, "fine": fine, "frequency": 3.2e9, "drift": 0.0, "since_kick": 6e-9}

    monkeypatch.setattr(quad, "advance", fake_advance)
    monkeypatch.setattr(quad, "started", fake_started)
    last = {"bank": 8, "fine": 188, "since_kick": 6e-9, "session": FakeSession()}
    count = iter(range(10))
    quad.moved(None, last, 8, 199, count)
    quad.moved(None, last, 9, 120, count)
    assert calls == [("codes", 199), ("advance", 4000, "move0"), ("close",), ("start", 9, 120)]


# Session in ngspice

def small_deck(corner, bank, fine):
    """A source for one fine line and one trim line, each through 1 kohm into 1 pF, in place of the whole deck."""
    lines = ["* session test", f"vc_fine0 f 0 {corner.vdd * (fine & 1)}", "rf f fo 1k", "cf fo 0 1p",
             "vc_trim2_1 t 0 0", "rt t to 1k", "ct to 0 1p"]
    lines += [f"vc_fine{bit} f{bit} 0 0\nrf{bit} f{bit} 0 1k" for bit in range(1, 8)]
    lines += [f"vc_trim{phase}_{bit} t{phase}{bit} 0 0\nrt{phase}{bit} t{phase}{bit} 0 1k"
              for phase in range(4) for bit in range(4) if (phase, bit) != (2, 1)]
    lines += ["vc_qtrim3_2 q 0 0", "rq q qo 1k", "cq qo 0 1p"]
    lines += [f"vc_qtrim{phase}_{bit} q{phase}{bit} 0 0\nrq{phase}{bit} q{phase}{bit} 0 1k"
              for phase in range(4) for bit in range(4) if (phase, bit) != (3, 2)]
    return "\n".join(lines + [".save v(fo) v(to) v(qo)", ".end", ""])


def session_corner(tmp_path):
    class Corner:
        folder, vdd = tmp_path, 1.8
    return Corner()


def test_session_steps_the_code_lines_between_runs(tmp_path, monkeypatch):
    print("test: a session run on in steps in ngspice", flush=True)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.setattr(quad, "session_deck", small_deck)
    session = quad.Session(session_corner(tmp_path), 8, 1, "start")
    session.run_to(5e-9)
    session.set_codes(fine=0, trims=(8, 8, 10, 8))
    session.run_to(12e-9)
    run = session.read(2e-9, "last", tank=False)
    assert session.close() > 0
    data = quad.raw_columns(run["state"], ["v(fo)", "v(to)"])
    t = data["time"]
    assert t[-1] == pytest.approx(12e-9)
    # Fine bit 0 falls and trim2 bit 1 rises at 5 ns, each with 1 ns of time constant
    assert np.interp(4.9e-9, t, data["v(fo)"]) == pytest.approx(1.8, abs=1e-3)
    assert np.interp(6e-9, t, data["v(fo)"]) == pytest.approx(1.8 * np.exp(-1), abs=0.02)
    assert np.interp(4.9e-9, t, data["v(to)"]) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(12e-9, t, data["v(to)"]) == pytest.approx(1.8, abs=0.01)
    assert run["read_from"] == pytest.approx(10e-9) and run["trims"] == (8, 8, 10, 8) and run["fine"] == 0


def test_session_steps_the_quadrature_trim_lines(tmp_path, monkeypatch):
    print("test: quadrature trim lines stepped in a running session", flush=True)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.setattr(quad, "session_deck", small_deck)
    session = quad.Session(session_corner(tmp_path), 8, 1, "start")
    assert session.qtrims == (8, 8, 8, 8)
    session.run_to(5e-9)
    # Code 12 sets bit 2 of clk270's quadrature trim, code 11 leaves it clear
    session.set_codes(qtrims=(8, 8, 11, 12))
    session.run_to(12e-9)
    run = session.read(2e-9, "last", tank=False)
    session.close()
    data = quad.raw_columns(run["state"], ["v(qo)", "v(to)"])
    t = data["time"]
    assert np.interp(4.9e-9, t, data["v(qo)"]) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(6e-9, t, data["v(qo)"]) == pytest.approx(1.8 * (1 - np.exp(-1)), abs=0.02)
    assert np.interp(12e-9, t, data["v(to)"]) == pytest.approx(0.0, abs=1e-3)
    assert run["qtrims"] == (8, 8, 11, 12) and run["trims"] == (8, 8, 8, 8)


def test_session_stops_on_an_ngspice_error_or_a_step_back(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.setattr(quad, "session_deck", small_deck)
    session = quad.Session(session_corner(tmp_path), 8, 1, "start")
    session.run_to(2e-9)
    with pytest.raises(ValueError):
        session.run_to(1e-9)
    with pytest.raises(SystemExit, match="ngspice failed"):
        session.send("nosuchcommand")
    with pytest.raises(SystemExit, match="closed"):
        session.run_to(3e-9)


def test_session_deck_saves_what_the_bench_reads():
    class Corner:
        header, netlist, vdd = Path("h.spice"), Path("n.spice"), 1.8
    text = quad.session_deck(Corner(), 8, 188)
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    for name in ("v(clk0)", "v(clk270)", "v(xpll.ip)", "v(xpll.qn)", "v(xpll.nbias)", "v(xpll.csi)"):
        assert name in saved.split()
    assert "tran" not in text and "vc_trim3_3" in text and ".ic v(xpll.ip)=2.1 v(xpll.in)=1.5" in text


def test_approach_refuses_a_garbled_frequency():
    move, _ = mover(lambda bank, fine: 3.2e9)
    with pytest.raises(ValueError):
        quad.approach({"bank": 8, "fine": 188, "frequency": float("nan")}, move, BANK_STEP, GAIN)


# measured_settle

def test_measured_window_opens_18_ns_after_the_kick():
    assert quad.measured_settle(6e-9) == pytest.approx(12e-9)
    assert quad.measured_settle(14e-9) == pytest.approx(4e-9)


def test_measured_run_settles_at_least_after_the_last_move():
    assert quad.measured_settle(37e-9) == pytest.approx(2e-9)
    assert quad.measured_settle(50e-9) == pytest.approx(2e-9)


def test_phase_drift_takes_the_largest_change_either_way():
    early = dict(zip(quad.PAIRS, [88.828, 91.825, 87.508, 91.839]))
    later = dict(zip(quad.PAIRS, [88.829, 91.835, 87.530, 91.806]))
    assert quad.phase_drift(early, later) == pytest.approx(0.033)
    assert quad.phase_drift(later, early) == pytest.approx(0.033)
    assert quad.phase_drift(early, early) == 0.0


def test_phase_drift_refuses_garbled_phases():
    good = {pair: 90.0 for pair in quad.PAIRS}
    for bad in ({pair: 90.0 for pair in quad.PAIRS[:3]}, {**good, quad.PAIRS[2]: float("nan")}, None):
        with pytest.raises(ValueError):
            quad.phase_drift(good, bad)
        with pytest.raises(ValueError):
            quad.phase_drift(bad, good)


def test_measured_settle_refuses_a_garbled_time():
    for bad in (float("nan"), -1e-9):
        with pytest.raises(ValueError):
            quad.measured_settle(bad)


# edge_positions and relative_positions

def reference_edges(cycles=12):
    return np.arange(cycles) * PERIOD + 0.1e-9


def edge_sets(rises_deg, widths_deg, delay_deg=150.0, cycles=12):
    """Rising and falling edges of the four outputs after the reference, with their offsets and widths."""
    base = reference_edges(cycles)
    rises, falls = {}, {}
    for quarter, (phase, rise, width) in enumerate(zip(quad.PHASES, rises_deg, widths_deg)):
        start = base + (delay_deg + 90 * quarter + rise) / 360 * PERIOD
        rises[phase] = start
        falls[phase] = start + width / 360 * PERIOD
    return rises, falls


def test_edge_positions_of_known_edges():
    rises, falls = edge_sets([0.0, -2.13, 1.5, -1.51], [180.0, 179.0, 181.4, 180.0])
    positions = quad.edge_positions(rises, falls, reference_edges(), 0.0)
    assert positions["clk0"] == pytest.approx((150.0, 150.0, 150.0, 180.0), abs=1e-6)
    rise, fall, centre, width = positions["clk90"]
    assert rise == pytest.approx(147.87, abs=1e-6)
    assert fall == pytest.approx(146.87, abs=1e-6)
    assert centre == pytest.approx(147.37, abs=1e-6)
    assert width == pytest.approx(179.0, abs=1e-6)
    assert positions["clk180"][1] == pytest.approx(151.5 + 1.4, abs=1e-6)
    assert positions["clk180"][3] == pytest.approx(181.4, abs=1e-6)


def test_relative_positions_take_clk0_as_zero():
    rises, falls = edge_sets([0.0, -2.13, 1.5, -1.51], [180.69, 180.9, 178.59, 180.55])
    relative = quad.relative_positions(quad.edge_positions(rises, falls, reference_edges(), 0.0))
    # The C3 sample: rising edges and falling edges from their ideal places, and the pulse centres
    expected_rises = [0.0, -2.13, 1.5, -1.51]
    expected_falls = [0.69, -1.23, 0.09, -0.96]
    for index, phase in enumerate(quad.PHASES):
        rise, fall, centre, width = relative[phase]
        assert rise == pytest.approx(expected_rises[index], abs=1e-6)
        assert fall == pytest.approx(expected_falls[index], abs=1e-6)
        assert centre == pytest.approx((expected_rises[index] + expected_falls[index]) / 2, abs=1e-6)


def test_edge_positions_across_the_wrap_and_with_an_early_output():
    # A delay near half a cycle puts some edges on either side of the wrap
    rises, falls = edge_sets([0.4, -0.3, 0.2, -0.5], [170.0, 190.0, 180.0, 180.0], delay_deg=179.8)
    positions = quad.edge_positions(rises, falls, reference_edges(), 0.0)
    relative = quad.relative_positions(positions)
    assert relative["clk90"][0] == pytest.approx(-0.7, abs=1e-6)
    assert relative["clk270"][0] == pytest.approx(-0.9, abs=1e-6)
    assert positions["clk0"][3] == pytest.approx(170.0, abs=1e-6)
    assert positions["clk90"][3] == pytest.approx(190.0, abs=1e-6)


def test_edge_positions_leave_out_edges_before_start():
    rises, falls = edge_sets([0.0, 0.0, 0.0, 0.0], [180.0] * 4)
    rises["clk90"] = np.concatenate([[rises["clk90"][0] - 0.3 * PERIOD], rises["clk90"]])
    start = rises["clk90"][1] - 0.01 * PERIOD
    positions = quad.edge_positions(rises, falls, reference_edges(), start)
    assert positions["clk90"][0] == pytest.approx(150.0, abs=1e-6)


def test_edge_positions_refuse_garbled_input():
    rises, falls = edge_sets([0.0] * 4, [180.0] * 4)
    with pytest.raises(ValueError):
        quad.edge_positions({phase: rises[phase] for phase in quad.PHASES[:3]}, falls, reference_edges(), 0.0)
    with pytest.raises(ValueError):
        quad.edge_positions(rises, falls, reference_edges()[:2], 0.0)
    with pytest.raises(ValueError):
        quad.edge_positions(rises, {**falls, "clk0": falls["clk0"][::-1]}, reference_edges(), 0.0)
    with pytest.raises(ValueError, match="clk270"):
        quad.edge_positions(rises, {**falls, "clk270": falls["clk270"][:1]}, reference_edges(), 0.0)
    with pytest.raises(ValueError):
        quad.relative_positions({"clk0": (0.0, 0.0, 0.0, 180.0)})


# Quadrature trim

def phase_dict(values):
    return dict(zip(quad.PHASES, values))


CENTRE = phase_dict([8, 8, 8, 8])
# Half a degree a code
LINEAR = [0.5 * (code - 8) for code in range(16)]
UNIT = phase_dict([1.0] * 4)


def test_quadrature_codes_of_known_edges():
    print("test: quadrature trim codes from known rising edges", flush=True)
    # Rising edges like those of a worst mismatch sample: every edge lands within 0.13 deg of -0.5 deg, with the
    # codes nearest 8 that do so
    codes = quad.quadrature_codes(phase_dict([0.0, -2.13, 1.5, -1.51]), CENTRE, UNIT, LINEAR)
    assert codes == phase_dict([7, 11, 4, 10])
    # An edge that lags takes a lower code, one that leads a higher one
    codes = quad.quadrature_codes(phase_dict([1.0, -1.0, 0.0, 0.0]), CENTRE, UNIT, LINEAR)
    assert codes == phase_dict([6, 10, 8, 8])
    # Edges within 0.1 deg of each other stay at the centre
    assert quad.quadrature_codes(phase_dict([0.1, 0.0, 0.1, 0.0]), CENTRE, UNIT, LINEAR) == CENTRE


def test_quadrature_codes_move_the_odd_edge_in_either_order():
    # Rounding each edge to the middle of the spread would leave these at 0.5 deg
    assert quad.quadrature_codes(phase_dict([0.0, 0.5, 0.5, 0.5]), CENTRE, UNIT, LINEAR) == phase_dict([9, 8, 8, 8])
    assert quad.quadrature_codes(phase_dict([0.0, -0.5, -0.5, -0.5]), CENTRE, UNIT, LINEAR) == phase_dict([7, 8, 8, 8])
    assert quad.quadrature_codes(phase_dict([0.5, 0.5, 0.0, 0.5]), CENTRE, UNIT, LINEAR) == phase_dict([8, 8, 9, 8])


def test_quadrature_codes_follow_the_curve_gain_and_start_code():
    # From codes 10, 6, 8, 9, with half the gain on clk0, codes 11, 3, 7, 8 bring every edge within 0.25 deg
    codes = quad.quadrature_codes(phase_dict([-1.0, 1.0, 0.0, 0.0]), phase_dict([10, 6, 8, 9]),
                                  phase_dict([0.5, 1.0, 1.0, 1.0]), LINEAR)
    assert codes == phase_dict([11, 3, 7, 8])
    # A step of 1 deg from code 7 to 8 and 0.5 deg elsewhere: one code closes 1 deg across it, two above it
    curve = [0.5 * (code - 7) - 1.0 for code in range(8)] + [0.5 * (code - 8) for code in range(8, 16)]
    codes = quad.quadrature_codes(phase_dict([-1.0, 0.0, 0.0, 0.0]), phase_dict([7, 8, 8, 8]), UNIT, curve)
    assert codes == phase_dict([8, 8, 8, 8])
    codes = quad.quadrature_codes(phase_dict([-1.0, 0.0, 0.0, 0.0]), CENTRE, UNIT, curve)
    assert codes == phase_dict([8, 7, 7, 7])
    codes = quad.quadrature_codes(phase_dict([-1.0, 0.0, 0.0, 0.0]), phase_dict([8, 12, 12, 12]), UNIT, curve,
                                  reach=2)
    assert codes == phase_dict([8, 10, 10, 10])
    # The range ends at 0 and 15
    codes = quad.quadrature_codes(phase_dict([-5.0, 5.0, 0.0, 0.0]), CENTRE, UNIT, LINEAR)
    assert codes["clk0"] == 15 and codes["clk90"] == 0


def test_quadrature_codes_stay_within_reach():
    # Two edges 3 deg late need three codes each way, which reach 2 does not allow
    rises = phase_dict([0.0, 3.0, 0.0, 3.0])
    assert quad.quadrature_codes(rises, CENTRE, UNIT, LINEAR) == phase_dict([11, 5, 11, 5])
    assert quad.quadrature_codes(rises, CENTRE, UNIT, LINEAR, reach=2) == phase_dict([10, 6, 10, 6])


def test_quadrature_codes_take_any_error_below_enough_as_equal():
    # 0.2 deg needs no move, 0.3 deg does
    assert quad.quadrature_codes(phase_dict([0.0, 0.2, 0.0, 0.2]), CENTRE, UNIT, LINEAR) == CENTRE
    assert quad.quadrature_codes(phase_dict([0.0, 0.3, 0.0, 0.3]), CENTRE, UNIT, LINEAR) != CENTRE


def test_quadrature_codes_refuse_garbled_input():
    good = phase_dict([0.0, 0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        quad.quadrature_codes({"clk0": 0.0, "clk90": 0.1, "clk180": 0.2}, CENTRE, UNIT, LINEAR)
    with pytest.raises(ValueError):
        quad.quadrature_codes(phase_dict([0.0, float("nan"), 0.2, 0.3]), CENTRE, UNIT, LINEAR)
    with pytest.raises(ValueError):
        quad.quadrature_codes(good, CENTRE, phase_dict([1.0, 0.0, 1.0, 1.0]), LINEAR)
    with pytest.raises(ValueError):
        quad.quadrature_codes(good, phase_dict([8, 8, 16, 8]), UNIT, LINEAR)
    with pytest.raises(ValueError):
        quad.quadrature_codes(good, CENTRE, UNIT, LINEAR[:15])
    # A curve that falls with the code has the trim the wrong way round
    with pytest.raises(ValueError):
        quad.quadrature_codes(good, CENTRE, UNIT, LINEAR[::-1])


def test_measured_gains_of_known_moves():
    print("test: quadrature trim gains from a probe", flush=True)
    before = phase_dict([150.0, 149.0, 179.8, 151.0])
    # clk0 up 4 codes, clk90 down 2 codes at 0.8 of the curve, clk180 up 2 codes across the wrap, clk270 unmoved
    after = phase_dict([152.0, 148.2, -179.2, 151.3])
    gains = quad.measured_gains(before, after, CENTRE, phase_dict([12, 6, 10, 8]), LINEAR)
    assert gains["clk0"] == pytest.approx(1.0)
    assert gains["clk90"] == pytest.approx(0.8)
    assert gains["clk180"] == pytest.approx(1.0)
    assert gains["clk270"] == 1.0


def test_measured_gains_refuse_a_wrong_sign_or_size():
    before = phase_dict([0.0] * 4)
    codes = phase_dict([12, 8, 8, 8])
    # A higher code that moves the edge earlier, or ten times too far, means the trim is wired wrong
    with pytest.raises(ValueError, match="clk0"):
        quad.measured_gains(before, phase_dict([-2.0, 0, 0, 0]), CENTRE, codes, LINEAR)
    with pytest.raises(ValueError, match="clk0"):
        quad.measured_gains(before, phase_dict([20.0, 0, 0, 0]), CENTRE, codes, LINEAR)
    with pytest.raises(ValueError, match="clk0"):
        quad.measured_gains(before, phase_dict([0.1, 0, 0, 0]), CENTRE, codes, LINEAR)
    with pytest.raises(ValueError):
        quad.measured_gains(before, {"clk0": 2.0}, CENTRE, codes, LINEAR)
    with pytest.raises(ValueError):
        quad.measured_gains(before, phase_dict([float("nan"), 0, 0, 0]), CENTRE, codes, LINEAR)
    with pytest.raises(ValueError):
        quad.measured_gains(before, phase_dict([2.0, 0, 0, 0]), CENTRE, codes, [0.0] * 16)


def test_corner_curves_rise_with_the_code_from_zero_at_the_centre():
    for name, curve in quad.QTRIM_CURVE_DEG.items():
        assert len(curve) == 16 and curve[quad.QTRIM_CENTRE] == 0.0, name
        assert np.all(np.diff(curve) > 0.15) and np.all(np.diff(curve) < 1.6), name


def test_retrimmed_duty_code_follows_the_moved_duty():
    print("test: duty trim code after the quadrature trim", flush=True)
    # A quarter of a percent a code, falling as the code rises; 50.0 % at code 12 before the quadrature trim
    duties = {8: 51.0, 4: 52.0, 12: 50.0, 11: 50.25, 13: 49.75}
    assert quad.retrimmed_duty_code(duties, 12, 50.02) == 12
    assert quad.retrimmed_duty_code(duties, 12, 49.5) == 10
    assert quad.retrimmed_duty_code(duties, 12, 50.5) == 14
    assert quad.retrimmed_duty_code(duties, 12, 48.0) == 4
    assert quad.retrimmed_duty_code(duties, 12, 53.0) == 15


def test_retrimmed_duty_code_refuses_garbled_input():
    duties = {8: 51.0, 4: 52.0, 12: 50.0}
    with pytest.raises(ValueError):
        quad.retrimmed_duty_code(duties, 10, 50.0)
    with pytest.raises(ValueError):
        quad.retrimmed_duty_code({12: 50.0}, 12, 50.0)
    with pytest.raises(ValueError):
        quad.retrimmed_duty_code(duties, 12, float("nan"))
    with pytest.raises(ValueError):
        quad.retrimmed_duty_code(duties, 12, 150.0)
    # A duty that rises with the code is the wrong way for this trim
    with pytest.raises(ValueError, match="wrong way"):
        quad.retrimmed_duty_code({8: 49.0, 4: 48.0, 12: 50.0}, 12, 50.0)
