"""Gayqo flow bench: figures of the routed logic from the OpenROAD flow's own reports."""

import fcntl
import json
import re
import time
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build/flow"
# flow/run_flow.py holds this lock while it runs; make test starts it beside the sign-off run
LOCK = ROOT / "build/flow.lock"
STAGES = FLOW / "logs/sky130hd/gayqo_ctrl/base"
REPORTS = FLOW / "reports/sky130hd/gayqo_ctrl/base"
CORNERS = ("slow", "fast")
SOURCES = [*sorted((ROOT / "rtl").glob("*.sv")), *sorted((ROOT / "flow").glob("*"))]

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def say(text):
    print(f"flow: {text}", flush=True)


def last_count(marker, pattern, text):
    """The count on the last line that holds marker, which must match pattern in full."""
    lines = [line.strip() for line in text.splitlines() if marker in line]
    if not lines:
        raise ValueError(f"no '{marker}' line")
    found = re.fullmatch(pattern, lines[-1])
    if not found:
        raise ValueError(f"the last '{marker}' line does not parse: '{lines[-1]}'")
    return int(found.group(1))


def route_violations(text):
    """Violations after the last detailed-route iteration."""
    return last_count("Number of violations", r"(?:\[INFO DRT-\d+\]\s+)?Number of violations = (\d+)\.?", text)


def antenna_violations(text):
    """Net and pin violations of the last antenna check."""
    nets = last_count("net violations", r"(?:\[INFO ANT-\d+\]\s+)?Found (\d+) net violations\.?", text)
    pins = last_count("pin violations", r"(?:\[INFO ANT-\d+\]\s+)?Found (\d+) pin violations\.?", text)
    return nets + pins


def slacks(text):
    """Setup and hold slack per corner from slack.log, each exactly once."""
    found = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = re.findall(rf"^slack: {corner} {check}_ns = (\S+)\s*$", text, re.M)
            if len(values) != 1:
                raise ValueError(f"{corner} {check} slack appears {len(values)} times")
            if not re.fullmatch(NUMBER, values[0]):
                raise ValueError(f"{corner} {check} slack '{values[0]}' is not a number")
            found[corner, check] = float(values[0])
    return found


def worst(values):
    """The smallest slack and the corner it comes from."""
    corner = min(values, key=values.get)
    return values[corner], corner


def design_area(text):
    """Cell area and die area in um^2 from the final report's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise ValueError(f"the final metrics do not parse: {problem}") from None
    areas = []
    for key in ("finish__design__instance__area", "finish__design__die__area"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise ValueError(f"no positive {key} in the final metrics")
        areas.append(float(value))
    return tuple(areas)


def power(text, corners=CORNERS):
    """Total power in mW of each corner, from the Total line of its last report_power block."""
    found, corner = {}, None
    for line in text.splitlines():
        heading = re.fullmatch(r"Corner: (\S+)\s*", line)
        if heading:
            corner = heading.group(1)
            continue
        if corner and line.startswith("Total "):
            columns = line.split()
            if len(columns) < 5 or not re.fullmatch(NUMBER, columns[4]):
                raise ValueError(f"the Total line of the {corner} corner does not parse: '{line.strip()}'")
            found[corner] = float(columns[4]) * 1e3
            corner = None
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ValueError(f"no report_power total for the {' and '.join(missing)} corner")
    return {corner: found[corner] for corner in corners}


def stage_time(text):
    """CPU and wall seconds of one flow step, from the last Elapsed time line of its log."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("Elapsed time:")]
    if not lines:
        raise ValueError("no 'Elapsed time' line")
    found = re.fullmatch(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d*)?)\[h:\]min:sec\. "
                         rf"CPU time: user ({NUMBER}) sys ({NUMBER}) .*", lines[-1])
    if not found:
        raise ValueError(f"the last 'Elapsed time' line does not parse: '{lines[-1]}'")
    hours, minutes, seconds, user, system = found.groups()
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return float(user) + float(system), wall


def run_figure(name, text):
    values = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"{name} appears {len(values)} times")
    return float(values[0])


def read(path):
    if not path.is_file():
        raise SystemExit(f"flow: {path} is missing")
    return path.read_text(errors="replace")


def stale_sources(run_file):
    """Sources newer than the last finished flow run, or all of them when there is none."""
    if not run_file.is_file():
        return SOURCES
    return [path for path in SOURCES if path.stat().st_mtime > run_file.stat().st_mtime]


def wait_for_flow(lock_path=None):
    """Wait until no flow run holds the lock (LOCK unless given), and return the seconds waited."""
    lock_path = LOCK if lock_path is None else lock_path
    start = time.monotonic()
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        fcntl.flock(lock, fcntl.LOCK_UN)
    return time.monotonic() - start


def build():
    """Run the flow into build/flow; any failure stops the bench."""
    done = subprocess.run([sys.executable, str(ROOT / "flow/run_flow.py"), str(FLOW)], cwd=ROOT)
    if done.returncode != 0:
        raise SystemExit(f"flow: the flow failed (exit {done.returncode})")


def main():
    run_file = FLOW / "flow_run.txt"

    # Wait for a flow that is running already, as the one that make test starts
    waited = wait_for_flow()
    if waited >= 1:
        say(f"waited {waited:.0f} s for the flow run that held {LOCK}")

    # Run the flow unless build/flow is newer than the RTL and the flow's own files
    stale = stale_sources(run_file)
    if stale:
        say(f"build/flow is missing or older than {stale[0].relative_to(ROOT)}, running the flow")
        build()
        stale = stale_sources(run_file)
        if stale:
            raise SystemExit(f"flow: the flow left no run newer than {stale[0].relative_to(ROOT)}")
    else:
        say("build/flow is newer than its sources, reading it")
    run_text = read(run_file)

    route_log = read(STAGES / "5_2_route.log")
    metrics = read(STAGES / "6_report.json")
    finish_report = read(REPORTS / "6_finish.rpt")
    slack_log = read(FLOW / "slack.log")
    try:
        route = route_violations(route_log)
        antenna = antenna_violations(route_log)
        slack = slacks(slack_log)
        cells, die = design_area(metrics)
        watts = power(finish_report)
        typical = power(slack_log, ("typical",))["typical"]
        cpu = run_figure("flow_cpu_s", run_text)
        wall = run_figure("flow_wall_s", run_text)
    except ValueError as problem:
        raise SystemExit(f"flow: {problem}")

    # Print the time of each step
    for log in sorted(STAGES.glob("[0-9]_*.log")):
        try:
            step_cpu, step_wall = stage_time(read(log))
        except ValueError as problem:
            raise SystemExit(f"flow: {log.name}: {problem}")
        say(f"{log.stem}: {step_cpu:.0f} s of CPU, {step_wall:.0f} s of wall time")

    # Print each corner, then the worst
    for corner in CORNERS:
        say(f"{corner}: setup {slack[corner, 'setup']:.3f} ns, hold {slack[corner, 'hold']:.3f} ns, "
            f"power {watts[corner]:.2f} mW")
    setup, setup_corner = worst({corner: slack[corner, "setup"] for corner in CORNERS})
    hold, hold_corner = worst({corner: slack[corner, "hold"] for corner in CORNERS})
    say(f"worst setup at {setup_corner}, worst hold at {hold_corner}, cells {cells / die:.0%} of the die, "
        f"{wall:.0f} s of wall time")

    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"area_um2 = {cells:.0f}")
    print(f"die_area_um2 = {die:.0f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {watts[corner]:.3f}")
    print(f"power_tt_mw = {typical:.3f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    sys.exit(main())
