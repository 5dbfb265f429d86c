#!/usr/bin/env python3
"""Crossing corner tables."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = "signoff/gayqo.toml"
CROSSINGS_CONFIG = "benches/crossings.toml"
SIGNOFF_CORNERS = ["tt", "ss", "ff"]
CROSSING_CORNERS = ["ss_cold", "ff_hot_low", "ss_passive_low", "ff_passive_high"]
BLOCKS = [
    ("tspc_div2", "tspc_div2_tb"),
    ("cml_div2", "cml_div2_tb"),
    ("cml2cmos", "cml2cmos_tb"),
    ("bbpd", "bbpd_tb"),
    ("bias", "bias_tb"),
    ("qvco_core and fine_dac", "mode"),
    ("Divider chain", "div"),
]
SUPPLY_CORNERS = ["tt_low_cold", "tt_low_hot", "tt_high_cold", "tt_high_hot", "ss_low_cold", "ss_high_cold",
                  "ss_high_hot", "ff_low_cold", "ff_low_hot", "ff_high_hot"]
TANK_BENCHES = [
    ("Oscillator bands", "osc"),
    ("Quadrature at 3.2 GHz", "quad"),
    ("Converter duty after trim", "duty"),
]
# What each bench simulates: these benches hold the drawn core's extraction from make layout
EXTRACTED = "extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic"
SOURCES = {"mode": EXTRACTED, "osc": EXTRACTED, "quad": EXTRACTED, "duty": EXTRACTED}

# A figure line of ngspice or of a bench script, with the trailing fields of a .meas
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+(?:targ|trig|from|to|at)\s*=\s*\S+)*)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Run:
    def __init__(self, bench, corner, config):
        self.bench = bench
        self.corner = corner
        self.config = config
        self.ok = False
        self.reason = ""
        self.cpu_s = None
        self.figures = {}


def say(text):
    print(f"crossings: {text}", flush=True)


def config_of(corner):
    return SIGNOFF_CONFIG if corner in SIGNOFF_CORNERS else CROSSINGS_CONFIG


def parse_figures(text):
    """Every "name = number" line in print order, {name: [value, ...]}, a failed measure as None."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        value = found[2]
        if value.lower() == "failed":
            figures.setdefault(found[1], []).append(None)
        elif NUMBER.fullmatch(value):
            figures.setdefault(found[1], []).append(float(value))
    return figures


def failure_reason(text, bench, corner):
    """The line that signoff printed about the failed run, without its pointer to the log."""
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            reason = line[len(bench) + len(corner) + 2:].strip()
            return re.sub(r";? *see \S+$", "", reason).strip()
    for line in reversed(text.splitlines()):
        if line.strip() and not line.startswith(("cpu_", "exit =", "Command exited")):
            return line.strip()
    return ""


def read_run(folder, bench, corner):
    """One run of make crossings: its status and reason, its CPU time and the figures its bench printed."""
    run = Run(bench, corner, config_of(corner))
    log_path = folder / f"{bench}.{corner}.log"
    if not log_path.is_file():
        run.reason = "no run (its log is missing)"
        return run
    text = log_path.read_text(errors="replace")
    status = re.search(r"^exit = (\d+)$", text, re.M)
    user = re.search(r"^cpu_user_s = (\S+)$", text, re.M)
    system = re.search(r"^cpu_system_s = (\S+)$", text, re.M)
    if user and system and NUMBER.fullmatch(user[1]) and NUMBER.fullmatch(system[1]):
        run.cpu_s = float(user[1]) + float(system[1])
    if not status:
        run.reason = "the run did not finish (its log has no exit status)"
        return run

    # Figures from the deck's log or the command's
    where = folder / f"{bench}.{corner}" / "spec" / bench / corner
    bench_log = next((path for path in (where / "run.log", where / "command.log") if path.is_file()), None)
    if bench_log:
        run.figures = parse_figures(bench_log.read_text(errors="replace"))
    if status[1] != "0":
        run.reason = failure_reason(text, bench, corner) or f"signoff sim exited with {status[1]}"
    elif not bench_log:
        run.reason = "the bench left no log"
    elif not run.figures:
        run.reason = "the bench printed no figure"
    else:
        run.ok = True
    return run


def read_limits(config_path):
    """{BENCH.NAME: (row, min, max, unit)} from a configuration and the files that it includes."""
    config_path = Path(config_path)
    try:
        data = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"crossings: cannot read {config_path}: {error}") from None
    limits = {}
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        limits |= read_limits(ROOT / include)
    for row in data.get("spec", []):
        if row.get("stretch"):
            continue
        limits[row["figure"]] = (row["name"], row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def read_corners(config_path):
    data = tomllib.loads(Path(config_path).read_text())
    corners = {}
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        corners |= read_corners(ROOT / include)
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return corners


def misses(values, limit):
    """True where any value printed under the figure lies outside the limit or is a failed measure."""
    _, low, high, _ = limit
    for value in values:
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            return True
    return False


def number(value):
    return "failed" if value is None else f"{value:.4g}"


def cell(run, name, limit):
    if name not in run.figures:
        return "none"
    text = " / ".join(number(value) for value in run.figures[name])
    if limit and misses(run.figures[name], limit):
        text += " (miss)"
    return text


def limit_text(limit):
    if not limit:
        return ""
    row, low, high, unit = limit
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low} to {high}{unit} ({row})"
    return f"at least {low}{unit} ({row})" if low is not None else f"at most {high}{unit} ({row})"


def status_text(run):
    return "ok" if run.ok else f"failed: {run.reason}"


def block_table(block, bench, runs, limits, corners):
    names = []
    for corner in corners:
        names += [name for name in runs[corner].figures if name not in names]
    lines = [
        f"### {block}",
        "",
        f"Bench {bench}, {SOURCES.get(bench, 'schematic')}. Each column is the run build/crossings/{bench}.CORNER, made by "
        f"`signoff sim CONFIG {bench} --corner CORNER` with {SIGNOFF_CONFIG} at tt, ss and ff "
        f"and {CROSSINGS_CONFIG} at the crossings.",
        "",
        "| Figure | Limit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
        "| run | | " + " | ".join(status_text(runs[corner]) for corner in corners) + " |",
        "| CPU (s) | | " + " | ".join("none" if runs[corner].cpu_s is None else f"{runs[corner].cpu_s:.0f}"
                                      for corner in corners) + " |",
    ]
    for name in names:
        limit = limits.get(f"{bench}.{name}")
        lines.append(f"| {name} | {limit_text(limit)} | "
                     + " | ".join(cell(runs[corner], name, limit) for corner in corners) + " |")
    return lines


def corner_table(corners, names):
    lines = ["| Corner | Process | Supply | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return lines


INTRO = """# Crossing corners

The sign-off corners pair slow transistors with a hot die, the low supply and high resistors and capacitors, and fast transistors with a cold die, the high supply and low passives. The crossing corners are the pairings that the sign-off corners never visit. Each block's shortest bench is run once at each of them and once at each sign-off corner, and the tables below set the figures side by side. The oscillator core and the fine DAC are covered by the mode bench. The div bench, which holds the divider chain's row, runs as well, because the divider's own testbench moves at ss_cold.

You run them with `make crossings`. It runs the five block testbenches and the div bench two at a time and then the mode bench alone, and writes this file from the runs in build/crossings. A finished run keeps its log there, so a second `make crossings` only rewrites the tables. The crossing corners are defined in benches/crossings.toml, which holds no row and gates nothing. It is of kind models, so the kit's standard cells in the testbenches are the kit's own SPICE, as in sign-off.
"""

READING = """## Reading the tables

Every figure comes from a simulation of the schematic, except the mode bench's, which holds the extracted qvco_core. A limit is given where a row of the specification holds that figure, and a figure outside it is marked (miss). Where a figure has no limit, compare it with the tt column. A figure that a bench printed more than once shows each value in print order. A failed run keeps its column, with the reason in the run row and whatever figures its log printed before it stopped. "none" means that the run printed no such figure.
"""


SUPPLY_INTRO = """# Supply and temperature crossings

The specification's rows hold at 1.8 V plus or minus 5 % and from -40 to 125 C, and the sign-off corners visit only two of the four crossings of that supply and temperature range with the slow and fast transistors. These runs take the oscillator bench, the quadrature bench and the converter duty bench to every crossing of 1.71 and 1.89 V with -40 and 125 C at tt, ss and ff, each with the resistors and capacitors of its sign-off corner, and set the figures beside the sign-off corners.

You run them with `make crossings-supply`. It runs the three benches at the ten crossing corners and the three sign-off corners, six runs at a time, and writes this file from the runs in build/crossings. A finished run keeps its log there, so a second run only rewrites the tables. The corners are defined in benches/crossings.toml beside the other crossing corners. The tables hold each bench's nominal run, without the mismatch samples of sign-off.
"""

SUPPLY_READING = """## Reading the tables

Every figure comes from a simulation of the extracted qvco_core with the other cells as schematics. A limit is given where a row of the specification holds that figure, and a figure outside it is marked (miss). A failed run keeps its column, with the reason in the run row and whatever figures its log printed before it stopped. "none" means that the run printed no such figure.
"""

GROUPS = {
    "blocks": {"corners": CROSSING_CORNERS, "benches": BLOCKS, "intro": INTRO, "reading": READING,
               "heading": "## Blocks", "target": "make crossings"},
    "supply": {"corners": SUPPLY_CORNERS, "benches": TANK_BENCHES, "intro": SUPPLY_INTRO,
               "reading": SUPPLY_READING, "heading": "## Benches", "target": "make crossings-supply"},
}


def findings(path):
    """The hand-written Findings section of an earlier doc, which a rewrite keeps."""
    path = Path(path)
    if not path.is_file():
        return []
    found = re.search(r"^## Findings\n.*?(?=^## |\Z)", path.read_text(), re.M | re.S)
    return [found[0].rstrip("\n"), ""] if found else []


def write_doc(folder, path, group="blocks"):
    if group not in GROUPS:
        raise SystemExit(f"crossings: no group {group!r}, only {', '.join(GROUPS)}")
    settings = GROUPS[group]
    names = SIGNOFF_CORNERS + settings["corners"]
    folder = Path(folder)
    if not folder.is_dir():
        raise SystemExit(f"crossings: {folder} is missing; run {settings['target']}")
    limits = read_limits(ROOT / SIGNOFF_CONFIG)
    corners = read_corners(ROOT / SIGNOFF_CONFIG) | read_corners(ROOT / CROSSINGS_CONFIG)
    lines = [settings["intro"], "## Corners", "", *corner_table(corners, names), "", *findings(path),
             settings["reading"], settings["heading"], ""]
    failed, missed = [], []
    for block, bench in settings["benches"]:
        runs = {corner: read_run(folder, bench, corner) for corner in names}
        for corner, run in runs.items():
            if run.ok:
                say(f"{bench} {corner}: {len(run.figures)} figures, {run.cpu_s or 0:.0f} s of CPU")
            else:
                say(f"{bench} {corner}: failed, {run.reason}")
                failed.append(f"{bench}.{corner}")
            for name, values in run.figures.items():
                limit = limits.get(f"{bench}.{name}")
                if limit and misses(values, limit):
                    missed.append(f"{bench}.{corner}.{name}")
        lines += block_table(block, bench, runs, limits, names) + [""]
    Path(path).write_text("\n".join(lines).rstrip("\n") + "\n")
    say(f"wrote {path}")
    return failed, missed


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: crossings.py RUN_FOLDER DOC [blocks|supply]")
    failed, missed = write_doc(argv[1], argv[2], *argv[3:])
    if failed or missed:
        say(f"{len(failed)} runs failed ({', '.join(failed) or 'none'}), "
            f"{len(missed)} figures miss their limit ({', '.join(missed) or 'none'})")
        return 1
    say("every run finished and every limited figure holds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
