"""Noise budget tests: reading the model run's files, integration, loop shaping."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import budget  # noqa: E402

GRID = np.logspace(4, 8, 41)


def write_sources(path, level=-120.0, skip=None):
    lines = ["source,offset_hz,l_dbc_hz"]
    for source in budget.OSCILLATOR_SOURCES:
        if source != skip:
            lines += [f"{source},{offset:.6g},{level - 20 * math.log10(offset / 1e6):.3f}" for offset in GRID]
    path.write_text("\n".join(lines) + "\n")
    return path


# Integration

def test_integrated_jitter_of_a_flat_floor():
    # -130 dBc/Hz flat over 10 kHz to 50 MHz at 3.2 GHz
    expected = math.sqrt(2 * 1e-13 * (50e6 - 1e4)) / (2 * math.pi * 3.2e9)
    assert budget.integrate_jitter(GRID, np.full(GRID.size, -130.0)) == pytest.approx(expected, rel=1e-3)


def test_integrated_jitter_of_a_white_fm_slope():
    # L = A / f^2 integrates to A (1/f1 - 1/f2)
    levels = -100 - 20 * np.log10(GRID / 1e6)
    area = 1e-10 * 1e12 * (1 / 1e4 - 1 / 50e6)
    expected = math.sqrt(2 * area) / (2 * math.pi * 3.2e9)
    assert budget.integrate_jitter(GRID, levels) == pytest.approx(expected, rel=2e-3)


def test_integrated_jitter_needs_the_band():
    with pytest.raises(ValueError):
        budget.integrate_jitter(GRID[GRID > 1e5], np.full(np.count_nonzero(GRID > 1e5), -130.0))


def test_loop_shapes_split_at_the_bandwidth():
    high, low = budget.loop_shapes([1e5, 1e6, 1e7], 1e6)
    assert high[1] == pytest.approx(0.5) and low[1] == pytest.approx(0.5)
    assert high[0] < 0.02 and low[2] < 0.02


def test_edge_noise_is_low_passed_and_oscillator_high_passed(tmp_path):
    curves = budget.read_sources(write_sources(tmp_path / "s.csv"))
    jitters = {"detector": 1e-12, "divider": 0.0, "reference": 0.5e-12}
    narrow = budget.shares(curves, jitters, 0.1e6)
    wide = budget.shares(curves, jitters, 5e6)
    assert wide["core_pairs"] < narrow["core_pairs"]
    assert wide["detector"] > narrow["detector"]
    assert wide["detector"] == pytest.approx(2 * wide["reference"], rel=1e-6)
    assert wide["divider"] == 0.0


# Files

def test_read_sources_and_jitters(tmp_path):
    curves = budget.read_sources(write_sources(tmp_path / "s.csv"))
    assert sorted(curves) == sorted(budget.OSCILLATOR_SOURCES)
    (tmp_path / "j.csv").write_text("source,jitter_s\ndetector,1e-13\ndivider,2e-14\nreference,5e-13\n")
    assert budget.read_jitters(tmp_path / "j.csv")["reference"] == pytest.approx(5e-13)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        budget.read_sources(tmp_path / "none.csv")
    with pytest.raises(ValueError):
        budget.read_sources(write_sources(tmp_path / "s.csv", skip="dac"))
    (tmp_path / "g.csv").write_text("source,offset_hz,l_dbc_hz\ncore_pairs,1e4,abc\n")
    with pytest.raises(ValueError):
        budget.read_sources(tmp_path / "g.csv")
    (tmp_path / "j.csv").write_text("source,jitter_s\ndetector,1e-13\n")
    with pytest.raises(ValueError):
        budget.read_jitters(tmp_path / "j.csv")
    with pytest.raises(ValueError):
        budget.read_bandwidth(tmp_path)
    (tmp_path / "command.log").write_text("lock_time_us = 18\n")
    with pytest.raises(ValueError):
        budget.read_bandwidth(tmp_path)
    (tmp_path / "command.log").write_text("bandwidth_mhz = 0.66\n")
    assert budget.read_bandwidth(tmp_path) == pytest.approx(0.66e6)


def test_no_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        budget.latest_run(tmp_path)


def test_read_figure_takes_the_last_value_and_refuses_a_garbled_one(tmp_path):
    (tmp_path / "command.log").write_text("jitter_rms_ps = 0.5\njitter_rms_ps = 0.43\n")
    assert budget.read_figure(tmp_path, "jitter_rms_ps") == pytest.approx(0.43)
    with pytest.raises(ValueError, match="no limit_cycle_rms_ps"):
        budget.read_figure(tmp_path, "limit_cycle_rms_ps")
    (tmp_path / "command.log").write_text("jitter_rms_ps = fast\n")
    with pytest.raises(ValueError, match="not a number"):
        budget.read_figure(tmp_path, "jitter_rms_ps")


# Whole budget on a run folder

def write_run(folder, log="bandwidth_mhz = 0.68\nhold_seeds = 8\nhold_2x_seeds = 6\n", spectrum=False):
    folder.mkdir(parents=True, exist_ok=True)
    write_sources(folder / "noise_sources.csv")
    (folder / "noise_jitter.csv").write_text("source,jitter_s\ndetector,1e-13\ndivider,2e-14\nreference,5e-13\n")
    (folder / "cells.spice").write_text("* qvco_core, extracted by the project\n")
    (folder / "command.log").write_text(log)
    if spectrum:
        (folder / "jitter_psd.csv").write_text("offset_hz,l_dbc_hz\n" + "".join(
            f"{offset:.6g},{-100 - 10 * math.log10(offset / 1e4):.3f}\n" for offset in GRID[:-4]))
    return folder


def test_budget_writes_its_plot_where_asked(tmp_path, capsys):
    folder = write_run(tmp_path / "run")
    budget.main(["--run", str(folder), "--plot", str(tmp_path / "out/plot.png")])
    output = capsys.readouterr().out
    assert (tmp_path / "out/plot.png").stat().st_size > 1000
    assert "8 at the budget and 6 at twice its noise power" in output
    assert "no closed-loop total" in output
    assert f"wrote {tmp_path / 'out/plot.png'}" in output


def test_budget_reads_the_closed_loop_figures(tmp_path, capsys):
    log = "bandwidth_mhz = 0.68\nhold_seeds = 8\nhold_2x_seeds = 8\njitter_rms_ps = 0.6391\nlimit_cycle_rms_ps = 0.357\n"
    folder = write_run(tmp_path / "run", log, spectrum=True)
    budget.main(["--run", str(folder), "--plot", str(tmp_path / "plot.png")])
    assert "worst seed) 0.6391 ps rms, limit cycle alone 0.3570 ps rms" in capsys.readouterr().out


def test_budget_fails_on_a_run_without_its_figures(tmp_path):
    with pytest.raises(SystemExit, match="noise_sources.csv"):
        budget.main(["--run", str(tmp_path), "--plot", str(tmp_path / "plot.png")])
    folder = write_run(tmp_path / "run", "bandwidth_mhz = 0.68\nhold_seeds = 8\n")
    with pytest.raises(SystemExit, match="hold_2x_seeds"):
        budget.main(["--run", str(folder), "--plot", str(tmp_path / "plot.png")])
    folder = write_run(tmp_path / "other", "bandwidth_mhz = 0.68\nhold_seeds = 8\nhold_2x_seeds = 8\n", spectrum=True)
    with pytest.raises(SystemExit, match="jitter_rms_ps"):
        budget.main(["--run", str(folder), "--plot", str(tmp_path / "plot.png")])
    assert not (tmp_path / "plot.png").exists()


def test_budget_plot_names_the_corner_of_its_run(tmp_path, monkeypatch):
    import matplotlib.figure
    titles = []
    monkeypatch.setattr(matplotlib.figure.Figure, "savefig",
                        lambda figure, *arguments, **keywords: titles.append(figure.axes[0].get_title()))
    budget.main(["--run", str(write_run(tmp_path / "model/ss")), "--plot", str(tmp_path / "plot.png")])
    assert len(titles) == 1 and titles[0].startswith("Phase noise at ss by source")
