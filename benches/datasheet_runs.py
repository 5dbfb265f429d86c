"""Gayqo sign-off runs for the datasheet."""

import csv
import datetime
import json
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
MAIN_RUN = "gayqo"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Sources of figures that are not the circuit that their bench simulates
BENCH_SOURCES = {
    "model": "model, fitted to the {core}",
    "logic": "RTL in Icarus",
    "flow": "routed logic (OpenROAD)",
    "div": "schematic divider chain",
}
FIGURE_SOURCES = {
    "loop.locked": "model fitted to the {core}, schematic DAC, detector and bias",
    "loop.agreement_pct": "{core} against the model",
    "duty.duty_min_pct": "schematic converter at the {core}'s swing",
    "duty.duty_max_pct": "schematic converter at the {core}'s swing",
}
FIGURE_RUNS = {
    "loop.locked": "loop, settling run",
    "loop.count_ok": "loop, step run",
    "loop.sign_ok": "loop, step run",
    "loop.power_mw": "loop, step run",
    "loop.agreement_pct": "loop, step run and model",
    "loop.dj_pp_ps": "loop, the worse of the DJ runs at the natural lock code and at the major carry",
    "model.peaking_db": "model, largest of the readings at 0.1, 0.3, 1, 2, 5, 10, 20 and 33 MHz; the transfer "
                        "between 0.3 and 1 MHz was not read, so the peak can be higher",
}

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None


# Configuration

def load_config(path, root=ROOT):
    """Spec rows, benches and extracted cells of a sign-off configuration with its included files."""
    path = Path(root) / path
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    includes = data.get("include", [])
    specs, corners = [], list(data.get("corner", []))
    specs += data.get("spec", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_config(include, root)
        specs = included["specs"] + specs
        corners += included["corners"]
    benches = {}
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
    extracted = {cell["name"] for cell in data.get("cell", []) if "extracted" in cell}
    for spec in specs:
        if "name" not in spec or "figure" not in spec:
            raise ValueError(f"{path}: a [[spec]] lacks its name or figure")
    return {"name": data.get("name", path.stem), "specs": specs, "corners": corners, "benches": benches,
            "extracted": extracted, "path": path}


def spec_corners(spec):
    """Corners at which a row holds: its own list, tt alone for a mismatch row, else every corner."""
    if "corners" in spec:
        return list(spec["corners"])
    return ["tt"] if spec.get("samples") else list(CORNERS)


def source(config, spec, netlist):
    """Model, schematic or extracted layout, from the configuration rather than the table's status.

    The Status column of signoff's table says "met on the schematic" also for rows whose bench holds
    the extracted qvco_core through the [[cell]] extracted key, so the source is derived here: the
    netlist column for a block signed off on its own layout, the figure's own kind for the model,
    logic, flow and the benches whose measured block is schematic, and otherwise whether the bench
    holds a cell that the configuration extracts."""
    if netlist == "layout":
        return "extracted layout (Magic)"
    figure = spec["figure"]
    bench = figure.split(".")[0]
    cells = config["benches"].get(bench, [])
    core = "extracted layout" if any(cell in config["extracted"] for cell in cells) else "schematic"
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure].format(core=core)
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench].format(core=core)
    return core


# Sign-off tables

def split_row(line, path, number):
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"{path}:{number}: not a table row: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def number_or_blank(text, path, number, column):
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{path}:{number}: {column} {text!r} is not a number") from None


def read_table(path):
    """Rows of signoff's table.md: about, limit, worst, unit, where, least, greatest, status."""
    lines = [line.strip() for line in read_text(path).splitlines()]
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line]
    if len(numbered) < 2 or split_row(numbered[0][1], path, numbered[0][0]) != TABLE_COLUMNS:
        raise ValueError(f"{path}: no table headed {' | '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", numbered[1][1]):
        raise ValueError(f"{path}:{numbered[1][0]}: expected the table's rule line")
    rows = []
    for number, line in numbered[2:]:
        cells = split_row(line, path, number)
        if len(cells) != len(TABLE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(cells)} cells where the table has {len(TABLE_COLUMNS)}")
        about, limit, worst, unit, where, least, greatest, status = cells
        if not about or not limit or not status:
            raise ValueError(f"{path}:{number}: row, limit or status is empty")
        row = {"about": about, "limit": limit, "unit": unit, "where": where, "status": status,
               "worst": number_or_blank(worst, path, number, "Worst"),
               "least": number_or_blank(least, path, number, "Least"),
               "greatest": number_or_blank(greatest, path, number, "Greatest")}
        row.update(status_parts(status, path, number))
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: the table has no rows")
    return rows


def status_parts(status, path, number):
    """The status without signoff's netlist wording, and whether the row is a stretch row."""
    stretch = status.endswith(" (stretch)")
    base = status.removesuffix(" (stretch)")
    base = re.sub(r" on the (schematic|layout|extracted \w+)$", "", base)
    if not re.fullmatch(r"[a-z][a-z ]*", base):
        raise ValueError(f"{path}:{number}: status {status!r} is not understood")
    return {"state": base, "stretch": stretch}


def read_values(path):
    """Values of signoff's values.csv, one a row, place and sample."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise ValueError(f"{path}: header {header} is not {VALUE_COLUMNS}")
    values = []
    for number, cells in enumerate(reader, 2):
        if not cells:
            continue
        if len(cells) != len(VALUE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(cells)} fields where the header has {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = (cell.strip() for cell in cells)
        match = re.fullmatch(r"([a-z]\w*)(?: sample (\d+))?", where)
        if not row or not match:
            raise ValueError(f"{path}:{number}: row {row!r} or place {where!r} is not understood")
        values.append({"row": row, "corner": match[1], "sample": int(match[2]) if match[2] else None,
                       "text": value, "value": number_or_blank(value, path, number, "value"),
                       "unit": unit, "netlist": netlist})
        if values[-1]["value"] is None:
            raise ValueError(f"{path}:{number}: no value")
    return values


def read_report(path):
    """Verdict, figures, check statuses and the time of a signoff report.json."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ValueError(f"{path}: no {key}")
    written = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return {"verdict": report["verdict"], "figures": report["figures"], "checks": report["checks"],
            "commit": report.get("commit"), "time": report.get("time") or f"{written:%Y-%m-%d %H:%M} UTC"}


def read_pending(path):
    """Open items as key and reason."""
    items = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ValueError(f"{path}:{number}: an open item without its reason: {line!r}")
        items.append((parts[0], parts[1].strip()))
    return items


def bench_figures(path):
    """Figures that a bench printed as "name = number" in its command log."""
    return figures_in(read_text(path))


def figures_in(text):
    """Figures printed as "name = number" in a bench's log text."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z]\w*) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            figures[match[1]] = match[2]
    return figures


# Results

def join_rows(config, table, values):
    """Each spec row of the configuration with its table row and its values."""
    by_about = {}
    for spec in config["specs"]:
        by_about.setdefault(spec.get("about", spec["name"]), []).append(spec)
    names = {spec["name"] for spec in config["specs"]}
    for value in values:
        if value["row"] not in names:
            raise ValueError(f"{config['path']}: values.csv names row {value['row']!r}, which it does not hold")
    rows = []
    for entry in table:
        specs = by_about.get(entry["about"], [])
        if len(specs) != 1:
            raise ValueError(f"{config['path']}: {len(specs)} rows are about {entry['about']!r}")
        spec = specs[0]
        found = [value for value in values if value["row"] == spec["name"]]
        if entry["state"] != "not measured" and not found:
            raise ValueError(f"values.csv has no value of row {spec['name']}, which table.md reports {entry['state']}")
        rows.append({**entry, "spec": spec, "values": found, "config": config})
    return rows


def shown(text):
    return text[:-2] if text.endswith(".0") else text


def corner_value(row, corner):
    """The row's value at a corner, a range over its samples, or None where nothing was measured."""
    found = [value for value in row["values"] if value["corner"] == corner]
    if not found:
        return None
    if len(found) == 1 and found[0]["sample"] is None:
        return shown(found[0]["text"])
    low = min(found, key=lambda value: value["value"])
    high = max(found, key=lambda value: value["value"])
    return f"{shown(low['text'])} to {shown(high['text'])} ({len(found)} samples)"


def corner_rows(rows, corner):
    """Cells of the results table at one corner."""
    cells = []
    for row in rows:
        spec = row["spec"]
        if corner not in spec_corners(spec):
            continue
        value = corner_value(row, corner)
        unit = f" {row['unit']}" if row["unit"] else ""
        netlist = row["values"][0]["netlist"] if row["values"] else ""
        label = row["about"] + (" (stretch)" if row["stretch"] else "")
        run = FIGURE_RUNS.get(spec["figure"], spec["figure"].split(".")[0])
        if row["config"]["name"] != MAIN_RUN:
            run += f" ({row['config']['name']} run)"
        cells.append([label, row["limit"] + unit, value if value is not None else "not measured", run,
                      source(row["config"], spec, netlist)])
    return cells


# Recovery from events

EVENT_LINE = re.compile(r"logic_tb: (tt|ss|ff) ([^:;]+): (.*)")
LOCK_TEXTS = (
    (re.compile(r"locked held"), None),
    (re.compile(r"locked low, high after ([0-9.]+) us"), 1),
    (re.compile(r"locked fell after [0-9.]+ us, high again after ([0-9.]+) us"), 1),
    (re.compile(r"locked (?:low|fell after [0-9.]+ us), not high again after [0-9.]+ us|"
                r"locked low, not high after [0-9.]+ us"), 0),
)
COUNTS_TEXT = re.compile(r"(\d+) back-off, (?:no loss|\d+ loss after [0-9.]+ us, \d+ slip, rail (?:not )?reached), "
                         r"(no search|(\d+) search), cal_fail ([01])")
CLOCK_TEXT = re.compile(r"clock ([-+][0-9.]+) to ([-+][0-9.]+) MHz from (?:32|N) x ref")
BANK_TEXT = re.compile(r"bank (\d+)(?: kept|, now (\d+))")
CODES_TEXT = re.compile(r"fine (\d+) to (\d+), integral [0-9.]+ to [0-9.]+")


def recovery_event(text, path, number):
    """One event line of the logic bench after its case name: recovery, back-offs, searches and clock."""
    clauses = text.split("; ")
    if len(clauses) < 5:
        raise ValueError(f"{path}:{number}: an event line with {len(clauses)} clauses: {text!r}")
    recovery = "unknown"
    for pattern, group in LOCK_TEXTS:
        match = pattern.fullmatch(clauses[0])
        if match:
            recovery = "held" if group is None else float(match[1]) if group else "not relocked"
            break
    counts = COUNTS_TEXT.fullmatch(clauses[1])
    bank = BANK_TEXT.fullmatch(clauses[2])
    codes = CODES_TEXT.fullmatch(clauses[3])
    if recovery == "unknown" or not counts or not bank or not codes:
        raise ValueError(f"{path}:{number}: a garbled event line: {text!r}")
    clock = CLOCK_TEXT.match(clauses[-1])
    stopped = clauses[-1].startswith("clock stopped")
    if not clock and not stopped:
        raise ValueError(f"{path}:{number}: an event line without the clock: {text!r}")
    reference = re.search(r"recovery from the ([a-z -]+)$", text)
    return {"recovery_us": recovery, "backoffs": int(counts[1]), "searches": int(counts[3] or 0),
            "cal_fail": counts[4] == "1", "clock_mhz": None if stopped else (float(clock[1]), float(clock[2])),
            "bank": (int(bank[1]), int(bank[2] or bank[1])), "fine_span": int(codes[2]) - int(codes[1]),
            "from": reference[1] if reference else "event"}


def recovery_cases(path):
    """Every event case of a logic bench log by name, each with its figures at the corners where it ran."""
    cases = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = EVENT_LINE.fullmatch(line.strip())
        if not match or " back-off, " not in match[3]:
            continue
        corner, name, text = match.groups()
        found = cases.setdefault(name, {})
        if corner in found:
            raise ValueError(f"{path}:{number}: case {name!r} at {corner} reported twice")
        found[corner] = recovery_event(text, path, number)
    if not cases:
        raise ValueError(f"{path}: no event case of the logic bench")
    return cases


# Jitter over seeds from the model bench's log
SPREAD_LINE = re.compile(r"blocks: jitter (at the budget|at twice the noise power): (\d+\.\d+) to (\d+\.\d+) ps rms "
                         r"over the (\d+) of (\d+) seeds that held lock")
JITTER_POWERS = {"budget": ("at the budget", "hold_seeds", "jitter_rms_ps"),
                 "2x": ("at twice the noise power", "hold_2x_seeds", "jitter_2x_rms_ps")}


def jitter_seeds(path):
    """Seeds that held lock, the spread of rms jitter over them and the worst, at the budget and at twice it.

    The worst is given only where every seed held lock, since a run that loses lock gives no figure.
    """
    text = read_text(path)
    figures = figures_in(text)
    spreads = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("blocks: jitter at "):
            continue
        match = SPREAD_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"{path}:{number}: a garbled jitter spread line: {line!r}")
        low, high, held, seeds = float(match[2]), float(match[3]), int(match[4]), int(match[5])
        if low > high or held > seeds:
            raise ValueError(f"{path}:{number}: a jitter spread out of order: {line!r}")
        spreads[match[1]] = (low, high, held, seeds)
    result = {}
    for power, (label, hold_name, worst_name) in JITTER_POWERS.items():
        if hold_name not in figures:
            raise ValueError(f"{path}: no {hold_name}")
        held = int(figures[hold_name])
        spread = spreads.get(label)
        if held and (spread is None or spread[2] != held):
            raise ValueError(f"{path}: {hold_name} = {held} without its spread line")
        seeds = spread[3] if spread else None
        worst = float(figures[worst_name]) if worst_name in figures else None
        if worst is not None and (seeds is None or held != seeds or worst != spread[1]):
            raise ValueError(f"{path}: {worst_name} = {worst} is not the worst of every seed")
        result[power] = {"held": held, "seeds": seeds, "spread_ps": spread[:2] if spread else None, "worst_ps": worst}
    limit_cycle = figures.get("limit_cycle_rms_ps")
    result["limit_cycle_ps"] = float(limit_cycle) if limit_cycle is not None else None
    return result


# Trims, quadrature and the DAC's carries
SAMPLE_FOLDER = re.compile(r"(?P<corner>[a-z]\w*?)(?:_sample_(?P<sample>\d+))?")
CARRY_STEP = re.compile(r"carry_(\d+)_(\d+)_hit_ps")
HOLD_ENDS = ("cold", "hot")


def bench_runs(spec, bench, corner):
    """Command logs of a bench at one corner, by run: "nominal" and each mismatch sample's number."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise ValueError(f"{folder}: no runs of bench {bench}")
    found = {}
    for path in sorted(folder.glob("*/command.log")):
        match = SAMPLE_FOLDER.fullmatch(path.parent.name)
        if not match or match["corner"] != corner:
            continue
        found["nominal" if match["sample"] is None else int(match["sample"])] = path
    if not found:
        raise ValueError(f"{folder / corner / 'command.log'}: no run of bench {bench} at {corner}")
    return found


def _number(figures, name, path):
    if name not in figures:
        raise ValueError(f"{path}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise ValueError(f"{path}: {name} = {figures[name]!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{path}: {name} = {figures[name]!r} is not finite")
    return value


def carry_hits(path):
    """Phase hit of every carry step that the carry bench printed, and the worst magnitude, which must match them."""
    text = read_text(path)
    figures = figures_in(text)
    steps = {}
    for line in text.splitlines():
        name, _, value = line.strip().partition(" = ")
        match = CARRY_STEP.fullmatch(name)
        if match:
            steps[(int(match[1]), int(match[2]))] = _number({name: value}, name, path)
    if not steps:
        raise ValueError(f"{path}: no carry step figures")
    worst = _number(figures, "carry_hit_ps", path)
    if abs(worst - max(abs(value) for value in steps.values())) > 0.0015:
        raise ValueError(f"{path}: carry_hit_ps = {worst} is not the largest step hit")
    return {"steps": steps, "worst_ps": worst}


def dj_runs(path):
    """Both DJ runs of the loop bench and the reference of the run at the major carry; dj_pp_ps must be the worse."""
    figures = bench_figures(path)
    names = ("dj_natural_pp_ps", "dj_carry_pp_ps", "dj_pp_ps", "lock_code", "carry_lock_code", "carry_ref_mhz")
    found = {name: _number(figures, name, path) for name in names}
    if abs(found["dj_pp_ps"] - max(found["dj_natural_pp_ps"], found["dj_carry_pp_ps"])) > 0.0015:
        raise ValueError(f"{path}: dj_pp_ps = {found['dj_pp_ps']} is not the worse DJ run")
    return found


def quad_trimmed(path):
    """Quadrature error of one quad run untrimmed and at its duty-trimmed codes, with the codes."""
    figures = bench_figures(path)
    result = {name: _number(figures, name, path) for name in ("quad_error_untrimmed_deg", "quad_error_deg")}
    result["trims"] = [int(_number(figures, f"trim{index}", path)) for index in range(4)]
    if any(not 0 <= code <= 15 for code in result["trims"]):
        raise ValueError(f"{path}: a trim code outside 0 to 15: {result['trims']}")
    return result


def duty_hold(path):
    """Duty range of one duty run after its own trim, and with the trim of 27 C and 1.8 V read at both ends."""
    figures = bench_figures(path)
    result = {"trimmed": (_number(figures, "duty_min_pct", path), _number(figures, "duty_max_pct", path))}
    for end in HOLD_ENDS:
        result[end] = (_number(figures, f"duty_hold_{end}_min_pct", path),
                       _number(figures, f"duty_hold_{end}_max_pct", path))
    for name, (low, high) in result.items():
        if low > high:
            raise ValueError(f"{path}: the {name} duty range runs from {low} down to {high}")
    return result


def widest(ranges):
    """The widest span of (low, high) pairs: the least low and the greatest high."""
    ranges = list(ranges)
    if not ranges:
        raise ValueError("no ranges")
    return min(low for low, _ in ranges), max(high for _, high in ranges)
