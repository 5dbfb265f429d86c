"""Gayqo ports and registers for the datasheet."""

import re

from datasheet_runs import read_text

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
    "qtrim0": "quadrature trim of the rising edge of clk0, code 8 is the centre, a higher code is later",
    "qtrim1": "quadrature trim of the rising edge of clk90",
    "qtrim2": "quadrature trim of the rising edge of clk180",
    "qtrim3": "quadrature trim of the rising edge of clk270",
    "mode": "3.0 GHz mode when high, 3.2 GHz mode when low; not yet used inside pll_analog (see the open items)",
}

# Register fields by the signal they read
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
    "backoff_run": ("back-off run", "run of one sign that shifts the filter one gear faster"),
    "trims": ("trims", "trim3, trim2, trim1, trim0, 4 bits each"),
    "qtrims": ("quadrature trims", "qtrim3, qtrim2, qtrim1, qtrim0, 4 bits each, taking effect at the write"),
    "mode": ("mode", "3.0 GHz mode when set; a change while enabled restarts the start-up. The analog part does not "
                     "act on it yet, so keep it clear"),
    "mode_search_code": ("search code, 3.0 GHz", "search code of the 3.0 GHz mode (first estimate)"),
    "mode_fine_gain": ("fine gain, 3.0 GHz", "fine gain of the 3.0 GHz mode, 4 fractional bits (first estimate)"),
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
    "mode_fine_gain": lambda value: f"{value} ({value / 16:.1f})",
    "wait_units": lambda value: f"{value} ({8 * value} cycles)",
    "trims": lambda value: f"0x{value:04X}",
    "qtrims": lambda value: f"0x{value:04X}",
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
    found = re.findall(r"localparam\s+logic\s*\[(\d+):0\]\s*(\w+)\s*=\s*([\w']+)\s*;", text)
    if not found:
        raise ValueError(f"{regs_path}: no register addresses")
    if len({width for width, _, _ in found}) != 1:
        raise ValueError(f"{regs_path}: the register addresses differ in width")
    space = 1 << (int(found[0][0]) + 1)
    addresses = {name: literal(value) for _, name, value in found}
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
            spots = [address for address in range(space) if address not in claimed]
        else:
            spots = [addresses[label] if label in addresses else literal(label) for label in labels]
        label_names = {address: label for label in labels if label in addresses for address in [addresses[label]]}
        for address in spots:
            claimed.add(address)
            register = read_fields(expression[1], address, addresses, widths, resets, regs_path)
            if register is None or not register[1]:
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
