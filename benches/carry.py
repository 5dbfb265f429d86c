"""Fine DAC carry glitch on the whole analog deck."""

import re

import numpy as np

import measure
from quad import GUESSES
from decks import (ROOT, SOLVER_OPTIONS, STEP, Corner, bias_state, children_cpu, dac_alone, dac_lines, dac_outputs,
                   deck_head, pll_instance, reference, run_deck, sampler_loads, say, static_codes)

# One transient from a kick at START_CODE, in the bank where the corner locks, holds every step, so no step
# restarts from a saved state with the transistors' body nodes at 0 V and pays for another deck's set-up.
# Each step is read until the next code change, AFTER_S later.
START_CODE = 127
CARRIES = [(127, 128), (128, 127), (121, 129)]
# A first step 15 ns after the kick read every hit within 0.005 ps of one at 20 ns, at tt, ss and ff
FIRST_STEP_S = 15e-9
AFTER_S = 6e-9
# A step that starts away from the code held jumps there first, as the steps from a saved state did
JUMP_SETTLE_S = 5e-9
STATE_WINDOW_S = 3e-9
BEFORE_S = 2e-9
TAIL_S = 2.5e-9
EDGE_S = 50e-12
STATIC_CODES = [0, 64, 127, 128, 255]
STATIC_NODES = ["xdac.sumci", "xdac.sumti", "xdac.c6i", "xdac.c7i"]


def step_schedule(start, carries, first_at, jump_settle, after):
    """Code changes and measured steps of one train that holds start from time 0.

    Returns the changes [(code, time), ...], the steps [(first, second, time), ...] and the stop time.
    """
    for name, value in (("first_at", first_at), ("jump_settle", jump_settle), ("after", after)):
        if not measure._scalar(name, value) > 0:
            raise ValueError(f"{name} must be a positive time")
    if not carries:
        raise ValueError("no carry step to run")
    changes, steps = [], []
    held, time = start, first_at
    for first, second in carries:
        if first == second:
            raise ValueError(f"the step {first} to {second} does not move the code")
        if first != held:
            changes.append((first, time))
            time += jump_settle
        changes.append((second, time))
        steps.append((first, second, time))
        held, time = second, time + after
    return changes, steps, time


def carry_hit(edges, step_s, before_s, tail_s):
    """Cycle frequencies around a code step and the phase hit against an ideal step at step_s.

    The settled frequencies come from the edges within before_s ahead of the step and from the last
    tail_s of the train. The hit is how late the settled tail runs against a tank that changed its
    frequency at step_s without a transient, so a frequency dip gives a positive hit. The peak is the
    largest cycle deviation from the settled frequencies after the step, with its sign, and the
    duration spans the cycles whose deviation reaches half the peak.
    """
    edges = measure._increasing("edges", edges, 2)
    step_s = measure._scalar("step_s", step_s)
    before_s = measure._scalar("before_s", before_s)
    tail_s = measure._scalar("tail_s", tail_s)
    if before_s <= 0 or tail_s <= 0:
        raise ValueError("before_s and tail_s must be positive")
    index = np.arange(edges.size, dtype=float)
    before = (edges >= step_s - before_s) & (edges < step_s)
    tail = edges >= edges[-1] - tail_s
    if np.count_nonzero(before) < 3 or np.count_nonzero(tail) < 3:
        raise ValueError("fewer than 3 edges in the window before the step or in the tail")
    if edges[tail][0] <= step_s:
        raise ValueError("the tail reaches back to the step")

    # Settled lines, time against edge index
    period_before, offset_before = np.polyfit(index[before], edges[before], 1)
    period_after, offset_after = np.polyfit(index[tail], edges[tail], 1)
    index_at_step = (step_s - offset_before) / period_before
    hit = offset_after - step_s + index_at_step * period_after

    # Cycle deviations after the step
    middles = (edges[1:] + edges[:-1]) / 2
    cycle = 1 / np.diff(edges)
    after = (middles > step_s) & (middles < edges[tail][0])
    if not np.any(after):
        raise ValueError("no whole cycle between the step and the tail")
    deviation = cycle[after] - 1 / period_after
    peak = float(deviation[np.argmax(np.abs(deviation))])
    large = np.flatnonzero(np.abs(deviation) >= abs(peak) / 2)
    times = middles[after]
    duration = float(times[large[-1]] - times[large[0]] + np.diff(edges)[after][large].mean())
    return {"f_before": 1 / period_before, "f_after": 1 / period_after, "hit_s": float(hit), "peak_hz": peak,
            "duration_s": duration, "times": times, "deviation": deviation}


def worst_magnitude(values):
    """The largest magnitude among the values."""
    values = [abs(measure._scalar("hit", value)) for value in values]
    if not values:
        raise ValueError("no value to judge")
    return max(values)


def switch_gates(bits=range(3, 8)):
    """Probe names of every bit's coupling-side and core-side switch gate in the I tank, read from the DAC."""
    text = (ROOT / "analog/fine_dac.sp").read_text()
    ports = re.search(r"(?m)^\.subckt\s+fine_dac\s+(.+)$", text)
    if not ports:
        raise SystemExit("carry: analog/fine_dac.sp has no fine_dac subcircuit")
    ports = ports[1].split()
    gates = {}
    for bit in bits:
        found = [re.search(rf"(?m)^x{side}{bit}i\s+\S+\s+(\S+)", text) for side in ("s", "d")]
        if not all(found):
            raise SystemExit(f"carry: analog/fine_dac.sp has no xs{bit}i or xd{bit}i switch")
        # A gate on a port carries the buffered code line's name outside the DAC
        gates[bit] = [f"v(xpll.fine{net[1:]}_b)" if net in ports else f"v(xpll.xdac.{net})"
                      for net in (match[1] for match in found)]
    return gates


def carry_deck(corner, bank, changes, stop):
    gates = switch_gates()
    probes = ["v(xpll.ip)", "v(xpll.in)", *[f"v(xpll.fine{bit}_b)" for bit in gates],
              *[net for pair in gates.values() for net in pair],
              *[f"v(xpll.xdac.c{bit}i)" for bit in gates]]
    probes = list(dict.fromkeys(probes))
    state = [f"v(xpll.{net})" for net in [*dac_outputs()[1], *bias_nodes()]]
    body = deck_head(corner, f"Gayqo fine carry steps, bank {bank}")
    body += reference(corner, 2e-9) + pll_instance() + sampler_loads()
    body += static_codes(corner, bank, START_CODE, 0, [(code, time, EDGE_S) for code, time in changes])
    body += f".ic v(xpll.ip)={corner.vdd + 0.3} v(xpll.in)={corner.vdd - 0.3}\n"
    saved_from = changes[0][1] - STATE_WINDOW_S
    body += "\n".join([
        ".save " + " ".join(probes + state),
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {STEP:.6e} {stop:.6e} {saved_from:.6e} {STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata carry.txt " + " ".join(probes + state),
        ".endc",
        ".end",
        "",
    ])
    return body, probes, state, gates


def bias_nodes():
    """nbias and the bias block's own nets, named as inside the analog top level."""
    text = (ROOT / "analog/bias.sp").read_text()
    ports = re.search(r"(?m)^\.subckt\s+bias\s+(.+)$", text)
    if not ports:
        raise SystemExit("carry: analog/bias.sp has no bias subcircuit")
    ports = set(ports[1].split())
    nets = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].lower() not in "xrc":
            continue
        # A kit device's nets run up to its model name, a plain resistor or capacitor has two
        ends = next((index for index, field in enumerate(fields) if field.startswith("sky130_")), 3)
        nets += [net for net in fields[1:ends] if net not in ports]
    if not nets:
        raise SystemExit("carry: the bias subcircuit has no net of its own")
    return ["nbias", *[f"xbias.{net}" for net in dict.fromkeys(nets)]]


def run_train(corner, bank):
    """One whole-deck run through every carry step; the settled state at START_CODE and each step's figures."""
    folder = corner.folder / "carry"
    folder.mkdir(parents=True, exist_ok=True)
    changes, steps, stop = step_schedule(START_CODE, CARRIES, FIRST_STEP_S, JUMP_SETTLE_S, AFTER_S)
    body, probes, state, gates = carry_deck(corner, bank, changes, stop)
    cpu = run_deck(folder, "carry", body)
    data = measure.read_wrdata(folder / "carry.txt", probes + state)
    t = data["time"]
    edges = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")

    # Settled state ahead of the first change, read as tune reads a lock band
    first_change = changes[0][1]
    window = edges[(edges >= first_change - STATE_WINDOW_S) & (edges < first_change)]
    half = len(window) // 2
    held = {"frequency": measure.frequency(window), "cpu_s": cpu,
            "drift": measure.frequency(window[half:]) - measure.frequency(window[:half + 1])}
    cycles = (t >= window[0]) & (t <= window[-1])
    held["tails"] = {net: float(np.trapezoid(data[f"v(xpll.{net})"][cycles], t[cycles]) / (window[-1] - window[0]))
                     for net in dac_outputs()[1]}
    before = np.flatnonzero(t < first_change)[-1]
    held["state"] = [f".ic {name}={data[name][before]:.9e}" for name in state]

    # Each step from BEFORE_S ahead of it to the next change
    results = []
    ends = [time for _, time in changes[1:]] + [stop]
    for first, second, step_at in steps:
        until = next(end for end in ends if end > step_at)
        inside = (edges >= step_at - BEFORE_S) & (edges <= until)
        result = carry_hit(edges[inside], step_at, BEFORE_S, TAIL_S)
        after = (t > step_at) & (t <= until)
        crossings = {}
        for bit, nets in gates.items():
            for net in nets:
                found = np.concatenate([measure.crossings(t[after], data[net][after], corner.vdd / 2, edge)
                                        for edge in ("rise", "fall")])
                if found.size:
                    crossings[net[2:-1].removeprefix("xpll.").removeprefix("xdac.")] = float(found.min()) - step_at
        low = [float(data[f"v(xpll.xdac.c{bit}i)"][after].min()) for bit in gates]
        results.append(result | {"first": first, "second": second, "gate_crossings": crossings,
                                 "cell_low": dict(zip(gates, low))})
    return held, results


def static_tails(corner, tails, bias):
    """I-tank tail currents and DAC node voltages at STATIC_CODES, the DAC and bias alone at the lock-band state."""
    folder = corner.folder / "static"
    folder.mkdir(parents=True, exist_ok=True)
    instance, _ = dac_lines(tails)
    lines = [
        *dac_alone(corner, "Gayqo fine DAC tails at the carry codes", bias, 0, 0),
        *instance,
        ".control",
        "set num_threads=1",
    ]
    for code in STATIC_CODES:
        lines += [f"alterparam code={code}", "reset", "op",
                  "print i(vhold_csi) i(vhold_ti) " + " ".join(f"v({node})" for node in STATIC_NODES)]
    run_deck(folder, "static", "\n".join(lines + [".endc", ".end", ""]))
    text = (folder / "static.log").read_text()
    names = ["i(vhold_csi)", "i(vhold_ti)", *[f"v({node})" for node in STATIC_NODES]]
    found = {name: [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)]
             for name in names}
    if any(len(values) != len(STATIC_CODES) for values in found.values()):
        raise SystemExit(f"carry: the static run printed {[len(values) for values in found.values()]} values, "
                         f"not {len(STATIC_CODES)} of each")
    return [{"code": code, **{name: found[name][index] for name in names}} for index, code in enumerate(STATIC_CODES)]


def main():
    corner = Corner()
    if corner.name not in GUESSES:
        raise SystemExit(f"carry: no lock bank is known for corner {corner.name}")
    bank = GUESSES[corner.name][0]
    say(f"carry: corner {corner.name}, bank {bank}, code {START_CODE} from a kick, steps "
        + ", ".join(f"{first} to {second}" for first, second in CARRIES)
        + f" through the code-line buffers from {FIRST_STEP_S * 1e9:.0f} ns, {AFTER_S * 1e9:.0f} ns apart")

    # Steps across the carries in one run
    held, results = run_train(corner, bank)
    say(f"carry: code {START_CODE} runs at {held['frequency'] / 1e9:.5f} GHz, drift {held['drift'] / 1e6:+.2f} MHz "
        f"before the first step; the run took {held['cpu_s']:.0f} s of CPU")

    # Tail currents and cell nodes at the carry codes
    for row in static_tails(corner, held["tails"], bias_state(held["state"])):
        say(f"static code {row['code']:3d}: coupling {-row['i(vhold_csi)'] * 1e3:.4f} mA, core "
            f"{-row['i(vhold_ti)'] * 1e3:.4f} mA, sum nodes {row['v(xdac.sumci)']:.4f} and {row['v(xdac.sumti)']:.4f} V, "
            f"cell nodes c6i {row['v(xdac.c6i)']:.4f} and c7i {row['v(xdac.c7i)']:.4f} V")

    hits = []
    for result in results:
        name = f"{result['first']}->{result['second']}"
        say(f"carry {name}: {result['f_before'] / 1e9:.5f} to {result['f_after'] / 1e9:.5f} GHz, "
            f"peak deviation {result['peak_hz'] / 1e6:+.2f} MHz over {result['duration_s'] * 1e9:.2f} ns, "
            f"phase hit {result['hit_s'] * 1e12:+.2f} ps")
        say("  cycle deviation MHz: " + " ".join(f"{value / 1e6:+.1f}" for value in result["deviation"][:12]))
        say("  gate crossings ps after the step: " + " ".join(
            f"{net} {delay * 1e12:.0f}" for net, delay in result["gate_crossings"].items()))
        say("  lowest cell node V: " + " ".join(f"c{bit}i {value:.3f}" for bit, value in result["cell_low"].items()))
        print(f"carry_{result['first']}_{result['second']}_hit_ps = {result['hit_s'] * 1e12:.3f}")
        hits.append(result["hit_s"])
    print(f"carry_hit_ps = {worst_magnitude(hits) * 1e12:.3f}")
    print(f"carry_cpu_s = {children_cpu():.1f}")
