"""Fine DAC carry glitch on the whole analog deck."""

import concurrent.futures
import re

import numpy as np

import measure
import tune
from quad import GUESSES
from decks import (ROOT, SOLVER_OPTIONS, STEP, Corner, bias_state, children_cpu, dac_alone, dac_lines, deck_head,
                   initial_state, pll_instance, reference, run_deck, sampler_loads, say, static_codes)

# Every step starts from a state settled at the major carry, in the bank where the corner locks
START_CODE = 127
CARRIES = [(127, 128), (128, 127), (121, 129)]
WORKERS = 2
STATE_SETTLE_S = 15e-9
STATE_WINDOW_S = 3e-9
STEP_AT_S = 5e-9
STOP_S = 11e-9
BEFORE_S = 2e-9
TAIL_S = 2.5e-9
EDGE_S = 50e-12
STATIC_CODES = [0, 64, 127, 128, 255]
STATIC_NODES = ["xdac.sumci", "xdac.sumti", "xdac.c6i", "xdac.c7i"]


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


def carry_deck(corner, bank, first, second, state):
    gates = switch_gates()
    probes = ["v(xpll.ip)", "v(xpll.in)", *[f"v(xpll.fine{bit}_b)" for bit in gates],
              *[net for pair in gates.values() for net in pair],
              *[f"v(xpll.xdac.c{bit}i)" for bit in gates]]
    probes = list(dict.fromkeys(probes))
    body = deck_head(corner, f"Gayqo fine carry {first} to {second}, bank {bank}")
    body += reference(corner, 2e-9) + pll_instance() + sampler_loads()
    body += static_codes(corner, bank, first, 0, (second, STEP_AT_S, EDGE_S))
    body += "\n".join(line for line in state if line.startswith(".ic")) + "\n"
    body += "\n".join([
        ".save " + " ".join(probes),
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        *[line for line in state if line.startswith("alter")],
        f"tran {STEP:.6e} {STOP_S:.6e} 0 {STEP:.6e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata carry.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])
    return body, probes, gates


def run_carry(corner, bank, first, second, state):
    folder = corner.folder / f"carry_{first}_{second}"
    folder.mkdir(parents=True, exist_ok=True)
    body, probes, gates = carry_deck(corner, bank, first, second, state)
    cpu = run_deck(folder, "carry", body)
    data = measure.read_wrdata(folder / "carry.txt", probes)
    t = data["time"]
    edges = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
    result = carry_hit(edges, STEP_AT_S, BEFORE_S, TAIL_S)

    # Half-supply crossings of every switch gate after the step
    crossings = {}
    for bit, nets in gates.items():
        for net in nets:
            found = np.concatenate([measure.crossings(t, data[net], corner.vdd / 2, edge) for edge in ("rise", "fall")])
            found = found[found > STEP_AT_S]
            if found.size:
                crossings[net[2:-1].removeprefix("xpll.").removeprefix("xdac.")] = float(found.min())
    low = [float(data[f"v(xpll.xdac.c{bit}i)"][t > STEP_AT_S].min()) for bit in gates]
    return result | {"first": first, "second": second, "cpu_s": cpu, "gate_crossings": crossings,
                     "cell_low": dict(zip(gates, low))}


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
    say(f"carry: corner {corner.name}, bank {bank}, state at code {START_CODE} after "
        f"{STATE_SETTLE_S * 1e9:.0f} ns, steps at {STEP_AT_S * 1e9:.0f} ns through the code-line buffers")

    # Settled tank state
    state_run = tune.run_band(corner, bank, START_CODE, settle=STATE_SETTLE_S, window=STATE_WINDOW_S, name="carry")
    say(f"carry: code {START_CODE} runs at {state_run['frequency'] / 1e9:.5f} GHz, drift "
        f"{state_run['drift'] / 1e6:+.2f} MHz, {state_run['cpu_s']:.0f} s of CPU")
    state = initial_state(state_run)

    # Tail currents and cell nodes at the carry codes
    for row in static_tails(corner, state_run["tails"], bias_state(state)):
        say(f"static code {row['code']:3d}: coupling {-row['i(vhold_csi)'] * 1e3:.4f} mA, core "
            f"{-row['i(vhold_ti)'] * 1e3:.4f} mA, sum nodes {row['v(xdac.sumci)']:.4f} and {row['v(xdac.sumti)']:.4f} V, "
            f"cell nodes c6i {row['v(xdac.c6i)']:.4f} and c7i {row['v(xdac.c7i)']:.4f} V")

    # Code steps across the carries
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda pair: run_carry(corner, bank, *pair, state), CARRIES))
    hits = []
    for result in results:
        name = f"{result['first']}->{result['second']}"
        say(f"carry {name}: {result['f_before'] / 1e9:.5f} to {result['f_after'] / 1e9:.5f} GHz, "
            f"peak deviation {result['peak_hz'] / 1e6:+.2f} MHz over {result['duration_s'] * 1e9:.2f} ns, "
            f"phase hit {result['hit_s'] * 1e12:+.2f} ps, {result['cpu_s']:.0f} s of CPU")
        say("  cycle deviation MHz: " + " ".join(f"{value / 1e6:+.1f}" for value in result["deviation"][:12]))
        say("  gate crossings ps after the step: " + " ".join(
            f"{net} {(time - STEP_AT_S) * 1e12:.0f}" for net, time in result["gate_crossings"].items()))
        say("  lowest cell node V: " + " ".join(f"c{bit}i {value:.3f}" for bit, value in result["cell_low"].items()))
        print(f"carry_{result['first']}_{result['second']}_hit_ps = {result['hit_s'] * 1e12:.3f}")
        hits.append(result["hit_s"])
    print(f"carry_hit_ps = {worst_magnitude(hits) * 1e12:.3f}")
    print(f"carry_cpu_s = {children_cpu():.1f}")
