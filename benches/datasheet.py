#!/usr/bin/env python3
"""Gayqo datasheet generator."""

import sys
from pathlib import Path

from datasheet_rtl import (ANALOG_PORTS, LINKS, LOGIC_PORTS, RESET_FORMATS, STATES, connections, registers,
                           spice_ports, states, strip_comments, sv_parameters, sv_ports)
from datasheet_runs import (BENCH_SOURCES, CORNERS, HOLD_ENDS, ROOT, bench_figures, bench_runs, carry_hits,
                            corner_rows, dj_runs, duty_hold, jitter_seeds, join_rows, load_config, quad_trimmed,
                            read_pending, read_report, read_table, read_text, read_values, recovery_cases, shown,
                            source, widest)

CONFIGS = ("signoff/gayqo.toml", "signoff/qvco_core.toml")
OUTPUT = "doc/datasheet.md"

# Plots in the order shown
# An optional plot is listed as not yet generated until its file exists, so the document builds before it.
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

def say(text):
    print(f"datasheet: {text}", flush=True)


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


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


def recovery_cell(figures):
    """One corner's recovery from an event: held, or the time to locked with what it took."""
    if figures is None:
        return "not run"
    recovery = figures["recovery_us"]
    if recovery == "held":
        text = "held"
    elif recovery == "not relocked":
        text = "not relocked"
    else:
        text = f"{recovery:.2f} µs"
    steps = []
    if figures["backoffs"]:
        steps.append(f"{figures['backoffs']} back-off" + ("s" if figures["backoffs"] > 1 else ""))
    if figures["searches"]:
        steps.append("search")
    if figures["cal_fail"]:
        steps.append("cal_fail")
    return text + (f" ({', '.join(steps)})" if steps else "")


def recovery_rows(cases):
    """Rows of the recovery table: event, reference point, each corner, bank, codes and the clock over the corners."""
    rows = []
    for name, found in cases.items():
        references = {figures["from"] for figures in found.values()}
        clocks = [figures["clock_mhz"] for figures in found.values() if figures["clock_mhz"] is not None]
        clock = (f"{min(low for low, _ in clocks):+.2f} to {max(high for _, high in clocks):+.2f} MHz"
                 if clocks else "stopped")
        kept = all(figures["searches"] == 0 and figures["bank"][0] == figures["bank"][1] for figures in found.values())
        bank = "kept" if kept else "new search"
        span = max(figures["fine_span"] for figures in found.values())
        rows.append([name, ", ".join(sorted(references)), *[recovery_cell(found.get(corner)) for corner in CORNERS],
                     bank, f"{span} codes", clock])
    return rows


def jitter_cells(found):
    """Seeds held, the spread over them and the worst of one noise power, as the bench printed them; no worst
    where a seed lost lock."""
    held = f"{found['held']} of {found['seeds']}" if found["seeds"] else f"{found['held']}"
    spread = "" if found["spread_ps"] is None else f"{found['spread_ps'][0]:.4f} to {found['spread_ps'][1]:.4f}"
    worst = "no figure (lock lost)" if found["worst_ps"] is None else f"{found['worst_ps']:.4f}"
    return [held, spread, worst]


def jitter_rows(jitter):
    """A row a corner: both noise powers and the noiseless limit cycle."""
    return [[corner, *jitter_cells(jitter[corner]["budget"]), *jitter_cells(jitter[corner]["2x"]),
             "lock lost" if jitter[corner]["limit_cycle_ps"] is None else f"{jitter[corner]['limit_cycle_ps']:.4f}"]
            for corner in CORNERS]


def trim_figures(spec):
    """Quad, duty, carry and both DJ runs at every corner, each from its bench's logs in the sign-off run."""
    found = {}
    for corner in CORNERS:
        quad = {run: quad_trimmed(path) for run, path in bench_runs(spec, "quad", corner).items()}
        duty = {run: duty_hold(path) for run, path in bench_runs(spec, "duty", corner).items()}
        if "nominal" not in quad:
            raise ValueError(f"{spec}/quad: no nominal run at {corner}")
        found[corner] = {"quad": quad, "duty": duty,
                         "carry": carry_hits(bench_runs(spec, "carry", corner)["nominal"]),
                         "dj": dj_runs(bench_runs(spec, "loop", corner)["nominal"])}
    return found


def span(pair):
    return f"{pair[0]:.2f} to {pair[1]:.2f}"


def trim_rows(trims):
    """Rows of the trim table, a column a corner."""
    rows = [["Quadrature error at code 8 (deg)"], ["Quadrature error at the duty-trimmed codes (deg)"],
            ["Trim codes, clk0 to clk270"], ["Quadrature error at the duty-trimmed codes, mismatch samples (deg)"],
            ["Duty after a trim at the corner (%)"]]
    rows += [[f"Duty after a trim at 27 C and 1.8 V, read at {label} (%)"] for label in ("-40 C and 1.89 V",
                                                                                        "125 C and 1.71 V")]
    for corner in CORNERS:
        quad, duty = trims[corner]["quad"], trims[corner]["duty"]
        nominal = quad["nominal"]
        samples = [figures["quad_error_deg"] for run, figures in quad.items() if run != "nominal"]
        rows[0].append(f"{nominal['quad_error_untrimmed_deg']:.3f}")
        rows[1].append(f"{nominal['quad_error_deg']:.3f}")
        rows[2].append(" ".join(str(code) for code in nominal["trims"]))
        rows[3].append(f"{min(samples):.3f} to {max(samples):.3f} ({len(samples)} samples)" if samples else "not run")
        rows[4].append(span(widest(figures["trimmed"] for figures in duty.values())))
        for row, end in zip(rows[5:], HOLD_ENDS):
            row.append(span(widest(figures[end] for figures in duty.values())))
    return rows


def trim_section(config, trims):
    samples = {corner: len([run for run in trims[corner]["duty"] if run != "nominal"]) for corner in CORNERS}
    parts = ["## Duty trim and quadrature\n"]
    parts.append(
        "Each converter serves one tank and drives two complementary clocks, clk0 and clk180 from the I tank and "
        "clk90 and clk270 from the Q tank. A differential pair reads both tank nodes, and the two chains behind it "
        "are tied by a weak latch, so the rising edges of complementary clocks stay together under mismatch. The "
        "quadrature is set by the tanks and the converters' design, and no trim moves it. Each clock has a 4-bit "
        "duty trim in the TRIMS register (trim0 for clk0 in bits 3:0 up to trim3 for clk270 in bits 15:12, code 8 "
        "at reset). The trim adds pull-down strength to the clock's output stage, so a higher code moves the "
        "falling edge earlier and leaves the rising edge where it is.\n")
    parts.append(
        "You trim once, at 27 C and 1.8 V. Measure the duty cycle of each clock, step its trim code toward 50 %, and "
        "keep the code whose duty is nearest 50 % once both neighbours of it have been measured. The quad bench "
        "follows the same procedure on the converters of its own run, because the mismatch of a sample is drawn "
        "deck by deck, and reads the quadrature at the codes that it found. The duty bench trims at the corner's "
        "own conditions for the rows, and trims again at 27 C and 1.8 V to read those codes at both ends of "
        "temperature and supply, which shows what a drift after your trim does to the duty.\n")
    parts.append(
        f"The table gives the nominal run of each corner and the range over the mismatch samples "
        f"({', '.join(f'{samples[corner]} at {corner}' for corner in CORNERS)} duty samples), from the quad and duty "
        f"benches of the sign-off run (spec/quad/CORNER and spec/duty/CORNER_sample_N), "
        f"{source(config, {'figure': 'quad.quad_error_deg'}, '')} for the quadrature and "
        f"{source(config, {'figure': 'duty.duty_min_pct'}, '')} for the duty.\n")
    parts.append(table(["Figure", *CORNERS], trim_rows(trims)) + "\n")
    return "\n".join(parts)


def carry_section(config, trims):
    steps = sorted({step for corner in CORNERS for step in trims[corner]["carry"]["steps"]})
    rows = [[f"Phase hit, code {first} to {second} (ps)",
             *[f"{trims[corner]['carry']['steps'][(first, second)]:+.3f}"
               if (first, second) in trims[corner]["carry"]["steps"] else "not run" for corner in CORNERS]]
            for first, second in steps]
    rows += [["DJ at the natural lock code (ps pp)", *[f"{trims[c]['dj']['dj_natural_pp_ps']:.3f}" for c in CORNERS]],
             ["Natural lock code", *[f"{trims[c]['dj']['lock_code']:.2f}" for c in CORNERS]],
             ["DJ at the major carry (ps pp)", *[f"{trims[c]['dj']['dj_carry_pp_ps']:.3f}" for c in CORNERS]],
             ["Lock code of that run", *[f"{trims[c]['dj']['carry_lock_code']:.2f}" for c in CORNERS]],
             ["Reference of that run (MHz)", *[f"{trims[c]['dj']['carry_ref_mhz']:.4f}" for c in CORNERS]]]
    return "\n".join([
        "## Fine DAC carries and deterministic jitter\n",
        "The fine code moves by one LSB a reference cycle at most in the tracking gear, but at a carry many DAC "
        "cells change sides at once. The carry bench steps the code across the carries on the whole analog deck at "
        "the bank where each corner locks, from a settled tank, and gives the phase hit of each step against an "
        "ideal step (a positive hit is a late tank). Because a die's lock code is not the bench's, the loop bench "
        "runs its DJ run twice, at the corner's natural lock code and with the reference moved so that the loop "
        "locks at the major carry, where the sigma-delta toggles the carry, and the row dj_pp takes the worse of "
        f"the two. Carry and loop benches of the sign-off run (spec/carry/CORNER and spec/loop/CORNER), "
        f"{source(config, {'figure': 'loop.dj_pp_ps'}, '')}.\n",
        table(["Figure", *CORNERS], rows) + "\n"])


def render(root, runs, analog, logic, links, own, register_map, state_list, pending, recovery, jitter, trims):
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
    port_rows += [[port, "gayqo_ctrl", logic[port][0].removesuffix("put"), logic[port][1], LOGIC_PORTS[port]]
                  for port in own]
    add(table(["Port", "Part", "Direction", "Width", "Function"], port_rows) + "\n")
    add("The APB port runs on ref_clk, the reference as buffered inside pll_analog, so you must drive it from the "
        "reference clock domain. A write takes effect at the end of the access phase, and prdata is registered at "
        "the end of the setup phase. The logic and the detector share that one buffered edge, so their clocks "
        "cannot skew apart.\n")
    link_rows = []
    for name, names in links.items():
        direction = "pll_analog to gayqo_ctrl" if logic[name][0] == "input" else "gayqo_ctrl to pll_analog"
        link_rows.append([name, logic[name][1], direction, pins(names), LINKS[name]])
    add(table(["Net", "Width", "Direction", "pll_analog pins", "Function"], link_rows) + "\n")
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
        f"{listed([str(kp) for kp, _ in gears[:3]])} codes in gears 0 to 2, and Ki is "
        f"{listed(['1' if exponent == 0 else f'1/{2 ** exponent}' for _, exponent in gears])} codes in gears 0 "
        f"to 3. In the tracking gear "
        f"(gear 3) the proportional path is the p cell alone. Lock is declared in the tracking gear when two lock "
        f"windows in a row are balanced, and locked is asserted.\n")
    add("You can follow the sequence in the STATUS register:\n")
    add(table(["State", "Code", "en", "div_rst_n", "What happens"],
              [[name, code, *STATES[name]] for name, code in state_list]) + "\n")
    add("A run of one sign as long as the back-off run, in any gear but gear 0, shifts the filter one gear "
        "faster with the bank and the integral kept. locked falls with it and is asserted again after the "
        "handover back to the tracking gear. Loss of lock comes only from a cycle slip, when fb counted against "
        "the reference over a 256-cycle window is more than one count off, or from the mean code at 0 or 255, "
        "where locked falls at once. With auto relock set, a loss sends the sequencer straight to SEARCH with en "
        "held high. Clearing the enable bit, or setting the manual bit, abandons a search in progress, and the "
        "next search starts afresh. cal_fail is asserted when the search runs "
        "off either end of the bank range or when the first count is implausible twice. To try again, clear and "
        "set the enable bit. In manual mode the filter holds and the codes come from the CODES register, and "
        "setting the manual bit first copies the live codes there so that the oscillator does not jump. When you "
        "clear it, the loop closes from the written codes through PRESET and RESTART without a search.\n")

    add("## Recovery from events\n")
    add("The table gives what each event that can reach a running loop did in the logic bench of the sign-off run "
        "(the RTL in Icarus around the model of each corner, with the committed parameters of tests/cases/), so "
        "every figure is a model figure. Recovery is the time from the event, or from the point that the second "
        "column names, to locked asserted again. A back-off keeps the bank and the codes near the lock code and "
        "moves the clock by the few MHz that the last column gives. A search sweeps the bands, and the clock "
        "then runs up to about 200 MHz off until the loop locks again. The last column is the clock's "
        "largest deviation from 32 times the reference over the three corners, from the event until lock, and the "
        "fine code span the widest range of the fine code at any corner over the same time. "
        "cal_fail stayed low in every case that the table shows without it.\n")
    add(table(["Event", "Recovery from", *CORNERS, "Bank", "Fine code span", "Clock"], recovery_rows(recovery)) + "\n")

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
        "transistor merged) with the other blocks as schematic and the coils as pi models. The core's own run "
        "simulates Magic's netlist as it comes, marked extracted layout (Magic). The duty and div "
        "benches drive their schematic block at the tank swing of a run of the whole oscillator. Model figures "
        "come from the real-number model around the real logic, fitted to block runs at the same corner. A row "
        "that holds at fewer corners is listed only at those.\n")
    rows = runs["gayqo"]["rows"] + runs["qvco_core"]["rows"]
    for corner in CORNERS:
        add(f"### {corner}\n")
        add(table(["Row", "Limit", "Value", "Run", "Source"], corner_rows(rows, corner)) + "\n")

    add("## Integrated jitter over seeds\n")
    add("At every corner the model bench runs the locked loop with that corner's noise budget as seeded noise, for "
        "65,536 reference cycles with seeds 1 to 8, at the budget and again at twice its noise power, and integrates "
        "the phase of the divided clock from 10 kHz to 50 MHz. The table gives how many seeds held lock from the "
        "first lock on, the spread of the rms jitter over them and the worst, which is the figure of the results "
        "tables; a run that loses lock gives no figure. The last column is the noiseless run, the limit cycle "
        "alone. Every figure is an estimate from simulated sensitivities and device noise, from the model bench "
        f"of the sign-off run (spec/model/CORNER), {source(gayqo['config'], {'figure': 'model.jitter_rms_ps'}, '')}. "
        "The specification limits the jitter at tt alone; the figures at twice the noise power show the margin "
        "that you keep if your device noise runs higher than the kit's models.\n")
    add(table(["Corner", "Seeds held", "rms jitter (ps)", "Worst (ps)", "Seeds held, twice the noise",
               "rms jitter, twice the noise (ps)", "Worst, twice the noise (ps)", "Limit cycle alone (ps)"],
              jitter_rows(jitter)) + "\n")

    add(trim_section(gayqo["config"], trims))
    add(carry_section(gayqo["config"], trims))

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

    spec = root / "build/signoff" / runs["gayqo"]["config"]["name"] / "spec"
    recovery = recovery_cases(spec / "logic/tt/command.log")
    jitter = {corner: jitter_seeds(spec / "model" / corner / "command.log") for corner in CORNERS}
    trims = trim_figures(spec)
    text = render(root, runs, analog, logic_ports, links, own, register_map, state_list, pending, recovery, jitter,
                  trims)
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
