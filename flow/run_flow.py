#!/usr/bin/env python3
"""gayqo_ctrl through the OpenROAD flow on sky130hd, then OpenSTA on the routed design."""

import fcntl
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SLACK_SCRIPT = ROOT / "flow/slack.tcl"
PLATFORM = "sky130hd"
DESIGN = "gayqo_ctrl"
VARIANT = "base"
NUM_CORES = 2


def say(text):
    print(f"flow: {text}", flush=True)


def run(command, log, env=None):
    """Run a command with its output in log, echoing the flow's stage lines; any failure is fatal."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=env, cwd=ROOT)
        for line in process.stdout:
            out.write(line)
            if line.startswith(("Running ", "slack: ")) and "worst" not in line:
                say(line.strip())
        process.wait()
    if process.returncode != 0:
        tail = Path(log).read_text().strip().splitlines()[-15:]
        for line in tail:
            print("  " + line)
        raise SystemExit(f"flow: {command[0]} failed (exit {process.returncode}), log in {log}")


def main():
    work = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build/flow"
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit("flow: FLOW_HOME does not point at the OpenROAD flow")
    if not pdk_root:
        raise SystemExit("flow: PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} is missing")

    # Hold the flow's lock for the whole run, so that the flow bench of a sign-off run started beside it
    # waits for it instead of starting another
    work.parent.mkdir(parents=True, exist_ok=True)
    lock = open(work.parent / f"{work.name}.lock", "w")
    fcntl.flock(lock, fcntl.LOCK_EX)

    # Start from empty folders
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for name in ("flow.log", "slack.log", "flow_run.txt"):
        (work / name).unlink(missing_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    start = time.monotonic()

    # Run synthesis to the final report, without the merged GDS
    say(f"make in {flow_home}, WORK_HOME={work}, NUM_CORES={NUM_CORES}")
    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
         f"NUM_CORES={NUM_CORES}", str(logs / "6_report.log"), str(results / "6_final.sdc")],
        work / "flow.log", env)

    # Time the routed design at each corner
    lib_dir = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    env.update(RESULTS=str(results),
               SLOW_LIB=str(lib_dir / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
               FAST_LIB=str(lib_dir / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
               TYPICAL_LIB=str(lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib"))
    say("OpenSTA on 6_final.odb with its SDC and SPEF")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)], work / "slack.log", env)

    usage = os.times()
    cpu = usage.children_user + usage.children_system
    wall = time.monotonic() - start
    (work / "flow_run.txt").write_text(f"flow_cpu_s = {cpu:.1f}\nflow_wall_s = {wall:.1f}\n")
    say(f"done, {cpu:.0f} s of CPU and {wall:.0f} s of wall time, outputs in {work}")


if __name__ == "__main__":
    main()
