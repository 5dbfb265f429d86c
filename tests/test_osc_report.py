"""make osc report tests: known runs, a missing run or figure, garbled lines."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "osc_report"
POINT = "tt_temp_125.0"


@pytest.fixture
def runs(tmp_path):
    """A copy of the three known runs, which a test may spoil."""
    shutil.copytree(CASES, tmp_path / "runs")
    return {bench: tmp_path / "runs" / bench for bench in osc_report.BENCHES}


def log(runs, bench):
    return runs[bench] / "spec" / bench / POINT / "command.log"


def spoil(runs, bench, old, new):
    path = log(runs, bench)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def report(runs, temperature=125.0, benches=osc_report.BENCHES):
    return osc_report.report([runs[bench] for bench in benches], "tt", temperature)


# Known runs

def test_known_runs_give_each_figure_with_its_run_and_source(runs):
    print("test: the three known runs at tt and 125 C", flush=True)
    lines = report(runs)
    osc_folder = runs["osc"] / "spec" / "osc" / POINT
    noise_folder = runs["noise"] / "spec" / "noise" / POINT
    assert f"| osc.fmin_ghz | 3.0550 | osc | tt | 125 C | extracted core | {osc_folder} |" in lines
    assert f"| osc.dnl_lsb | 0.27 | osc | tt | 125 C | extracted core | {osc_folder} |" in lines
    assert any(line.startswith("| quad.quad_error_deg | 0.215 | quad | tt | 125 C | extracted core |") for line in lines)
    assert f"| noise.noise_bias_l1m_dbc | -130.00 | noise | tt | 125 C | extracted core, estimate | {noise_folder} |" \
        in lines
    assert f"| noise.lock_fine | 172 | noise | tt | 125 C | extracted core | {noise_folder} |" in lines
    assert any("estimates from simulated sensitivities" in line for line in lines)


def test_known_runs_list_every_figure_once_in_bench_order(runs):
    lines = [line for line in report(runs) if line.startswith(("| osc.", "| quad.", "| noise."))]
    names = [line.split(" | ")[0][2:] for line in lines]
    assert len(names) == len(set(names)) == 15 + 11 + 42
    assert names[0] == "osc.fmin_ghz" and names[-1] == "noise.noise_f0_ghz"
    assert names.index("osc.osc_cpu_s") < names.index("quad.frequency_ghz") < names.index("noise.lock_bank")


def test_bank_table_keeps_every_band_in_order(runs):
    lines = report(runs)
    rows = [line for line in lines if line.split(" | ")[0][2:].strip().isdigit()]
    assert [int(row.split(" | ")[0][2:]) for row in rows] == list(range(16))
    assert rows[0] == "| 0 | 3.5200 | 3.6000 | 80.0 | 30.0 | 166.7 |"
    assert rows[-1] == "| 15 | 2.9650 | 3.0450 | 80.0 | | |"


def test_schematic_core_is_named_as_such(runs):
    path = runs["quad"] / "spec" / "quad" / POINT / "cells.spice"
    path.write_text(path.read_text().replace("* qvco_core, extracted by the project\n", ""))
    lines = report(runs)
    assert any(line.startswith("| quad.quad_error_deg | 0.215 | quad | tt | 125 C | schematic |") for line in lines)
    assert any(line.startswith("| osc.fmin_ghz | 3.0550 | osc | tt | 125 C | extracted core |") for line in lines)


# Missing runs and figures

def test_a_missing_run_fails(runs):
    print("test: the noise run left out, then emptied", flush=True)
    with pytest.raises(osc_report.ReportError, match="missing run of noise"):
        report(runs, benches=("osc", "quad"))
    shutil.rmtree(runs["noise"] / "spec")
    with pytest.raises(osc_report.ReportError, match="missing run"):
        report(runs)


def test_a_run_without_its_log_fails(runs):
    log(runs, "quad").unlink()
    with pytest.raises(osc_report.ReportError, match="missing run of quad"):
        report(runs)


def test_a_run_twice_or_with_two_points_fails(runs):
    with pytest.raises(osc_report.ReportError, match="two runs of osc"):
        osc_report.report([runs["osc"], runs["osc"], runs["quad"], runs["noise"]], "tt", 125.0)
    shutil.copytree(runs["quad"] / "spec" / "quad" / POINT, runs["quad"] / "spec" / "quad" / f"{POINT}_sample_1")
    with pytest.raises(osc_report.ReportError, match="2 runs of quad"):
        report(runs)


def test_a_missing_figure_fails(runs):
    spoil(runs, "noise", "noise_dac_l10m_dbc = -145.00\n", "")
    with pytest.raises(osc_report.ReportError, match="noise_dac_l10m_dbc"):
        report(runs)


def test_a_run_at_another_temperature_or_corner_fails(runs):
    with pytest.raises(osc_report.ReportError, match="not tt and 27 C"):
        report(runs, temperature=27.0)
    header = runs["osc"] / "spec" / "osc" / POINT / "header.spice"
    header.write_text(header.read_text().replace("* tt temp=125.0", "* ss temp=125.0"))
    with pytest.raises(osc_report.ReportError, match="ran at ss"):
        report(runs)


# Garbled lines

@pytest.mark.parametrize("bad", ["fmin_ghz = 3.05.50", "fmin_ghz = ", "fmin_ghz = nan", "fmin_ghz = 3.0550 GHz"])
def test_a_garbled_figure_line_fails(runs, bad):
    print(f"test: garbled line {bad!r}", flush=True)
    spoil(runs, "osc", "fmin_ghz = 3.0550", bad)
    with pytest.raises(osc_report.ReportError, match="garbled figure line"):
        report(runs)


def test_a_figure_printed_twice_fails(runs):
    spoil(runs, "quad", "quad_error_deg = 0.215\n", "quad_error_deg = 0.215\nquad_error_deg = 2.215\n")
    with pytest.raises(osc_report.ReportError, match="printed twice"):
        report(runs)


def test_a_garbled_bank_row_fails(runs):
    spoil(runs, "osc", "blocks:    7      3.2890", "blocks:    7      3.28x0")
    with pytest.raises(osc_report.ReportError, match="bank 7"):
        report(runs)
    spoil(runs, "osc", "blocks:    7      3.28x0", "blocks:    8      3.2890")
    with pytest.raises(osc_report.ReportError, match="bank 7"):
        report(runs)


def test_a_short_bank_table_fails(runs):
    path = log(runs, "osc")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("blocks:   15")))
    with pytest.raises(osc_report.ReportError, match="bank 15"):
        report(runs)


def test_main_fails_with_a_message(runs, capsys):
    osc_report.main(["--corner", "tt", "--temp", "125", *[str(runs[bench]) for bench in osc_report.BENCHES]])
    assert "| osc.fmax_ghz | 3.6000 |" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="osc_report: missing run of quad"):
        osc_report.main(["--corner", "tt", "--temp", "125", str(runs["osc"]), str(runs["noise"])])
