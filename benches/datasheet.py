#!/usr/bin/env python3
"""Gayqo datasheet generator."""

import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
CONFIGS = ("signoff/gayqo.toml", "signoff/qvco_core.toml")
MAIN_RUN = "gayqo"
OUTPUT = "doc/datasheet.md"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Plots, in the order shown; an optional one is listed as not yet generated until its file exists
PLOTS = [
    {"file": "doc/tuning_curves_tt.png", "title": "Tuning curves at tt",
     "caption": "osc bench at tt on the extracted layout of qvco_core", "made": "benches/plot_tuning.py"},
    {"file": "doc/lock_transient_tt.png", "title": "Lock transient at tt",
     "caption": "settling run of the loop bench at tt, a phase model fitted to the extracted layout around the "
                "schematic DAC, detector and bias and the RTL", "made": "make plot"},
    {"file": "doc/layout_qvco_core.png", "title": "Layout of qvco_core",
     "caption": "the drawn qvco_core with both banks", "made": "make layout-plot"},
    {"file": "doc/phase_noise_tt.png", "title": "Phase noise by source at tt",
     "caption": "noise budget at tt, an estimate from simulated device noise", "made": "make budget",
     "optional": True},
]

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
    "loop.dj_pp_ps": "loop, DJ run",
}

# Ports of the analog top level that you connect
ANALOG_PORTS = {
    "ref_in": ("in", "100 MHz reference clock (CMOS), buffered inside by sky130_fd_sc_hd__clkbuf_4"),
    "clk0": ("out", "0 degree clock, one sampler load"),
    "clk90": ("out", "90 degree clock, one sampler load"),
    "clk180": ("out", "180 degree clock, one sampler load"),
    "clk270": ("out", "270 degree clock, one sampler load"),
    "vdd": ("supply", "1.8 V (1.71 to 1.89 V), analog blocks and code-line buffers"),
    "vss": ("ground", "ground"),
}

# Ports of the logic that you connect
LOGIC_PORTS = {
    "rst_n": "asynchronous reset, active low, released on ref_clk through two flops",
    "psel": "APB select",
    "penable": "APB enable",
    "pwrite": "APB write",
    "paddr": "APB word address",
    "pwdata": "APB write data",
    "prdata": "APB read data, zero while psel is low",
    "pready": "always high, no wait states",
    "locked": "lock status",
    "cal_fail": "calibration failure",
    "tracking": "high while the filter runs in the tracking gear",
}

# Nets between the analog top level and the logic
LINKS = {
    "ref_clk": "buffered reference, clocks the logic and its APB port",
    "fb_clk": "divided clock (100 MHz in lock), counted by the band search",
    "early": "detector sign, high when fb is ahead of the reference",
    "en": "bias and tail enable",
    "div_rst_n": "divider reset, active low",
    "bank": "band code of both capacitor banks",
    "fine": "fine code of the DAC",
    "p": "proportional cell of about 0.2 LSB, gears 2 and 3",
    "trim0": "duty trim of clk0, code 8 is the centre",
    "trim1": "duty trim of clk90",
    "trim2": "duty trim of clk180",
    "trim3": "duty trim of clk270",
}

# Register fields by the signal that they read, with their meaning and the format of the reset value
FIELDS = {
    "enable": ("enable", "starts the sequence when set, returns it to IDLE when cleared"),
    "manual": ("manual", "codes from CODES, filter held"),
    "auto_relock": ("auto relock", "search again after a loss of lock"),
    "locked": ("locked", "lock declared in the tracking gear"),
    "cal_fail": ("cal_fail", "the search ran off the bank range or the first count was implausible twice"),
    "tracking": ("tracking", "filter in gear 3"),
    "gear": ("gear", "present gear, 0 to 3"),
    "state": ("state", "sequencer state (see the state table)"),
    "fine": ("fine code", "live fine code, written in manual mode only"),
    "bank": ("bank code", "live bank code, written in manual mode only"),
    "fine_gain": ("fine gain", "codes a count of the fine preset, 4 fractional bits"),
    "search_code": ("search code", "fine code held during the search, the midpoint of the fine law"),
    "wait_units": ("start-up wait", "cycles from en to the first count, in units of 8"),
    "lock_window": ("lock window", "cycles a lock window"),
    "loss_run": ("loss run", "run of one sign that means loss of lock"),
    "trims": ("trims", "trim3, trim2, trim1, trim0, 4 bits each"),
}
SUBFIELDS = {
    "gear_settings": [(0, 6, "Kp", "proportional step in codes (unused in gear 3)"),
                      (6, 4, "Ki exponent", "Ki = 2^-k codes, at most 10")],
    "slots": [(0, 10, "count", "count of the trial"),
              (10, 4, "bank", "bank of the trial"),
              (15, 1, "taken", "trial taken")],
}
WRITTEN_THROUGH = {"fine": "manual_fine", "bank": "manual_bank"}
RESET_FORMATS = {
    "fine_gain": lambda value: f"{value} ({value / 16:.1f})",
    "wait_units": lambda value: f"{value} ({8 * value} cycles)",
    "trims": lambda value: f"0x{value:04X}",
}

STATES = {
    "IDLE": ("low", "low", "enable bit low"),
    "WAIT": ("high", "high", "bias and tails on, start-up wait"),
    "SEARCH": ("high", "high", "bank search, counting fb over 256 reference cycles a trial"),
    "PRESET": ("high", "low", "chosen bank and fine preset loaded into the filter"),
    "RESTART": ("high", "low", "divider held in reset while the codes settle"),
    "RUN": ("high", "high", "filter runs through its gears, lock detected"),
    "FAIL": ("high", "high", "cal_fail high until the enable bit is cleared"),
    "MANUAL": ("high", "high", "codes from CODES, filter held"),
}


def say(text):
    print(f"datasheet: {text}", flush=True)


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
    figures = {}
    for line in read_text(path).splitlines():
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


# Logic and analog sources

def spice_ports(path, name):
    """Ports of a subcircuit, continuation lines joined."""
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise ValueError(f"{path}: no .subckt {name}")


def strip_comments(text):
    return re.sub(r"//[^\n]*", "", text)


def split_top(text):
    """Items of a comma list, keeping braces and parentheses whole."""
    items, depth, start = [], 0, 0
    for index, char in enumerate(text):
        depth += char in "({[" and 1 or char in ")}]" and -1 or 0
        if char == "," and depth == 0:
            items.append(text[start:index].strip())
            start = index + 1
    items.append(text[start:].strip())
    return [item for item in items if item]


def module_header(text, module, path):
    match = re.search(rf"\bmodule\s+{module}\s*(#\s*\((.*?)\))?\s*\((.*?)\);", text, re.S)
    if not match:
        raise ValueError(f"{path}: no module {module} with a port list")
    return match[2] or "", match[3]


def sv_ports(path, module):
    """Direction and width of each port of a module with an ANSI port list."""
    text = strip_comments(read_text(path))
    _, ports = module_header(text, module, path)
    result = {}
    for item in split_top(ports):
        match = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", item)
        if not match:
            raise ValueError(f"{path}: port {item!r} is not understood")
        result[match[4]] = (match[1], int(match[2]) - int(match[3]) + 1 if match[2] else 1)
    return result


def literal(text, params=None, widths=None):
    """Value of a SystemVerilog constant: a sized or plain number, a parameter, '0 or a concatenation."""
    text = text.strip()
    params = params or {}
    if text in params:
        return params[text]
    if text == "'0":
        return 0
    if text.startswith("{") and text.endswith("}"):
        value = 0
        for item in split_top(text[1:-1]):
            width = sized_width(item, widths)
            value = (value << width) | (literal(item, params, widths) & ((1 << width) - 1))
        return value
    match = re.fullmatch(r"(\d+)?'([dhb])([0-9a-fA-F_]+)", text)
    if match:
        return int(match[3].replace("_", ""), {"d": 10, "h": 16, "b": 2}[match[2]])
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise ValueError(f"constant {text!r} is not understood")


def sized_width(item, widths=None):
    match = re.fullmatch(r"(\d+)'[dhb][0-9a-fA-F_]+", item.strip())
    if match:
        return int(match[1])
    if widths and item.strip() in widths:
        return widths[item.strip()]
    raise ValueError(f"{item!r} has no width")


def sv_parameters(text, module, path):
    """Default value of each parameter of a module."""
    header, _ = module_header(text, module, path)
    params = {}
    for item in split_top(header):
        match = re.fullmatch(r"parameter\s+(?:logic|int)?\s*(?:\[[^\]]*\])?\s*(\w+)\s*=\s*(.+)", item, re.S)
        if not match:
            raise ValueError(f"{path}: parameter {item!r} is not understood")
        try:
            params[match[1]] = literal(match[2], params)
        except ValueError:
            params[match[1]] = None
    return params


def case_items(block, path):
    """Labels and statements of the first case on paddr in block, a label at the start of a line."""
    match = re.search(r"case\s*\(paddr\)(.*?)endcase", block, re.S)
    if not match:
        raise ValueError(f"{path}: no case on paddr")
    items = []
    for line in match[1].splitlines():
        label = re.match(r"\s*((?:[\w']+\s*,\s*)*[\w']+)\s*:(?!=)(.*)", line)
        if label:
            items.append(([word.strip() for word in label[1].split(",")], label[2]))
        elif items:
            items[-1] = (items[-1][0], items[-1][1] + "\n" + line)
        elif line.strip():
            raise ValueError(f"{path}: case line {line.strip()!r} comes before any label")
    if not items:
        raise ValueError(f"{path}: the case on paddr has no labels")
    return items


def registers(regs_path, top_path):
    """Register map of regs.sv at the reset values of the top level's product defaults."""
    text = strip_comments(read_text(regs_path))
    params = sv_parameters(text, "regs", regs_path)

    # Apply the top level's overrides at its own defaults
    top = strip_comments(read_text(top_path))
    top_params = sv_parameters(top, "gayqo_ctrl", top_path)
    instance = re.search(r"\bregs\s*#\s*\((.*?)\)\s*\w+\s*\(", top, re.S)
    if not instance:
        raise ValueError(f"{top_path}: no instance of regs")
    for override in split_top(instance[1]):
        match = re.fullmatch(r"\.(\w+)\s*\(\s*(!?)\s*(\w+)\s*\)", override)
        if not match or match[1] not in params or top_params.get(match[3]) is None:
            raise ValueError(f"{top_path}: override {override!r} of regs is not understood")
        params[match[1]] = 1 - top_params[match[3]] if match[2] else top_params[match[3]]

    # Collect widths, addresses and reset values
    widths = {}
    for match in re.finditer(r"(?:input|output)?\s*\blogic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*[,;)]", text):
        widths[match[3]] = int(match[1]) - int(match[2]) + 1 if match[1] else 1
    addresses = {name: literal(value) for name, value in
                 re.findall(r"localparam\s+logic\s*\[3:0\]\s*(\w+)\s*=\s*([\w']+)\s*;", text)}
    if not addresses:
        raise ValueError(f"{regs_path}: no register addresses")
    reset_block = re.search(r"if\s*\(!rst_n\)\s*begin(.*?)end\s*else\s*if\s*\(write\)", text, re.S)
    if not reset_block:
        raise ValueError(f"{regs_path}: no reset branch of the register writes")
    resets = {name: literal(value, params, widths) for name, value in
              re.findall(r"(\w+)\s*<=\s*([^;]+);", reset_block[1])}

    # Find the fields that each address writes
    write_case = text[reset_block.end():]
    written = {}
    for labels, body in case_items(write_case, regs_path):
        targets = set(re.findall(r"(\w+)\s*(?:\[[^\]]*\])?\s*<=", body))
        for label in labels:
            written.setdefault(label, set()).update(targets)

    # Read each address
    read_block = re.search(r"always_comb(.*?)endcase", text, re.S)
    if not read_block:
        raise ValueError(f"{regs_path}: no read multiplexer")
    names = {value: name for name, value in addresses.items()}
    claimed, table = set(), []
    items = case_items(read_block[0], regs_path)
    for labels, body in sorted(items, key=lambda item: item[0] == ["default"]):
        expression = re.fullmatch(r"\s*read_value\s*=\s*(.+?);\s*", body, re.S)
        if not expression:
            raise ValueError(f"{regs_path}: read item {labels} is not understood")
        if labels == ["default"]:
            spots = [address for address in range(16) if address not in claimed]
        else:
            spots = [addresses[label] if label in addresses else literal(label) for label in labels]
        label_names = {address: label for label in labels if label in addresses for address in [addresses[label]]}
        for address in spots:
            claimed.add(address)
            register = read_fields(expression[1], address, addresses, widths, resets, regs_path)
            if register is None:
                continue
            name, fields = register
            name = label_names.get(address) or names.get(address) or name
            access = written.get(name, set()) | set().union(
                *(written.get(label, set()) for label in labels if label not in addresses))
            for field in fields:
                field["access"] = "read, write" if (field["signal"] in access or
                                                    WRITTEN_THROUGH.get(field["signal"]) in access) else "read"
            table.append({"address": address, "name": name, "fields": fields})
    return sorted(table, key=lambda register: register["address"])


def read_fields(expression, address, addresses, widths, resets, path):
    """Name and fields of one address from its read expression, or None past the end of an array."""
    expression = expression.strip()
    terms = split_top(expression[1:-1]) if expression.startswith("{") else [expression]
    fields, bit, name = [], 0, None
    for term in reversed(terms):
        slice_match = re.fullmatch(r"(\w+)\[(\d+)\s*\*\s*\(paddr\s*-\s*(\w+)\)\s*\+:\s*(\d+)\]", term)
        if re.fullmatch(r"\d+'[dhb]0+", term):
            bit += sized_width(term)
            continue
        if slice_match:
            signal, stride, base, width = slice_match[1], int(slice_match[2]), slice_match[3], int(slice_match[4])
            index = address - addresses[base]
            if index < 0 or stride * (index + 1) > widths.get(signal, 0):
                return None
            name = re.sub(r"0$", str(index), base)
            reset = resets.get(signal)
            for low, size, field, meaning in SUBFIELDS.get(signal, [(0, width, signal, "")]):
                value = None if reset is None else (reset >> (stride * index + low)) & ((1 << size) - 1)
                fields.append({"signal": signal, "low": bit + low, "high": bit + low + size - 1, "field": field,
                               "meaning": meaning, "reset": value})
            bit += width
            continue
        if term not in widths:
            raise ValueError(f"{path}: read term {term!r} at address {address:#x} is not understood")
        if term not in FIELDS:
            raise ValueError(f"{path}: register field {term} has no description in the datasheet generator")
        field, meaning = FIELDS[term]
        fields.append({"signal": term, "low": bit, "high": bit + widths[term] - 1, "field": field,
                       "meaning": meaning, "reset": resets.get(term)})
        bit += widths[term]
    if bit != 16:
        raise ValueError(f"{path}: the read value at address {address:#x} holds {bit} bits, not 16")
    return name, fields


def states(path):
    text = strip_comments(read_text(path))
    found = [(name, literal(value)) for name, value in
             re.findall(r"localparam\s+logic\s*\[2:0\]\s*(\w+)\s*=\s*([\w']+)\s*;", text)]
    if not found:
        raise ValueError(f"{path}: no sequencer states")
    for name, _ in found:
        if name not in STATES:
            raise ValueError(f"{path}: state {name} has no description in the datasheet generator")
    return found


def connections(analog, logic):
    """Analog ports you connect, the nets between the two parts, and the logic ports you connect."""
    links, outside = {}, []
    for port in analog:
        if port in logic:
            links.setdefault(port, []).append(port)
            continue
        match = re.fullmatch(r"(\w+)_(\d+)", port) or re.fullmatch(r"(\w*[a-z])(\d+)", port)
        if match and match[1] in logic and int(match[2]) < logic[match[1]][1]:
            links.setdefault(match[1], []).append(port)
        else:
            outside.append(port)
    for name, pins in links.items():
        if len(pins) != logic[name][1]:
            raise ValueError(f"the analog top level has {len(pins)} pins of {name}, the logic {logic[name][1]} bits")
    for port in outside:
        if port not in ANALOG_PORTS:
            raise ValueError(f"analog port {port} has no description in the datasheet generator")
    for port in ANALOG_PORTS:
        if port not in outside:
            raise ValueError(f"the analog top level has no port {port}")
    own = [port for port in logic if port not in links]
    for port in own:
        if port not in LOGIC_PORTS:
            raise ValueError(f"logic port {port} has no description in the datasheet generator")
    for name in list(LOGIC_PORTS) + list(LINKS):
        if name not in logic:
            raise ValueError(f"the logic has no port {name}")
    for name in links:
        if name not in LINKS:
            raise ValueError(f"net {name} between the two parts has no description in the datasheet generator")
    return outside, links, own


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def pins(names):
    return names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"


def run_line(name, report):
    commit = f", commit {report['commit']}" if report["commit"] else ""
    return f"build/signoff/{name} (report.json written {report['time']}{commit}, verdict {report['verdict']})"


def plot_section(root):
    parts = []
    for plot in PLOTS:
        path = Path(root) / plot["file"]
        if not path.is_file():
            if plot.get("optional"):
                parts.append(f"{plot['title']} is not yet generated. It will show the {plot['caption']} "
                             f"({plot['made']}).")
                continue
            raise ValueError(f"{path}: the plot {plot['title']!r} is missing")
        parts.append(f"![{plot['title']}]({path.relative_to(Path(root) / 'doc')})\n\n"
                     f"{plot['title']}: {plot['caption']} ({plot['made']}).")
    return "\n\n".join(parts)


def power_area(root, runs):
    """Power of the analog blocks at every corner, the logic's flow figures and the drawn core's area."""
    gayqo, core = runs["gayqo"], runs["qvco_core"]
    spec = Path(root) / "build/signoff/gayqo/spec"
    power = []
    for corner in CORNERS:
        figures = bench_figures(spec / "loop" / corner / "command.log")
        power.append(shown(figures["power_mw"]) if "power_mw" in figures else "not measured")
    rows = [["Analog blocks in lock (mW)", *power, "loop, step run", source(gayqo["config"], {"figure": "loop.power_mw"}, "")]]

    # Take every area and power figure that the flow bench printed
    flow = spec / "flow"
    if flow.is_dir():
        for folder in sorted(path for path in flow.iterdir() if path.is_dir()):
            for name, value in bench_figures(folder / "command.log").items():
                if "area" in name or "power" in name:
                    cells = [value if corner == folder.name else "" for corner in CORNERS]
                    rows.append([f"Logic, {name}", *cells, "flow", BENCH_SOURCES["flow"]])
    else:
        rows.append(["Logic, area and power", "not measured", "", "", "flow (not run)", BENCH_SOURCES["flow"]])

    # Read the drawn core's own figures
    for figure, label, check, kind in (("qvco_core.area_um2", "qvco_core area (um²)", "LVS", "layout"),
                                       ("qvco_core.wiring_fF", "qvco_core wiring capacitance (fF)", "extraction",
                                        "extracted layout (Magic)")):
        if figure not in core["report"]["figures"]:
            raise ValueError(f"build/signoff/qvco_core/report.json: no figure {figure}")
        rows.append([label, f"{core['report']['figures'][figure]:.1f}", "", "", f"qvco_core run, {check}", kind])
    return rows


def layout_checks(report):
    checks = []
    for name in ("drc", "lvs"):
        check = report["checks"].get(name)
        if check is None:
            raise ValueError(f"build/signoff/qvco_core/report.json: no {name} check")
        texts = "; ".join(item["text"] for item in check["items"])
        checks.append(f"{name.upper()} {check['status']} ({texts})")
    return checks


def render(root, runs, analog, logic, links, own, register_map, state_list, pending):
    gayqo = runs["gayqo"]
    resets = {(register["name"], field["field"]): field["reset"]
              for register in register_map for field in register["fields"]}
    wait_cycles = 8 * resets[("SEARCH", "start-up wait")]
    restart = sv_parameters(strip_comments(read_text(Path(root) / "rtl/startup_seq.sv")), "startup_seq",
                            "rtl/startup_seq.sv")["RESTART_CYCLES"]
    gears = [(resets[(f"GEAR{gear}", "Kp")], resets[(f"GEAR{gear}", "Ki exponent")]) for gear in range(4)]
    out = []
    add = out.append

    add("# Gayqo quadrature clock\n")
    add("This datasheet is generated by `make datasheet` (benches/datasheet.py) from the sign-off runs "
        + " and ".join(run_line(name, run["report"]) for name, run in runs.items())
        + (". " if any(run["report"]["commit"] for run in runs.values()) else ". The runs did not record their commit. ")
        + "Edit the generator rather than this file.\n")

    add("Gayqo is a 3.2 GHz quadrature clock IP on SKY130 at 1.8 V. It delivers 0, 90, 180 and 270 degree clocks, "
        "locked to 32 times a 100 MHz reference, to the data and strobe samplers of a wide memory interface. "
        "The loop is a bang-bang digital PLL with gear shifting. Its oscillator is a cross-coupled quadrature LC "
        "oscillator without varactors: an 8-bit current DAC sets the coupling coefficient m (the ratio of the "
        "coupling-pair tail current to the core-pair tail current) inside a band, and a 4-bit MIM bank in each tank "
        "picks the band. The logic starts the bias, searches the bank by counting the divided clock, presets the "
        "fine code and closes the loop through four gears, so the IP calibrates itself from enable.\n")
    add("The IP is delivered as two parts. pll_analog (analog/pll_analog.sp) is the analog top level in SPICE on "
        "the kit's devices, with the oscillator core and both banks drawn (qvco_core, layout/qvco_core.py). "
        "gayqo_ctrl (rtl/) is the logic in synthesisable SystemVerilog. Note that the coils are pi models of a "
        "3 nH differential coil with a Q of 10 at 3.2 GHz outside the drawn core, so you must supply both coils "
        "with their centre taps at vdd.\n")

    add("## Connecting the IP\n")
    add("You place pll_analog and gayqo_ctrl side by side and wire the nets of the second table between them. "
        "These are the ports that you connect to the rest of the chip:\n")
    port_rows = [[port, "pll_analog", ANALOG_PORTS[port][0], 1, ANALOG_PORTS[port][1]] for port in analog]
    port_rows += [[port, "gayqo_ctrl", logic[port][0], logic[port][1], LOGIC_PORTS[port]] for port in own]
    add(table(["Port", "Part", "Direction", "Width", "Function"], port_rows) + "\n")
    add("The APB port runs on ref_clk, the reference as buffered inside pll_analog, so you must drive it from the "
        "reference clock domain. A write takes effect at the end of the access phase, and prdata is registered at "
        "the end of the setup phase. The logic and the detector share that one buffered edge, so their clocks "
        "cannot skew apart.\n")
    link_rows = []
    for name, names in links.items():
        direction = "pll_analog to gayqo_ctrl" if logic[name][0] == "input" else "gayqo_ctrl to pll_analog"
        link_rows.append([name, logic[name][1], direction, pins(names), LINKS[name]])
    add(table(["Net", "Width", "Driven from", "pll_analog pins", "Function"], link_rows) + "\n")
    add("Bit k of a bus goes to the pll_analog pin whose name ends in k. Every code line reaches its block "
        "through a kit buffer (sky130_fd_sc_hd__buf_2) inside pll_analog. The logic retimes early on the falling "
        "edge of ref_clk, so when you implement the logic you must constrain the input delay of early from the "
        "rising edge, as the detector's clock-to-output, so that it arrives before the falling edge.\n")

    add("## Start-up and lock\n")
    add(f"Once you release rst_n with the reference running, the logic starts by itself, because the enable bit "
        f"resets high. The sequencer raises en and waits the start-up wait ({wait_cycles} reference cycles with the "
        f"reset value of the SEARCH register) for the bias and the tanks to settle. The bank search then holds the "
        f"fine code at the search code and counts fb over 256 reference cycles a trial, four trials in a binary "
        f"search, with a fifth at the ends of the bank range. It ends on the counted bank whose count is nearest "
        f"256 and presets the fine code from that count and the fine gain. The divider is held in reset for "
        f"{restart} cycles while the codes settle and is released on a reference edge, so acquisition starts "
        f"within about 1 ns of phase. The filter then runs through gears 0 to 3. With the reset values, Kp is "
        f"{', '.join(str(kp) for kp, _ in gears[:3])} codes in gears 0 to 2, and Ki is "
        f"{', '.join(f'2^-{exponent}' for _, exponent in gears)} codes in gears 0 to 3. In the tracking gear "
        f"(gear 3) the proportional path is the p cell alone. Lock is declared in the tracking gear when two lock "
        f"windows in a row are balanced, and locked is asserted.\n")
    add("You can follow the sequence in the STATUS register:\n")
    add(table(["State", "Code", "en", "div_rst_n", "What happens"],
              [[name, code, *STATES[name]] for name, code in state_list]) + "\n")
    add("Loss of lock is a run of one sign as long as the loss run or a railed integral. With auto relock set, "
        "the sequencer returns straight to SEARCH with en held high. cal_fail is asserted when the search runs "
        "off either end of the bank range or when the first count is implausible twice. To try again, clear and "
        "set the enable bit. In manual mode the filter holds and the codes come from the CODES register, and "
        "setting the manual bit first copies the live codes there so that the oscillator does not jump. When you "
        "clear it, the loop closes from the written codes through PRESET and RESTART without a search.\n")

    add("## Registers\n")
    add("Every register is 16 bits wide and is addressed by word. The reset values are those of gayqo_ctrl with "
        "its product defaults. Bits that are not listed read as zero. A write to CODES outside manual mode is "
        "ignored. The count registers hold the trials of the last search in the order in which they were taken.\n")
    register_rows = []
    for register in register_map:
        for index, field in enumerate(register["fields"]):
            bits = str(field["low"]) if field["low"] == field["high"] else f"{field['high']}:{field['low']}"
            reset = field["reset"]
            reset = "live" if reset is None else RESET_FORMATS.get(field["signal"], str)(reset)
            first = index == 0
            register_rows.append([f"0x{register['address']:X}" if first else "", register["name"] if first else "",
                                  bits, field["field"], field["access"], reset, field["meaning"]])
    add(table(["Address", "Register", "Bits", "Field", "Access", "Reset", "Meaning"], register_rows) + "\n")

    add("## Results\n")
    corner_table = [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                     corner.get("res", "typical")] for corner in gayqo["config"]["corners"]]
    add("Every figure comes from the sign-off runs named at the top, at these corners:\n")
    add(table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"], corner_table) + "\n")
    add("The Run column names the bench, whose logs are in spec/BENCH/CORNER of its run folder. A row with "
        "mismatch samples gives the range over its fixed-seed samples. The Source column says what was "
        "simulated. Extracted layout means qvco_core as extracted by Magic (capacitance only, the fingers of each "
        "transistor merged) with the other blocks as schematic and the coils as pi models. The duty and div "
        "benches drive their schematic block at the tank swing of a run of the whole oscillator. Model figures "
        "come from the real-number model around the real logic, fitted to block runs at the same corner. A row "
        "that holds at fewer corners is listed only at those.\n")
    rows = runs["gayqo"]["rows"] + runs["qvco_core"]["rows"]
    for corner in CORNERS:
        add(f"### {corner}\n")
        add(table(["Row", "Limit", "Value", "Run", "Source"], corner_rows(rows, corner)) + "\n")

    add("## Power and area\n")
    add(table(["Figure", *CORNERS, "Run", "Source"], power_area(root, runs)) + "\n")
    add(f"The specification limits power at tt alone. The layout checks of the drawn core in its run gave "
        f"{' and '.join(layout_checks(runs['qvco_core']['report']))}.\n")

    add("## Plots\n")
    add("The plots are committed with the design and can be older than the tables above. Each names its run in "
        "its title.\n")
    add(plot_section(root) + "\n")

    add("## What is not met\n")
    unmet = [row for row in rows if row["state"] != "met"]
    if unmet:
        add(table(["Row", "Limit", "Status", "Worst"],
                  [[row["about"] + (" (stretch)" if row["stretch"] else ""),
                    row["limit"] + (f" {row['unit']}" if row["unit"] else ""), row["state"],
                    "" if row["worst"] is None else f"{shown(str(row['worst']))} at {row['where']}"]
                   for row in unmet]) + "\n")
        add("Every other row is met at every corner at which it holds.\n")
    else:
        add("Every row is met at every corner at which it holds.\n")
    add("These items are open (signoff/pending). Sign-off still runs and prints each of them.\n")
    add(table(["Item", "Reason"], [[key, reason] for key, reason in pending]))
    return "\n".join(out)


def load_run(root, config_path):
    config = load_config(config_path, root)
    folder = Path(root) / "build/signoff" / config["name"]
    say(f"reading {folder.relative_to(root)}")
    report = read_report(folder / "report.json")
    table_rows = read_table(folder / "spec/table.md")
    values = read_values(folder / "spec/values.csv")
    return {"config": config, "report": report, "rows": join_rows(config, table_rows, values)}


def build(root=ROOT, output=OUTPUT):
    root = Path(root)
    runs = {}
    for config_path in CONFIGS:
        run = load_run(root, config_path)
        runs[run["config"]["name"]] = run

    # Read the ports, registers and states from the sources
    say("reading analog/pll_analog.sp and rtl/")
    analog_ports = spice_ports(root / "analog/pll_analog.sp", "pll_analog")
    logic_ports = sv_ports(root / "rtl/gayqo_ctrl.sv", "gayqo_ctrl")
    analog, links, own = connections(analog_ports, logic_ports)
    register_map = registers(root / "rtl/regs.sv", root / "rtl/gayqo_ctrl.sv")
    state_list = states(root / "rtl/startup_seq.sv")
    pending = read_pending(root / "signoff/pending")

    text = render(root, runs, analog, logic_ports, links, own, register_map, state_list, pending)
    (root / output).write_text(text + "\n")
    say(f"wrote {output} ({sum(len(run['rows']) for run in runs.values())} rows, {len(register_map)} registers, "
        f"{len(pending)} open items)")


def main():
    if len(sys.argv) != 1:
        raise SystemExit("usage: datasheet.py (reads build/signoff/*/ and writes doc/datasheet.md)")
    try:
        build()
    except (ValueError, KeyError) as error:
        raise SystemExit(f"datasheet: {error}") from None


if __name__ == "__main__":
    main()
