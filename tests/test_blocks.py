"""Loop bench helper tests: raw state files, quadrature, state mirroring."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import loop  # noqa: E402
import mode  # noqa: E402
import rawfile  # noqa: E402


def write_raw(path, names, rows, points=None, flags="real"):
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, "<f8").tobytes())
    return path


# rawfile

def test_last_point_reads_the_last_row(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)", "l.x1.l1#branch"], [[0, 1.0, 2.0], [1e-9, 1.5, -3e-3]])
    names, values = rawfile.last_point(path)
    assert names == ["time", "v(a)", "l.x1.l1#branch"]
    assert values.tolist() == [1e-9, 1.5, -3e-3]


def test_last_point_not_the_first_row(tmp_path):
    path = write_raw(tmp_path / "b.raw", ["time", "v(a)"], [[0, 7.0], [1, 8.0], [2, 9.0]])
    assert rawfile.last_point(path)[1][1] == 9.0


def test_truncated_data_fails(tmp_path):
    path = write_raw(tmp_path / "c.raw", ["time", "v(a)"], [[0, 1.0]], points=3)
    with pytest.raises(ValueError):
        rawfile.last_point(path)


def test_missing_or_text_file_fails(tmp_path):
    with pytest.raises(ValueError):
        rawfile.last_point(tmp_path / "none.raw")
    (tmp_path / "d.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(ValueError):
        rawfile.last_point(tmp_path / "d.raw")


def test_complex_file_fails(tmp_path):
    path = write_raw(tmp_path / "e.raw", ["frequency", "v(a)"], [[0, 1.0]], flags="complex")
    with pytest.raises(ValueError):
        rawfile.last_point(path)


def test_name_count_must_match(tmp_path):
    path = write_raw(tmp_path / "f.raw", ["time", "v(a)"], [[0, 1.0]])
    text = path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3")
    path.write_bytes(text)
    with pytest.raises(ValueError):
        rawfile.last_point(path)


# Initial state

def test_initial_state_lines(tmp_path):
    write_raw(tmp_path / "state.raw",
              ["time", "v(xpll.ip)", "i(l.xpll.xcoili.l1)", "i(vdd)", "v(m.xpll.x1.msky130_fd_pr__nfet_01v8#dbody)"],
              [[0, 0, 0, 0, 0], [2e-8, 1.9, 0.012, -0.01, 0.5]])
    lines = decks.initial_state({"folder": tmp_path})
    assert ".ic v(xpll.ip)=1.900000000e+00" in lines
    assert "alter @l.xpll.xcoili.l1[ic] = 1.200000000e-02" in lines
    assert not any("vdd" in line or "dbody" in line for line in lines)


def test_initial_state_needs_a_coil_current(tmp_path):
    write_raw(tmp_path / "state.raw", ["time", "v(xpll.ip)"], [[0, 1.0]])
    with pytest.raises(SystemExit):
        decks.initial_state({"folder": tmp_path})


# Quadrature

def tanks(lead_deg, frequency=3.2e9, points=40001):
    t = np.linspace(0, 5e-9, points)
    phase = 2 * np.pi * frequency * t
    lag = np.radians(lead_deg)
    return t, {"v(ip)": 1.8 + 0.4 * np.sin(phase), "v(in)": 1.8 - 0.4 * np.sin(phase),
               "v(qp)": 1.8 + 0.4 * np.sin(phase - lag), "v(qn)": 1.8 - 0.4 * np.sin(phase - lag)}


@pytest.mark.parametrize("lead", [90.0, 60.0, 270.0])
def test_quadrature_reads_the_lead_of_i(lead):
    t, data = tanks(lead)
    frequency, measured = decks.quadrature(t, data)
    assert frequency == pytest.approx(3.2e9, rel=1e-4)
    assert measured == pytest.approx(lead, abs=0.05)


def test_quadrature_other_mode_is_not_ninety():
    t, data = tanks(-90.0)
    assert decks.quadrature(t, data)[1] == pytest.approx(270.0, abs=0.05)


def test_quadrature_without_q_edges_fails():
    t, data = tanks(90.0)
    data["v(qp)"] = np.full_like(t, 1.8)
    data["v(qn)"] = np.full_like(t, 1.7)
    with pytest.raises(SystemExit):
        decks.quadrature(t, data)


# Mirroring the Q tank

def test_swapped_mirrors_q_and_its_coil():
    names = [name for pair in mode.TANK_SWAP for name in pair]
    state = [f".ic v({name})={index}" for index, name in enumerate(names)] + [
        ".ic v(ip)=1.9", "alter @l.xcoilq.l1[ic] = 1e-3", "alter @l.xcoilq.l2[ic] = -2e-3", "alter @l.xcoili.l1[ic] = 5e-3"]
    out = mode.swapped(state)
    values = {line.split("=")[0]: line.split("=")[1] for line in out if line.startswith(".ic")}
    assert values[".ic v(qp)"] == str(names.index("qn"))
    assert values[".ic v(qn)"] == str(names.index("qp"))
    assert values[".ic v(ip)"] == "1.9"
    assert "alter @l.xcoilq.l2[ic] = 1e-3" in out
    assert "alter @l.xcoilq.l1[ic] = -2e-3" in out
    assert "alter @l.xcoili.l1[ic] = 5e-3" in out


def test_swapped_reads_the_extracted_core_names():
    names = [mode.extracted_name(name) for pair in mode.TANK_SWAP for name in pair]
    assert "xcore.xbq_b0a" in names and "xcore.gqp" in names
    state = [f".ic v({name})={index}" for index, name in enumerate(names)]
    values = {line.split("=")[0]: line.split("=")[1] for line in mode.swapped(state)}
    assert values[".ic v(xcore.xbq_b0a)"] == str(names.index("xcore.xbq_b0b"))
    assert values[".ic v(xcore.xbq_b0p1)"] == str(names.index("xcore.xbq_b0n1"))
    assert values[".ic v(xcore.gqn)"] == str(names.index("xcore.gqp"))
    assert values[".ic v(qp)"] == str(names.index("qn"))


def test_swapped_needs_every_tank_node():
    with pytest.raises(SystemExit):
        mode.swapped([".ic v(qp)=1.0"])


# Lock code from the lock band

def band_runs(pairs):
    return [{"fine": code, "frequency": frequency} for code, frequency in pairs]


def test_lock_code_interpolates_between_adjacent_codes():
    runs = band_runs([(50, 3.1990e9), (51, 3.1996e9), (52, 3.2001e9), (53, 3.2008e9)])
    code, gain, bracketed = loop.lock_code(runs)
    assert bracketed
    assert gain == pytest.approx(0.5e6)
    assert code == pytest.approx(51.8)


def test_lock_code_ignores_the_order_of_the_runs():
    runs = band_runs([(52, 3.2001e9), (50, 3.1990e9), (53, 3.2008e9), (51, 3.1996e9)])
    assert loop.lock_code(runs)[0] == pytest.approx(51.8)


def test_lock_code_extrapolates_and_says_so():
    code, gain, bracketed = loop.lock_code(band_runs([(66, 3.2074e9), (67, 3.2080e9)]))
    assert not bracketed
    assert gain == pytest.approx(0.6e6)
    assert code == pytest.approx(66 - 7.4 / 0.6)


def test_lock_code_passes_over_a_falling_step():
    runs = band_runs([(63, 3.200208e9), (64, 3.199873e9), (65, 3.200608e9), (66, 3.201031e9), (67, 3.201763e9)])
    code, gain, bracketed = loop.lock_code(runs)
    assert bracketed
    assert gain == pytest.approx(0.735e6)
    assert code == pytest.approx(64 + 0.127 / 0.735, abs=1e-6)
    steps = loop.steps_codes(runs)
    assert steps[0] < 0 < steps[1]


def test_lock_code_needs_adjacent_codes_to_bracket():
    code, _, bracketed = loop.lock_code(band_runs([(10, 3.1990e9), (12, 3.2010e9)]))
    assert not bracketed
    assert code == pytest.approx(11.0)
    code, _, bracketed = loop.lock_code(band_runs([(10, 3.1980e9), (11, 3.1990e9)]))
    assert not bracketed
    assert code == pytest.approx(12.0)


def test_lock_code_refuses_a_falling_or_single_band():
    with pytest.raises(ValueError):
        loop.lock_code(band_runs([(50, 3.2010e9), (51, 3.1990e9), (52, 3.1985e9)]))
    with pytest.raises(ValueError):
        loop.lock_code(band_runs([(50, 3.2e9)]))
    with pytest.raises(ValueError):
        loop.lock_code(band_runs([(50, 3.1e9), (50, 3.3e9)]))


# Lock band at the major carry

def carry_runs(carry_step=0.3e6, gain=0.4e6, codes=range(125, 131)):
    """A band of 0.4 MHz a code whose step from 127 to 128 is carry_step."""
    runs = []
    for code in codes:
        frequency = 3.19e9 + gain * (code - 125) + (carry_step - gain) * (code >= 128)
        runs.append({"fine": code, "frequency": frequency})
    return runs


def test_carry_point_sits_halfway_along_the_carry_step():
    print("test: carry point of a band with a short carry step", flush=True)
    point = loop.carry_point(carry_runs())
    assert point["code"] == 127.5
    assert point["gain"] == pytest.approx(0.3e6)
    assert point["frequency"] == pytest.approx(3.19e9 + 0.8e6 + 0.15e6)
    assert point["reference_hz"] == pytest.approx((3.19e9 + 0.95e6) / 32)


def test_carry_point_ignores_the_order_of_the_runs():
    print("test: carry point from runs in reverse order", flush=True)
    assert loop.carry_point(carry_runs()[::-1])["frequency"] == pytest.approx(3.19e9 + 0.95e6)


def test_carry_point_follows_the_fraction():
    print("test: carry point at a quarter of the step", flush=True)
    assert loop.carry_point(carry_runs(), fraction=0.25)["frequency"] == pytest.approx(3.19e9 + 0.8e6 + 0.075e6)


def test_carry_point_refuses_a_falling_carry():
    print("test: a carry step that falls", flush=True)
    with pytest.raises(ValueError, match="falls"):
        loop.carry_point(carry_runs(carry_step=-0.1e6))


@pytest.mark.parametrize("runs", [
    carry_runs(codes=[125, 126, 127, 129, 130]),
    carry_runs(codes=[126, 127, 128, 129]),
    carry_runs()[:3] + carry_runs()[2:],
    carry_runs()[:2] + [{"fine": 127, "frequency": float("nan")}] + carry_runs()[3:],
    [{"fine": 127}],
])
def test_carry_point_refuses_a_short_or_garbled_band(runs):
    print(f"test: carry band of codes {[run['fine'] for run in runs]}", flush=True)
    with pytest.raises((ValueError, KeyError)):
        loop.carry_point(runs)


def test_carry_band_scales_the_band_to_lock_at_the_carry(monkeypatch, tmp_path):
    print("test: carry band read on stand-in runs", flush=True)
    law = {run["fine"]: run["frequency"] for run in carry_runs()}
    started = []

    def stand_in(corner, bank, code, state, settle, name):
        started.append((code, state, settle))
        return {"fine": code, "frequency": law[code], "bank": bank, "state": code}

    toggled = []

    def toggle_stand_in(corner, bank, start, state):
        toggled.append((bank, start, state))
        return {"frequency": 3.19e9 + 0.95e6 - 0.112e6, "periods": [], "cpu_s": 1.0}

    monkeypatch.setattr(loop, "band_run", stand_in)
    monkeypatch.setattr(loop, "toggle_run", toggle_stand_in)
    monkeypatch.setattr(loop, "initial_state", lambda run: f"state of {run['fine']}")
    carry = loop.carry_band(FakeCorner(), {"bank": 13, "nearest": {"fine": 135}})
    assert started[0] == (128, "state of 135", loop.CARRY_SETTLE_S)
    assert sorted(code for code, _, _ in started) == [127, 128]
    assert all(state == "state of 128" for _, state, _ in started[1:])
    assert toggled == [(13, 128, "state of 128")]
    assert carry["lock_code"] == pytest.approx(127.5)
    assert carry["static_reference_hz"] == pytest.approx((3.19e9 + 0.95e6) / 32)
    assert carry["reference_hz"] == pytest.approx((3.19e9 + 0.95e6 - 0.112e6) / 32)
    assert carry["toggle_hit_s"] == pytest.approx(0.112e6 / (100e6 * (3.19e9 + 0.95e6)))
    scale = 3.2e9 / (3.19e9 + 0.95e6)
    assert carry["local_gain"] == pytest.approx(0.3e6 * scale)
    assert carry["scaled"][0]["frequency"] == pytest.approx(law[127] * scale)
    assert carry["start"]["fine"] == 127


def test_carry_band_stops_on_a_falling_carry(monkeypatch):
    law = {run["fine"]: run["frequency"] for run in carry_runs(carry_step=-0.05e6)}
    monkeypatch.setattr(loop, "band_run", lambda corner, bank, code, *rest: {"fine": code, "frequency": law[code]})
    monkeypatch.setattr(loop, "toggle_run", lambda *rest: {"frequency": 3.19e9, "periods": [], "cpu_s": 1.0})
    monkeypatch.setattr(loop, "initial_state", lambda run: [])
    with pytest.raises(SystemExit):
        loop.carry_band(FakeCorner(), {"bank": 13, "nearest": {"fine": 135}})



# Tank frequency with the fine code toggling at the carry
def toggling_edges(low_hz=3.1998e9, high_hz=3.2002e9, hit_s=0.3e-12, changes=7, first_s=1e-9, period_s=10e-9):
    """Rising edges of a tank that alternates between two frequencies at each code change and takes a
    phase step of hit_s (late when positive) just after each change; the first change goes to low_hz."""
    changes_s = first_s + np.arange(changes) * period_s
    stop = changes_s[-1] + 0.5e-9

    def phase(t):
        cycles = high_hz * np.minimum(t, first_s)
        for index, change in enumerate(changes_s):
            end = changes_s[index + 1] if index + 1 < changes else stop
            rate = low_hz if index % 2 == 0 else high_hz
            cycles += rate * np.clip(t - change, 0, end - change)
            cycles -= hit_s * rate * (t > change + 0.1e-9)
        return cycles

    t = np.linspace(0, stop, 400001)
    count = phase(t)
    whole = np.arange(np.ceil(count[0]), np.floor(count[-1]) + 1)
    return np.interp(whole, count, t), changes_s


def test_toggle_frequency_reads_the_mean_of_the_two_codes_less_the_hits():
    print("test: tank toggling between two frequencies with a late hit at each change", flush=True)
    edges, changes = toggling_edges()
    frequency, periods = loop.toggle_frequency(edges, changes, 2, 4)
    # Each 20 ns period loses two hits of 0.3 ps, about 96 kHz
    expected = 3.2e9 * (1 - 2 * 0.3e-12 / 20e-9)
    assert frequency == pytest.approx(expected, abs=3e3)
    assert periods == pytest.approx([expected] * 2, abs=3e3)


def test_toggle_frequency_gives_an_early_hit_a_higher_mean():
    print("test: tank toggling with an early hit at each change", flush=True)
    edges, changes = toggling_edges(hit_s=-0.3e-12)
    frequency, _ = loop.toggle_frequency(edges, changes, 2, 4)
    assert frequency == pytest.approx(3.2e9 * (1 + 2 * 0.3e-12 / 20e-9), abs=3e3)


def test_toggle_frequency_without_hits_is_the_static_mean():
    print("test: tank toggling with no hit", flush=True)
    edges, changes = toggling_edges(hit_s=0.0, low_hz=3.1990e9, high_hz=3.2030e9)
    frequency, _ = loop.toggle_frequency(edges, changes, 0, 6)
    assert frequency == pytest.approx(3.2010e9, abs=3e3)


@pytest.mark.parametrize("settle, read", [(2, 3), (2, 0), (-1, 4), (2, 6)])
def test_toggle_frequency_refuses_a_window_of_part_periods_or_past_the_changes(settle, read):
    print(f"test: toggling window of {read} changes after {settle}", flush=True)
    edges, changes = toggling_edges()
    with pytest.raises(ValueError):
        loop.toggle_frequency(edges, changes, settle, read)


def test_toggle_frequency_refuses_edges_that_stop_short_or_garbled_input():
    print("test: toggling run whose edges stop before the window ends", flush=True)
    edges, changes = toggling_edges()
    with pytest.raises(ValueError):
        loop.toggle_frequency(edges[edges < 40e-9], changes, 2, 4)
    with pytest.raises(ValueError):
        loop.toggle_frequency(edges[::-1], changes, 2, 4)
    with pytest.raises(ValueError):
        loop.toggle_frequency(np.where(edges > 30e-9, np.nan, edges), changes, 2, 4)
    with pytest.raises(ValueError):
        loop.toggle_frequency(edges, [], 2, 4)


def test_toggle_hit_is_late_when_the_toggling_tank_runs_slow():
    print("test: mean hit of a toggling tank 112 kHz slow and fast", flush=True)
    assert loop.toggle_hit(3.2e9 - 112e3, 3.2e9) == pytest.approx(0.35e-12, rel=1e-3)
    assert loop.toggle_hit(3.2e9 + 112e3, 3.2e9) == pytest.approx(-0.35e-12, rel=1e-3)
    assert loop.toggle_hit(3.2e9 - 112e3, 3.2e9, 50e6) == pytest.approx(0.7e-12, rel=1e-3)


@pytest.mark.parametrize("values", [(float("nan"), 3.2e9), (3.2e9, -3.2e9), (3.2e9, None), ("fast", 3.2e9)])
def test_toggle_hit_refuses_a_missing_or_garbled_frequency(values):
    print(f"test: toggle hit of {values}", flush=True)
    with pytest.raises((ValueError, TypeError)):
        loop.toggle_hit(*values)


def test_toggle_codes_step_every_fine_line_at_the_changes():
    print("test: fine lines across the major carry", flush=True)
    text = loop.toggle_codes(FakeCorner(), 13, [128, 127, 128], [1e-9, 11e-9])
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "pwl(0 1.8 1.000000e-09 1.8 1.050000e-09 0.0 1.100000e-08 0.0 1.105000e-08 1.8)" in lines["vc_fine7"]
    assert "pwl(0 0.0 1.000000e-09 0.0 1.050000e-09 1.8 1.100000e-08 1.8 1.105000e-08 0.0)" in lines["vc_fine0"]
    assert lines["vc_bank0"].split()[-1] == "1.8" and lines["vc_bank1"].split()[-1] == "0.0"
    assert sum(name.startswith("vc_fine") for name in lines) == 8
    assert sum(name.startswith("rc_") for name in lines) == len(decks.CODE_LINES)


# The worse DJ run and the drift of a run

@pytest.mark.parametrize("order", [("natural", "carry"), ("carry", "natural")])
def test_worse_dj_takes_the_larger_in_either_order(order):
    values = {"natural": 1.7e-12, "carry": 3.1e-12}
    print(f"test: worse DJ run of {order}", flush=True)
    assert loop.worse_dj({name: values[name] for name in order}) == ("carry", pytest.approx(3.1e-12))
    values = {"natural": 3.1e-12, "carry": 1.7e-12}
    assert loop.worse_dj({name: values[name] for name in order}) == ("natural", pytest.approx(3.1e-12))


@pytest.mark.parametrize("runs", [{}, {"natural": 1e-12, "carry": float("nan")}, {"natural": -1e-12, "carry": 0.0},
                                  {"natural": 1e-12, "carry": None}])
def test_worse_dj_refuses_a_missing_value(runs):
    with pytest.raises((ValueError, TypeError)):
        loop.worse_dj(runs)


@pytest.mark.parametrize("slope", [0.5e-12, -0.25e-12])
def test_drift_per_cycle_reads_the_slope(slope):
    print(f"test: drift of {slope * 1e12} ps a cycle under an alternating pattern", flush=True)
    errors = slope * np.arange(20) + np.where(np.arange(20) % 2, 1e-12, -1e-12)
    assert loop.drift_per_cycle(errors) == pytest.approx(slope, rel=0.02)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12], [0, float("nan"), 1e-12, 2e-12], "ab"])
def test_drift_per_cycle_refuses_a_short_or_garbled_run(errors):
    with pytest.raises(ValueError):
        loop.drift_per_cycle(errors)


# Reference period

def test_reference_period_sets_the_pulse():
    print("test: reference pulse at 99.9 MHz", flush=True)
    line = decks.reference(FakeCorner(), 2e-9, 1 / 99.9e6).splitlines()[0]
    fields = line.replace("(", " ").replace(")", " ").split()
    assert float(fields[-1]) == pytest.approx(1 / 99.9e6, rel=1e-8)
    assert float(fields[-2]) == pytest.approx(0.5 / 99.9e6 - 40e-12, rel=1e-8)
    assert "4.960000000e-09 1.000000000e-08" in decks.reference(FakeCorner(), 2e-9)


@pytest.mark.parametrize("period", [0.0, 1e4, -1e-8, 10])
def test_reference_refuses_a_period_out_of_range(period):
    with pytest.raises(ValueError):
        decks.reference(FakeCorner(), 2e-9, period)


# Sampling the logic at each reference cycle

class FakeCorner:
    vdd = 1.8


def square(t, edges, width, high=1.8, ramp=20e-12):
    """Pulses whose rising edges cross half the swing at the given times."""
    level = np.zeros_like(t)
    for edge in edges:
        rise = np.clip((t - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((t - edge - width) / ramp + 0.5, 0, 1)
        level = np.maximum(level, high * (rise - fall))
    return level


def logic_waveforms(errors_ps, early_bits, p_bits, fine_codes):
    t = np.arange(0, 95e-9, 5e-12)
    ref_edges = 2e-9 + 10e-9 * np.arange(9)
    fb_edges = ref_edges + np.asarray(errors_ps) * 1e-12
    data = {"time": t, "v(ref_clk)": square(t, ref_edges, 5e-9), "v(fb_clk)": square(t, fb_edges, 5e-9)}
    # early is set just after each reference edge and holds for the cycle; p and fine change after the next edge
    early = np.zeros_like(t)
    p = np.zeros_like(t)
    fine = np.zeros((8, t.size))
    for index, edge in enumerate(ref_edges):
        window = (t >= edge + 1e-9) & (t < edge + 11e-9)
        early[window] = 1.8 * early_bits[index]
        p[window] = 1.8 * p_bits[index]
        for bit in range(8):
            fine[bit][window] = 1.8 * (fine_codes[index] >> bit & 1)
    data |= {"v(early)": early, "v(p)": p, "v(tracking)": np.full_like(t, 1.8)}
    data |= {f"v(fine{bit})": fine[bit] for bit in range(8)}
    return t, data


def test_cycles_samples_each_reference_cycle():
    errors = [12, -3, 4, -5, 6, -7, 8, -9, 10]
    early = [0, 1, 0, 1, 1, 0, 0, 1, 0]
    p = [1, 0, 1, 0, 0, 1, 1, 0, 1]
    codes = [52, 53, 52, 52, 53, 200, 1, 128, 52]
    t, data = logic_waveforms(errors, early, p, codes)
    edges, fb, measured, early_out, p_out, tracking, fine = loop.cycles(FakeCorner(), t, data, 0.0)
    assert len(edges) == 9
    assert np.allclose(measured * 1e12, errors, atol=0.01)
    assert early_out.tolist() == early
    assert p_out.tolist() == p
    assert fine.tolist() == codes
    assert tracking.tolist() == [1] * 9


def test_cycles_starts_at_the_first_source_edge():
    t, data = logic_waveforms([0] * 9, [0] * 9, [0] * 9, [0] * 9)
    assert len(loop.cycles(FakeCorner(), t, data, 2.5e-9)[0]) == 8


def test_cycles_drops_an_edge_without_6_ns_after_it():
    t, data = logic_waveforms([0] * 9, [0] * 9, [0] * 9, [0] * 9)
    keep = t < 2e-9 + 80e-9 + 5.9e-9
    short = {name: values[keep] for name, values in data.items()}
    assert len(loop.cycles(FakeCorner(), short["time"], short, 0.0)[0]) == 8


@pytest.mark.parametrize("after, codes_read, early_read", [(1e-9, False, False), (4e-9, True, False),
                                                         (5.5e-9, True, True)])
def test_cycles_with_a_short_tail_marks_what_the_record_misses(after, codes_read, early_read):
    print(f"test: record ending {after * 1e9:.1f} ns after the last edge", flush=True)
    errors = [12, -3, 4, -5, 6, -7, 8, -9, 10]
    codes = [52, 53, 52, 52, 53, 200, 1, 128, 52]
    t, data = logic_waveforms(errors, [1] * 9, [1] * 9, codes)
    keep = t < 2e-9 + 80e-9 + after
    short = {name: values[keep] for name, values in data.items()}
    edges, _, measured, early, p, tracking, fine = loop.cycles(FakeCorner(), short["time"], short, 0.0, 0.5e-9)
    assert len(edges) == 9
    assert np.allclose(measured * 1e12, errors, atol=0.01)
    assert fine[:-1].tolist() == codes[:-1] and early[:-1].tolist() == [1] * 8
    assert fine[-1] == (codes[-1] if codes_read else -1)
    assert p[-1] == tracking[-1] == (1 if codes_read else -1)
    assert early[-1] == (1 if early_read else -1)


def test_cycles_refuses_a_slip():
    t, data = logic_waveforms([0] * 9, [0] * 9, [0] * 9, [0] * 9)
    data["v(fb_clk)"] = square(t, 2e-9 + 10e-9 * np.arange(4), 5e-9)
    with pytest.raises(ValueError):
        loop.cycles(FakeCorner(), t, data, 0.0)


# Bias state for the DAC and settling decks

def test_bias_state_renames_the_bias_and_dac_nodes():
    lines = [".ic v(xpll.nbias)=8.67e-01", ".ic v(xpll.xbias.vp)=6.5e-01", ".ic v(xpll.xdac.nlsb)=5.5e-01",
             ".ic v(xpll.ip)=1.9", ".ic v(xpll.xcore.ti)=0.8", "alter @l.xpll.xcoili.l1[ic] = 1e-3"]
    found = decks.bias_state(lines)
    assert found == {"nbias": 0.867, "xbias.vp": 0.65, "xdac.nlsb": 0.55}


def test_bias_state_needs_the_bias_block():
    with pytest.raises(SystemExit):
        decks.bias_state([".ic v(xpll.ip)=1.9", ".ic v(xpll.nbias)=0.8"])


# DJ window on the model's pattern

def pattern_record(period, cycles=240):
    """A limit cycle of +-1 ps with one swing to +4 ps and back to -2 ps every period cycles."""
    errors = np.array([1e-12 if k % 2 else -1e-12 for k in range(cycles)])
    for start in range(0, cycles, period):
        if start + 3 < cycles:
            errors[start + 1] = 4e-12
            errors[start + 3] = -2e-12
    return {"phase_error_s": errors}


def test_dj_window_holds_the_largest_swing():
    record = pattern_record(20)
    found = loop.dj_window(record, 4, 30)
    print(found)
    assert found["span"] == 3
    assert found["cycles"] == 4 + 3 + 1
    assert found["pattern_pp_s"] == pytest.approx(6e-12)
    assert found["window_pp_s"] == pytest.approx(6e-12)
    window = record["phase_error_s"][found["first"] + 4:found["first"] + found["cycles"]]
    assert window.max() == pytest.approx(4e-12) and window.min() == pytest.approx(-2e-12)


def test_dj_window_low_before_high():
    record = pattern_record(20)
    record["phase_error_s"] = -record["phase_error_s"]
    found = loop.dj_window(record, 4, 30)
    window = record["phase_error_s"][found["first"] + 4:found["first"] + found["cycles"]]
    assert window.max() == pytest.approx(2e-12) and window.min() == pytest.approx(-4e-12)


def test_dj_window_is_capped():
    errors = np.zeros(200)
    errors[120], errors[170] = 3e-12, -3e-12
    found = loop.dj_window({"phase_error_s": errors}, 4, 30)
    assert found["cycles"] == 30
    assert found["window_pp_s"] < found["pattern_pp_s"]


def test_dj_window_needs_a_long_record():
    with pytest.raises(ValueError):
        loop.dj_window(pattern_record(20, cycles=50), 4, 30)


# Step run codes and gains

@pytest.mark.parametrize("lock, sign, codes", [(85.73, 1, [93, 94, 95]), (85.2, 1, [93, 94, 95]),
                                               (245.9, 1, [253, 254, 255]), (246.5, -1, [237, 238, 239])])
def test_step_codes_follow_kp_and_stay_inside_the_range(lock, sign, codes):
    assert loop.step_codes(lock, 8) == (sign, codes)


def test_gear_gains_of_the_step_gear():
    kp, ki = loop.gear_gains(1)
    print(f"gear 1: Kp {kp}, Ki {ki}")
    assert kp >= 1 and 0 < ki < 1
    assert loop.gear_gains(3)[0] == 0


# Accumulator rebuilt from the model's record

def tracking_record(integral_units, sigma, cycles=12):
    integral = np.full(cycles, integral_units / 1024)
    fine = [integral_units // 1024] * 2
    total = sigma
    for _ in range(2, cycles):
        total += integral_units % 1024
        fine.append(integral_units // 1024 + total // 1024)
        total %= 1024
    return {"integral": integral, "fine": np.array(fine), "gear": np.full(cycles, 3)}


def test_sigma_record_follows_the_fraction():
    record = tracking_record(87704, 19)
    sigmas = loop.sigma_record(record, 19)
    assert sigmas[:3].tolist() == [19, 19, (19 + 664) % 1024]
    assert sigmas[3] == (19 + 2 * 664) % 1024
    assert record["fine"][3] == 85 + 1


def test_sigma_record_refuses_codes_that_do_not_follow():
    record = tracking_record(87704, 19)
    record["fine"][5] += 1
    with pytest.raises(SystemExit):
        loop.sigma_record(record, 19)


# First reference edge of a run started from a lock-band state

def test_reference_start_places_fb_the_error_after_the_buffered_reference():
    print("test: first reference edge from the next fb edge of the state", flush=True)
    run = {"fb_next_s": 2e-9, "buffer_delay": 50e-12, "frequency": 3.2e9}
    assert loop.reference_start(run, 100e-12) == pytest.approx(12e-9 - 100e-12 - 50e-12 - 20e-12)
    assert loop.reference_start(run | {"fb_next_s": 4e-9}, -100e-12) == pytest.approx(4e-9 + 100e-12 - 70e-12)


@pytest.mark.parametrize("run", [{"fb_next_s": None, "buffer_delay": 50e-12, "frequency": 3.2e9},
                                 {"fb_next_s": 2e-9, "buffer_delay": None, "frequency": 3.2e9},
                                 {"buffer_delay": 50e-12, "frequency": 3.2e9}])
def test_reference_start_needs_an_fb_edge_and_a_buffer_delay(run):
    print(f"test: reference start from {run}", flush=True)
    with pytest.raises(SystemExit):
        loop.reference_start(run, 100e-12)
