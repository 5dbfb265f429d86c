"""Noise source tests: ISF phase steps, Fourier fit, white and flicker FM, reference floor."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import noise  # noqa: E402

F0 = 3.2e9
PERIOD = 1 / F0


def sine_rises(phase_steps_at, stop=40 * PERIOD, step=PERIOD / 200):
    """Rising zero crossings of a sine whose phase jumps by each (time, step in rad)."""
    t = np.arange(0, stop, step)
    phase = 2 * math.pi * F0 * t
    for moment, jump in phase_steps_at:
        phase = phase + np.where(t >= moment, jump, 0.0)
    return measure.crossings(t, np.sin(phase), 0.0, "rise")


# Phase steps

def test_phase_step_of_a_sine_with_a_known_jump():
    reference = sine_rises([])
    kicked = sine_rises([(10.3 * PERIOD, 0.02), (25.6 * PERIOD, -0.005)])
    steps = noise.phase_steps(reference, kicked, [10.3 * PERIOD, 25.6 * PERIOD], PERIOD)
    assert steps == pytest.approx([0.02, -0.005], abs=2e-4)


def test_phase_step_sign_follows_an_early_edge():
    reference = sine_rises([])
    kicked = sine_rises([(12.4 * PERIOD, 0.01)])
    assert noise.phase_steps(reference, kicked, [12.4 * PERIOD], PERIOD)[0] > 0
    kicked = sine_rises([(12.4 * PERIOD, -0.01)])
    assert noise.phase_steps(reference, kicked, [12.4 * PERIOD], PERIOD)[0] < 0


def test_phase_step_refuses_unequal_runs_and_large_kicks():
    reference = sine_rises([])
    with pytest.raises(ValueError):
        noise.phase_steps(reference, reference[:-1], [10 * PERIOD], PERIOD)
    with pytest.raises(ValueError):
        noise.phase_steps(reference, sine_rises([(10.2 * PERIOD, 2.0)]), [10.2 * PERIOD], PERIOD)
    with pytest.raises(ValueError):
        noise.phase_steps(reference, reference, [0.5 * PERIOD], PERIOD)
    with pytest.raises(ValueError):
        noise.phase_steps(reference, reference, [np.nan], PERIOD)


def test_kick_phase_reads_the_fraction_of_the_cycle():
    rises = np.arange(10) * PERIOD
    assert noise.kick_phases(rises, [3.25 * PERIOD])[0] == pytest.approx(math.pi / 2)
    with pytest.raises(ValueError):
        noise.kick_phases(rises, [20 * PERIOD])


# ISF fit

def test_fourier_fit_recovers_a_known_isf():
    x = 2 * math.pi * (np.arange(20) + 0.5) / 20
    y = 3.0 + 2.0 * np.cos(x) - 1.5 * np.sin(2 * x)
    coefficients, residual = noise.fourier_fit(x, y, 3)
    assert coefficients[:5] == pytest.approx([3.0, 2.0, 0.0, 0.0, -1.5], abs=1e-9)
    assert residual < 1e-9
    assert noise.fourier_eval(coefficients, [0.0])[0] == pytest.approx(5.0)


def test_fourier_fit_at_twice_the_carrier():
    x = np.linspace(0, math.pi, 10, endpoint=False) + 0.1
    y = 1.0 + 0.5 * np.sin(2 * x)
    coefficients, _ = noise.fourier_fit(x, y, 2, order=2)
    assert noise.fourier_eval(coefficients, [math.pi / 4 + math.pi], order=2)[0] == pytest.approx(1.5)


def test_fourier_fit_needs_more_points_than_terms():
    with pytest.raises(ValueError):
        noise.fourier_fit([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 1)
    with pytest.raises(ValueError):
        noise.fourier_fit([0.0, 1.0, "x", 3.0, 4.0], [1.0] * 5, 1)


# White and flicker FM

def test_white_fm_of_a_constant_isf():
    # h = 1e12 rad/C with S = 4e-22 A^2/Hz gives c = h^2 S / (2 w0^2)
    c = noise.white_fm(np.full(8, 1e12), np.full(8, 4e-22), F0)
    assert c == pytest.approx(1e24 * 4e-22 / (2 * (2 * math.pi * F0) ** 2))
    level = noise.phase_noise_dbc([1e6], c, 0.0, F0)[0]
    assert level == pytest.approx(10 * math.log10(1e24 * 4e-22 / (2 * (2 * math.pi * 1e6) ** 2)))


def test_white_fm_weights_the_noise_where_the_isf_is():
    h = np.array([1.0, 0.0, 1.0, 0.0]) * 1e12
    on = noise.white_fm(h, [1e-22, 0, 1e-22, 0], F0)
    off = noise.white_fm(h, [0, 1e-22, 0, 1e-22], F0)
    assert off == 0.0 and on > 0


def test_flicker_fm_takes_the_cycle_mean():
    # A sine ISF under a constant flicker source has no mean, so no 1/f^3 noise
    x = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    assert noise.flicker_fm(1e12 * np.sin(x), np.full(16, 1e-14)) == pytest.approx(0.0, abs=1e-12)
    h = noise.flicker_fm(np.full(16, 2e12), np.full(16, 1e-14))
    assert h == pytest.approx((2e12 * 1e-7) ** 2 / (4 * math.pi ** 2))
    assert noise.phase_noise_dbc([1e4], 0.0, h, F0)[0] == pytest.approx(10 * math.log10(h / (2 * 1e12)))


def test_fm_refuses_garbled_input():
    with pytest.raises(ValueError):
        noise.white_fm([1.0, 2.0], [1.0], F0)
    with pytest.raises(ValueError):
        noise.white_fm([1.0], [-1.0], F0)
    with pytest.raises(ValueError):
        noise.flicker_fm([1.0], [np.nan])
    with pytest.raises(ValueError):
        noise.phase_noise_dbc([0.0], 1e-18, 0.0, F0)


def test_frequency_noise_fit_splits_white_and_flicker():
    f = np.logspace(4, 8, 21)
    white, h = noise.fit_frequency_noise(f, 50.0 + 2e7 / f)
    assert white == pytest.approx(50.0, rel=1e-6)
    assert h == pytest.approx(2e7, rel=1e-6)
    with pytest.raises(ValueError):
        noise.fit_frequency_noise(f, np.zeros_like(f))


def test_bias_fit_leaves_out_points_below_zero():
    print("test: a flicker spectrum whose two top points dip below zero", flush=True)
    f = np.logspace(4, 8, 41)
    psd = 2e7 / f
    psd[-2:] = [-0.1, -0.05]
    white, h = noise.fit_positive(f, psd)
    assert h == pytest.approx(2e7, rel=1e-6) and white == pytest.approx(0.0, abs=1e-6)
    # Clamping the two points instead loses the flicker
    assert noise.fit_frequency_noise(f, np.maximum(psd, 1e-30))[1] < 1.0


def test_bias_fit_refuses_a_spectrum_without_three_points_above_zero():
    f = np.logspace(4, 8, 41)
    with pytest.raises(ValueError):
        noise.fit_positive(f, np.where(f < 1.3e4, 1.0, -1.0))
    with pytest.raises(ValueError):
        noise.fit_positive(f, np.full(f.size - 1, 1.0))
    with pytest.raises(ValueError):
        noise.fit_positive(f, np.where(f < 1e6, 1.0, np.nan))


def test_flicker_coefficient_of_a_one_over_f_psd():
    f = np.logspace(4, 8, 21)
    assert noise.flicker_coefficient(f, 3e-14 / f) == pytest.approx(3e-14)
    assert noise.flicker_coefficient(f, np.zeros_like(f)) == 0.0


def test_reference_floor_jitter():
    # -150 dBc/Hz over 10 kHz to 50 MHz at 100 MHz is 0.503 ps
    assert noise.reference_jitter(-150.0) == pytest.approx(0.5033e-12, rel=1e-3)
    assert noise.reference_jitter(-144.0) == pytest.approx(2 * noise.reference_jitter(-150.0), rel=0.01)


def test_spice_numbers():
    assert noise.spice_number("1.5n") == pytest.approx(1.5e-9)
    assert noise.spice_number("60f") == pytest.approx(60e-15)
    assert noise.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        noise.spice_number("ohm")


# Tail gains from DC injection

def test_injection_gain_of_a_known_slope():
    # -11 MHz/mA into each of two nodes, 50 uA either way
    gain = noise.injection_gain(3.2e9 - 1.1e6, 3.2e9 + 1.1e6, 50e-6, 2)
    assert gain == pytest.approx(-11e9)
    assert noise.injection_gain(3.2e9 + 1.1e6, 3.2e9 - 1.1e6, 50e-6, 2) == pytest.approx(11e9)
    assert noise.injection_gain(3.2e9 + 1.1e6, 3.2e9 - 1.1e6, 50e-6, 1) == pytest.approx(22e9)


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_tail_gains_take_the_plus_run_first(monkeypatch):
    monkeypatch.setattr(noise, "say", lambda text: None)
    jobs = {"coupling_tail": Done(((3.2e9 - 1.1e6, 3.2e9 + 1.1e6), 10.0)),
            "core_tail": Done(((3.2e9 + 1.9e6, 3.2e9 - 1.9e6), 12.0))}
    gains = noise.tail_gains(jobs, 50e-6)
    assert gains["csi"] == gains["csq"] == pytest.approx(-11e9)
    assert gains["ti"] == gains["tq"] == pytest.approx(19e9)
    jobs["coupling_tail"] = Done(((3.2e9 - 1.1e6, float("nan")), 10.0))
    with pytest.raises(ValueError):
        noise.tail_gains(jobs, 50e-6)


def test_injection_run_drives_plus_then_minus(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(noise, "run_deck", lambda folder, name, text: decks.append(text) or 5.0)
    t = np.arange(0, 10e-9, 1e-12)
    waves = {"tanks": 3.2e9 - 1e6, "minus": 3.2e9 + 1e6}
    monkeypatch.setattr(noise, "read_tanks", lambda folder, name: {
        "time": t, "v(ip)": np.sin(2 * np.pi * waves[name] * t), "v(in)": -np.sin(2 * np.pi * waves[name] * t)})

    class Corner:
        vdd = 1.8
        header = "h.spice"
        netlist = "n.spice"
        folder = tmp_path

    frequencies, cpu = noise.injection_run(Corner(), [".ic v(ip)=1.9"], 8, 188, ("ti", "tq"), 50e-6)
    assert frequencies == pytest.approx([3.2e9 - 1e6, 3.2e9 + 1e6], rel=1e-6) and cpu == 5.0
    lines = decks[0].splitlines()
    assert "iinject_ti 0 ti dc 5.000000e-05" in lines and "iinject_tq 0 tq dc 5.000000e-05" in lines
    second = [index for index, line in enumerate(lines) if line.startswith("tran ")][1]
    assert lines.index("alter iinject_ti dc=-5.000000e-05") < second < lines.index("wrdata minus.txt v(ip) v(in) v(qp) v(qn)")


def test_injection_gain_refuses_garbled_input():
    for bad in ((np.nan, 3.2e9, 50e-6, 2), (3.2e9, 0.0, 50e-6, 2), (3.2e9, 3.2e9, 0.0, 2), (3.2e9, 3.2e9, 50e-6, 0)):
        with pytest.raises(ValueError):
            noise.injection_gain(*bad)


# Lock point and temperature of each corner

def test_lock_point_of_each_corner():
    assert noise.lock_point("tt") == (7, 88)
    assert noise.lock_point("ss") == (3, 144)
    assert noise.lock_point("ff") == (13, 164)
    with pytest.raises(ValueError, match="sf"):
        noise.lock_point("sf")


class FakeCorner:
    def __init__(self, name, folder="."):
        self.name = name
        self.folder = Path(folder)
        self.netlist = Path(folder) / "netlist.spice"
        self.vdd = 1.8


class Stop(Exception):
    pass


def test_budget_settles_at_the_lock_point_of_its_corner(monkeypatch):
    seen = []
    monkeypatch.setattr(noise.measure, "core_source", lambda folder: "extracted core")

    def settle(corner, bank, fine):
        seen.append((corner.name, bank, fine))
        raise Stop

    monkeypatch.setattr(noise, "settle", settle)
    for name in ("ss", "ff", "tt"):
        with pytest.raises(Stop):
            noise.budget(FakeCorner(name))
    assert seen == [("ss", 3, 144), ("ff", 13, 164), ("tt", 7, 88)]
    with pytest.raises(SystemExit, match="no lock point"):
        noise.budget(FakeCorner("sf"))


def fake_run(bank, fine, frequency):
    return {"bank": bank, "fine": fine, "frequency": frequency}


def test_codes_start_at_the_known_codes_and_move_toward_the_target(monkeypatch):
    calls = []

    def started(corner, bank, fine, count):
        calls.append(("started", corner.name, bank, fine))
        return fake_run(bank, fine, 3.17e9)

    def approach(run, move, bank_step, gain):
        calls.append(("approach", run["bank"], run["fine"], bank_step, gain))
        return move(run, run["bank"] - 1, 40)

    def moved(corner, last, bank, fine, count):
        calls.append(("moved", last["bank"], bank, fine))
        return fake_run(bank, fine, 3.2012e9)

    monkeypatch.setattr(noise.quad, "started", started)
    monkeypatch.setattr(noise.quad, "approach", approach)
    monkeypatch.setattr(noise.quad, "moved", moved)
    run = noise.codes_near_target(FakeCorner("ss"))
    assert (run["bank"], run["fine"]) == (2, 40)
    assert calls == [("started", "ss", 3, 144), ("approach", 3, 144, 45e6, 0.262e6), ("moved", 3, 2, 40)]


def test_codes_of_a_corner_without_known_codes_come_from_the_search(monkeypatch):
    monkeypatch.setattr(noise.quad, "search", lambda corner: (11, 77))
    monkeypatch.setattr(noise.quad, "started", lambda corner, bank, fine, count: fake_run(bank, fine, 3.203e9))
    monkeypatch.setattr(noise.quad, "approach", lambda *args: pytest.fail("no approach without known codes"))
    run = noise.codes_near_target(FakeCorner("ss_cold"))
    assert (run["bank"], run["fine"]) == (11, 77)


def test_codes_that_stay_far_from_the_target_fail(monkeypatch):
    monkeypatch.setattr(noise.quad, "started", lambda corner, bank, fine, count: fake_run(bank, fine, 3.185e9))
    monkeypatch.setattr(noise.quad, "approach", lambda run, *args: run)
    with pytest.raises(SystemExit, match="3.18500 GHz"):
        noise.codes_near_target(FakeCorner("tt"))
    monkeypatch.setattr(noise.quad, "started", lambda *args: (_ for _ in ()).throw(noise.TuneError("no start")))
    with pytest.raises(SystemExit, match="no start"):
        noise.codes_near_target(FakeCorner("tt"))


def test_main_runs_the_budget_at_the_codes_it_found(monkeypatch, capsys):
    ran = []
    monkeypatch.setattr(noise, "Corner", lambda: FakeCorner("tt"))
    monkeypatch.setattr(noise, "codes_near_target", lambda corner: fake_run(7, 201, 3.2008e9))

    def budget(corner, bank, fine):
        ran.append((corner.name, bank, fine))
        return {"frequency_hz": 3.19912e9}

    monkeypatch.setattr(noise, "budget", budget)
    noise.main()
    printed = capsys.readouterr().out
    assert ran == [("tt", 7, 201)]
    for line in ("lock_bank = 7", "lock_fine = 201", "lock_frequency_ghz = 3.20080", "noise_f0_ghz = 3.19912"):
        assert line in printed.splitlines()


def test_corner_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert noise.corner_temperature_k() == pytest.approx(398.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert noise.corner_temperature_k() == pytest.approx(233.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(SystemExit):
        noise.corner_temperature_k()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit):
        noise.corner_temperature_k()


def test_tank_loss_follows_the_temperature():
    cold = noise.tank_loss_psd(F0, 1e-22, 233.15)
    warm = noise.tank_loss_psd(F0, 1e-22, 300.15)
    hot = noise.tank_loss_psd(F0, 1e-22, 398.15)
    assert hot[0] / warm[0] == pytest.approx(398.15 / 300.15)
    assert cold[0] / warm[0] == pytest.approx(233.15 / 300.15)
    assert warm[1] > 0 and hot[1] > warm[1]
    # 4kTR / |Z|^2 of the coil alone at 27 C lies within a decade of 4kT / 600 ohm
    assert 4 * noise.BOLTZMANN * 300.15 / 6000 < warm[0] < 4 * noise.BOLTZMANN * 300.15 / 60


def test_isf_plot_names_its_corner(tmp_path, monkeypatch):
    import matplotlib.figure
    titles = []
    monkeypatch.setattr(matplotlib.figure.Figure, "savefig",
                        lambda figure, *arguments, **keywords: titles.append(figure._suptitle.get_text()))
    x = 2 * math.pi * (np.arange(16) + 0.5) / 16
    points = [(node, (value + noise.NODE_SHIFT[node]) % (2 * math.pi), 1e12 * math.cos(value))
              for node in noise.NODE_GROUP for value in x]
    fits = noise.fit_isf(points)
    noise.plot_isf(FakeCorner("ff", tmp_path), points, fits, "extracted core")
    assert len(titles) == 1 and titles[0].startswith("ISF from charge kicks at ff, extracted core")
