"""Gayqo loop bench: lock bands, settling run, step run and DJ runs."""

import concurrent.futures
import re
import threading
import time

import numpy as np

import fit
import logic_build
import model
import measure
import tune
from quad import FINE_GAIN_HZ, GUESSES
from decks import (F_OUT, F_REF, FINE_BITS, N_DIV, ROOT, SOLVER_OPTIONS, STEP, Corner, bias_state, children_cpu,
                   dac_lines, dac_weight, deck_head, initial_state, pll_instance, reference, run_deck, sampler_loads,
                   say, static_codes)

# Cosim outputs dout then dext, each most significant bit first
LOGIC_OUTPUTS = ["tracking", *[f"trim{phase}_{bit}" for phase in (3, 2, 1, 0) for bit in (3, 2, 1, 0)],
                 "div_rst_n", "en", *[f"bank{bit}" for bit in (3, 2, 1, 0)], *[f"fine{bit}" for bit in range(7, -1, -1)], "p",
                 "mode", *[f"qtrim{phase}_{bit}" for phase in (3, 2, 1, 0) for bit in (3, 2, 1, 0)]]

WORKERS = 4
# Every ngspice run of this bench takes a slot, so that the bands and the runs started from them stay within WORKERS
RUN_SLOTS = threading.BoundedSemaphore(WORKERS)
# Every whole-deck run of this bench steps at 1/100 of a 3.2 GHz cycle, which halves its cost. The
# trapezoidal rule then runs the tanks about 1 MHz slow, the same in the lock band as in the step
# and DJ runs, so the lock code and the model's law stay consistent with the runs they place.
LOOP_STEP = 2 * STEP
# Every lock-band and carry-band run reads its frequency over the last LOCK_READ_S of its run and stores
# LOCK_RECORD_S, a reference period, so that the record holds an fb edge to place the next runs from. The
# tanks still relax by about 3 kHz a ns after the jump from tune's code, so a 3 ns read ends 7.5 ns sooner
# and reads 10 to 25 kHz higher at tt than a 10.5 ns read, about the drift that the longer read shows.
LOCK_SETTLE_S = 8e-9
LOCK_READ_S = 3e-9
LOCK_RECORD_S = 10.5e-9
STEP_GEAR = 1
TRACKING_GEAR = 3
SETTLING_GEAR = 2
STEP_ERROR_S = 100e-12
STEP_CYCLES = 10
# The step run reads the codes 3 ns after its last edge, and a DJ run only the phase error at its last read
# edge, so each stops that long after it plus the reference buffer's delay (under 0.3 ns) and a margin. The
# settling run keeps 6.5 ns, since its lock window reads early at its last edge.
STEP_TAIL_S = 3.2e-9
STEP_STOP_S = 4e-9
DJ_TAIL_S = 0.5e-9
DJ_STOP_S = 1.5e-9
DJ_MAX_CYCLES = 30
DJ_LEAD_CYCLES = 4
# The logic enters tracking by itself at cycle 99 to 102, and the lock window is the last 32 cycles. In a
# 224-cycle run at tt the lock held for every end from cycle 140 on, with the window's peak to peak at 1.11
# to 1.22 ps from cycle 172 on (1.147 ps at 176, 1.133 ps at 224). A 40 ps step moved the phase error by up
# to 0.6 ps in the first cycles and the window's peak to peak to 1.39 ps, so the step stays at 20 ps.
SETTLING_CYCLES = 176
SETTLING_STEP = 20e-12
SETTLING_HOLD_S = 100e-9
INITIAL_ERROR_S = 10e-12
LOCK_WINDOW = 32
# The carry run sits between codes 127 and 128, where the sigma-delta crosses the major carry on every cycle
CARRY_BELOW = 127
CARRY_FRACTION = 0.5
# The carry runs drive codes 127 and 128 alone, and their model takes the law of that step within 3 codes of
# the carry, so the carry band reads those two codes
CARRY_CODES = [127, 128]
CARRY_SETTLE_S = tune.CONFIRM_SETTLE_S
# The toggling run changes the fine code on every reference period, settles over the first two changes and
# reads the next four, so its window holds two whole periods of the pattern
TOGGLE_FIRST_S = 1e-9
TOGGLE_SETTLE_CHANGES = 2
TOGGLE_READ_CHANGES = 4
TOGGLE_EDGE_S = 50e-12
LOOP_SIGNALS = ["v(xpll.ip)", "v(xpll.in)", "v(ref_clk)", "v(fb_clk)", "v(early)", "v(p)", "v(tracking)", "i(vdd)",
                *[f"v({name})" for name in FINE_BITS]]


# Lock band
def band_run(corner, bank, code, state, settle, name):
    """One lock-band read in a free run slot, reported and checked for the wanted mode."""
    with RUN_SLOTS:
        run = tune.run_band(corner, bank, code, settle=settle, window=LOCK_READ_S, state=state, name=name,
                            step=LOOP_STEP, record=LOCK_RECORD_S)
    say(f"  {name} fine {run['fine']:3d}: {run['frequency'] / 1e9:.6f} GHz, drift {run['drift'] / 1e6:+.3f} MHz "
        f"over the read, I leads Q by {run['lead_deg']:.1f} deg, {run['cpu_s']:.0f} s")
    if not tune.in_mode(run):
        raise SystemExit(f"blocks: {name} band code {run['fine']} did not settle with I leading Q")
    return run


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


def gear_gains(gear):
    """Kp in codes and Ki in codes of a gear, from the register defaults in rtl/regs.sv."""
    text = (ROOT / "rtl/regs.sv").read_text()
    match = re.search(r"GEAR_DEFAULTS\s*=\s*\{([^}]*)\}", text)
    fields = [int(value) for value in re.findall(r"\d+'d(\d+)", match[1])] if match else []
    if len(fields) != 8:
        raise SystemExit("blocks: rtl/regs.sv has no GEAR_DEFAULTS of four Kp and Ki pairs")
    return fields[7 - 2 * gear], 2.0 ** -fields[6 - 2 * gear]


def step_codes(lock, kp):
    """Sign of the step run's phase step and the three codes it drives after the hold at floor(lock).

    The step makes the loop raise the code by Kp (or lower it, near the top of the range), and the
    integral moves up to one code over the run, so the code takes three values.
    """
    below = int(np.floor(lock))
    if below + kp + 2 <= 255:
        return 1, [below + kp, below + kp + 1, below + kp + 2]
    return -1, [below - kp - 1, below - kp, below - kp + 1]


def read_lock_codes(corner, bank, state, codes, found):
    """Lock-band runs side by side at the codes not yet in found, each settled from the given state."""
    codes = [code for code in codes if 0 <= code <= 255 and code not in found]
    say(f"lock band at bank {bank}, codes {codes}: {LOCK_SETTLE_S * 1e9:.0f} ns to settle, "
        f"{LOCK_READ_S * 1e9:.1f} ns read")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in pool.map(lambda code: band_run(corner, bank, code, state, LOCK_SETTLE_S, "lock"), codes):
            found[run["fine"]] = run


def lock_band(corner, tuned):
    """Codes around the tuned one until a rising step brackets 3.2 GHz, each settled from the state of tune's run.

    Each read starts where the tanks have already run near its code, because after a large code step the
    tanks drift by tens of kHz a nanosecond for over 10 ns.
    """
    bank = tuned["bank"]
    state = initial_state(tuned["nearest"])
    found = {}

    # Bracket 3.2 GHz, moving once along the line where the first three codes miss it
    below = int(np.floor(tuned["code"]))
    read_lock_codes(corner, bank, state, [below - 1, below, below + 1], found)
    estimate, gain, bracketed = lock_code(list(found.values()))
    if not bracketed:
        below = int(np.floor(estimate))
        read_lock_codes(corner, bank, state, [below - 1, below, below + 1], found)
        estimate, gain, bracketed = lock_code(list(found.values()))
    if not bracketed:
        raise SystemExit(f"blocks: no rising step of the lock band brackets {F_OUT / 1e9} GHz (estimate {estimate:.2f})")

    below = int(np.floor(estimate))
    near = sorted((run for run in found.values() if abs(run["fine"] - below) <= 3), key=lambda run: run["fine"])
    steps = steps_codes(near)
    say("lock band steps in mean codes: " + ", ".join(f"{low['fine']}-{high['fine']} {step:.2f}"
                                                       for low, high, step in zip(near, near[1:], steps)))
    slope = np.polyfit([run["fine"] for run in near], [run["frequency"] for run in near], 1)[0]
    return {"near": near, "all": sorted(found.values(), key=lambda run: run["fine"]), "bank": bank, "slope": slope,
            "local_gain": gain, "lock_code": estimate, "steps": steps, "state": state}


def step_band(corner, band):
    """The lock band with the step run's codes added, read as the rest of it.

    The step codes lie Kp = 8 codes or more from the lock code, so they leave the near codes alone.
    """
    found = {run["fine"]: run for run in band["all"]}
    read_lock_codes(corner, band["bank"], band["state"], step_codes(band["lock_code"], gear_gains(STEP_GEAR)[0])[1],
                    found)
    band["all"] = sorted(found.values(), key=lambda run: run["fine"])


# Lock band at the major carry
def carry_point(runs, below=CARRY_BELOW, fraction=CARRY_FRACTION, least=5):
    """Tank frequency at code below + fraction, from the step to the next code, and the reference that locks there.

    The frequency is interpolated along the step from below to below + 1, which must rise, since the loop
    cannot settle on a falling step. The band must hold at least `least` distinct codes.
    """
    found = {}
    for run in runs:
        code, frequency = run["fine"], float(run["frequency"])
        if code in found:
            raise ValueError(f"carry band: code {code} read twice")
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"carry band: code {code} has no frequency ({frequency!r})")
        found[code] = frequency
    if len(found) < least:
        raise ValueError(f"carry band: {len(found)} codes, at least {least} needed")
    if below not in found or below + 1 not in found:
        raise ValueError(f"carry band: codes {below} and {below + 1} are both needed")
    if not 0 < fraction < 1:
        raise ValueError(f"carry band: fraction {fraction!r} is not between the two codes")
    gain = found[below + 1] - found[below]
    if not gain > 0:
        raise ValueError(f"carry band: the step from {below} to {below + 1} falls by {-gain / 1e6:.4f} MHz")
    frequency = found[below] + fraction * gain
    return {"code": below + fraction, "frequency": frequency, "gain": gain, "reference_hz": frequency / N_DIV}


def toggle_frequency(edges, changes_s, settle, read):
    """Mean tank frequency over `read` code changes after `settle` of them, and the mean of each toggle period.

    The window runs from one code change to another an even number of changes later, so it holds whole
    periods of the toggling. The tank's cycle count at each end is interpolated between its rising edges.
    """
    edges = measure._increasing("edges", edges, 3)
    changes_s = measure._increasing("changes_s", changes_s, 2)
    if settle < 0 or read < 2 or read % 2:
        raise ValueError(f"toggling window: {read} changes after {settle} is not a whole number of periods")
    if settle + read >= changes_s.size:
        raise ValueError(f"toggling window: {changes_s.size} code changes, {settle + read + 1} needed")
    bounds = changes_s[settle:settle + read + 1:2]
    if bounds[0] < edges[0] or bounds[-1] > edges[-1]:
        raise ValueError("toggling window: the tank's edges do not span the read")
    count = np.interp(bounds, edges, np.arange(edges.size, dtype=float))
    periods = np.diff(count) / np.diff(bounds)
    return float((count[-1] - count[0]) / (bounds[-1] - bounds[0])), periods


def toggle_hit(toggling_hz, static_hz, reference_hz=F_REF):
    """Mean phase hit a code change, in seconds, of a tank toggling at each reference period against its static mean.

    A toggling tank that runs slower than the static mean falls behind, which is a positive (late) hit.
    """
    toggling_hz = measure._scalar("toggling_hz", toggling_hz)
    static_hz = measure._scalar("static_hz", static_hz)
    reference_hz = measure._scalar("reference_hz", reference_hz)
    if min(toggling_hz, static_hz, reference_hz) <= 0:
        raise ValueError("toggle_hit needs positive frequencies")
    return (static_hz - toggling_hz) / (reference_hz * static_hz)


def toggle_codes(corner, bank, codes, changes_s, edge_s=TOGGLE_EDGE_S):
    """Code lines held as in the lock band, with the fine lines stepping through codes at the given times."""
    lines = [line for line in static_codes(corner, bank, codes[0], 0).splitlines()
             if not line.startswith(("vc_fine", "rc_fine"))]
    for bit, name in enumerate(FINE_BITS):
        levels = [(code >> bit & 1) * corner.vdd for code in codes]
        points = [f"0 {levels[0]}"]
        for time, before, after in zip(changes_s, levels, levels[1:]):
            points.append(f"{time:.6e} {before} {time + edge_s:.6e} {after}")
        lines += [f"vc_{name} cs_{name} 0 pwl({' '.join(points)})", f"rc_{name} cs_{name} {name} 1k"]
    return "\n".join(lines) + "\n"


def toggle_run(corner, bank, start, state):
    """Tank frequency with the fine code toggling across the major carry on every nominal reference period.

    The run starts from the settled state at code `start` (one side of the carry), and the fine lines pass
    through the same code-line buffers as in the loop.
    """
    other = 2 * CARRY_BELOW + 1 - start
    changes = TOGGLE_FIRST_S + np.arange(TOGGLE_SETTLE_CHANGES + TOGGLE_READ_CHANGES + 1) / F_REF
    codes = [start if index % 2 == 0 else other for index in range(changes.size + 1)]
    stop = changes[-1] + 0.5e-9
    folder = corner.folder / f"carry_toggle_b{bank}"
    folder.mkdir(parents=True, exist_ok=True)
    signals = ["v(xpll.ip)", "v(xpll.in)"]
    body = deck_head(corner, f"Gayqo fine code toggling {start} and {other} each reference period, bank {bank}")
    body += reference(corner, 2e-9) + pll_instance() + sampler_loads() + toggle_codes(corner, bank, codes, changes)
    body += "\n".join([
        *[line for line in state if line.startswith(".ic")],
        ".save " + " ".join(signals),
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        *[line for line in state if line.startswith("alter")],
        f"tran {LOOP_STEP:.6e} {stop:.6e} 0 {LOOP_STEP:.6e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata toggle.txt " + " ".join(signals),
        ".endc",
        ".end",
        "",
    ])
    cpu = slotted(folder, "toggle", body)
    data = measure.read_wrdata(folder / "toggle.txt", signals)
    edges = measure.crossings(data["time"], data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
    frequency, periods = toggle_frequency(edges, changes, TOGGLE_SETTLE_CHANGES, TOGGLE_READ_CHANGES)
    say(f"  toggling {start} and {other}: {frequency / 1e9:.6f} GHz over {TOGGLE_READ_CHANGES} changes, periods "
        + ", ".join(f"{value / 1e9:.6f}" for value in periods) + f" GHz, {cpu:.0f} s")
    return {"frequency": frequency, "periods": periods, "cpu_s": cpu}


def carry_band(corner, tuned):
    """The lock band around the major carry at the tuned bank, on the loop's deck and step, and the reference
    that puts the loop's toggling lock at the carry.

    One read settles from tune's state at the code above the carry, and the code below starts from its state.
    The static step between them gives the model's local gain. The reference comes from the toggling run instead,
    because every carry of the sigma-delta shifts the tank's mean frequency away from the static mean.
    """
    bank = tuned["bank"]
    first = CARRY_BELOW + 1
    say(f"carry band at bank {bank}: code {first} settles {CARRY_SETTLE_S * 1e9:.0f} ns from code "
        f"{tuned['nearest']['fine']}, then codes {[code for code in CARRY_CODES if code != first]}")
    runs = [band_run(corner, bank, first, initial_state(tuned["nearest"]), CARRY_SETTLE_S, "carry")]
    state = initial_state(runs[0])
    others = [code for code in CARRY_CODES if code != first]
    # Start the toggling run, the longest, beside the other codes, since it needs only the state above the carry
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(others) + 1) as pool:
        toggle_job = pool.submit(toggle_run, corner, bank, first, state)
        runs += pool.map(lambda code: band_run(corner, bank, code, state, LOCK_SETTLE_S, "carry"), others)
        toggling = toggle_job.result()
    runs.sort(key=lambda run: run["fine"])
    try:
        point = carry_point(runs, least=len(CARRY_CODES))
    except ValueError as error:
        raise SystemExit(f"blocks: {error}") from None

    # Scale the band to the reference that locks at the carry, which is what the loop and the model see
    scale = F_OUT / point["frequency"]
    scaled = [run | {"frequency": run["frequency"] * scale} for run in runs]
    code, gain, bracketed = lock_code(scaled)
    if not bracketed or abs(code - point["code"]) > 1e-6:
        raise SystemExit(f"blocks: the scaled carry band locks at {code:.4f}, not {point['code']}")

    # Lock the loop where its toggling mean, not the static mean, is 32 reference periods
    hit = toggle_hit(toggling["frequency"], point["frequency"])
    say(f"carry: toggling {toggling['frequency'] / 1e9:.6f} GHz against {point['frequency'] / 1e9:.6f} GHz static, "
        f"a mean hit of {hit * 1e12:+.4f} ps a code change")
    return {"all": runs, "scaled": scaled, "bank": bank, "lock_code": code, "local_gain": gain,
            "frequency": point["frequency"], "static_reference_hz": point["reference_hz"],
            "toggling_frequency": toggling["frequency"], "toggle_hit_s": hit, "toggle_cpu_s": toggling["cpu_s"],
            "reference_hz": toggling["frequency"] / N_DIV,
            "start": min(runs, key=lambda run: abs(run["fine"] + 0.5 - code))}


def worse_dj(runs):
    """Name and peak to peak of the DJ run with the larger peak to peak, from a dict of name to seconds."""
    if not runs:
        raise ValueError("worse_dj: no DJ run")
    values = {name: float(value) for name, value in runs.items()}
    bad = [name for name, value in values.items() if not np.isfinite(value) or value < 0]
    if bad:
        raise ValueError(f"worse_dj: run {bad[0]} has no peak to peak ({values[bad[0]]!r})")
    name = max(values, key=values.get)
    return name, values[name]


def drift_per_cycle(errors_s):
    """Least-squares slope of the phase error against the cycle, in seconds a cycle."""
    errors_s = measure._vector("errors_s", errors_s, 3)
    return float(np.polyfit(np.arange(errors_s.size), errors_s, 1)[0])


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


def build_logic(folder, bank, gear, integral, sigma, p=0):
    """The logic for d_cosim, started running in the given gear with the integral and accumulator preset.

    The resets are those that the model's simulate() builds, so the two start from the same state.
    """
    folder.mkdir(parents=True, exist_ok=True)
    logic_build.build(folder / "logic.vvp", {
        "GEAR_RESET": gear, "INTEGRAL_RESET": integral, "SIGMA_RESET": sigma, "P_RESET": p, "BANK_RESET": bank,
        "EN_RESET": 1, "DIV_RST_N_RESET": 1, "START_RUNNING": 1, "SHIFT_AFTER_CYCLES": 0,
    })


# Whole transistor deck with the logic
def slotted(folder, name, body):
    """One deck in a free run slot; returns its CPU seconds."""
    with RUN_SLOTS:
        return run_deck(folder, name, body)


def transistor_deck(corner, title, state_lines, reference_start, stop, period_s=1 / F_REF):
    body = deck_head(corner, title)
    body += reference(corner, reference_start, period_s) + pll_instance() + sampler_loads()
    body += "\n".join([
        *logic_lines(corner, "logic.vvp"),
        # The lock-band deck's code sources are not in this deck
        *[line for line in state_lines if line.startswith(".ic") and not line.startswith(".ic v(cs_")],
        SOLVER_OPTIONS,
        ".save " + " ".join(LOOP_SIGNALS).replace("i(vdd)", "vdd#branch"),
        ".control",
        "set num_threads=1",
        *[line for line in state_lines if line.startswith("alter")],
        f"tran {LOOP_STEP:.6e} {stop:.6e} 0 {LOOP_STEP:.6e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt " + " ".join(LOOP_SIGNALS),
        ".endc",
        ".end",
        "",
    ])
    return body


def reference_start(run, error_s):
    """Start of the first reference edge that puts fb error_s after the buffered reference (fb minus ref)."""
    if run.get("fb_next_s") is None or run["buffer_delay"] is None:
        raise SystemExit("blocks: the lock-band run to start from shows no fb or reference edge")
    period = N_DIV / run["frequency"]
    fb_next = run["fb_next_s"]
    while fb_next - error_s < 3e-9:
        fb_next += period
    return fb_next - error_s - run["buffer_delay"] - 20e-12


# Settling run
def settling_deck(corner, band, currents, reference_start_s, stop):
    """Transistor DAC, detector, buffers and bias around a phase model of the oscillator and the dividers."""
    gain = band["local_gain"] / currents["step"]
    lock_current = currents["low"] + (band["lock_code"] - currents["code"]) * currents["step"]
    fb_start = reference_start_s + 20e-12 + band["start"]["buffer_delay"] + INITIAL_ERROR_S
    phase = f"2*pi*({F_REF:.6e}*(time-{fb_start:.9e})+v(phase)/{N_DIV})"
    instance, control = dac_lines(band["tails"])
    lines = [
        deck_head(corner, "Gayqo settling run with the oscillator and dividers as a fitted phase model"),
        reference(corner, reference_start_s),
        "xrefbuf ref_in 0 0 vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4",
        *[f"xb_{name} {name} 0 0 vdd vdd {name}_b sky130_fd_sc_hd__buf_2" for name in ("en", *FINE_BITS, "p")],
        "xbias en_b nbias vdd 0 bias",
        "* DAC outputs held at their mean voltage in the lock-band run",
        *instance,
        "* Oscillator phase in cycles against 3.2 GHz, from the fitted gain and the I coupling tail current",
        # The phase model and the logic start once the DAC and bias have settled from their saved state
        f"bphase 0 phase i = {gain:.6e}*(-i(vhold_{control})-{lock_current:.9e})*u(time-{SETTLING_HOLD_S:.6e})",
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
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        # No tank is in this deck, so the LC step rule does not bind; edges still shorten the step where needed
        f"tran {SETTLING_STEP:.6e} {stop:.6e} 0 {SETTLING_STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt v(ref_clk) v(fb_clk) v(early) v(p) v(tracking) v(phase) " + " ".join(f"v({name})" for name in FINE_BITS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cycles(corner, t, data, first_edge_s, tail_s=6e-9):
    """Phase error, early, p, fine and the gear at each reference edge from the source's first edge on.

    Only edges with tail_s of record after them count. early is read 5 ns after the edge, the codes 3 ns
    after it, so p and fine are those that the decision of the previous cycle set. A value whose reading
    time lies past the record is -1.
    """
    half = corner.vdd / 2
    ref_edges = measure.crossings(t, data["v(ref_clk)"], half, "rise")
    fb_edges = measure.crossings(t, data["v(fb_clk)"], half, "rise")
    # The buffered reference can cross on the way from its saved state, before the source's first edge
    ref_edges = ref_edges[(ref_edges > first_edge_s) & (ref_edges + tail_s < t[-1])]
    errors = measure.phase_errors(ref_edges, fb_edges)

    def level(name, after_s):
        values = (np.interp(ref_edges + after_s, t, data[name]) > half).astype(int)
        return np.where(ref_edges + after_s < t[-1], values, -1)

    early = level("v(early)", 5e-9)
    p = level("v(p)", 3e-9)
    tracking = level("v(tracking)", 3e-9)
    bits = [level(f"v({name})", 3e-9) for name in FINE_BITS]
    fine = np.where(bits[0] < 0, -1, sum(bit << index for index, bit in enumerate(bits)))
    return ref_edges, fb_edges, errors, early, p, tracking, fine


def save_cycles(path, title, columns):
    np.savetxt(path, np.column_stack(columns), header=f"{title}: ref_edge_s phase_error_s early p fine")


def read_dj(corner, folder, edge_s, dj, title):
    """Phase error of a DJ run at each edge, its peak to peak over the read cycles and its drift a cycle."""
    data = measure.read_wrdata(folder / "loop.txt", LOOP_SIGNALS)
    edges, _, errors, early, p, _, fine = cycles(corner, data["time"], data, edge_s, DJ_TAIL_S)
    if len(edges) < dj["cycles"]:
        raise SystemExit(f"blocks: the {title} holds {len(edges)} reference edges, not {dj['cycles']}")
    read = errors[dj["lead"]:dj["cycles"]]
    say(f"{title} phase error: " + ", ".join(f"{value * 1e12:.2f}" for value in errors) + " ps")
    say(f"{title}: codes {fine.tolist()}, p {p.tolist()}")
    save_cycles(folder.parent / f"{folder.name}_cycles.txt", f"{title} at {corner.name}", [edges, errors, early, p, fine])
    return measure.peak_to_peak(read), errors, drift_per_cycle(read)


# Model beside the runs
def model_params(corner, band, weight, name="model_loop"):
    """Model parameters for this corner: the first estimates, with the measured p cell and this bank's law
    replaced by a least-squares quadratic through the lock band, written as the row at codes 0, 128 and 255."""
    source = fit.read_params(ROOT / f"tests/cases/model_{corner.name}.params")
    codes = [run["fine"] for run in band["all"]]
    frequencies = [run["frequency"] for run in band["all"]]
    law = np.polyfit(codes, frequencies, 2)
    row = tuple(float(np.polyval(law, code)) for code in (0, 128, 255))
    if min(row) < 1e9:
        raise SystemExit(f"blocks: the model's law through codes {codes} leaves the band table's range: {row}")
    residual = np.polyval(law, codes) - frequencies
    say("model law less lock band: " + ", ".join(f"{code} {value / 1e3:+.0f}" for code, value in zip(codes, residual))
        + " kHz")
    path = corner.folder / f"{name}.params"
    fit.write_params(path, [f"Generated by benches/loop.py at {corner.name} from tests/cases/model_{corner.name}.params "
                            f"with the measured p cell and the law of the lock band ({name})"],
                     source["scalars"] | {"p_codes": weight}, dict(source["table"]) | {band["bank"]: row})
    return path


def sigma_record(record, sigma):
    """The sigma-delta accumulator after each edge, rebuilt from the integral and checked against the codes.

    The filter first updates at the third edge (index 2); each update adds the integral's fraction before
    it, and the carry raises the code.
    """
    integral = np.round(np.asarray(record["integral"]) * 1024).astype(int)
    fine = np.asarray(record["fine"])
    gear = np.asarray(record["gear"])
    values = [sigma, sigma]
    for k in range(2, integral.size):
        total = values[-1] + integral[k - 1] % 1024
        values.append(total % 1024)
        if gear[k] == TRACKING_GEAR and fine[k] != integral[k - 1] // 1024 + total // 1024:
            raise SystemExit(f"blocks: the model's code {fine[k]} at cycle {k} does not follow its integral")
    return np.array(values)


def dj_window(record, lead, most):
    """Cycle of the model's record to preset the DJ run from, and its length, so the largest swing falls inside.

    The swing is the shortest stretch of the settled record that holds both its highest and its lowest
    phase error. Returns the preset cycle, the run's length, and the model's peak to peak over the
    run's settled cycles and over the whole settled record.
    """
    errors = measure._vector("errors_s", record["phase_error_s"], 2 * most)
    settled = slice(errors.size // 2, errors.size)
    values = errors[settled]
    offset = settled.start
    # Count cycles within 5% of the peak to peak as extremes, so that a slow pattern with many near
    # extremes still gives a short run that holds nearly all of its swing
    margin = max(0.05 * np.ptp(values), 1e-15)
    highs = np.flatnonzero(values >= values.max() - margin)
    lows = np.flatnonzero(values <= values.min() + margin)
    high, low = min(((h, l) for h in highs for l in lows), key=lambda pair: abs(pair[0] - pair[1]))
    first = offset + min(high, low) - lead
    length = min(most, lead + abs(high - low) + 2)
    window = errors[first + lead:first + length]
    return {"first": int(first), "cycles": int(length), "window_pp_s": measure.peak_to_peak(window),
            "pattern_pp_s": measure.peak_to_peak(values), "span": int(abs(high - low) + 1)}


def dj_start(params, folder, bank, pattern, local):
    """DJ run preset from the model's pattern, with the number of lead cycles whose rerun departs least from the pattern.

    The logic holds its reset codes for two cycles, which can push the phase off the pattern, so four
    leads are tried on the model and the one whose rerun keeps the pattern's shape best is kept.
    """
    sigmas = sigma_record(pattern, 0)
    best = None
    for lead in range(DJ_LEAD_CYCLES, DJ_LEAD_CYCLES + 4):
        dj = dj_window(pattern, lead, DJ_MAX_CYCLES)
        first = dj["first"]
        preset = {"integral": int(round(pattern["integral"][first] * 1024)), "sigma": int(sigmas[first]),
                  "p": int(pattern["p"][first]), "error_s": float(pattern["phase_error_s"][first])}
        rerun = model.simulate(params, folder / f"lead{lead}", bank, TRACKING_GEAR, preset["integral"] / 1024,
                               preset["sigma"], preset["error_s"], dj["cycles"], local_gain=local, p_reset=preset["p"])
        # Judge the rerun by its shape, since a constant phase offset leaves the peak to peak alone
        offset = rerun["phase_error_s"][lead:] - pattern["phase_error_s"][first + lead:first + dj["cycles"]]
        dj |= {"lead": lead, "departure_s": float(np.max(np.abs(offset - offset.mean())))}
        if best is None or dj["departure_s"] < best[0]["departure_s"]:
            best = (dj, preset, rerun)
    return best


# Main
def main():
    corner = Corner()
    started = time.time()
    say(f"corner {corner.name}, {corner.vdd} V, step {LOOP_STEP * 1e12:.4f} ps, {WORKERS} ngspice runs at a time")
    cpu = {}

    # Bank and code, then the lock band on settled tanks
    # A corner with known codes starts from one run there, and searches only where that run lands far off
    tuned, tried = None, []
    if corner.name in GUESSES:
        tuned, run = tune.from_guess(corner, *GUESSES[corner.name], FINE_GAIN_HZ[corner.name], step=LOOP_STEP)
        tried = [run]
        if tuned is None:
            say("the known codes are off; searching")
    if tuned is None:
        try:
            tuned = tune.tune(corner, F_OUT, workers=WORKERS, refine=False, step=LOOP_STEP)
        except tune.TuneError as error:
            raise SystemExit(f"blocks: {error}") from None
        tuned["runs"] = tried + tuned["runs"]
    cpu["tune"] = sum(run["cpu_s"] for run in tuned["runs"])

    # Read the natural lock band and the carry band side by side, and start each run once its band is read
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=8)
    carry_job = pool.submit(carry_band, corner, tuned)
    band = lock_band(corner, tuned)
    bank = band["bank"]
    tails = {net: float(np.mean([run["tails"][net] for run in band["near"]])) for net in band["near"][0]["tails"]}
    band["tails"] = tails
    start = band["start"] = min(band["near"], key=lambda run: abs(run["fine"] + 0.5 - band["lock_code"]))
    state = initial_state(start)
    band["bias"] = bias_state(state)
    with RUN_SLOTS:
        weight, currents = dac_weight(corner, tails, band["bias"], int(np.floor(band["lock_code"])))
    say("DAC outputs at " + ", ".join(f"{net} {value:.3f} V" for net, value in tails.items())
        + f": {currents['low'] * 1e3:.4f} mA at code {currents['code']}, "
        f"step {currents['step'] * 1e6:.3f} uA, p cell {weight:.3f} of the step")

    # Preset the integral; the step gear holds p low, and in tracking p is high about half the time
    step_integral = int(round(band["lock_code"] * 1024))
    track_integral = int(round((band["lock_code"] - weight / 2) * 1024))
    preset_error = step_integral / 1024 - band["lock_code"]
    track_error = track_integral / 1024 + weight / 2 - band["lock_code"]
    say(f"lock code {band['lock_code']:.4f} at bank {bank}, local gain {band['local_gain'] / 1e6:.4f} MHz a code "
        f"(mean {band['slope'] / 1e6:.4f}), runs start from the state at code {start['fine']}")
    if not 1 <= band["lock_code"] - weight / 2 <= 254:
        raise SystemExit("blocks: the lock code lies at the end of the fine range")
    if max(abs(preset_error), abs(track_error)) > 0.5:
        raise SystemExit(f"blocks: the preset lies {preset_error:.3f} codes from the lock code")

    # Start the settling run, which needs only the bracket, while the step run's codes are read
    folders = {name: corner.folder / name for name in ("settling", "step", "dj", "dj_carry")}
    build_logic(folders["settling"], bank, SETTLING_GEAR, track_integral, 0)
    settling_edge_s = SETTLING_HOLD_S + 2e-9
    settling_stop = settling_edge_s + SETTLING_CYCLES / F_REF + 6.5e-9
    say(f"settling run: {SETTLING_CYCLES} cycles at {SETTLING_STEP * 1e12:.0f} ps from {INITIAL_ERROR_S * 1e12:.0f} ps")
    jobs = {"settling": pool.submit(slotted, folders["settling"], "settle",
                                    settling_deck(corner, band, currents, settling_edge_s, settling_stop))}
    step_band(corner, band)
    cpu["lock_band"] = sum(run["cpu_s"] for run in band["all"])

    # Give the model the lock band's law, which holds the codes that the step run drives
    step_sign, codes = step_codes(band["lock_code"], gear_gains(STEP_GEAR)[0])
    step_error = step_sign * STEP_ERROR_S
    params = model_params(corner, band, weight)

    # Place the DJ run on the model's largest swing
    local = (band["lock_code"], band["local_gain"])
    pattern = model.simulate(params, corner.folder / "model_pattern", bank, TRACKING_GEAR, track_integral / 1024, 0,
                             0.0, 8 * DJ_MAX_CYCLES, local_gain=local)
    dj, dj_preset, dj_model = dj_start(params, corner.folder / "model_dj", bank, pattern, local)
    dj_model_pp = measure.peak_to_peak(dj_model["phase_error_s"][dj["lead"]:])
    say(f"model pattern: {dj['pattern_pp_s'] * 1e12:.3f} ps peak to peak, largest swing over {dj['span']} cycles; "
        f"DJ run from model cycle {dj['first']}: integral {dj_preset['integral'] / 1024:.4f}, accumulator "
        f"{dj_preset['sigma']}, p {dj_preset['p']}, phase {dj_preset['error_s'] * 1e12:.2f} ps, {dj['cycles']} cycles, "
        f"read from cycle {dj['lead']}; the model's rerun departs from the pattern's shape by "
        f"{dj['departure_s'] * 1e12:.3f} ps")

    # Start the DJ and step runs
    build_logic(folders["step"], bank, STEP_GEAR, step_integral, 0)
    build_logic(folders["dj"], bank, TRACKING_GEAR, dj_preset["integral"], dj_preset["sigma"], dj_preset["p"])
    step_edge_s = reference_start(start, step_error)
    dj_edge_s = reference_start(start, dj_preset["error_s"])
    step_stop = step_edge_s + STEP_CYCLES / F_REF + STEP_STOP_S
    dj_stop = dj_edge_s + (dj["cycles"] - 1) / F_REF + DJ_STOP_S
    say(f"step run: gear {STEP_GEAR}, {STEP_CYCLES} cycles from {step_error * 1e12:.0f} ps at codes {codes}; "
        f"DJ run: tracking, {dj['cycles']} cycles at the lock code")
    jobs["dj"] = pool.submit(slotted, folders["dj"], "loop", transistor_deck(
        corner, "Gayqo DJ run, whole deck in the tracking gear", state, dj_edge_s, dj_stop))
    jobs["step"] = pool.submit(slotted, folders["step"], "loop", transistor_deck(
        corner, f"Gayqo step run, whole deck in gear {STEP_GEAR}", state, step_edge_s, step_stop))

    # Place the carry's DJ run on its own model, at the reference that locks at the carry
    carry = carry_job.result()
    cpu["carry_band"] = sum(run["cpu_s"] for run in carry["all"])
    cpu["carry_toggle"] = carry["toggle_cpu_s"]
    carry_near = [run for run in carry["all"] if run["fine"] in (CARRY_BELOW, CARRY_BELOW + 1)]
    carry_tails = {net: float(np.mean([run["tails"][net] for run in carry_near])) for net in carry_near[0]["tails"]}
    carry_state = initial_state(carry["start"])
    with RUN_SLOTS:
        carry_weight, _ = dac_weight(corner, carry_tails, bias_state(carry_state), CARRY_BELOW, "dac_carry")
    carry_integral = int(round((carry["lock_code"] - carry_weight / 2) * 1024))
    carry_period = 1 / carry["reference_hz"]
    scale = F_OUT / carry["frequency"]
    carry_law = carry["scaled"] + [run | {"frequency": run["frequency"] * scale} for run in band["all"]]
    carry_params = model_params(corner, {"all": carry_law, "bank": bank}, carry_weight, "model_carry")
    carry_local = (carry["lock_code"], carry["local_gain"])
    say(f"carry: tank {carry['frequency'] / 1e9:.6f} GHz at code {carry['lock_code']:.2f}, reference "
        f"{carry['reference_hz'] / 1e6:.6f} MHz, local gain {carry['local_gain'] / 1e6:.4f} MHz a code at that "
        f"reference, p cell {carry_weight:.3f} of the step at code {CARRY_BELOW}, runs start from the state at code "
        f"{carry['start']['fine']}")
    carry_pattern = model.simulate(carry_params, corner.folder / "model_carry_pattern", bank, TRACKING_GEAR,
                                   carry_integral / 1024, 0, 0.0, 8 * DJ_MAX_CYCLES, local_gain=carry_local)
    carry_dj, carry_preset, carry_model = dj_start(carry_params, corner.folder / "model_carry_dj", bank, carry_pattern,
                                                   carry_local)
    carry_model_pp = measure.peak_to_peak(carry_model["phase_error_s"][carry_dj["lead"]:])
    say(f"carry model pattern: {carry_dj['pattern_pp_s'] * 1e12:.3f} ps peak to peak, largest swing over "
        f"{carry_dj['span']} cycles; carry DJ run from model cycle {carry_dj['first']}: integral "
        f"{carry_preset['integral'] / 1024:.4f}, accumulator {carry_preset['sigma']}, p {carry_preset['p']}, phase "
        f"{carry_preset['error_s'] * 1e12:.2f} ps, {carry_dj['cycles']} cycles, read from cycle {carry_dj['lead']}; "
        f"the model's rerun departs from the pattern's shape by {carry_dj['departure_s'] * 1e12:.3f} ps")

    # Start the carry's DJ run
    build_logic(folders["dj_carry"], bank, TRACKING_GEAR, carry_preset["integral"], carry_preset["sigma"],
                carry_preset["p"])
    carry_edge_s = reference_start(carry["start"], carry_preset["error_s"])
    carry_stop = carry_edge_s + (carry_dj["cycles"] - 1) * carry_period + DJ_STOP_S
    say(f"carry DJ run: tracking, {carry_dj['cycles']} cycles at the carry")
    jobs["dj_carry"] = pool.submit(slotted, folders["dj_carry"], "loop", transistor_deck(
        corner, "Gayqo DJ run at the major carry, whole deck in the tracking gear", carry_state, carry_edge_s,
        carry_stop, carry_period))
    for name in ("dj", "settling", "step", "dj_carry"):
        cpu[name] = jobs[name].result()
        say(f"{name} run done, {cpu[name]:.0f} s of CPU")
    pool.shutdown()

    # Step run: count, sign, power and the model beside it
    data = measure.read_wrdata(folders["step"] / "loop.txt", LOOP_SIGNALS)
    t = data["time"]
    edges, fb_edges, errors, early, p, _, fine = cycles(corner, t, data, step_edge_s, STEP_TAIL_S)
    if len(edges) < STEP_CYCLES + 1:
        raise SystemExit(f"blocks: the step run holds {len(edges)} reference edges, not {STEP_CYCLES + 1}")
    osc = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
    counts = measure.cycle_counts(osc, fb_edges[(fb_edges > osc[0]) & (fb_edges <= osc[-1])])
    step_errors = errors[:STEP_CYCLES + 1]
    # The first update of the filter comes at the third edge, on the decision of the second
    sign_ok, checked, bad = measure.step_sign_check(step_errors[1:-1], early[1:STEP_CYCLES], fine[2:STEP_CYCLES + 1],
                                                    step_integral / 1024)
    power = measure.average_power(t, data["i(vdd)"], corner.vdd, edges[0], edges[STEP_CYCLES])
    say("step run phase error: " + ", ".join(f"{value * 1e12:.2f}" for value in step_errors) + " ps")
    say(f"step run: counts {counts.tolist()}, codes {fine[:STEP_CYCLES + 1].tolist()}, "
        f"decisions checked {checked}, wrong at cycles {[index + 1 for index in bad]}")
    save_cycles(corner.folder / "step_cycles.txt", f"step run at {corner.name}", [edges, errors, early, p, fine])
    record = model.simulate(params, corner.folder / "model_step", bank, STEP_GEAR, step_integral / 1024, 0,
                            step_errors[0], STEP_CYCLES + 1)
    model_errors = record["phase_error_s"]
    agreement = measure.agreement_pct(step_errors[-1] - step_errors[0], model_errors[-1] - model_errors[0])
    say("model phase error:    " + ", ".join(f"{value * 1e12:.2f}" for value in model_errors) + " ps")
    say(f"model codes {record['fine'].tolist()}")

    # DJ runs: peak to peak over the settled cycles
    dj_pp, dj_errors, _ = read_dj(corner, folders["dj"], dj_edge_s, dj, "DJ run")
    carry_pp, carry_errors, carry_drift = read_dj(corner, folders["dj_carry"], carry_edge_s, carry_dj, "carry DJ run")
    worst_name, worst_pp = worse_dj({"natural": dj_pp, "carry": carry_pp})
    say(f"DJ runs: {dj_pp * 1e12:.3f} ps at the lock code, {carry_pp * 1e12:.3f} ps at the carry, the {worst_name} "
        f"run is the worse")

    # Settling run: lock
    data = measure.read_wrdata(folders["settling"] / "settle.txt", ["v(ref_clk)", "v(fb_clk)", "v(early)", "v(p)", "v(tracking)",
                                                                     "v(phase)", *[f"v({name})" for name in FINE_BITS]])
    settle_edges, _, settle_errors, settle_early, settle_p, settle_tracking, settle_fine = cycles(
        corner, data["time"], data, settling_edge_s)
    locked, details = measure.lock_decision(settle_errors, settle_early, LOCK_WINDOW)
    # Lock counts only in the tracking gear
    shifted = np.flatnonzero(settle_tracking)
    say(f"settling run: tracking gear from cycle {shifted[0] if shifted.size else 'never'}")
    if not np.all(settle_tracking[-LOCK_WINDOW:]):
        locked = False
        say("settling run did not lock: the lock window is not all in the tracking gear")
    crossing = np.flatnonzero(np.sign(settle_errors) != np.sign(settle_errors[0]))
    say(f"settling run: phase error first {settle_errors[0] * 1e12:.2f} ps, first sign change at cycle "
        f"{crossing[0] if crossing.size else 'none'}, window {details}")
    if not locked:
        say("settling run did not lock: " + measure.lock_failure(details, settle_errors, settle_early))
    save_cycles(corner.folder / "settling_cycles.txt", f"settling run at {corner.name}",
                [settle_edges, settle_errors, settle_early, settle_p, settle_fine])

    # Figures
    print(f"bank = {bank}")
    print(f"lock_code = {band['lock_code']:.4f}")
    print(f"local_gain_mhz = {band['local_gain'] / 1e6:.4f}")
    print(f"preset_error_codes = {preset_error:.5f}")
    print(f"tracking_preset_error_codes = {track_error:.5f}")
    print(f"step_initial_error_ps = {step_errors[0] * 1e12:.3f}")
    print(f"dj_initial_error_ps = {dj_errors[0] * 1e12:.3f}")
    print(f"dj_carry_initial_error_ps = {carry_errors[0] * 1e12:.3f}")
    print(f"settling_initial_error_ps = {settle_errors[0] * 1e12:.3f}")
    print(f"settle_cycles = {int(crossing[0]) if crossing.size else -1}")
    print(f"window_pp_ps = {details['pp_s'] * 1e12:.3f}")
    print(f"locked = {int(locked)}")
    print(f"count_ok = {int(bool(np.all(counts == N_DIV)))}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"dj_pp_ps = {worst_pp * 1e12:.3f}")
    print(f"dj_natural_pp_ps = {dj_pp * 1e12:.3f}")
    print(f"model_dj_window_pp_ps = {dj_model_pp * 1e12:.3f}")
    print(f"model_dj_pattern_pp_ps = {dj['pattern_pp_s'] * 1e12:.3f}")
    print(f"dj_cycles = {dj['cycles']}")
    print(f"dj_carry_pp_ps = {carry_pp * 1e12:.3f}")
    print(f"model_dj_carry_window_pp_ps = {carry_model_pp * 1e12:.3f}")
    print(f"model_dj_carry_pattern_pp_ps = {carry_dj['pattern_pp_s'] * 1e12:.3f}")
    print(f"carry_dj_cycles = {carry_dj['cycles']}")
    print(f"carry_lock_code = {carry['lock_code']:.4f}")
    print(f"carry_static_ghz = {carry['frequency'] / 1e9:.6f}")
    print(f"carry_toggling_ghz = {carry['toggling_frequency'] / 1e9:.6f}")
    print(f"carry_toggle_hit_ps = {carry['toggle_hit_s'] * 1e12:.4f}")
    print(f"carry_static_ref_mhz = {carry['static_reference_hz'] / 1e6:.6f}")
    print(f"carry_ref_mhz = {carry['reference_hz'] / 1e6:.6f}")
    print(f"carry_local_gain_mhz = {carry['local_gain'] / 1e6:.4f}")
    print(f"carry_drift_ps_per_cycle = {carry_drift * 1e12:.4f}")
    print(f"agreement_pct = {agreement:.2f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"loop_cpu_s = {children_cpu():.1f}")
    print(f"loop_wall_s = {time.time() - started:.1f}")
