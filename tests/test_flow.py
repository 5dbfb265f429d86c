"""Tests of the flow bench's report readers."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE = (CASES / "flow_route.txt").read_text()
SLACK = (CASES / "flow_slack.txt").read_text()
REPORT = (CASES / "flow_report.txt").read_text()
METRICS = (CASES / "flow_metrics.txt").read_text()


# Detailed route and antennas
def test_route_takes_the_last_iteration():
    assert flow.route_violations(ROUTE) == 3


def test_route_ignores_the_progress_lines():
    text = ROUTE.replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(text) == 0


def test_antenna_adds_the_last_net_and_pin_counts():
    assert flow.antenna_violations(ROUTE) == 3


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("Number of violations", "Number of errors"),
    ROUTE.replace("Number of violations = 3.", "Number of violations = many."),
])
def test_route_rejects_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        flow.route_violations(text)


@pytest.mark.parametrize("line", ["net violations", "pin violations"])
def test_antenna_rejects_a_missing_count(line):
    text = "\n".join(row for row in ROUTE.splitlines() if line not in row)
    with pytest.raises(ValueError):
        flow.antenna_violations(text)


def test_antenna_rejects_a_garbled_last_count():
    with pytest.raises(ValueError):
        flow.antenna_violations(ROUTE.replace("Found 2 pin violations.", "Found two pin violations."))


# Slack
def test_slack_reads_each_corner():
    found = flow.slacks(SLACK)
    assert found == {("slow", "setup"): 0.1234, ("slow", "hold"): 0.512,
                     ("fast", "setup"): 3.2, ("fast", "hold"): 0.08}


@pytest.mark.parametrize("slow, fast, expected", [
    (0.1234, 3.2, (0.1234, "slow")),
    (3.2, 0.1234, (0.1234, "fast")),
    (-0.5, 0.2, (-0.5, "slow")),
    (0.2, -0.5, (-0.5, "fast")),
])
def test_worst_picks_the_smaller_slack_in_either_order(slow, fast, expected):
    assert flow.worst({"slow": slow, "fast": fast}) == expected


def test_worst_setup_and_hold_come_from_their_own_corners():
    found = flow.slacks(SLACK)
    assert flow.worst({corner: found[corner, "setup"] for corner in flow.CORNERS}) == (0.1234, "slow")
    assert flow.worst({corner: found[corner, "hold"] for corner in flow.CORNERS}) == (0.08, "fast")


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace("slack: fast hold_ns = 0.0800\n", ""),
    SLACK + "slack: slow setup_ns = 0.2000\n",
    SLACK.replace("slack: slow setup_ns = 0.1234", "slack: slow setup_ns = nan"),
    SLACK.replace("slack: slow setup_ns = 0.1234", "slack: slow setup_ns = INF"),
])
def test_slack_rejects_a_missing_repeated_or_garbled_line(text):
    with pytest.raises(ValueError):
        flow.slacks(text)


# Area and power
def test_area_reads_cells_and_die():
    assert flow.design_area(METRICS) == (46057.9, 103279.0)


def test_power_reads_each_corner_in_milliwatts():
    assert flow.power(REPORT) == pytest.approx({"slow": 6.84, "fast": 13.6})
    assert flow.power(SLACK, ("typical",)) == pytest.approx({"typical": 3.0})


def test_power_keeps_corners_apart():
    swapped = REPORT.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow")
    with pytest.raises(ValueError):
        flow.power(swapped)
    assert flow.power(swapped, ("slow",)) == pytest.approx({"slow": 13.6})


@pytest.mark.parametrize("text", [
    "",
    "[]",
    METRICS.replace('"finish__design__die__area": 103279', '"finish__design__die__area": "103279"'),
    METRICS.replace('"finish__design__instance__area": 46057.9,', ''),
    METRICS.replace('46057.9', '0'),
    METRICS.replace('}', ''),
])
def test_area_rejects_missing_or_garbled_metrics(text):
    with pytest.raises(ValueError):
        flow.design_area(text)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Corner: fast", "Corner: faster"),
    REPORT.replace("6.84e-03 100.0%", "n/a"),
])
def test_power_rejects_a_missing_or_garbled_block(text):
    with pytest.raises(ValueError):
        flow.power(text)


# Step times
def test_stage_time_adds_user_and_system():
    text = ("Took 82 seconds: pin_access\n"
            "Elapsed time: 2:13.17[h:]min:sec. CPU time: user 236.97 sys 8.31 (184%). Peak memory: 355696KB.\n")
    cpu, wall = flow.stage_time(text)
    assert cpu == pytest.approx(245.28)
    assert wall == pytest.approx(133.17)


def test_stage_time_reads_hours_and_the_last_line():
    text = ("Elapsed time: 0:05.00[h:]min:sec. CPU time: user 1.00 sys 0.00 (20%). Peak memory: 1KB.\n"
            "Elapsed time: 1:02:03[h:]min:sec. CPU time: user 7000.5 sys 20.5 (188%). Peak memory: 1KB.\n")
    assert flow.stage_time(text) == pytest.approx((7021.0, 3723.0))


@pytest.mark.parametrize("text", [
    "",
    "Took 82 seconds: pin_access\n",
    "Elapsed time: 2:13.17[h:]min:sec. CPU time: user n/a sys 8.31 (184%).\n",
    "Elapsed time: soon[h:]min:sec. CPU time: user 1.0 sys 1.0 (100%).\n",
])
def test_stage_time_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        flow.stage_time(text)


# The bench as a whole
def test_bench_fails_when_the_flow_leaves_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "FLOW", tmp_path / "flow")
    # Its own lock, so that a flow that make test runs beside the tests does not hold it up
    monkeypatch.setattr(flow, "LOCK", tmp_path / "flow.lock")
    monkeypatch.setattr(flow, "build", lambda: None)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert "route_violations" not in capsys.readouterr().out


def test_bench_reruns_the_flow_when_a_source_is_newer(tmp_path, monkeypatch):
    source = tmp_path / "gayqo_ctrl.sv"
    run_file = tmp_path / "flow_run.txt"
    run_file.write_text("flow_cpu_s = 1.0\nflow_wall_s = 1.0\n")
    source.write_text("module gayqo_ctrl; endmodule\n")
    monkeypatch.setattr(flow, "SOURCES", [source])
    assert flow.stale_sources(tmp_path / "missing.txt") == [source]
    os.utime(run_file, (100, 100))
    os.utime(source, (200, 200))
    assert flow.stale_sources(run_file) == [source]
    os.utime(source, (50, 50))
    assert flow.stale_sources(run_file) == []


# Waiting for a running flow

def test_wait_for_a_free_lock_returns_at_once(tmp_path):
    assert flow.wait_for_flow(tmp_path / "flow.lock") < 1


def test_wait_blocks_while_another_run_holds_the_lock(tmp_path):
    import fcntl
    import subprocess
    path = tmp_path / "flow.lock"
    # A child holds the lock until it reads a line, which the parent writes from a timer thread
    holder = subprocess.Popen([sys.executable, "-c",
                               "import fcntl, sys; f = open(sys.argv[1], 'w'); fcntl.flock(f, fcntl.LOCK_EX); "
                               "print('held', flush=True); sys.stdin.readline()", str(path)],
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    with open(path) as probe:
        with pytest.raises(BlockingIOError):
            fcntl.flock(probe, fcntl.LOCK_EX | fcntl.LOCK_NB)
    import threading
    threading.Timer(1.5, lambda: (holder.stdin.write("go\n"), holder.stdin.flush())).start()
    waited = flow.wait_for_flow(path)
    holder.wait()
    assert waited >= 1.0
