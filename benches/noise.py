"""Gayqo noise sources at the lock point."""

import concurrent.futures
import itertools
import math
import os
import re
import time
from pathlib import Path

import numpy as np

import measure
import model_decks
from decks import (F_OUT, F_REF, KLU_OPTION, ROOT, Corner, children_cpu, dac_alone, dac_lines, initial_state, run_deck,
                   say)
import quad
from quad import BANK_STEP_HZ, FINE_GAIN_HZ, GUESSES
from tanks import oscillator_deck, read_tanks
from tune import TuneError

# The two ISF runs, the two injection runs and the detector and divider runs go side by side
PARALLEL = 4
BOLTZMANN = 1.380649e-23

# The ISF runs step at 1/100 of a cycle. Kicked and unkicked runs share every breakpoint, so the
# trap shift of about 1 MHz (0.03 %) cancels in their phase difference.
ISF_STEP = 1 / (F_OUT * 100)
SETTLE_S = 8e-9
KICK_CHARGE_C = 10e-15
KICK_WIDTH_S = 2 * ISF_STEP
KICKS_PER_NODE = 4
# The I and Q phases ring for about 3 ns after a kick. Their mean 7 cycles on is within about 2 % of its end value.
# Steps read 5 cycles on moved the tail ISF means by 16 to 19 % (tt, clean-clone run), so 7 stays.
KICK_SPACING_CYCLES = 7
LEAD_CYCLES = 3
READ_CYCLES = 2
BIAS_POINTS = 16
# The tails' gains come from DC currents into the tail nodes. Read from 4 to 10 ns, the gains of the 6 to 16 ns
# runs come out within 0.2 % at tt and ss (clean-clone run), and their sum within 0.2 %.
INJECTION_A = 50e-6
INJECTION_STOP_S = 10e-9
INJECTION_FROM_S = 4e-9
DEVICE_DECK = 12
TANK_HARMONICS = 4
TAIL_HARMONICS = 2

# Canonical phase of each node against the I tank's rising zero crossing. The Q tank lags I by a
# quarter cycle, and each negative node lags its positive node by half a cycle.
TANK_SHIFTS = {"ip": 0.0, "qp": 0.5 * math.pi, "in": math.pi, "qn": 1.5 * math.pi}
TAIL_SHIFTS = {"ti": 0.0, "tq": 0.5 * math.pi, "csi": 0.0, "csq": 0.5 * math.pi}
GROUPS = {"tank": ("ip", "qp", "in", "qn"), "core_tail": ("ti", "tq"), "coupling_tail": ("csi", "csq")}
NODE_GROUP = {node: group for group, nodes in GROUPS.items() for node in nodes}
NODE_SHIFT = TANK_SHIFTS | TAIL_SHIFTS

NOISE_FREQUENCIES = (1e4, 1e8, 10)
GRID_HZ = np.logspace(4, 8, 41)
BAND_HZ = (1e4, 50e6)
REFERENCE_FLOOR_DBC = -150.0

# Oscillator devices by instance, drain, gate and source net, and each coupling pair's gate resistor
CORE_DEVICES = [("xm1", "ip", "in", "ti"), ("xm2", "in", "ip", "ti"), ("xm5", "qp", "qn", "tq"), ("xm6", "qn", "qp", "tq")]
COUPLING_DEVICES = [("xm3", "ip", "xcore.gqp", "csi", "xr3"), ("xm4", "in", "xcore.gqn", "csi", "xr4"),
                    ("xm7", "qp", "xcore.gin", "csq", "xr7"), ("xm8", "qn", "xcore.gip", "csq", "xr8")]
TAIL_DEVICES = [("xkci", "csi", "xdac.ncas", "xdac.sumci"), ("xkti", "ti", "xdac.ncas", "xdac.sumti"),
                ("xkcq", "csq", "xdac.ncas", "xdac.sumcq"), ("xktq", "tq", "xdac.ncas", "xdac.sumtq")]
TAIL_NODES = {"xkci": "csi", "xkti": "ti", "xkcq": "csq", "xktq": "tq"}
PROBES = ["ip", "in", "qp", "qn", "ti", "tq", "csi", "csq", "xcore.gqp", "xcore.gqn", "xcore.gin", "xcore.gip",
          "xdac.ncas", "xdac.sumci", "xdac.sumti", "xdac.sumcq", "xdac.sumtq", "nbias"]
SOURCES = ("core_pairs", "coupling_pairs", "tails", "tank_loss", "dac", "bias")


# Measurements
def phase_steps(reference_crossings, kicked_crossings, kick_times, period, read_cycles=READ_CYCLES):
    """Phase step of each kick in radians, a later kicked crossing reading as a negative step.

    The phase before a kick is the mean over the last read_cycles crossings ahead of it, and the phase
    after the last kick the mean over the last read_cycles crossings of the run.
    """
    reference = measure._increasing("reference_crossings", reference_crossings, 2)
    kicked = measure._increasing("kicked_crossings", kicked_crossings, 2)
    kicks = measure._increasing("kick_times", kick_times, 1)
    if kicked.size != reference.size:
        raise ValueError(f"{kicked.size} kicked crossings against {reference.size} unkicked ones")
    if not period > 0:
        raise ValueError("period must be positive")
    shift = -2 * math.pi * (kicked - reference) / period
    if np.max(np.abs(kicked - reference)) > period / 4:
        raise ValueError("a kicked crossing moved by over a quarter period, the kick is not small")
    levels = []
    for bound in [*kicks, np.inf]:
        before = np.flatnonzero(reference < bound)
        if before.size < read_cycles:
            raise ValueError(f"fewer than {read_cycles} crossings before {bound:.4e} s")
        levels.append(float(np.mean(shift[before[-read_cycles:]])))
    gaps = np.diff(np.concatenate([[reference[0]], kicks, [reference[-1]]]))
    if np.any(gaps < read_cycles * period):
        raise ValueError("kicks closer than the reading window")
    return np.diff(levels)


def kick_phases(reference_rises, kick_times):
    """Phase of each kick in radians, 0 at the last rising crossing of the unkicked I tank before it."""
    rises = measure._increasing("reference_rises", reference_rises, 2)
    phases = []
    for kick in measure._vector("kick_times", kick_times):
        index = np.searchsorted(rises, kick) - 1
        if index < 0 or index + 1 >= rises.size:
            raise ValueError(f"kick at {kick:.4e} s lies outside the crossings")
        phases.append(2 * math.pi * (kick - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


def fourier_fit(phases, values, harmonics, order=1):
    """Least-squares Fourier series in x with harmonics order, 2 order, ... harmonics order.

    Returns (coefficients [a0, a1, b1, ...], rms residual). The fit needs more points than terms.
    """
    x = measure._vector("phases", phases)
    y = measure._vector("values", values)
    if x.size != y.size:
        raise ValueError(f"{x.size} phases for {y.size} values")
    columns = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * order * x), np.sin(k * order * x)]
    if x.size <= len(columns):
        raise ValueError(f"{x.size} points for {len(columns)} Fourier terms")
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ coefficients - y) ** 2)))
    return coefficients, residual


def fourier_eval(coefficients, x, order=1):
    x = np.asarray(x, float)
    result = np.full_like(x, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * k - 1] * np.cos(k * order * x) + coefficients[2 * k] * np.sin(k * order * x)
    return result


def white_fm(sensitivity, white_psd, f0):
    """c in seconds of a white current source through an ISF, cyclostationary over the sampled points.

    sensitivity: h(x) in rad/C at the points, white_psd: one-sided A^2/Hz at the same points.
    A white current of two-sided PSD S/2 walks the phase with diffusion <h^2 S>/2, so the timing
    diffuses as c = <h^2 S> / (2 w0^2) and L(df) = f0^2 c / df^2.
    """
    h = measure._vector("sensitivity", sensitivity)
    psd = measure._vector("white_psd", white_psd)
    if h.size != psd.size:
        raise ValueError(f"{h.size} sensitivities for {psd.size} PSD points")
    if np.any(psd < 0) or not f0 > 0:
        raise ValueError("a PSD is negative or f0 is not positive")
    return float(np.mean(h ** 2 * psd) / (2 * (2 * math.pi * f0) ** 2))


def flicker_fm(sensitivity, flicker_coefficient):
    """h in Hz^2 of a flicker current source, S_i(x, f) = K(x) / f, through an ISF.

    Only the cycle mean of h(x) sqrt(K(x)) reaches the phase at low offsets, so the frequency
    noise is S_f(f) = <h sqrt(K)>^2 / (4 pi^2 f), and L(df) = h / (2 df^3).
    """
    h = measure._vector("sensitivity", sensitivity)
    coefficient = measure._vector("flicker_coefficient", flicker_coefficient)
    if h.size != coefficient.size:
        raise ValueError(f"{h.size} sensitivities for {coefficient.size} flicker points")
    if np.any(coefficient < 0):
        raise ValueError("a flicker coefficient is negative")
    return float(np.mean(h * np.sqrt(coefficient)) ** 2 / (4 * math.pi ** 2))


def phase_noise_dbc(offsets_hz, c, h, f0):
    """L(df) in dBc/Hz of white FM c (s) and flicker FM h (Hz^2)."""
    offsets = measure._vector("offsets_hz", offsets_hz)
    if np.any(offsets <= 0) or c < 0 or h < 0 or c + h <= 0:
        raise ValueError("offsets must be positive, and c and h non-negative with one of them above 0")
    return 10 * np.log10(f0 ** 2 * c / offsets ** 2 + h / (2 * offsets ** 3))


def fit_frequency_noise(frequencies, psd):
    """(white, h) of a one-sided frequency-noise PSD, S_f(f) = white + h / f, by weighted least squares."""
    f = measure._increasing("frequencies", frequencies, 3)
    s = measure._vector("psd", psd)
    if s.size != f.size or np.any(s <= 0):
        raise ValueError("the PSD must be positive at every frequency")
    matrix = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, h), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    return max(float(white), 0.0), max(float(h), 0.0)


def fit_positive(frequencies, psd):
    """fit_frequency_noise over the points where the PSD is above zero.

    The bias block's spectrum is the difference of two .noise runs, which dips below zero where the bias
    adds next to nothing (above 50 MHz at tt and 125 C). Such a point, clamped to a tiny PSD, outweighed
    every other point of the relative fit and gave c = h = 0, so it is left out instead.
    """
    f = measure._vector("frequencies", frequencies)
    s = measure._vector("psd", psd)
    if f.size != s.size:
        raise ValueError(f"{f.size} frequencies for {s.size} PSD points")
    keep = s > 0
    return fit_frequency_noise(f[keep], s[keep])


def flicker_coefficient(frequencies, flicker_psd, band=(1e4, 50e6)):
    """K of S(f) = K / f from a flicker PSD, the geometric mean of S f over the band."""
    f = measure._increasing("frequencies", frequencies, 2)
    s = measure._vector("flicker_psd", flicker_psd)
    keep = (f >= band[0]) & (f <= band[1]) & (s > 0)
    if s.size != f.size or not keep.any():
        return 0.0
    return float(np.exp(np.mean(np.log(s[keep] * f[keep]))))


def reference_jitter(floor_dbc, band=BAND_HZ, f_ref=F_REF):
    """rms timing of a white phase floor over the band, 2 L integrated as phase, at the reference."""
    return math.sqrt(2 * 10 ** (floor_dbc / 10) * (band[1] - band[0])) / (2 * math.pi * f_ref)


# Decks
def kick_sources(kicks, charge):
    """One PWL current source a kicked node. A zero charge keeps every breakpoint of the kicked run."""
    lines = []
    for node in sorted({node for node, _ in kicks}):
        peak = 2 * charge / KICK_WIDTH_S
        points = ["0 0"]
        for _, moment in sorted((item for item in kicks if item[0] == node), key=lambda item: item[1]):
            points += [f"{moment - KICK_WIDTH_S / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + KICK_WIDTH_S / 2:.6e} 0"]
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines)


def settle(corner, bank, fine):
    folder = corner.folder / "noise_settle"
    folder.mkdir(parents=True, exist_ok=True)
    probes = [f"v({net})" for net in PROBES]
    deck = oscillator_deck(corner, f"Gayqo noise, tanks settled at bank {bank} fine {fine}", [(0.0, bank, fine, 0)],
                           ISF_STEP, SETTLE_S, SETTLE_S - 2e-9, dump=True, probes=probes, options=[KLU_OPTION])
    cpu = run_deck(folder, "tanks", deck)
    data = measure.read_wrdata(folder / "probes.txt", probes)
    return folder, data, cpu


def kick_plan(period, start):
    """(node, time) of every kick, each group's kicks spread evenly over its own period."""
    plan = []
    for group, nodes in GROUPS.items():
        count = KICKS_PER_NODE * len(nodes)
        span = 2 * math.pi if group == "tank" else math.pi
        for index in range(count):
            node = nodes[index % len(nodes)]
            target = span * (index + 0.5) / count
            plan.append(((index + 0.5) / count, node, (target + NODE_SHIFT[node]) % (2 * math.pi)))

    # Interleave the groups, so that no group sits at one end of the run
    plan.sort(key=lambda item: item[0])
    return [(node, start + (slot * KICK_SPACING_CYCLES + phase / (2 * math.pi)) * period)
            for slot, (_, node, phase) in enumerate(plan)]


def isf_run(corner, name, state, kicks, charge, stop, bank, fine):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = oscillator_deck(corner, f"Gayqo noise, {len(kicks)} kicks of {charge * 1e15:.1f} fC", [(0.0, bank, fine, 0)],
                           ISF_STEP, stop, 0.0, state_lines=state, options=[KLU_OPTION], written_only=True)
    deck = deck.replace(".control", kick_sources(kicks, charge) + "\n.control", 1)
    cpu = run_deck(folder, "tanks", deck)
    data = read_tanks(folder)
    return {"rise_i": measure.crossings(data["time"], data["v(ip)"] - data["v(in)"], 0.0, "rise"),
            "rise_q": measure.crossings(data["time"], data["v(qp)"] - data["v(qn)"], 0.0, "rise"), "cpu": cpu}


def isf_jobs(pool, corner, state, period, bank, fine):
    """The kicks, and the unkicked and kicked runs started in pool, keyed by their charge."""
    start = LEAD_CYCLES * period
    kicks = kick_plan(period, start)
    stop = kicks[-1][1] + (KICK_SPACING_CYCLES + 1) * period
    jobs = {charge: pool.submit(isf_run, corner, name, state, kicks, charge, stop, bank, fine)
            for name, charge in (("noise_unkicked", 0.0), ("noise_kicked", KICK_CHARGE_C))}
    return kicks, stop, jobs


def isf_points(kicks, stop, jobs, period):
    """The ISF of every node in rad/C at its kicks, from the kicked and unkicked runs, and their CPU."""
    runs = {charge: job.result() for charge, job in jobs.items()}
    reference, kicked = runs[0.0], runs[KICK_CHARGE_C]
    times = np.array([moment for _, moment in kicks])
    steps = []
    for edge in ("rise_i", "rise_q"):
        count = min(reference[edge].size, kicked[edge].size)
        steps.append(phase_steps(reference[edge][:count], kicked[edge][:count], times, period))
    sensitivity = (steps[0] + steps[1]) / 2 / KICK_CHARGE_C
    phases = kick_phases(reference["rise_i"], times)
    say(f"ISF runs: {len(kicks)} kicks of {KICK_CHARGE_C * 1e15:.0f} fC, {stop * 1e9:.1f} ns each, "
        f"{reference['cpu']:.0f} and {kicked['cpu']:.0f} s; I and Q steps agree within "
        f"{np.max(np.abs(steps[0] - steps[1])) / np.max(np.abs(steps[0])) * 100:.1f} % of the largest")
    return [(node, phase, value) for (node, _), phase, value in zip(kicks, phases, sensitivity)], \
        reference["cpu"] + kicked["cpu"]


def fit_isf(points):
    """Fourier fit of each group on its canonical phase, with the rms scatter against the fit."""
    fits = {}
    for group, nodes in GROUPS.items():
        chosen = [(phase - NODE_SHIFT[node], value) for node, phase, value in points if node in nodes]
        x = np.array([item[0] for item in chosen]) % (2 * math.pi)
        y = np.array([item[1] for item in chosen])
        order = 1 if group == "tank" else 2
        harmonics = TANK_HARMONICS if group == "tank" else TAIL_HARMONICS
        coefficients, residual = fourier_fit(x, y, harmonics, order)
        fits[group] = (coefficients, order, residual)
        say(f"ISF {group}: mean {coefficients[0]:.4g} rad/C, rms {np.sqrt(np.mean(y ** 2)):.4g} rad/C, "
            f"scatter about the fit {residual:.3g} rad/C over {y.size} kicks")
    return fits


def node_isf(fits, node, x):
    coefficients, order, _ = fits[NODE_GROUP[node]]
    return fourier_eval(coefficients, np.asarray(x) - NODE_SHIFT[node], order)


def injection_gain(f_plus, f_minus, current, nodes):
    """Hz/A into one node from the frequencies with +current and -current into each of nodes alike."""
    values = np.array([f_plus, f_minus, current], float)
    if not np.all(np.isfinite(values)) or f_plus <= 0 or f_minus <= 0 or current <= 0 or nodes < 1:
        raise ValueError(f"no injection gain from {f_plus}, {f_minus} Hz at {current} A into {nodes} nodes")
    return (f_plus - f_minus) / (2 * current * nodes)


def injection_run(corner, state, bank, fine, nodes, current):
    """Frequencies with +current and then -current into each of nodes, one transient each in one ngspice process."""
    name = f"noise_inject_{'_'.join(nodes)}"
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    minus = [f"alter iinject_{node} dc={-current:.6e}" for node in nodes]
    deck = oscillator_deck(corner, f"Gayqo noise, {current * 1e6:+.0f} uA and then {-current * 1e6:+.0f} uA into "
                           f"{' and '.join(nodes)}", [(0.0, bank, fine, 0)], ISF_STEP, INJECTION_STOP_S, 0.0,
                           state_lines=state, options=[KLU_OPTION], written_only=True, reruns=[("minus", minus)])
    sources = "\n".join(f"iinject_{node} 0 {node} dc {current:.6e}" for node in nodes)
    deck = deck.replace(".control", sources + "\n.control", 1)
    cpu = run_deck(folder, "tanks", deck)
    frequencies = []
    for part in ("tanks", "minus"):
        data = read_tanks(folder, part)
        rises = measure.crossings(data["time"], data["v(ip)"] - data["v(in)"], 0.0, "rise")
        frequencies.append(measure.frequency(rises[rises > INJECTION_FROM_S]))
    return frequencies, cpu


def injection_jobs(pool, corner, state, bank, fine, current=INJECTION_A):
    """The injection runs of the coupling and the core tails started in pool, keyed by group."""
    return {group: pool.submit(injection_run, corner, state, bank, fine, GROUPS[group], current)
            for group in ("coupling_tail", "core_tail")}


def tail_gains(jobs, current=INJECTION_A):
    """Hz/A of a DC current into each tail node, from runs with +-current into both tanks' nodes of a group.

    Injected current adds to the node, so a larger tail current reads as a negative injection.
    """
    gains, cpu = {}, 0.0
    for group, job in jobs.items():
        (f_plus, f_minus), run_cpu = job.result()
        cpu += run_cpu
        gain = injection_gain(f_plus, f_minus, current, len(GROUPS[group]))
        gains |= {node: gain for node in GROUPS[group]}
    say(f"tail injection runs: {current * 1e6:.0f} uA into each tail node of a group, {cpu:.0f} s in all")
    return gains


# Device noise
def device_lines(path, instance):
    """The instance line of one device in a schematic file, its parameters kept."""
    for line in (ROOT / path).read_text().splitlines():
        if line.split() and line.split()[0] == instance:
            return line.split("$")[0].split()
    raise SystemExit(f"blocks: {path} has no {instance}")


def noise_copy(tag, fields, drain, gate, source, gate_resistor=None, bulk_at_source=False):
    """The device alone, drain, gate and source held by sources, its drain current sensed into out_TAG."""
    model = fields[5]
    parameters = " ".join(fields[6:])
    lines = [f"vd_{tag} d_{tag} 0 {drain:.5f}", f"vs_{tag} s_{tag} 0 {source:.5f}"]
    if gate_resistor is None:
        lines.append(f"vg_{tag} g_{tag} 0 dc {gate:.5f} ac 1")
    else:
        lines += [f"vg_{tag} gf_{tag} 0 dc {gate:.5f} ac 1",
                  f"xr_{tag} gf_{tag} g_{tag} 0 {' '.join(gate_resistor[4:])}"]
    lines += [f"xd_{tag} d_{tag} g_{tag} s_{tag} {f's_{tag}' if bulk_at_source else '0'} {model} {parameters}",
              f"f_{tag} out_{tag} 0 vd_{tag} 1", f"r_{tag} out_{tag} 0 1 noisy=0"]
    return lines


def device_noise(corner, copies, workers=PARALLEL):
    """White and flicker drain-current PSD of each copy, from one .noise each, DEVICE_DECK copies a deck.

    Every .noise solves the whole deck, so small decks cost far less than one large one.
    """
    chunks = [copies[index:index + DEVICE_DECK] for index in range(0, len(copies), DEVICE_DECK)]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for part in pool.map(lambda item: device_deck(corner, *item), enumerate(chunks)):
            results |= part
    return results


def device_deck(corner, number, copies):
    folder = corner.folder / "noise_devices" / f"part{number:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* Gayqo noise, devices alone at their sampled bias", f'.include "{corner.header}"']
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    start, stop, points = NOISE_FREQUENCIES
    for index, (tag, body) in enumerate(copies):
        lines += body
        model = next(line.split()[5] for line in body if line.startswith(f"xd_{tag} "))
        control += [f"noise v(out_{tag}) vg_{tag} dec {points} {start:g} {stop:g} 1",
                    f"setplot noise{2 * index + 1}",
                    f"wrdata {tag}.txt onoise_spectrum onoise.m.xd_{tag}.m{model}.1overf",
                    f"print @m.xd_{tag}.m{model}[id]", f"print @m.xd_{tag}.m{model}[gm]"]
    control += [".endc", ".end"]
    run_deck(folder, "devices", "\n".join(lines + control) + "\n")
    log = (folder / "devices.log").read_text()
    currents = [float(value) for value in re.findall(r"^@m\.xd_\w+\.m\w+\[id\]\s*=\s*(\S+)", log, re.M)]
    gains = [float(value) for value in re.findall(r"^@m\.xd_\w+\.m\w+\[gm\]\s*=\s*(\S+)", log, re.M)]
    if len(currents) != len(copies) or len(gains) != len(copies):
        raise SystemExit(f"blocks: a device noise deck printed {len(currents)} currents for {len(copies)} copies")
    results = {}
    for (tag, _), current, gain in zip(copies, currents, gains):
        try:
            data = np.loadtxt(folder / f"{tag}.txt", skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise SystemExit(f"blocks: device noise of {tag}: {error}") from None
        if data.shape[1] != 3 or data.shape[0] < 5 or not np.all(np.isfinite(data)):
            raise SystemExit(f"blocks: device noise of {tag}: {data.shape} values, not frequency, total and flicker")
        frequency, total, flicker = data[:, 0], data[:, 1] ** 2, data[:, 2] ** 2
        white = np.maximum(total - flicker, 0.0)
        results[tag] = {"white": float(np.median(white)), "flicker": flicker_coefficient(frequency, flicker),
                        "current": abs(current), "gm": gain}
    return results


def bias_points(data, points=BIAS_POINTS):
    """Every probe at points phases of the last whole I cycle of the settled run, with those phases."""
    rises = measure.crossings(data["time"], data["v(ip)"] - data["v(in)"], 0.0, "rise")
    if rises.size < 2:
        raise SystemExit("blocks: the settled run holds no whole I cycle")
    phases = 2 * math.pi * np.arange(points) / points
    moments = rises[-2] + (rises[-1] - rises[-2]) * phases / (2 * math.pi)
    return phases, {net: np.interp(moments, data["time"], data[f"v({net})"]) for net in PROBES}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def coil_values():
    values = {}
    for line in (ROOT / "analog/coil.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] in ("l1", "r1", "cox1", "rsub1"):
            values[fields[0]] = spice_number(fields[3])
    if len(values) != 4:
        raise SystemExit(f"blocks: analog/coil.sp lacks l1, r1, cox1 or rsub1 ({sorted(values)})")
    return values


def corner_temperature_k():
    """Temperature of the corner that signoff runs, for the thermal noise of the loss resistors."""
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise SystemExit(f"blocks: SIGNOFF_TEMP is {os.environ.get('SIGNOFF_TEMP')!r}, not a temperature") from None


# Bit 3 holds two 10 um units a side, about 208 fF each at tt (analog/cap_bank.sp)
BANK_SIDE_F = 416e-15


def tank_loss_psd(f0, switch_white, temperature_k):
    """Norton current PSD into one tank node of the coil's series and substrate loss, and across the
    tank of the bank's bit-3 switch.

    Each loss resistor's 4kTR sits in series with a reactance, so it is taken as the current
    4kTR / |R + jX|^2 at f0. The noise near f0 sets the white phase noise, and the ISF's mean of a tank
    node is small, so the low-frequency error of that Norton form does not matter. The switch's own
    channel noise gives its on-resistance as 4kT / S, in series with the two 416 fF sides.
    """
    coil = coil_values()
    kt4 = 4 * BOLTZMANN * temperature_k
    w0 = 2 * math.pi * f0
    series = kt4 * coil["r1"] / (coil["r1"] ** 2 + (w0 * coil["l1"]) ** 2)
    substrate = kt4 * coil["rsub1"] / (coil["rsub1"] ** 2 + 1 / (w0 * coil["cox1"]) ** 2)
    switch = 0.0
    if switch_white > 0:
        on = kt4 / switch_white
        switch = kt4 * on / (on ** 2 + (2 / (w0 * BANK_SIDE_F)) ** 2)
    return series + substrate, switch


def oscillator_copies(phases, bias, vdd):
    """.noise copies of the core and coupling pairs and the tail cascodes at every bias point, and the bank switch."""
    copies = []
    for index in range(phases.size):
        for name, drain, gate, source in CORE_DEVICES:
            tag = f"{name}_{index}"
            copies.append((tag, noise_copy(tag, device_lines("analog/qvco_core.sp", name), bias[drain][index],
                                           bias[gate][index], bias[source][index])))
        for name, drain, gate, source, resistor in COUPLING_DEVICES:
            tag = f"{name}_{index}"
            copies.append((tag, noise_copy(tag, device_lines("analog/qvco_core.sp", name), bias[drain][index],
                                           bias[gate][index], bias[source][index],
                                           gate_resistor=device_lines("analog/qvco_core.sp", resistor))))
        for name, drain, gate, source in TAIL_DEVICES:
            tag = f"{name}_{index}"
            copies.append((tag, noise_copy(tag, device_lines("analog/fine_dac.sp", name), bias[drain][index],
                                           bias[gate][index], bias[source][index])))
    copies.append(("xs3", noise_copy("xs3", device_lines("analog/cap_bank.sp", "xs3"), 0.0, vdd, 0.0)))
    return copies


def oscillator_sources(fits, phases, device, f0, switch_white, temperature_k):
    """c and h of the four oscillator classes.

    A drain-source current leaves the drain node and enters the source node, so it moves the phase by
    h_drain(x) - h_source(x). The cascodes' noise near DC is held down by the bypassed sum nodes and
    is part of the DAC's own .noise, so the tails class takes their white noise through the ISF less
    its mean, and no flicker.
    """
    results = {}
    for source, devices in (("core_pairs", CORE_DEVICES), ("coupling_pairs", COUPLING_DEVICES)):
        c, h = 0.0, 0.0
        for entry in devices:
            name, drain, source_node = entry[0], entry[1], entry[3]
            sensitivity = node_isf(fits, drain, phases) - node_isf(fits, source_node, phases)
            white = [device[f"{name}_{index}"]["white"] for index in range(phases.size)]
            flicker = [device[f"{name}_{index}"]["flicker"] for index in range(phases.size)]
            c += white_fm(sensitivity, white, f0)
            h += flicker_fm(sensitivity, flicker)
        results[source] = (c, h)
    c = 0.0
    for name, node in TAIL_NODES.items():
        sensitivity = node_isf(fits, node, phases)
        white = [device[f"{name}_{index}"]["white"] for index in range(phases.size)]
        c += white_fm(sensitivity - np.mean(sensitivity), white, f0)
    results["tails"] = (c, 0.0)
    coil, switch = tank_loss_psd(f0, switch_white, temperature_k)
    c = sum(white_fm(node_isf(fits, node, phases), np.full(phases.size, coil), f0) for node in TANK_SHIFTS)
    for positive, negative in (("ip", "in"), ("qp", "qn")):
        c += white_fm(node_isf(fits, positive, phases) - node_isf(fits, negative, phases),
                      np.full(phases.size, switch), f0)
    results["tank_loss"] = (c, 0.0)
    return results


# DAC and bias
def dac_noise(corner, state, bias, gains, fine):
    """Frequency-noise PSD of the DAC with the bias block, and with nbias held, from .noise at the lock code.

    Each tail's current is copied with its gain in Hz/A into one noiseless ohm, so the output PSD is
    the one-sided frequency noise, correlations between the tails included. A current that m holds
    as a ratio (the bias's common current) then mostly cancels between the core and coupling tails.
    """
    tails = {net: float(np.mean(bias[net])) for net in TAIL_NODES.values()}
    nodes = {}
    for line in state:
        match = re.fullmatch(r"\.ic v\(((?:xbias\.)[\w.#]+|nbias)\)=(\S+)", line)
        if match and "#" not in match[1]:
            nodes[match[1]] = float(match[2])
    if "nbias" not in nodes or len(nodes) < 3:
        raise SystemExit("blocks: the settled state lacks the bias block's nodes")
    instance, _ = dac_lines(tails)
    start, stop, points = NOISE_FREQUENCIES
    results = {}
    for variant in ("with_bias", "nbias_held"):
        lines = dac_alone(corner, f"Gayqo noise, DAC frequency noise at code {fine} ({variant})", nodes, fine, "0")
        if variant == "nbias_held":
            lines = [line for line in lines if not line.startswith(("xbias ", ".nodeset"))]
            lines.append(f"vnbias nbias 0 {float(np.mean(bias['nbias'])):.6f}")
        lines += instance
        lines += [f"fgain_{net} fm 0 vhold_{net} {gains[net]:.6e}" for net in tails]
        lines += ["rfm fm 0 1 noisy=0", "vacin acin 0 dc 0 ac 1", "racin acin 0 1k"]
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
                   "print " + " ".join(f"i(vhold_{net})" for net in tails),
                   f"noise v(fm) vacin dec {points} {start:g} {stop:g}", "setplot noise1", "wrdata fm.txt onoise_spectrum",
                   f"alterparam code={fine + 1}", "reset", "op", "print " + " ".join(f"i(vhold_{net})" for net in tails),
                   ".endc", ".end"]
        folder = corner.folder / f"noise_dac_{variant}"
        folder.mkdir(parents=True, exist_ok=True)
        run_deck(folder, "dac", "\n".join(lines + control) + "\n")
        log = (folder / "dac.log").read_text()
        currents = {net: [float(value) for value in re.findall(rf"^i\(vhold_{net}\)\s*=\s*(\S+)", log, re.M)]
                    for net in tails}
        if any(len(values) != 2 for values in currents.values()):
            raise SystemExit(f"blocks: the DAC noise deck ({variant}) printed {currents}")
        data = np.loadtxt(folder / "fm.txt", skiprows=1, ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 5 or not np.all(np.isfinite(data)):
            raise SystemExit(f"blocks: the DAC noise deck ({variant}) wrote {data.shape} values")
        step = sum(gains[net] * (values[1] - values[0]) for net, values in currents.items())
        results[variant] = {"frequency": data[:, 0], "psd": data[:, 1] ** 2, "gain_hz_per_code": step,
                            "currents": currents}
    return results


# Detector, divider and reference
def slew_at(t, v, level, edge, near=None):
    """Slope of v at each crossing of level on edge, or at the one nearest near."""
    moments = measure.crossings(t, v, level, edge)
    if near is not None:
        if not moments.size:
            raise ValueError("no crossing")
        moments = moments[[int(np.argmin(np.abs(moments - near)))]]
    slope = np.gradient(v, t)
    return moments, np.interp(moments, t, slope)


def detector_and_divider(corner):
    """Transients of the detector behind a TSPC stage and of the CML divider, for edge rates and bias."""
    vdd = corner.vdd
    folder = corner.folder / "noise_detector"
    folder.mkdir(parents=True, exist_ok=True)
    names = ["v(ck)", "v(fb)", "v(xbbpd.di)", "v(xbbpd.dbi)", "v(xbbpd.xn)", "v(xbbpd.xp)", "v(xbbpd.tail)",
             "v(xbbpd.sn)", "v(xbbpd.rn)"]
    deck = model_decks.detector_deck(corner, np.zeros(3), "noise")
    deck = re.sub(r"(?m)^wrdata detector\.txt .*$", "wrdata detector.txt " + " ".join(names), deck)
    run_deck(folder, "detector", deck)
    data = measure.read_wrdata(folder / "detector.txt", names)
    t = data["time"]
    integration, slews, bias = [], [], []
    for edge in measure.crossings(t, data["v(ck)"], vdd / 2, "rise"):
        difference = data["v(xbbpd.di)"] - data["v(xbbpd.dbi)"]
        crossing = np.concatenate([measure.crossings(t, difference, 0.0, kind) for kind in ("rise", "fall")])
        if not crossing.size or np.min(np.abs(crossing - edge)) > 300e-12:
            raise SystemExit(f"blocks: no di/dbi crossing within 300 ps of the clock edge at {edge:.4e} s")
        nearest = crossing[np.argmin(np.abs(crossing - edge))]
        slews.append(abs(np.interp(nearest, t, np.gradient(difference, t))))
        common = (data["v(xbbpd.sn)"] + data["v(xbbpd.rn)"]) / 2
        after = np.flatnonzero((t > edge) & (common < 0.9 * vdd))
        if not after.size:
            raise SystemExit("blocks: the detector's latch never fires")
        integration.append(t[after[0]] - edge)
        middle = edge + integration[-1] / 2
        bias.append([np.interp(middle, t, data[name]) for name in
                     ("v(xbbpd.xn)", "v(xbbpd.xp)", "v(xbbpd.tail)", "v(xbbpd.di)", "v(xbbpd.dbi)")])
    if len(slews) < 2:
        raise SystemExit("blocks: fewer than two detector decisions")
    _, fb_slew = slew_at(t, data["v(fb)"], vdd / 2, "rise")
    detector = {"slew": float(np.median(slews)), "integration": float(np.median(integration)),
                "bias": np.median(np.array(bias), axis=0), "fb_slew": float(np.median(fb_slew))}

    folder = corner.folder / "noise_divider"
    folder.mkdir(parents=True, exist_ok=True)
    names = ["v(divp)", "v(divn)", "v(xdiv.mtail)", "v(nbias)"]
    deck = model_decks.divider_deck(corner, F_OUT)
    deck = re.sub(r"(?m)^wrdata divider\.txt .*$", "wrdata divider.txt " + " ".join(names), deck)
    run_deck(folder, "divider", deck)
    data = measure.read_wrdata(folder / "divider.txt", names)
    late = data["time"] > data["time"][-1] - 2e-9
    difference = data["v(divp)"] - data["v(divn)"]
    _, slews = slew_at(data["time"], difference, 0.0, "rise")
    divider = {"swing": float(np.ptp(data["v(divp)"][late])), "slew": float(np.median(np.abs(slews[-4:]))),
               "tail": float(np.mean(data["v(xdiv.mtail)"][late])), "nbias": float(np.mean(data["v(nbias)"][late]))}
    return detector, divider


def edge_copies(corner, detector, divider):
    vdd = corner.vdd
    xn, xp, tail, di, dbi = detector["bias"]
    return [
        ("det", noise_copy("det", device_lines("analog/bbpd.sp", "xind"), (xn + xp) / 2, (di + dbi) / 2, tail)),
        ("tspc", noise_copy("tspc", device_lines("analog/tspc_div2.sp", "xpq"), vdd / 2, 0.0, vdd, bulk_at_source=True)),
        ("cmltail", noise_copy("cmltail", device_lines("analog/cml_div2.sp", "xmtail"), divider["tail"],
                               divider["nbias"], 0.0)),
    ]


def edge_jitters(corner, detector, divider, device, temperature_k):
    """Input-referred rms timing of the detector and the divider.

    Detector: the pair integrates its input for T, so its input-referred noise is S_id / (gm^2 T), read
    against the slew of di - dbi at the pair, which is fb's edge after the two delay inverters.
    Divider: an edge that slews with current I for tau = (swing / 2) / slew collects (S / 2) tau of
    noise charge, so sigma_t^2 = S tau / (2 I^2). Each of the four TSPC stages is counted as its output
    pfet rising at Vsd = vdd / 2, and the CML latch as its load's 4kT/R doubled for the pair at the
    crossing, over its tail current. The converter inside cml_div2 and the inner TSPC nodes are left out.
    """
    vdd = corner.vdd
    kt4 = 4 * BOLTZMANN * temperature_k
    pair = device["det"]
    input_psd = pair["white"] / pair["gm"] ** 2
    detector_s = math.sqrt(input_psd / detector["integration"]) / detector["slew"]
    stage = device["tspc"]
    tau = (vdd / 2) / detector["fb_slew"]
    tspc_s = math.sqrt(stage["white"] * tau / 2) / stage["current"]
    tail_current = device["cmltail"]["current"]
    load = divider["swing"] / tail_current
    tau = (divider["swing"]) / divider["slew"]
    cml_s = math.sqrt(2 * kt4 / load * tau) / tail_current
    divider_s = math.sqrt(cml_s ** 2 + 4 * tspc_s ** 2)
    say(f"detector: integration {detector['integration'] * 1e12:.1f} ps, input noise {math.sqrt(input_psd) * 1e9:.2f} "
        f"nV/rtHz, di - dbi slew {detector['slew'] * 1e-9:.2f} V/ns")
    say(f"divider: TSPC stage {tspc_s * 1e15:.1f} fs at {detector['fb_slew'] * 1e-9:.2f} V/ns and "
        f"{stage['current'] * 1e3:.2f} mA, CML {cml_s * 1e15:.1f} fs at {divider['swing']:.2f} V and "
        f"{tail_current * 1e6:.0f} uA")
    return detector_s, divider_s


# Whole budget
def lock_point(name):
    """Bank and fine code of the corner's lock point, the quad bench's starting codes for 3.2 GHz."""
    if name not in GUESSES:
        raise ValueError(f"no lock point for corner {name}, only for {', '.join(GUESSES)}")
    return GUESSES[name]


def budget(corner, bank=None, fine=None):
    """Noise sources at the lock point; an estimate from simulated sensitivities and device noise."""
    started = children_cpu()
    if bank is None or fine is None:
        try:
            bank, fine = lock_point(corner.name)
        except ValueError as error:
            raise SystemExit(f"blocks: {error}") from None
    core = measure.core_source(Path(corner.netlist).parent)
    say(f"noise sources at bank {bank}, fine code {fine}, {core}; ngspice devices are silent in transient, so "
        "these are estimates from simulated sensitivities (ISF kicks) and device noise (.noise at sampled bias)")

    # Settle the tanks
    folder, probes, cpu = settle(corner, bank, fine)
    state = initial_state({"folder": folder})
    tanks = read_tanks(folder)
    rises = measure.crossings(tanks["time"], tanks["v(ip)"] - tanks["v(in)"], 0.0, "rise")
    f0 = measure.frequency(rises[-5:])
    say(f"settled tanks: {f0 / 1e9:.5f} GHz at 1/100 of a cycle, {cpu:.0f} s")

    # Kick every tail and tank node, inject into the tails and run the detector and divider, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        kicks, stop, isf = isf_jobs(pool, corner, state, 1 / f0, bank, fine)
        injections = injection_jobs(pool, corner, state, bank, fine)
        edges = pool.submit(detector_and_divider, corner)
        detector, divider = edges.result()

        # Take the device noise at the sampled bias one small deck at a time, beside the long runs
        phases, bias = bias_points(probes)
        copies = oscillator_copies(phases, bias, corner.vdd) + edge_copies(corner, detector, divider)
        device = device_noise(corner, copies, workers=1)
        points, isf_cpu = isf_points(kicks, stop, isf, 1 / f0)
        gains = tail_gains(injections)
    fits = fit_isf(points)
    plot_isf(corner, points, fits, core)
    temperature_k = corner_temperature_k()
    results = oscillator_sources(fits, phases, device, f0, device["xs3"]["white"], temperature_k)

    # DAC and bias through the tails' DC gains
    # The core and coupling tails' gains cancel for a common change, so a few percent of error in
    # either ISF mean is a large error in the bias's share. DC injection runs measure them directly.
    means = {node: float(node_isf(fits, node, np.linspace(0, 2 * math.pi, 64, endpoint=False)).mean() / (2 * math.pi))
             for node in TAIL_NODES.values()}
    say("tail gains from the ISF means: " + ", ".join(f"{node} {value * 1e-9:.3f} MHz/mA" for node, value in means.items()))
    say("tail gains from DC injection: " + ", ".join(f"{node} {value * 1e-9:.3f} MHz/mA" for node, value in gains.items()))
    dac = dac_noise(corner, state, bias, gains, fine)
    say(f"fine gain from the injection gains and the DAC's step: {dac['with_bias']['gain_hz_per_code'] / 1e6:.3f} MHz a code")
    frequency = dac["with_bias"]["frequency"]
    spectra = {"dac": dac["nbias_held"]["psd"], "bias": dac["with_bias"]["psd"] - dac["nbias_held"]["psd"]}
    for source, psd in spectra.items():
        white, h = fit_positive(frequency, psd)
        results[source] = (white / (2 * f0 ** 2), h)

    # Free-running phase noise by source
    rows = []
    for source in SOURCES:
        c, h = results[source]
        if source in spectra:
            levels = 10 * np.log10(np.interp(np.log(GRID_HZ), np.log(frequency), np.maximum(spectra[source], 1e-30)) /
                                    (2 * GRID_HZ ** 2))
        else:
            levels = phase_noise_dbc(GRID_HZ, c, h, f0)
        rows += [(source, offset, level) for offset, level in zip(GRID_HZ, levels)]
        for offset, label in ((1e5, "100k"), (1e6, "1m"), (1e7, "10m")):
            print(f"noise_{source}_l{label}_dbc = {float(np.interp(np.log(offset), np.log(GRID_HZ), levels)):.2f}")
        print(f"noise_{source}_c_s = {c:.4g}")
        print(f"noise_{source}_h_hz2 = {h:.4g}")
    with open(corner.folder / "noise_sources.csv", "w") as handle:
        handle.write("source,offset_hz,l_dbc_hz\n")
        handle.writelines(f"{source},{offset:.6g},{level:.3f}\n" for source, offset, level in rows)

    # Input-referred timing at the detector
    detector_s, divider_s = edge_jitters(corner, detector, divider, device, temperature_k)
    reference_s = reference_jitter(REFERENCE_FLOOR_DBC)
    jitters = {"detector": detector_s, "divider": divider_s, "reference": reference_s}
    with open(corner.folder / "noise_jitter.csv", "w") as handle:
        handle.write("source,jitter_s\n")
        handle.writelines(f"{source},{value:.6g}\n" for source, value in jitters.items())
    for source, value in jitters.items():
        print(f"noise_{source}_jitter_ps = {value * 1e12:.4f}")

    figures = {"osc_white_fm_s": sum(c for c, _ in results.values()),
               "osc_flicker_fm_hz2": sum(h for _, h in results.values()),
               "detector_noise_s": math.sqrt(sum(value ** 2 for value in jitters.values())),
               "frequency_hz": f0}
    print(f"noise_osc_white_fm_s = {figures['osc_white_fm_s']:.4g}")
    print(f"noise_osc_flicker_fm_hz2 = {figures['osc_flicker_fm_hz2']:.4g}")
    print(f"noise_detector_noise_ps = {figures['detector_noise_s'] * 1e12:.4f}")
    print(f"noise_cpu_s = {children_cpu() - started:.1f}")
    return figures


def plot_isf(corner, points, fits, core):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        say("matplotlib is missing, no ISF plot")
        return
    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    grid = np.linspace(0, 2 * math.pi, 200)
    for axis, (group, nodes) in zip(axes, GROUPS.items()):
        for node in nodes:
            chosen = [(phase, value) for name, phase, value in points if name == node]
            x = (np.array([item[0] for item in chosen]) - NODE_SHIFT[node]) % (2 * math.pi)
            axis.plot(np.degrees(x), [item[1] * 1e-12 for item in chosen], "o", label=node)
        axis.plot(np.degrees(grid), node_isf(fits, nodes[0], grid) * 1e-12, "k-", label="fit")
        axis.set_title(f"{group} nodes")
        axis.set_xlabel(f"phase of {nodes[0]} (deg)")
        axis.set_ylabel("phase step a charge (rad/pC)")
        axis.legend(fontsize=8)
        axis.grid(True)
    figure.suptitle(f"ISF from charge kicks at {corner.name}, {core}, an estimate from simulated sensitivities")
    figure.tight_layout()
    figure.savefig(corner.folder / "isf.png", dpi=110)
    plt.close(figure)


def codes_near_target(corner):
    """The whole-deck run at the bank and fine code nearest 3.2 GHz at the corner and temperature that it runs at.

    A short run starts at the corner's known codes, which were found at its own temperature, and at most
    two moves follow, as in the quad bench, so another temperature or supply finds its own codes.
    """
    count = itertools.count()
    try:
        if corner.name in GUESSES:
            run = quad.started(corner, *GUESSES[corner.name], count)
            run = quad.approach(run, lambda last, bank, fine: quad.moved(corner, last, bank, fine, count),
                                BANK_STEP_HZ[corner.name], FINE_GAIN_HZ[corner.name])
        else:
            say(f"no starting codes for corner {corner.name}, searching")
            run = quad.started(corner, *quad.search(corner), count)
    except (TuneError, ValueError) as error:
        raise SystemExit(f"blocks: finding the codes failed: {error}") from None
    if not quad.near_target(run["frequency"]):
        raise SystemExit(f"blocks: bank {run['bank']} fine {run['fine']} ran at {run['frequency'] / 1e9:.5f} GHz, more "
                         f"than {quad.FREQUENCY_TOLERANCE_HZ / 1e6:.0f} MHz from {F_OUT / 1e9} GHz")
    return run


def main():
    started = time.time()
    corner = Corner()
    say(f"corner {corner.name} at {os.environ.get('SIGNOFF_TEMP')} C: noise sources at the codes nearest "
        f"{F_OUT / 1e9} GHz")

    # Find the lock point at this corner and temperature
    run = codes_near_target(corner)
    search_cpu = children_cpu()
    say(f"lock point: bank {run['bank']} fine {run['fine']}, {run['frequency'] / 1e9:.5f} GHz on the whole deck at "
        f"1/100 of a cycle, {search_cpu:.0f} s of CPU")
    print(f"lock_bank = {run['bank']}")
    print(f"lock_fine = {run['fine']}")
    print(f"lock_frequency_ghz = {run['frequency'] / 1e9:.5f}")
    print(f"lock_cpu_s = {search_cpu:.1f}")

    # Run the budget there
    figures = budget(corner, run["bank"], run["fine"])
    print(f"noise_f0_ghz = {figures['frequency_hz'] / 1e9:.5f}")
    say(f"wall time {time.time() - started:.0f} s")
