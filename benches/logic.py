"""Gayqo logic bench: the RTL in Icarus around the analog model."""

import os
import re
import subprocess
from pathlib import Path

from decks import ROOT, children_cpu, say

TOP = "gayqo_logic_tb"
TESTBENCH = ROOT / "tests/gayqo_logic_tb.sv"
MODEL = [ROOT / "model/gayqo_analog_model.sv", ROOT / "model/gayqo_harness.sv"]
FIGURES = ("cases_run", "failures", "unknown_outputs")


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise SystemExit("logic: no sources in rtl/")
    for path in (TESTBENCH, *MODEL):
        if not path.is_file():
            raise SystemExit(f"logic: {path.relative_to(ROOT)} is missing")
    return [TESTBENCH, *MODEL, *rtl]


def build(folder):
    """Compile the testbench, the model and rtl/*.sv; any compiler error is fatal."""
    vvp = Path(folder) / f"{TOP}.vvp"
    if vvp.exists():
        vvp.unlink()
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", TOP, "-o", str(vvp), *map(str, sources())]
    say("logic: " + " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    text = done.stdout + done.stderr
    for line in text.splitlines():
        print("  " + line)
    if done.returncode != 0 or re.search(r"error|sorry", text, re.I) or not vvp.is_file():
        raise SystemExit(f"logic: iverilog failed (exit {done.returncode})")
    return vvp


def figures(text):
    """The three figure lines of a testbench log, each exactly once; anything else is an error."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"{name} appears {len(values)} times in the log")
        if not re.fullmatch(r"\d+", values[0]):
            raise ValueError(f"{name} = {values[0]} is not a count")
        found[name] = int(values[0])
    if found["cases_run"] == 0:
        raise ValueError("no case ran")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build(folder)

    say(f"logic: running {vvp.name}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=ROOT)
    log = folder / "logic_tb.log"
    log.write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("logic_tb:"):
            print(line, flush=True)

    # A crash, a fatal or a missing figure line is never a pass
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", done.stdout + done.stderr, re.M):
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise SystemExit(f"logic: the testbench run failed (exit {done.returncode}): {' | '.join(tail)}")
    try:
        found = figures(done.stdout)
    except ValueError as problem:
        raise SystemExit(f"logic: {problem}, log in {log}")

    for name in FIGURES:
        print(f"{name} = {found[name]}")
    print(f"logic_cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    main()
