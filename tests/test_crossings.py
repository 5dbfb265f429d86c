"""Crossing corner reader and tables."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

NGSPICE_LOG = """tspc_div2_tb: fin = 1.6 GHz, tmax = 1.25E-11 s, tstop = 7.9E-08 s
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
tfirst              =  1.406974e-08
tcq                 =  2.550586e-10 targ=  1.406974e-08 trig=  1.381469e-08
isup                =  -1.765236e-04 from=  1.406970e-08 to=  5.407375e-08
tcq_ps = 255.059
ratio = 16
tcq_ps              =   failed
Total analysis time (seconds) = 47.3142
Stack = 0 bytes.
Library pages =   66.484 MB.
"""

MODE_LOG = """blocks: corner ss_cold: banks (15, 0) at fine code 0, the weakest coupling
lead_deg_bank15 = 89.10
lead_deg_bank0 = 92.40
lead_deg = 92.40
mode_cpu_s = 603.2
"""

LIMIT = ("mode_start", 80, 100, "deg")


def table_row(text, start):
    """The cells of the first table line of text that starts with start."""
    line = next(line for line in text.splitlines() if line.startswith(start))
    return [part.strip() for part in line.strip("|").split("|")]


def make_run(folder, bench, corner, log=None, bench_log=None):
    """A run as make crossings leaves it: the signoff sim log beside the run folder."""
    if log is not None:
        (folder / f"{bench}.{corner}.log").write_text(log)
    if bench_log is not None:
        where = folder / f"{bench}.{corner}" / "spec" / bench / corner
        where.mkdir(parents=True)
        (where / ("command.log" if bench == "mode" else "run.log")).write_text(bench_log)


def test_parse_figures_keeps_print_order_and_failed_measures():
    figures = crossings.parse_figures(NGSPICE_LOG)
    print(f"test: figures {figures}")
    assert figures["tcq"] == [pytest.approx(2.550586e-10)]
    assert figures["isup"] == [pytest.approx(-1.765236e-04)]
    assert figures["tcq_ps"] == [pytest.approx(255.059), None]
    assert figures["ratio"] == [16.0]
    assert "Stack" not in figures and "TEMP" not in figures
    assert set(figures) == {"tfirst", "tcq", "isup", "tcq_ps", "ratio"}


def test_read_run_with_known_values(tmp_path):
    log = "mode ss_cold: lead_deg=92.4\ncpu_user_s = 590.5\ncpu_system_s = 12.5\nexit = 0\n"
    make_run(tmp_path, "mode", "ss_cold", log, MODE_LOG)
    run = crossings.read_run(tmp_path, "mode", "ss_cold")
    print(f"test: ok {run.ok}, cpu {run.cpu_s}, figures {run.figures}")
    assert run.ok and run.reason == ""
    assert run.cpu_s == pytest.approx(603.0)
    assert run.figures["lead_deg"] == [pytest.approx(92.4)]
    assert run.figures["lead_deg_bank15"] == [pytest.approx(89.1)]
    assert run.config == crossings.CROSSINGS_CONFIG
    assert crossings.read_run(tmp_path, "mode", "tt").config == crossings.SIGNOFF_CONFIG


def test_failed_run_keeps_its_reason_and_figures(tmp_path):
    log = ("bbpd_tb ss_cold: the measure tcq_rise, tcq_fall found nothing, and other figures rest on it; "
           "see build/crossings/bbpd_tb.ss_cold/spec/bbpd_tb/ss_cold/run.log\n"
           "Command exited with non-zero status 1\ncpu_user_s = 32.37\ncpu_system_s = 0.49\nexit = 1\n")
    make_run(tmp_path, "bbpd_tb", "ss_cold", log, "decisions_ok        =  3.00000e+00\ntcq_ps = failed\n")
    run = crossings.read_run(tmp_path, "bbpd_tb", "ss_cold")
    print(f"test: reason {run.reason!r}")
    assert not run.ok
    assert run.reason == "the measure tcq_rise, tcq_fall found nothing, and other figures rest on it"
    assert run.figures == {"decisions_ok": [3.0], "tcq_ps": [None]}


def test_missing_and_garbled_runs_fail(tmp_path):
    missing = crossings.read_run(tmp_path, "bias_tb", "ff_hot_low")
    assert not missing.ok and "missing" in missing.reason

    make_run(tmp_path, "bias_tb", "ss_cold", "cpu_user_s = 3\n", "iref_ua = 50\n")
    unfinished = crossings.read_run(tmp_path, "bias_tb", "ss_cold")
    assert not unfinished.ok and "did not finish" in unfinished.reason

    make_run(tmp_path, "bias_tb", "tt", "exit = 0\n", "garbled output\nStack = 0 bytes.\n")
    empty = crossings.read_run(tmp_path, "bias_tb", "tt")
    assert not empty.ok and "no figure" in empty.reason

    make_run(tmp_path, "bias_tb", "ss", "exit = 0\n")
    no_log = crossings.read_run(tmp_path, "bias_tb", "ss")
    assert not no_log.ok and "no log" in no_log.reason
    print(f"test: {missing.reason}; {unfinished.reason}; {empty.reason}; {no_log.reason}")


def test_limit_judges_every_value_in_both_orders():
    assert not crossings.misses([90.0], LIMIT)
    assert crossings.misses([79.9], LIMIT)
    assert crossings.misses([100.1], LIMIT)
    assert crossings.misses([90.0, 105.0], LIMIT)
    assert crossings.misses([105.0, 90.0], LIMIT)
    assert crossings.misses([75.0, 90.0], LIMIT)
    assert crossings.misses([90.0, 75.0], LIMIT)
    assert crossings.misses([None], LIMIT)
    assert crossings.misses([-90.0], LIMIT)
    assert not crossings.misses([3.0], ("low_only", 2, None, ""))
    assert crossings.misses([3.0], ("high_only", None, 2, ""))


def test_limits_come_from_the_configuration():
    limits = crossings.read_limits(crossings.ROOT / crossings.SIGNOFF_CONFIG)
    assert limits["mode.lead_deg"][1:3] == (80, 100)
    assert limits["div.fmax_ghz"][1:3] == (4.0, None)
    assert "model.jitter_rms_ps" in limits


def test_doc_lists_every_corner_and_marks_failures(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    for corner in crossings.SIGNOFF_CORNERS + crossings.CROSSING_CORNERS:
        if corner == "ff_hot_low":
            continue
        lead = "105.00" if corner == "ss_cold" else "90.00"
        make_run(runs, "mode", corner, "cpu_user_s = 600\ncpu_system_s = 1\nexit = 0\n",
                 f"lead_deg = {lead}\n")
    doc = tmp_path / "crossings.md"
    failed, missed = crossings.write_doc(runs, doc)
    text = doc.read_text()
    print(f"test: failed {len(failed)}, missed {missed}")
    assert "mode.ff_hot_low" in failed
    assert missed == ["mode.ss_cold.lead_deg"]
    cells = table_row(text, "| lead_deg |")
    assert cells[1] == "80 to 100 deg (mode_start)"
    assert cells[2:] == ["90", "90", "90", "105 (miss)", "none", "90", "90"]
    run_row = next(line for line in text.split("### qvco_core and fine_dac")[1].splitlines()
                   if line.startswith("| run |"))
    assert "failed: no run (its log is missing)" in run_row
    for block, _ in crossings.BLOCKS:
        assert f"### {block}" in text
    mode_table = text.split("### qvco_core and fine_dac")[1].split("###")[0]
    assert "Bench mode, extracted qvco_core" in mode_table
    assert "Bench div, schematic." in text.split("### Divider chain")[1]


def test_rewrite_keeps_the_findings(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    doc = tmp_path / "crossings.md"
    crossings.write_doc(runs, doc)
    assert "## Findings" not in doc.read_text()
    text = doc.read_text().replace("## Reading the tables", "## Findings\n\nThe detector turns late.\n\n## Reading the tables")
    doc.write_text(text)
    crossings.write_doc(runs, doc)
    crossings.write_doc(runs, doc)
    rewritten = doc.read_text()
    assert rewritten.count("The detector turns late.") == 1
    assert rewritten.index("## Corners") < rewritten.index("## Findings") < rewritten.index("## Reading the tables")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.write_doc(tmp_path / "nothing", tmp_path / "crossings.md")
    with pytest.raises(SystemExit):
        crossings.main(["crossings.py"])


def test_failed_runs_give_a_non_zero_exit(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    assert crossings.main(["crossings.py", str(runs), str(tmp_path / "crossings.md")]) == 1
    assert "failed: no run" in (tmp_path / "crossings.md").read_text()


def test_supply_doc_lists_its_corners_and_marks_an_overlap_miss(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    corners = crossings.SIGNOFF_CORNERS + crossings.SUPPLY_CORNERS
    for corner in corners:
        if corner == "ff_low_hot":
            continue
        overlap = "19.5" if corner == "ss_low_cold" else "40.0"
        make_run(runs, "osc", corner, "cpu_user_s = 300\ncpu_system_s = 1\nexit = 0\n",
                 f"blocks: bank table\noverlap_pct = {overlap}\nfmin_ghz = 2.9\n")
    doc = tmp_path / "crossings_supply.md"
    failed, missed = crossings.write_doc(runs, doc, "supply")
    text = doc.read_text()
    print(f"test: failed {failed}, missed {missed}")
    assert "osc.ff_low_hot" in failed
    assert "quad.tt" in failed and "duty.ss_low_cold" in failed
    assert missed == ["osc.ss_low_cold.overlap_pct"]
    assert table_row(text, "| Figure |")[2:] == corners
    cells = table_row(text, "| overlap_pct |")
    assert cells[1] == "at least 25 % (osc_overlap)"
    assert cells[2 + corners.index("ss_low_cold")] == "19.5 (miss)"
    assert cells[2 + corners.index("ss_high_cold")] == "40"
    assert cells[2 + corners.index("ff_low_hot")] == "none"
    corner_rows = [line for line in text.split("## Corners")[1].split("##")[0].splitlines() if line.startswith("| ss_low_cold")]
    assert corner_rows == ["| ss_low_cold | ss | 1.71 V | -40 C | high | high |"]
    assert "Bench osc, extracted qvco_core" in text
    assert "### Quadrature at 3.2 GHz" in text and "### Converter duty after trim" in text


def test_unknown_group_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    with pytest.raises(SystemExit):
        crossings.write_doc(tmp_path / "runs", tmp_path / "doc.md", "nokit")
