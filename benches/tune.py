"""Bank and fine code nearest a target frequency."""

import concurrent.futures

import numpy as np

import measure
from decks import F_OUT, N_DIV, SOLVER_OPTIONS, STEP, dac_outputs, deck_head, initial_state, ngspice, pll_instance, \
    quadrature, reference, sampler_loads, say, static_codes

MIDDLE_CODE = 128
BANKS = 16
CODES = 256
WORKERS = 3
COLD_SETTLE_S = 8e-9
CONFIRM_SETTLE_S = 15e-9
WARM_SETTLE_S = 5e-9
WINDOW_S = 3e-9
REFINE_ROUNDS = 3
# A known starting code further than this from the target is taken as stale, and the search runs instead
GUESS_REACH_CODES = 30
BAND_SIGNALS = ["v(xpll.ip)", "v(xpll.in)", "v(xpll.qp)", "v(xpll.qn)", "v(ref_in)", "v(ref_clk)", "v(fb_clk)"]


class TuneError(Exception):
    pass


# Whole-deck run with static codes
def band_signals():
    return BAND_SIGNALS + [f"v(xpll.{net})" for net in dac_outputs()[1]]


def band_deck(corner, bank, fine, p, dump, settle, window, state=(), step=STEP, trims=(8, 8, 8, 8), record=None):
    """The whole analog deck with the codes held, started from a kick on the I tank or from a saved state.

    The last `record` seconds are stored (the window where record is None or shorter).
    """
    stop = settle + window
    start = max(0.0, stop - max(window, record or 0.0))
    signals = band_signals()
    body = deck_head(corner, f"Gayqo lock band, bank {bank} fine {fine} p {p}")
    body += reference(corner, 2e-9) + pll_instance() + sampler_loads() + static_codes(corner, bank, fine, p, trims=trims)
    if state:
        body += "\n".join(line for line in state if line.startswith(".ic")) + "\n"
    else:
        body += f".ic v(xpll.ip)={corner.vdd + 0.3} v(xpll.in)={corner.vdd - 0.3}\n"

    # Store every node only where the state is dumped
    saved = [] if dump else [".save " + " ".join(signals)]
    body += "\n".join([
        *saved,
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        *[line for line in state if line.startswith("alter")],
        f"tran {step:.6e} {stop:.6e} {start:.6e} {step:.6e}" + (" uic" if state else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata band.txt " + " ".join(signals),
        *(["set filetype=binary", "write state.raw"] if dump else []),
        ".endc",
        ".end",
        "",
    ])
    return body


def run_band(corner, bank, fine, p=0, dump=True, settle=COLD_SETTLE_S, window=WINDOW_S, state=(), name="band",
             step=STEP, trims=(8, 8, 8, 8), record=None):
    """One whole-deck run; returns its frequency, drift across the window, quadrature, DAC output voltages and folder.

    The frequency, quadrature, drift and DAC outputs come from the last `window` seconds. A longer record
    holds an fb edge for a window shorter than a reference period.
    """
    folder = corner.folder / f"{name}_b{bank}_f{fine}_p{p}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "band.sp"
    deck.write_text(band_deck(corner, bank, fine, p, dump, settle, window, state, step, trims, record))
    cpu = ngspice(deck, folder / "band.log")
    whole = measure.read_wrdata(folder / "band.txt", band_signals())
    inside = whole["time"] >= whole["time"][-1] - window - step / 2
    data = {name: values[inside] for name, values in whole.items()}
    t = data["time"]
    frequency, lead_deg = quadrature(t, data, "xpll.")

    # Compare the two halves of the window to show whether the tank still drifts
    edges = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
    half = len(edges) // 2
    drift = measure.frequency(edges[half:]) - measure.frequency(edges[:half + 1])

    # Average the DAC outputs over whole tank cycles of the window
    cycles = (t >= edges[0]) & (t <= edges[-1])
    tails = {net: float(np.trapezoid(data[f"v(xpll.{net})"][cycles], t[cycles]) / (edges[-1] - edges[0]))
             for net in dac_outputs()[1]}

    # Take the reference buffer's delay from the whole record, and count the next fb edge after the stop in
    # tank cycles from the record's last fb edge
    t = whole["time"]
    source = measure.crossings(t, whole["v(ref_in)"], corner.vdd / 2, "rise")
    buffered = measure.crossings(t, whole["v(ref_clk)"], corner.vdd / 2, "rise")
    delays = [buffered[buffered > edge][0] - edge for edge in source if np.any((buffered > edge) & (buffered < edge + 1e-9))]
    buffer_delay = float(np.median(delays)) if delays else None
    tank = measure.crossings(t, whole["v(xpll.ip)"] - whole["v(xpll.in)"], 0.0, "rise")
    fb = measure.crossings(t, whole["v(fb_clk)"], corner.vdd / 2, "rise")
    fb = fb[(fb >= tank[0]) & (fb <= tank[-1])] if len(tank) else fb[:0]
    fb_next = measure.next_divided_edge(tank, fb[-1], N_DIV, t[-1], frequency) - t[-1] if len(fb) else None
    return {"bank": bank, "fine": fine, "p": p, "frequency": frequency, "drift": drift, "lead_deg": lead_deg,
            "tails": tails, "buffer_delay": buffer_delay, "fb_edges": fb, "fb_next_s": fb_next, "folder": folder,
            "state": folder / "state.raw" if dump else None, "stop": t[-1], "cpu_s": cpu}


def in_mode(run):
    return abs(run["lead_deg"] - 90.0) < 20.0


# Search
def bank_estimate(low, high, target):
    """Bank, as a real number, at which the target falls, from 1/f^2 linear in the bank code."""
    slope = (high["frequency"] ** -2 - low["frequency"] ** -2) / (high["bank"] - low["bank"])
    if slope <= 0:
        raise TuneError("the frequency does not fall as the bank rises")
    return low["bank"] + (target ** -2 - low["frequency"] ** -2) / slope, slope


def interpolate_code(runs, target):
    """Fine code with its fraction at which the frequency reaches the target, or None outside the runs.

    Where several pairs bracket the target (a falling step), the pair nearest the middle of the runs
    is taken.
    """
    runs = sorted(runs, key=lambda run: run["fine"])
    codes = np.array([run["fine"] for run in runs], float)
    frequencies = np.array([run["frequency"] for run in runs])
    pairs = [index for index in range(len(runs) - 1)
             if frequencies[index] <= target < frequencies[index + 1]]
    if not pairs:
        return None
    middle = (codes[0] + codes[-1]) / 2
    index = min(pairs, key=lambda index: abs((codes[index] + codes[index + 1]) / 2 - middle))
    fraction = (target - frequencies[index]) / (frequencies[index + 1] - frequencies[index])
    return codes[index] + fraction * (codes[index + 1] - codes[index])


def curve_code(runs, target):
    """Code estimate from a least-squares quadratic through the runs, solved inside their bracket."""
    codes = np.array([run["fine"] for run in runs], float)
    frequencies = np.array([run["frequency"] for run in runs])
    bracket = interpolate_code(runs, target)
    if len(runs) < 4 or bracket is None:
        return bracket
    roots = np.roots(np.polyfit(codes, frequencies - target, 2))
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and codes.min() <= root.real <= codes.max()]
    return min(roots, key=lambda root: abs(root - bracket)) if roots else bracket


def adjacent_code(runs, target):
    """Code and gain from two adjacent codes that bracket the target on a rising step, or None."""
    runs = sorted(runs, key=lambda run: run["fine"])
    for low, high in zip(runs, runs[1:]):
        if high["fine"] == low["fine"] + 1 and low["frequency"] <= target < high["frequency"]:
            gain = high["frequency"] - low["frequency"]
            return low["fine"] + (target - low["frequency"]) / gain, gain
    return None


def next_codes(bank, fine, frequency, bank_step, gain, target=F_OUT, hold_bank=False):
    """Bank and fine code expected to run at target, from one run at bank and fine.

    1/f^2 is taken as linear in the bank, with bank_step (Hz a bank at target) as its slope. Of the two
    banks around target, the one whose code for target lies nearer the middle of the range is taken,
    and the code follows at gain (Hz a code). With hold_bank, only the code moves.
    """
    values = np.array([frequency, bank_step, gain, target], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"frequency, bank step, gain and target must be positive: {values}")
    slope = 2 * bank_step / target ** 3
    offset = (target ** -2 - frequency ** -2) / slope

    def code_at(moved):
        expected = (frequency ** -2 + (moved - bank) * slope) ** -0.5
        return fine + (target - expected) / gain

    banks = {bank} if hold_bank else {int(np.clip(bank + step(offset), 0, BANKS - 1)) for step in (np.floor, np.ceil)}
    moved = min(banks, key=lambda candidate: (abs(code_at(candidate) - MIDDLE_CODE), candidate))
    return moved, int(np.clip(round(code_at(moved)), 0, CODES - 1))


def local_code(runs, target):
    """Code and gain from the line through the adjacent-code runs nearest the target."""
    runs = sorted(runs, key=lambda run: abs(run["frequency"] - target))
    closest = runs[0]
    pairs = [run for run in runs[1:] if abs(run["fine"] - closest["fine"]) <= 2]
    if not pairs:
        raise TuneError(f"no run beside code {closest['fine']} to take the local gain from")
    other = pairs[0]
    gain = (other["frequency"] - closest["frequency"]) / (other["fine"] - closest["fine"])
    if gain <= 0:
        raise TuneError(f"the frequency falls between codes {closest['fine']} and {other['fine']}")
    return float(np.clip(closest["fine"] + (target - closest["frequency"]) / gain, 0, CODES - 1)), gain


def from_guess(corner, bank, fine, gain, target=F_OUT, runner=None, step=STEP, reach=GUESS_REACH_CODES):
    """One cold run at a corner's known bank and code, settled as long as tune's confirming run, and the
    code estimate from a known fine gain (Hz a code).

    Returns (found, run): found is tune's dict without refining (the run is the confirming and the nearest
    run), or None where the run is not in the I-leads-Q mode, or the estimate lies more than `reach` codes
    from the known code or off the fine range, so that the caller searches with tune() instead. runner is
    as for tune().
    """
    if not gain > 0:
        raise ValueError(f"gain: expected a positive fine gain, got {gain!r}")
    if runner is None:
        def runner(bank, fine, settle, state_run):
            return run_band(corner, bank, fine, settle=settle, name="tune", step=step)
    run = runner(bank, fine, CONFIRM_SETTLE_S, None)
    say(f"  tune bank {run['bank']:2d} fine {run['fine']:3d}: {run['frequency'] / 1e9:.5f} GHz, "
        f"drift {run.get('drift', 0.0) / 1e6:+.2f} MHz, I leads Q by {run['lead_deg']:.1f} deg (known codes)")
    if not in_mode(run):
        say("tune: the run at the known codes did not settle with I leading Q")
        return None, run
    code = fine + (target - run["frequency"]) / gain
    if abs(code - fine) > reach or not 0 <= code <= CODES - 1:
        say(f"tune: the known codes give code {code:.2f}, more than {reach} codes away or off the range")
        return None, run
    say(f"tune: bank {bank}, code estimate {code:.2f} from the known codes and a gain of {gain / 1e6:.3f} MHz a code")
    return {"bank": bank, "code": float(code), "gain": float(gain), "bracketed": False, "runs": [run],
            "nearest": run, "confirm": run}, run


def tune(corner, target=F_OUT, runner=None, workers=WORKERS, refine=True, step=STEP):
    """Find the bank and fine code nearest target (Hz) on the whole analog deck with static codes.

    Runs, with up to `workers` decks at once:
      1. banks 0 and 15 at code 128, cold starts;
      2. the bank from 1/f^2 linear in the bank code, confirmed by one run at code 128 that settles
         long and dumps its state (a second confirming run only where the first lands a bank off);
      3. three codes between 128 and the end of the range on the target's side, and a quadratic
         through them for the code estimate;
      4. where refine is True, three adjacent codes around the estimate, repeated (at most three
         rounds) until two adjacent codes bracket the target.
    Every run after the confirming one is a warm start from its state.

    runner(bank, fine, settle, state_run) stands in for the deck in tests; it returns a dict with at
    least bank, fine, frequency and lead_deg.

    Returns a dict:
      bank        the chosen bank
      code        fine code with its fraction at which the frequency reaches target
      gain        Hz a code between the two codes that bracket target (local gain), or the mean
                  gain of the spread where refine is False
      bracketed   False where no adjacent pair brackets target and code is extrapolated
      runs        every run, in order; each holds bank, fine, frequency (Hz), drift (Hz across its
                  window), lead_deg, folder and state (path of state.raw, or None)
      nearest     the run at the code below target, whose state a later run can start from
      confirm     the confirming run at code 128 of the chosen bank
    Raises TuneError where target lies beyond either end of the bank range, or where a run did not
    settle with I leading Q.
    """
    if runner is None:
        def runner(bank, fine, settle, state_run):
            state = initial_state(state_run) if state_run else ()
            return run_band(corner, bank, fine, settle=settle, state=state, name="tune", step=step)
    runs = []

    def batch(jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(lambda job: runner(*job), jobs))
        for run in found:
            say(f"  tune bank {run['bank']:2d} fine {run['fine']:3d}: {run['frequency'] / 1e9:.5f} GHz, "
                f"drift {run.get('drift', 0.0) / 1e6:+.2f} MHz, I leads Q by {run['lead_deg']:.1f} deg")
            if not in_mode(run):
                raise TuneError(f"bank {run['bank']} fine {run['fine']} did not settle with I leading Q")
        runs.extend(found)
        return found

    # Place the bank from both ends of the range
    say(f"tune: banks 0 and {BANKS - 1} at code {MIDDLE_CODE}")
    low, high = batch([(0, MIDDLE_CODE, COLD_SETTLE_S, None), (BANKS - 1, MIDDLE_CODE, COLD_SETTLE_S, None)])
    estimate, slope = bank_estimate(low, high, target)
    bank = int(np.clip(round(estimate), 0, BANKS - 1))
    say(f"tune: bank estimate {estimate:.2f}")

    # Confirm the bank, and move once where the confirming run lands a bank off
    for attempt in range(2):
        confirm, = batch([(bank, MIDDLE_CODE, CONFIRM_SETTLE_S, None)])
        offset = (target ** -2 - confirm["frequency"] ** -2) / slope
        moved = int(np.clip(bank + round(offset), 0, BANKS - 1))
        if moved == bank or attempt == 1:
            break
        say(f"tune: bank {bank} lies {offset:.2f} banks off, confirming bank {moved}")
        bank = moved

    # Read codes on the target's side of the middle
    upward = target >= confirm["frequency"]
    end = CODES - 1 if upward else 0
    side = [int(round(MIDDLE_CODE + (end - MIDDLE_CODE) * share)) for share in (1 / 3, 2 / 3, 1)]
    say(f"tune: bank {bank}, codes {side}")
    spread = [confirm, *batch([(bank, code, WARM_SETTLE_S, confirm) for code in side])]
    if interpolate_code(spread, target) is None:
        edge = max(spread, key=lambda run: run["frequency"]) if upward else min(spread, key=lambda run: run["frequency"])
        where = ("above the top of bank 0" if upward and bank == 0 else
                 f"below the bottom of bank {BANKS - 1}" if not upward and bank == BANKS - 1 else
                 f"in a gap beside bank {bank}")
        raise TuneError(f"{target / 1e9:.4f} GHz lies {where} ({edge['frequency'] / 1e9:.4f} GHz at code "
                        f"{edge['fine']})")
    code = curve_code(spread, target)
    near = {run["fine"]: run for run in spread}
    if not refine:
        gain = np.polyfit([run["fine"] for run in spread], [run["frequency"] for run in spread], 1)[0]
        say(f"tune: bank {bank}, code estimate {code:.2f} from the spread")
        return {"bank": bank, "code": float(code), "gain": float(gain), "bracketed": False, "runs": runs,
                "nearest": min(spread, key=lambda run: abs(run["fine"] - code)), "confirm": confirm}

    # Refine on three adjacent codes around the estimate until two of them bracket it
    for _ in range(REFINE_ROUNDS):
        below = int(np.clip(np.floor(code), 0, CODES - 2))
        start = below - 1 if code - below < 0.5 else below
        codes = [fine for fine in range(start, start + 3) if 0 <= fine < CODES and fine not in near]
        near |= {run["fine"]: run for run in batch([(bank, fine, WARM_SETTLE_S, confirm) for fine in codes])}
        adjacent = adjacent_code(near.values(), target)
        if adjacent is not None:
            code, gain = adjacent
            break
        code, gain = local_code(near.values(), target)
    bracketed = adjacent is not None
    nearest = min(near.values(), key=lambda run: (abs(run["fine"] - np.floor(code)), run is confirm))
    say(f"tune: bank {bank}, code {code:.3f}, {gain / 1e6:.3f} MHz a code"
        f"{'' if bracketed else ' (extrapolated, no adjacent pair brackets the target)'}")
    return {"bank": bank, "code": float(code), "gain": float(gain), "bracketed": bracketed, "runs": runs,
            "nearest": nearest, "confirm": confirm}
