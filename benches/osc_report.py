#!/usr/bin/env python3
"""Gayqo oscillator report."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from noise import SOURCES  # noqa: E402

BENCHES = ("osc", "quad", "noise")
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
OFFSETS = ("l100k_dbc", "l1m_dbc", "l10m_dbc", "c_s", "h_hz2")
REQUIRED = {
    "osc": ("fmin_ghz", "fmax_ghz", "overlap_pct", "fine_min_mhz", "fine_max_mhz", "step_max_mhz", "swing_min_v",
            "swing_max_v", "lock_bank", "lock_code", "m_3g2", "fine_gain_ratio", "dnl_lsb", "osc_cpu_s"),
    "quad": ("frequency_ghz", "bank", "fine", "tank_lead_deg", "quad_error_deg", "quad_cpu_s"),
    "noise": ("lock_bank", "lock_fine", "lock_frequency_ghz", "lock_cpu_s",
              *[f"noise_{source}_{name}" for source in SOURCES for name in OFFSETS],
              "noise_detector_jitter_ps", "noise_divider_jitter_ps", "noise_reference_jitter_ps",
              "noise_osc_white_fm_s", "noise_osc_flicker_fm_hz2", "noise_detector_noise_ps", "noise_cpu_s",
              "noise_f0_ghz"),
}
BANK_HEADING = "blocks: bank  code 0 GHz  code 255 GHz  fine MHz  step to next MHz  overlap %"
BANKS = 16
ESTIMATE = ("the noise figures are estimates from simulated sensitivities (ISF kicks) and device noise (.noise at "
            "sampled bias), because ngspice has no periodic noise analysis and its devices are silent in transient")


class ReportError(Exception):
    pass


# Reading a run
def figures(text, where):
    """{name: printed value} of every "name = number" line, in the order printed.

    A figure line whose value is not a finite number, or a name printed twice, is garbled.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2].strip()
        try:
            ok = math.isfinite(float(value))
        except ValueError:
            ok = False
        if not ok:
            raise ReportError(f"{where}, line {number}: garbled figure line {line!r}")
        if name in found:
            raise ReportError(f"{where}, line {number}: {name} printed twice")
        found[name] = value
    return found


def bank_table(text, where):
    """Rows (bank, code 0 GHz, code 255 GHz, fine MHz, step MHz or None, overlap % or None) of the osc bench's table."""
    lines = text.splitlines()
    if lines.count(BANK_HEADING) != 1:
        raise ReportError(f"{where}: {lines.count(BANK_HEADING)} bank tables, not 1")
    start = lines.index(BANK_HEADING) + 1
    rows = []
    for bank, line in enumerate(lines[start:start + BANKS]):
        fields = line.split()
        width = 4 if bank == BANKS - 1 else 6
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            values = []
        if fields[:1] != ["blocks:"] or len(values) != width or values[0] != bank or \
                not all(math.isfinite(value) for value in values):
            raise ReportError(f"{where}, line {start + bank + 1}: garbled row of bank {bank} {line!r}")
        rows.append((bank, *values[1:], *([None, None] if width == 4 else [])))
    if len(rows) != BANKS:
        raise ReportError(f"{where}: the bank table has {len(rows)} rows, not {BANKS}")
    return rows


def conditions(header, where):
    """(corner, temperature in C) of a run from the header that signoff wrote for it."""
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{where}: cannot read {header} ({error})") from None
    first = lines[0].split() if lines else []
    temperatures = [line.split()[1] for line in lines if line.split()[:1] == [".temp"] and len(line.split()) == 2]
    if len(first) < 2 or first[0] != "*" or len(temperatures) != 1:
        raise ReportError(f"{where}: {header} names no corner or no single .temp")
    try:
        temperature = float(temperatures[0])
    except ValueError:
        raise ReportError(f"{where}: {header} gives .temp {temperatures[0]!r}") from None
    return first[1], temperature


def read_run(folder):
    """The bench, corner, temperature, source, run folder and figures of one signoff sim folder."""
    folder = Path(folder)
    spec = folder / "spec"
    benches = sorted(path.name for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if len(benches) != 1 or benches[0] not in BENCHES:
        raise ReportError(f"{folder}: missing run, or not one run of {', '.join(BENCHES)} (found {benches or 'none'})")
    bench = benches[0]
    points = sorted(path for path in (spec / bench).iterdir() if path.is_dir())
    if len(points) != 1:
        raise ReportError(f"{folder}: {len(points)} runs of {bench}, not 1")
    point = points[0]
    log = point / "command.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{folder}: missing run of {bench} ({error})") from None
    corner, temperature = conditions(point / "header.spice", point)
    try:
        source = measure.core_source(point)
    except ValueError as error:
        raise ReportError(f"{point}: {error}") from None
    found = figures(text, log)
    missing = [name for name in REQUIRED[bench] if name not in found]
    if missing:
        raise ReportError(f"{log}: {bench} printed no {', '.join(missing)}")
    run = {"bench": bench, "corner": corner, "temperature": temperature, "source": source, "folder": point,
           "figures": found}
    if bench == "osc":
        run["banks"] = bank_table(text, log)
    return run


def read_runs(folders, corner, temperature):
    """The runs of osc, quad and noise, each exactly once, at the corner and temperature asked for."""
    runs = {}
    for folder in folders:
        run = read_run(folder)
        if run["bench"] in runs:
            raise ReportError(f"two runs of {run['bench']}: {runs[run['bench']]['folder']} and {run['folder']}")
        if run["corner"] != corner or run["temperature"] != temperature:
            raise ReportError(f"{run['folder']} ran at {run['corner']} and {run['temperature']:g} C, "
                              f"not {corner} and {temperature:g} C")
        runs[run["bench"]] = run
    missing = [bench for bench in BENCHES if bench not in runs]
    if missing:
        raise ReportError(f"missing run of {', '.join(missing)}")
    return [runs[bench] for bench in BENCHES]


# Tables
def source_label(run, name):
    return f"{run['source']}, estimate" if run["bench"] == "noise" and name.startswith("noise_") else run["source"]


def figure_table(runs):
    lines = ["| Figure | Value | Bench | Corner | Temperature | Source | Run folder |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        for name, value in run["figures"].items():
            lines.append(f"| {run['bench']}.{name} | {value} | {run['bench']} | {run['corner']} | "
                         f"{run['temperature']:g} C | {source_label(run, name)} | {run['folder']} |")
    return lines


def bank_lines(run):
    lines = [f"Bank table of the osc run at {run['corner']} and {run['temperature']:g} C, {run['source']}, "
             f"{run['folder']}:", "",
             "| Bank | Code 0 GHz | Code 255 GHz | Fine range MHz | Step to next MHz | Overlap % |",
             "|---|---|---|---|---|---|"]
    for bank, low, high, fine, step, overlap in run["banks"]:
        tail = "| | |" if step is None else f"| {step:.1f} | {overlap:.1f} |"
        lines.append(f"| {bank} | {low:.4f} | {high:.4f} | {fine:.1f} {tail}")
    return lines


def report(folders, corner, temperature):
    runs = read_runs(folders, corner, temperature)
    osc = next(run for run in runs if run["bench"] == "osc")
    return [*figure_table(runs), "", f"Note that {ESTIMATE}.", "", *bank_lines(osc)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="One table of the osc, quad and noise runs of make osc")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    for folder in args.folders:
        print(f"osc_report: reading {folder}", flush=True)
    try:
        lines = report(args.folders, args.corner, args.temp)
    except ReportError as error:
        raise SystemExit(f"osc_report: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main()
