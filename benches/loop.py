"""Gayqo loop bench: lock band, settling run and transistor run."""

import concurrent.futures
import os
import re
import time

import numpy as np

import logic_build
import measure
from decks import (F_OUT, F_REF, FINE_BITS, N_DIV, STEP, Corner, children_cpu, deck_head,
                   initial_state, ngspice, pll_instance, quadrature, reference, run_deck, sampler_loads, say,
                   static_codes)

# Cosim output vector, most significant bit first
LOGIC_OUTPUTS = ["tracking", *[f"trim{phase}_{bit}" for phase in (3, 2, 1, 0) for bit in (3, 2, 1, 0)],
                 "div_rst_n", "en", *[f"bank{bit}" for bit in (3, 2, 1, 0)], *[f"fine{bit}" for bit in range(7, -1, -1)], "p"]

SETTLE_S = 15e-9
MEASURE_S = 10.5e-9
ANCHOR_S = 50e-9
WARM_SETTLE_S = 5e-9
COARSE_CODES = (16, 72, 128, 184, 240)
BANK_STEP_HZ = 35e6
INITIAL_ERROR_S = 10e-12
TRANSISTOR_CYCLES = 10
SETTLING_CYCLES = 260
SETTLING_STEP = 10e-12
SETTLING_HOLD_S = 40e-9
LOCK_WINDOW = 32



# Lock band
def band_deck(corner, bank, fine, p, dump, settle, window, state=()):
    """The whole analog deck with the codes held; started cold from a kick on the I tank, or from a saved state."""
    stop = settle + window
    body = deck_head(corner, f"Gayqo lock band, bank {bank} fine {fine} p {p}")
    body += reference(corner, 2e-9) + pll_instance() + sampler_loads() + static_codes(corner, bank, fine, p)
    if state:
        body += "\n".join(line for line in state if line.startswith(".ic")) + "\n"
    else:
        body += f".ic v(xpll.ip)={corner.vdd + 0.3} v(xpll.in)={corner.vdd - 0.3}\n"
    body += "\n".join([
        ".control",
        "set num_threads=1",
        *[line for line in state if line.startswith("alter")],
        f"tran {STEP:.6e} {stop:.6e} {settle:.6e} {STEP:.6e}" + (" uic" if state else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata band.txt v(xpll.ip) v(xpll.in) v(xpll.qp) v(xpll.qn) v(ref_in) v(ref_clk) v(fb_clk) v(xpll.csi)",
        *(["set filetype=binary", "write state.raw"] if dump else []),
        ".endc",
        ".end",
        "",
    ])
    return body


def run_band(corner, bank, fine, p, dump=False, settle=SETTLE_S, window=MEASURE_S, state=(), name="band"):
    folder = corner.folder / f"{name}_b{bank}_f{fine}_p{p}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "band.sp"
    deck.write_text(band_deck(corner, bank, fine, p, dump, settle, window, state))
    ngspice(deck, folder / "band.log")
    data = measure.read_wrdata(folder / "band.txt", ["v(xpll.ip)", "v(xpll.in)", "v(xpll.qp)", "v(xpll.qn)",
                                                    "v(ref_in)", "v(ref_clk)", "v(fb_clk)", "v(xpll.csi)"])
    t = data["time"]
    frequency, lead_deg = quadrature(t, data, "xpll.")
    source = measure.crossings(t, data["v(ref_in)"], corner.vdd / 2, "rise")
    buffered = measure.crossings(t, data["v(ref_clk)"], corner.vdd / 2, "rise")
    buffer_delay = float(np.median(buffered[:len(source)] - source[:len(buffered)]))
    fb = measure.crossings(t, data["v(fb_clk)"], corner.vdd / 2, "rise")
    tail = float(np.trapezoid(data["v(xpll.csi)"], t) / (t[-1] - t[0]))
    return {"bank": bank, "fine": fine, "p": p, "frequency": frequency, "lead_deg": lead_deg, "tail": tail,
            "buffer_delay": buffer_delay, "fb_edges": fb, "folder": folder, "stop": t[-1]}


def bias_state(state_lines):
    """The bias block's and the DAC's node voltages from a lock-band state, named as at the top of a deck."""
    found = {}
    for line in state_lines:
        match = re.fullmatch(r"\.ic v\(xpll\.((?:xbias\.|xdac\.)?[\w.]+)\)=(\S+)", line)
        if match and (match[1].startswith(("xbias.", "xdac.")) or match[1] == "nbias"):
            found[match[1]] = float(match[2])
    if "nbias" not in found or not any(name.startswith("xbias.") for name in found):
        raise SystemExit("blocks: the state dump lacks the bias block's nodes")
    return found


def dac_weight(corner, tail, bias, code):
    """DAC currents at a code, the next code and the code with p, with the real bias block at its lock-band state."""
    folder = corner.folder / "dac"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "* Gayqo fine DAC currents around the lock code",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        "xbias en nbias vdd 0 bias",
        # A beta multiplier has a second, dead operating point, so the solution starts from the lock-band state
        *[f".nodeset v({name})={value:.6e}" for name, value in bias.items() if not name.startswith("xdac.")],
        f"vouti outi 0 {tail:.4f}",
        f"voutq outq 0 {tail:.4f}",
        f".param code={code} pcell=0",
        *[f"vd{bit} d{bit} 0 {{{corner.vdd}*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}" for bit in range(8)],
        f"vp p 0 {{pcell*{corner.vdd}}}",
        "xdac outi outq d0 d1 d2 d3 d4 d5 d6 d7 p nbias vdd 0 fine_dac",
        ".control",
        "set num_threads=1",
        "op", "print i(vouti)",
        f"alterparam code={code + 1}", "reset", "op", "print i(vouti)",
        f"alterparam code={code}", "alterparam pcell=1", "reset", "op", "print i(vouti)",
        ".endc",
        ".end",
    ]
    deck = folder / "dac.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice(deck, folder / "dac.log")
    text = (folder / "dac.log").read_text()
    found = [-float(value) for value in re.findall(r"^i\(vouti\)\s*=\s*(\S+)", text, re.M)]
    if len(found) != 3:
        raise SystemExit(f"blocks: the DAC run printed {len(found)} currents, not 3")
    values = {"code": code, "low": found[0], "step": found[1] - found[0], "pw": found[2] - found[0]}
    if not values["step"] > 0 or not values["pw"] > 0:
        raise SystemExit(f"blocks: DAC steps are not positive: {values}")
    return values["pw"] / values["step"], values


def lock_code(runs):
    """Fine code, with its fraction, at which the frequency read between adjacent codes reaches 3.2 GHz.

    The loop can only settle on a rising step, so a falling step at a major carry is passed over. Where no
    rising step brackets 3.2 GHz the code is extrapolated along the least-squares line, and the third
    value says so.
    """
    runs = sorted(runs, key=lambda run: run["fine"])
    codes = np.array([run["fine"] for run in runs], float)
    frequencies = np.array([run["frequency"] for run in runs])
    if len(runs) < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("lock_code needs two or more distinct codes")
    slope, offset = np.polyfit(codes, frequencies, 1)
    if slope <= 0:
        raise ValueError("the frequency does not rise with the fine code")
    brackets = [index for index in range(len(runs) - 1)
                if frequencies[index] <= F_OUT < frequencies[index + 1] and codes[index + 1] == codes[index] + 1]
    if brackets:
        middle = (codes[0] + codes[-1]) / 2
        index = min(brackets, key=lambda index: abs(codes[index] + 0.5 - middle))
        gain = frequencies[index + 1] - frequencies[index]
        return codes[index] + (F_OUT - frequencies[index]) / gain, gain, True
    return (F_OUT - offset) / slope, slope, False


def steps_codes(runs):
    """Each adjacent step of the lock band in codes of the mean gain, for the DAC's in-circuit linearity."""
    runs = sorted(runs, key=lambda run: run["fine"])
    codes = np.array([run["fine"] for run in runs], float)
    frequencies = np.array([run["frequency"] for run in runs])
    slope = np.polyfit(codes, frequencies, 1)[0]
    return np.diff(frequencies) / np.diff(codes) / slope


def in_mode(run):
    return abs(run["lead_deg"] - 90.0) < 20.0


def coarse_band(corner, bank):
    """Five quick runs across the fine range; the usable ones are those that settled with I leading Q."""
    say(f"coarse lock band at bank {bank}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        coarse = list(pool.map(lambda code: run_band(corner, bank, code, 0, settle=10e-9, window=4e-9, name="coarse"),
                               COARSE_CODES))
    for run in coarse:
        say(f"  fine {run['fine']:3d}: {run['frequency'] / 1e9:.5f} GHz, I leads Q by {run['lead_deg']:.1f} deg")
    return [run for run in coarse if in_mode(run)]


def lock_band(corner, bank):
    """Fine codes around the one that puts the oscillator on 3.2 GHz, read on the whole deck."""
    # Step the bank until 3.2 GHz falls well inside the fine range
    for _ in range(4):
        usable = coarse_band(corner, bank)
        if len(usable) < 2:
            raise SystemExit(f"blocks: fewer than two coarse runs settled with I leading Q at bank {bank}")
        estimate, _, _ = lock_code(usable)
        if 24 <= estimate <= 231:
            break
        middle = float(np.interp(128, [run["fine"] for run in usable], [run["frequency"] for run in usable]))
        step = int(round((middle - F_OUT) / BANK_STEP_HZ)) or int(np.sign(middle - F_OUT))
        if not 0 <= bank + step <= 15 and bank in (0, 15):
            raise SystemExit(f"blocks: no bank puts {F_OUT / 1e9} GHz inside the fine range (bank {bank}, code {estimate:.1f})")
        bank = int(np.clip(bank + step, 0, 15))
    else:
        raise SystemExit("blocks: four coarse rounds found no bank for the lock band")

    # Settle one run at the estimate for long enough, then start every code near it from its state
    centre = int(np.clip(round(estimate), 2, 253))
    say(f"anchor run at code {centre}, {ANCHOR_S * 1e9:.0f} ns")
    anchor = run_band(corner, bank, centre, 0, dump=True, settle=ANCHOR_S - MEASURE_S, name="anchor")
    say(f"  fine {centre:3d}: {anchor['frequency'] / 1e9:.6f} GHz, I leads Q by {anchor['lead_deg']:.1f} deg")
    state = initial_state(anchor)
    near = {}
    for round_number in range(3):
        centre = int(np.clip(round(estimate), 2, 253))
        codes = [code for code in range(centre - 2, centre + 3) if code not in near]
        say(f"lock band round {round_number + 1} around code {estimate:.2f}, started from the anchor")
        with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
            for run in pool.map(lambda code: run_band(corner, bank, code, 0, dump=True, settle=WARM_SETTLE_S,
                                                      state=state), codes):
                near[run["fine"]] = run
                say(f"  fine {run['fine']:3d}: {run['frequency'] / 1e9:.6f} GHz, I leads Q by {run['lead_deg']:.1f} deg")
        if not all(in_mode(run) for run in near.values()):
            raise SystemExit("blocks: a lock-band run did not settle with I leading Q")
        estimate, gain, bracketed = lock_code(list(near.values()))
        if bracketed:
            break
    else:
        raise SystemExit(f"blocks: three rounds did not bracket {F_OUT / 1e9} GHz")
    runs = sorted(near.values(), key=lambda run: run["fine"])
    say("lock band steps in mean codes: " + ", ".join(f"{step:.2f}" for step in steps_codes(runs)))
    slope = np.polyfit([run["fine"] for run in runs], [run["frequency"] for run in runs], 1)[0]
    return {"near": runs, "bank": bank, "slope": slope, "local_gain": gain, "lock_code": estimate}


# Logic in the loop
def logic_lines(corner, vvp, release_s=0.5e-9):
    digital = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(LOGIC_OUTPUTS)
    return [
        "* Logic in Icarus",
        f"vrst rstsrc 0 pwl(0 0 {release_s:.6e} 0 {release_s + 50e-12:.6e} {corner.vdd})",
        "rrst rstsrc rst_n 1k",
        "aadc [ref_clk rst_n early fb_clk] [d_ref d_rst d_early d_fb] to_logic",
        f".model to_logic adc_bridge in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=1p fall_delay=1p",
        f"acosim [d_fb d_early d_rst d_ref] [{digital}] gayqo_logic",
        f'.model gayqo_logic d_cosim simulation="ivlng" sim_args=["./{vvp}"] delay=5p',
        f"adac [{digital}] [{analog}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} t_rise=50p t_fall=50p",
        "rtracking tracking 0 100k",
    ]


def build_logic(corner, folder, bank, preset):
    folder.mkdir(parents=True, exist_ok=True)
    logic_build.build(folder / "logic.vvp", {
        "GEAR_RESET": 3, "INTEGRAL_RESET": preset, "SIGMA_RESET": 0, "FINE_RESET": preset // 1024,
        "BANK_RESET": bank, "EN_RESET": 1, "DIV_RST_N_RESET": 1, "TRIM_RESET": 0x8888, "P_RESET": 0,
        "SHIFT_AFTER_CYCLES": 0,
    })


# Transistor run
def transistor_deck(corner, state_lines, reference_start, stop):
    body = deck_head(corner, "Gayqo transistor loop in the tracking gear, started in lock")
    body += reference(corner, reference_start) + pll_instance() + sampler_loads()
    body += "\n".join([
        *logic_lines(corner, "logic.vvp"),
        # The lock-band deck's code sources are not in this deck
        *[line for line in state_lines if line.startswith(".ic") and not line.startswith(".ic v(cs_")],
        ".control",
        "set num_threads=1",
        *[line for line in state_lines if line.startswith("alter")],
        f"tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt v(xpll.ip) v(xpll.in) v(ref_clk) v(fb_clk) v(early) v(p) v(tracking) i(vdd) "
        + " ".join(f"v({name})" for name in FINE_BITS),
        ".endc",
        ".end",
        "",
    ])
    return body



# Settling run
def settling_deck(corner, band, weight, currents, reference_start, stop):
    """Transistor DAC, detector, buffers and bias around a phase model of the oscillator and the dividers."""
    gain = band["local_gain"] / currents["step"]
    lock_current = currents["low"] + (band["lock_code"] - currents["code"]) * currents["step"]
    tail = band["start"]["tail"]
    fb_start = reference_start + 20e-12 + band["start"]["buffer_delay"] + INITIAL_ERROR_S
    phase = f"2*pi*({F_REF:.6e}*(time-{fb_start:.9e})+v(phase)/{N_DIV})"
    lines = [
        deck_head(corner, "Gayqo settling run with the oscillator and dividers as a fitted phase model"),
        reference(corner, reference_start),
        "xrefbuf ref_in 0 0 vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4",
        *[f"xb_{name} {name} 0 0 vdd vdd {name}_b sky130_fd_sc_hd__buf_2" for name in ("en", *FINE_BITS, "p")],
        "xbias en_b nbias vdd 0 bias",
        "xdac csi csq " + " ".join(f"{name}_b" for name in FINE_BITS) + " p_b nbias vdd 0 fine_dac",
        "* Coupling tails held at their mean voltage in the lock-band run",
        f"vcsi csi 0 {tail:.4f}",
        f"vcsq csq 0 {tail:.4f}",
        "* Oscillator phase in cycles against 3.2 GHz, from the fitted gain and the I tail current",
        # The phase model and the logic start once the DAC and bias have settled from their saved state
        f"bphase 0 phase i = {gain:.6e}*(-i(vcsi)-{lock_current:.9e})*u(time-{SETTLING_HOLD_S:.6e})",
        "cphase phase 0 1",
        "rphase phase 0 1e12",
        "* Divided clock and its complement with 30 ps edges, through the TSPC stage's output resistance",
        f"bfb fbsrc 0 v = {corner.vdd / 2}*(1+tanh(100*sin({phase})))",
        f"bfbb fbbsrc 0 v = {corner.vdd / 2}*(1-tanh(100*sin({phase})))",
        "rfb fbsrc fb_clk 200",
        "rfbb fbbsrc fb_clkb 200",
        "xbbpd ref_clk fb_clk fb_clkb early late vdd 0 bbpd",
        *logic_lines(corner, "logic.vvp", SETTLING_HOLD_S),
        ".ic v(phase)=0",
        "* Bias and DAC start from the lock-band state, so the beta multiplier is not left at its dead point",
        *[f".ic v({name})={value:.6e}" for name, value in band["bias"].items()],
        ".control",
        "set num_threads=1",
        f"tran {SETTLING_STEP:.6e} {stop:.6e} 0 {SETTLING_STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt v(ref_clk) v(fb_clk) v(early) v(p) v(tracking) v(phase) " + " ".join(f"v({name})" for name in FINE_BITS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)



def cycles(corner, t, data):
    """Phase errors, early, p of the next cycle and the gear at each reference edge that has a whole cycle after it."""
    half = corner.vdd / 2
    ref_edges = measure.crossings(t, data["v(ref_clk)"], half, "rise")
    fb_edges = measure.crossings(t, data["v(fb_clk)"], half, "rise")
    ref_edges = ref_edges[ref_edges + 14e-9 < t[-1]]
    errors = measure.phase_errors(ref_edges, fb_edges)
    early = (np.interp(ref_edges + 5e-9, t, data["v(early)"]) > half).astype(int)
    p_next = (np.interp(ref_edges + 13e-9, t, data["v(p)"]) > half).astype(int)
    tracking = (np.interp(ref_edges + 3e-9, t, data["v(tracking)"]) > half).astype(int)
    fine = sum((np.interp(ref_edges + 3e-9, t, data[f"v({name})"]) > half).astype(int) << bit
               for bit, name in enumerate(FINE_BITS))
    return ref_edges, fb_edges, errors, early, p_next, tracking, fine


def main():
    corner = Corner()
    started = time.time()
    # Yield the cores to the typical corner, whose run is the longest chain of a whole sign-off run
    if corner.name != "tt":
        os.nice(10)
    bank = int(os.environ.get("GAYQO_BANK", "8"))
    say(f"corner {corner.name}, {corner.vdd} V, step {STEP * 1e12:.4f} ps, bank {bank}")

    band = lock_band(corner, bank)
    bank = band["bank"]
    tail = float(np.mean([run["tail"] for run in band["near"]]))
    bias = bias_state(initial_state(min(band["near"], key=lambda run: abs(run["fine"] - band["lock_code"]))))
    weight, currents = dac_weight(corner, tail, bias, int(np.floor(band["lock_code"])))
    band["bias"] = bias
    say(f"DAC at {tail:.3f} V: {currents['low'] * 1e3:.4f} mA at code {currents['code']}, "
        f"step {currents['step'] * 1e6:.3f} uA, p cell {weight:.3f} of the step")

    # p toggles about half the time in the tracking gear, so its mean adds half its weight
    integral = band["lock_code"] - weight / 2
    say(f"lock code {band['lock_code']:.4f}, fine gain {band['slope'] / 1e3:.1f} kHz a code "
        f"({band['local_gain'] / 1e3:.1f} kHz at lock), integral preset {integral:.4f}")
    if not 1 <= integral <= 254:
        raise SystemExit("blocks: the lock code lies at the end of the fine range")
    preset = int(round(integral * 1024))
    preset_error = preset / 1024 + weight / 2 - band["lock_code"]
    if abs(preset_error) > 0.5:
        raise SystemExit(f"blocks: the preset lies {preset_error:.3f} codes from the lock code")
    found = [run for run in band["near"] if run["fine"] == preset // 1024]
    if not found:
        raise SystemExit(f"blocks: no lock-band run at the preset's code {preset // 1024} to start from")
    start = band["start"] = found[0]

    # Place the reference ahead of the next fb edge after the state dump
    period = N_DIV / start["frequency"]
    if not len(start["fb_edges"]):
        raise SystemExit("blocks: the lock-band run to start from shows no fb edge")
    fb_next = start["fb_edges"][-1] + period - start["stop"]
    while fb_next < 3e-9:
        fb_next += period
    reference_start = fb_next - INITIAL_ERROR_S - start["buffer_delay"] - 20e-12
    say(f"first fb edge at {fb_next * 1e9:.4f} ns, reference buffer {start['buffer_delay'] * 1e12:.1f} ps")

    transistor_folder = corner.folder / "transistor"
    settling_folder = corner.folder / "settling"
    for folder in (transistor_folder, settling_folder):
        build_logic(corner, folder, bank, preset)
    transistor_stop = reference_start + TRANSISTOR_CYCLES / F_REF + 15e-9
    settling_start = SETTLING_HOLD_S + 2e-9
    settling_stop = settling_start + SETTLING_CYCLES / F_REF + 15e-9
    say(f"transistor run: {TRANSISTOR_CYCLES} reference cycles; settling run: {SETTLING_CYCLES} cycles, step {SETTLING_STEP * 1e12:.0f} ps")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_deck, transistor_folder, "loop",
                            transistor_deck(corner, initial_state(start), reference_start, transistor_stop)),
                pool.submit(run_deck, settling_folder, "settle",
                            settling_deck(corner, band, weight, currents, settling_start, settling_stop))]
        for job in jobs:
            job.result()

    # Transistor run: count, sign, power
    data = measure.read_wrdata(transistor_folder / "loop.txt",
                               ["v(xpll.ip)", "v(xpll.in)", "v(ref_clk)", "v(fb_clk)", "v(early)", "v(p)", "v(tracking)",
                                "i(vdd)", *[f"v({name})" for name in FINE_BITS]])
    t = data["time"]
    ref_edges, fb_edges, errors, early, p_next, tracking, fine = cycles(corner, t, data)
    osc = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
    counts = measure.cycle_counts(osc, fb_edges[(fb_edges > osc[0]) & (fb_edges <= osc[-1])])
    live = slice(3, len(errors))
    sign_ok, checked, bad = measure.sign_check(errors[live], early[live], p_next[live])
    power = measure.average_power(t, data["i(vdd)"], corner.vdd, ref_edges[live][0], ref_edges[-1])
    say(f"transistor run: phase error {', '.join(f'{value * 1e12:.2f}' for value in errors)} ps")
    say(f"transistor run: counts {counts.tolist()}, decisions checked {checked}, wrong at {list(bad)}")

    # Settling run: lock
    data = measure.read_wrdata(settling_folder / "settle.txt", ["v(ref_clk)", "v(fb_clk)", "v(early)", "v(p)", "v(tracking)",
                                                               "v(phase)", *[f"v({name})" for name in FINE_BITS]])
    settle_edges, _, settle_errors, settle_early, settle_p, settle_tracking, settle_fine = cycles(corner, data["time"], data)
    locked, details = measure.lock_decision(settle_errors, settle_early, LOCK_WINDOW)
    crossing = np.flatnonzero(np.sign(settle_errors) != np.sign(settle_errors[0]))
    settle_sign, settle_checked, settle_bad = measure.sign_check(settle_errors[3:], settle_early[3:], settle_p[3:])
    say(f"settling run: phase error first {settle_errors[0] * 1e12:.2f} ps, first sign change at cycle "
        f"{crossing[0] if crossing.size else 'none'}, window {details}")
    np.savetxt(corner.folder / "settling_cycles.txt",
               np.column_stack([settle_edges, settle_errors, settle_early, settle_p, settle_fine]),
               header=f"settling run at {corner.name}: ref_edge_s phase_error_s early p_next fine")
    np.savetxt(corner.folder / "transistor_cycles.txt", np.column_stack([ref_edges, errors, early, p_next, fine]),
               header=f"transistor run at {corner.name}: ref_edge_s phase_error_s early p_next fine")

    print(f"lock_code = {band['lock_code']:.4f}")
    print(f"fine_gain_khz = {band['slope'] / 1e3:.2f}")
    print(f"preset_error_codes = {preset_error:.5f}")
    print(f"transistor_initial_error_ps = {errors[0] * 1e12:.3f}")
    print(f"settling_initial_error_ps = {settle_errors[0] * 1e12:.3f}")
    print(f"settle_cycles = {int(crossing[0]) if crossing.size else -1}")
    print(f"settling_sign_ok = {int(settle_sign)}")
    print(f"window_pp_ps = {details['pp_s'] * 1e12:.3f}")
    print(f"locked = {int(locked)}")
    print(f"count_ok = {int(bool(np.all(counts == N_DIV)))}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"loop_cpu_s = {children_cpu():.1f}")
    print(f"loop_wall_s = {time.time() - started:.1f}")
