"""Gayqo model bench: block runs at the corner, the fit, and the loop model around the real logic."""

import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import fit
import measure
import model_decks
from decks import F_OUT, N_DIV, ROOT, Corner, children_cpu, initial_state, run_deck, say

# The model bench's runs follow one another in its own chain, so four at a time shorten it in a loaded sign-off run
PARALLEL = 4
MODEL_FILES = [ROOT / "model/gayqo_analog_model.sv", ROOT / "model/gayqo_harness.sv"]
P_STEP_CODES = 8
LOCAL_SPAN_CODES = 3.0
# Mode capacitor of the 3.0 GHz mode over the tank capacitance of bank 8 at code 128. This is an estimate
# until the oscillator bench runs in that mode.
MODE_CAP_RATIO = 0.12
NOISE_NAMES = ("osc_white_fm_s", "osc_flicker_fm_hz2", "detector_noise_s")
# Records taken straight from the first lock already hold the settled phase mean and spread in their first
# 512 cycles, at tt, ss and ff, without noise and with it (development runs), so 1024 cycles leave a margin.
JITTER_SETTLE_CYCLES = 1024
JITTER_CYCLES = 65536
JITTER_BAND_HZ = (10e3, 50e6)
JITTER_SEEDS = tuple(range(1, 9))
JITTER_WORKERS = PARALLEL
NOISE_POWERS = {"budget": 1.0, "2x": 2.0}
HOLD_COUNTS = ("lock_from_enable", "record_cycles", "watched_cycles", "unlocked_cycles", "loss_cycles",
               "off_run_cycles", "held_cycles")


# Icarus
def build(folder, top, testbench, parameters):
    """Compile the RTL, the analog model and a testbench; parameters are -P overrides of the top."""
    vvp = Path(folder) / f"{top}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(path) for path in MODEL_FILES]
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += sources + [str(ROOT / testbench)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors or not vvp.is_file():
        raise SystemExit("blocks: iverilog failed on the model: " + "; ".join(errors[:5] or [done.stderr.strip()]))
    return vvp


def run_vvp(vvp, log):
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=ROOT)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", done.stdout + done.stderr, re.M):
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise SystemExit(f"blocks: the model run failed (exit {done.returncode}): {' | '.join(tail)}")
    return done.stdout


# Block runs
def dac_weight(corner, voltages):
    """Weight of the p cell in mean codes near code 128, from DC runs of the DAC and the bias.

    The DAC's tail nets are held at their mean voltages from the oscillator run at that code.
    """
    instance, held = model_decks.dac_instance()
    nets = instance.split()[1:-1]
    codes = {f"fine{bit}_b": bit for bit in range(8)}
    lines = [
        "* Gayqo model fit, p cell weight of the fine DAC",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        "xbias en nbias vdd 0 bias",
        *[f"vhold_{net} {net} 0 {voltages[net]:.5f}" for net in held],
        ".param code=128 pcell=0",
        *[f"vcode_{net} {net} 0 {{{corner.vdd}*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
          for net, bit in codes.items() if net in nets],
        f"vcode_p p_b 0 {{pcell*{corner.vdd}}}",
        "vvss vss 0 0",
        instance,
        ".control",
        "set num_threads=1",
        "op", f"print i(vhold_{held[0]})",
        f"alterparam code={128 + P_STEP_CODES}", "reset", "op", f"print i(vhold_{held[0]})",
        "alterparam code=128", "alterparam pcell=1", "reset", "op", f"print i(vhold_{held[0]})",
        ".endc",
        ".end",
    ]
    folder = corner.folder / "dac"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "dac", "\n".join(lines) + "\n")
    found = [float(value) for value in re.findall(r"^i\(vhold_\w+\)\s*=\s*(\S+)", (folder / "dac.log").read_text(), re.M)]
    if len(found) != 3:
        raise SystemExit(f"blocks: the DAC run printed {len(found)} currents, not 3")
    step = (found[1] - found[0]) / P_STEP_CODES
    if step == 0:
        raise SystemExit("blocks: the DAC current does not move with the code")
    return (found[2] - found[0]) / step


def measure_blocks(corner):
    """The oscillator runs, the cold start, the divider and the detector, PARALLEL at a time."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        # Start the chains of runs first, since each waits on its own runs
        detector = pool.submit(detector_run, corner)
        cold = pool.submit(cold_start, corner)
        divider = pool.submit(divider_run, corner)
        oscillator = [pool.submit(model_decks.run_osc, corner, runs) for runs in model_decks.FIT_GROUPS]
        for job in concurrent.futures.as_completed(oscillator):
            runs, cpu = job.result()
            for run in runs:
                say(f"oscillator bank {run['bank']:2d} fine {run['fine']:3d}: {run['frequency'] / 1e9:.5f} GHz, "
                    f"I leads Q by {run['lead_deg']:.1f} deg")
                if abs(run["lead_deg"] - 90) > 20:
                    raise SystemExit(f"blocks: bank {run['bank']} fine {run['fine']} settled in the other mode")
                results[(run["bank"], run["fine"])] = run
            say(f"oscillator runs of bank {runs[0]['bank']}: {cpu:.0f} s of CPU")
        bias, oscillator, final_period, cold_cpu = cold.result()
        startup = bias + oscillator
        delay, chain, divider_cpu = divider.result()
        offset, band, clock_to_output, detector_cpu = detector.result()
    say(f"cold start: bias and tails settled {bias * 1e9:.1f} ns after en, fb stable {oscillator * 1e9:.1f} ns "
        f"later ({final_period * 1e9:.3f} ns period), {startup * 1e9:.1f} ns in all, {cold_cpu:.0f} s of CPU")
    say(f"divider: {delay * 1e12:.1f} ps from the tank crossing to fb, {chain * 1e12:.1f} ps of it in the TSPC chain, "
        f"{divider_cpu:.0f} s of CPU")
    say(f"detector: offset {offset * 1e12:.2f} ps (turning band {band * 1e12:.2f} ps), "
        f"clock to output {clock_to_output * 1e12:.0f} ps, {detector_cpu:.0f} s of CPU")
    return {"osc": results, "startup": startup, "divider": delay, "offset": offset, "clock_to_output": clock_to_output}


def cold_start(corner):
    """en to a stable fb, in one run where the tanks start by themselves, else in two.

    The second run starts a seeded thermal-noise source on the settled bias, so the sum is a little
    longer than one start would be.
    """
    folder = corner.folder / "cold_bias"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = run_deck(folder, "bias", model_decks.cold_bias_deck(corner))
    data = measure.read_wrdata(folder / "bias.txt", ["v(en)", "v(xpll.nbias)", "v(fb_clk)"])
    try:
        en = measure.crossings(data["time"], data["v(en)"], corner.vdd / 2, "rise")
        if not len(en):
            raise ValueError("en never rises")
        bias = model_decks.settle_time(data["time"], data["v(xpll.nbias)"], en[0])
    except ValueError as error:
        raise SystemExit(f"blocks: cold start, bias: {error}") from None
    try:
        whole, period = model_decks.stable_fb(data["time"], data["v(fb_clk)"], corner.vdd, en[0])
        say(f"cold start: the tanks started by themselves in the bias run, fb stable {whole * 1e9:.1f} ns after en")
        return bias, whole - bias, period, cpu
    except ValueError:
        pass
    state = initial_state({"folder": folder})
    folder = corner.folder / "cold_osc"
    folder.mkdir(parents=True, exist_ok=True)
    cpu += run_deck(folder, "cold", model_decks.cold_osc_deck(corner, state))
    data = measure.read_wrdata(folder / "cold.txt", ["v(fb_clk)"])
    try:
        oscillator, period = model_decks.stable_fb(data["time"], data["v(fb_clk)"], corner.vdd)
    except ValueError as error:
        raise SystemExit(f"blocks: cold start, oscillation: {error}") from None
    return bias, oscillator, period, cpu


def divider_run(corner):
    """The divider at three input frequencies, which pins down the CML delay past one input period."""
    residuals, chains, cpu = {}, [], 0.0
    names = ["v(clkp)", "v(clkn)", "v(div2)", "v(div4)", "v(rstn)", "v(fb)"]
    for f_in in model_decks.DIVIDER_FREQUENCIES:
        folder = corner.folder / f"divider_{f_in / 1e9:.1f}g"
        folder.mkdir(parents=True, exist_ok=True)
        cpu += run_deck(folder, "divider", model_decks.divider_deck(corner, f_in))
        data = measure.read_wrdata(folder / "divider.txt", names)
        try:
            residuals[f_in], chain = model_decks.divider_delay(data["time"], *[data[name] for name in names],
                                                              corner.vdd, f_in)
        except ValueError as error:
            raise SystemExit(f"blocks: divider at {f_in / 1e9:.1f} GHz: {error}") from None
        chains.append(chain)
    try:
        cml, _ = model_decks.resolve_delay(residuals)
    except ValueError as error:
        raise SystemExit(f"blocks: divider: {error}") from None
    return cml + chains[0], chains[0], cpu


def detector_run(corner):
    """A coarse skew sweep, then a fine one around the turning point."""
    centre, cpu = 0.0, 0.0
    for name, skews in (("coarse", model_decks.COARSE_SKEWS_S), ("fine", None)):
        if skews is None:
            skews = centre + np.linspace(-model_decks.FINE_SPAN_S, model_decks.FINE_SPAN_S, model_decks.FINE_SKEWS)
        folder = corner.folder / f"detector_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        cpu += run_deck(folder, "detector", model_decks.detector_deck(corner, skews, name))
        data = measure.read_wrdata(folder / "detector.txt", ["v(ck)", "v(fb)", "v(early)"])
        try:
            pins, decisions, delays = model_decks.detector_decisions(data["time"], data["v(ck)"], data["v(fb)"],
                                                                    data["v(early)"], corner.vdd)
            threshold, band = model_decks.detector_threshold(pins, decisions)
        except ValueError as error:
            raise SystemExit(f"blocks: detector ({name}): {error}") from None
        # Move the source skews so that the fine sweep is centred on the pins' turning point
        centre = float(np.median(skews - pins[:len(skews)])) + threshold if len(pins) == len(skews) else threshold
    return threshold, band, float(np.max(delays)), cpu


def parameters(corner, blocks):
    runs = {key: run["frequency"] for key, run in blocks["osc"].items()}
    table, residual = fit.band_table(runs)
    say(f"band table: 1/f^2 linear in the bank code, worst residual {residual / 1e6:.2f} MHz")
    scalars = {
        "divide": 32,
        "startup_s": blocks["startup"],
        "divider_delay_s": blocks["divider"],
        "detector_offset_s": blocks["offset"],
        "detector_delay_s": max(blocks["clock_to_output"], abs(blocks["offset"]) + 20e-12),
        "p_codes": blocks["p_codes"],
        "osc_jitter_s": 0.0,
        "detector_noise_s": 0.0,
        "seed": 1,
        "mode_cap_ratio": MODE_CAP_RATIO,
    }
    return scalars, table


def main():
    corner = Corner()
    started = time.time()
    say(f"model bench, corner {corner.name}, {corner.vdd} V, {PARALLEL} ngspice runs at a time")
    blocks = measure_blocks(corner)
    middle = blocks["osc"][model_decks.FIT_RUNS[-1]]
    blocks["p_codes"] = dac_weight(corner, middle["voltages"])
    say(f"p cell: {blocks['p_codes']:.3f} codes at code 128")
    scalars, table = parameters(corner, blocks)

    # Write the fitted parameters
    path = corner.folder / "model.params"
    run_folder = os.path.relpath(corner.folder, ROOT)
    fit.write_params(path, [
        f"Generated by benches/model.py (bench model, corner {corner.name}) in {run_folder}; do not edit.",
        "make model-params copies it into tests/cases/ from the latest model run.",
    ], scalars, table)
    for name, value in scalars.items():
        say(f"  {name} = {value:.6g}")
    for bank in (0, 8, 15):
        say(f"  band {bank}: " + ", ".join(f"{value / 1e9:.5f}" for value in table[bank]) + " GHz at codes 0, 128, 255")

    # Run the loop model
    say("loop model in Icarus: lock, jitter transfer, lock-code fractions, residual cases, search run-off")
    vvp = build(corner.folder, "gayqo_model_tb", "model/gayqo_model_tb.sv", {"PARAMS": f'"{path}"'})
    report_model(corner, path, run_vvp(vvp, corner.folder / "model.log"))
    print(f"model_cpu_s = {children_cpu():.1f}")
    say(f"wall time {time.time() - started:.0f} s")


def report_model(corner, params, text):
    """Print the loop model's figures, then run the noise budget and the jitter runs where it locked."""
    try:
        figures, _ = model_figures(text)
    except ValueError as error:
        raise SystemExit(f"blocks: {error}") from None
    for line in text.splitlines():
        if line.startswith(("model:", "ASSERT")):
            say(line)
    for name in fit.FIGURES:
        if name not in figures:
            say(f"{name} not measured")
            continue
        value = figures[name]
        print(f"{name} = {int(value) if name in ('assert_failures', 'runoff_flagged') else round(value, 4)}")

    # Noise budget and the locked jitter runs, only for a loop that locks
    if locked_at_target(text, figures):
        return jitter_at_corner(corner, params)
    say("the loop model did not lock from enable at 3.2 GHz, so the noise budget and the jitter runs are "
        "skipped and no jitter or hold figure is printed")
    return None


def model_figures(text):
    """fit.model_figures, except that a testbench that printed no lock_time_us still gives its other figures."""
    return fit.model_figures(text, [name for name in fit.REQUIRED if name != "lock_time_us"])


def locked_at_target(text, figures):
    """Whether the model testbench locked from enable at 3.2 GHz, the jitter runs' own target."""
    if "lock_time_us" not in figures:
        return False
    if re.search(r"^model: 3\.2 GHz did not lock", text, re.M):
        return False
    return bool(re.search(r"^model: 3\.2 GHz locked at bank \d+", text, re.M))


# Noise and the locked jitter run
def white_fm_kick_s(white_fm_s, f0=F_OUT, divide=N_DIV):
    """osc_jitter_s, the rms timing kick a fb period, for white FM with L(df) = f0^2 c / df^2.

    The kicks add up to a random walk of the timing, so c T_fb = kick^2 with T_fb = divide / f0.
    """
    white_fm_s = float(white_fm_s)
    if not np.isfinite(white_fm_s) or white_fm_s < 0 or f0 <= 0 or divide <= 0:
        raise ValueError(f"white FM c = {white_fm_s!r} s at {f0} Hz and divide {divide} gives no kick")
    return float(np.sqrt(white_fm_s * divide / f0))


def read_budget(budget):
    """The NOISE_NAMES of a noise budget as finite, non-negative numbers."""
    if not isinstance(budget, dict):
        raise ValueError(f"the noise budget is a {type(budget).__name__}, not a dict")
    missing = [name for name in NOISE_NAMES if name not in budget]
    if missing:
        raise ValueError(f"the noise budget has no {', '.join(missing)}")
    values = {}
    for name in NOISE_NAMES:
        try:
            values[name] = float(budget[name])
        except (TypeError, ValueError):
            raise ValueError(f"the noise budget gives {name} = {budget[name]!r}, not a number") from None
        if not np.isfinite(values[name]) or values[name] < 0:
            raise ValueError(f"the noise budget gives {name} = {values[name]!r}")
    return values


def scaled_budget(budget, power):
    """The budget at power times its noise power: c and h scale with the power, the detector's rms with its root."""
    values = read_budget(budget)
    if not np.isfinite(power) or power < 0:
        raise ValueError(f"a noise power of {power!r} times the budget")
    return {"osc_white_fm_s": values["osc_white_fm_s"] * power,
            "osc_flicker_fm_hz2": values["osc_flicker_fm_hz2"] * power,
            "detector_noise_s": values["detector_noise_s"] * float(np.sqrt(power))}


def noise_params(params, budget, path, seed=1):
    """Copy the parameter file params to path with the noise of budget, a dict of NOISE_NAMES, and the seed."""
    values = read_budget(budget)
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 1:
        raise ValueError(f"seed {seed!r} is not a positive integer")
    source = fit.read_params(params)
    scalars = dict(source["scalars"])
    scalars["osc_jitter_s"] = white_fm_kick_s(values["osc_white_fm_s"])
    scalars["detector_noise_s"] = values["detector_noise_s"]
    scalars["seed"] = int(seed)
    extra = dict(source["extra"]) | {"osc_flicker_fm_hz2": values["osc_flicker_fm_hz2"]}
    header = [f"Copy of {params} with noise: white FM c {values['osc_white_fm_s']:.4g} s, "
              f"flicker FM h {values['osc_flicker_fm_hz2']:.4g} Hz^2, detector {values['detector_noise_s']:.4g} s rms, "
              f"seed {int(seed)}"]
    fit.write_params(path, header, scalars, source["table"], extra)
    return path


def read_record(path, cycles):
    """fb phase errors in seconds from a jitter record, one `cycle phase_ps` line a reference cycle."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 2 or int(fields[0]) != number - 1:
                raise ValueError
            values.append(float(fields[1]))
        except ValueError:
            raise ValueError(f"{path}: line {number} is garbled: {line!r}") from None
    if len(values) != cycles:
        raise ValueError(f"{path}: {len(values)} cycles, not {cycles}")
    phase = np.array(values) * 1e-12
    if not np.all(np.isfinite(phase)):
        raise ValueError(f"{path}: a phase is not finite")
    return phase


def read_hold(text, cycles):
    """The hold counts that the jitter testbench printed, and whether the run held lock.

    A run holds lock when it locked from enable, recorded every cycle, and from the first lock on
    `locked` never fell, the logic never flagged a loss and the sequencer never left RUN.
    """
    counts = {}
    for name, value in re.findall(rf"^({'|'.join(HOLD_COUNTS)}) = (\S+)\s*$", text, re.M):
        if name in counts:
            raise ValueError(f"the jitter testbench printed {name} twice")
        try:
            counts[name] = int(value)
        except ValueError:
            raise ValueError(f"the jitter testbench printed {name} = {value!r}, not a count") from None
        if counts[name] < 0:
            raise ValueError(f"the jitter testbench printed {name} = {value}")
    missing = [name for name in HOLD_COUNTS if name not in counts]
    if missing:
        raise ValueError(f"the jitter testbench did not print {', '.join(missing)}")
    if counts["lock_from_enable"] not in (0, 1):
        raise ValueError(f"lock_from_enable = {counts['lock_from_enable']}, not 0 or 1")
    if counts["record_cycles"] != (cycles if counts["lock_from_enable"] else 0):
        raise ValueError(f"{counts['record_cycles']} cycles recorded, not {cycles if counts['lock_from_enable'] else 0}")
    faults = ("unlocked_cycles", "loss_cycles", "off_run_cycles", "held_cycles")
    if any(counts[name] > counts["watched_cycles"] for name in faults):
        raise ValueError(f"a count exceeds the {counts['watched_cycles']} watched cycles")
    held = bool(counts["lock_from_enable"]) and counts["watched_cycles"] > cycles and \
        not any(counts[name] for name in ("unlocked_cycles", "loss_cycles", "off_run_cycles"))
    return counts, held


def hold_text(counts, held):
    if held:
        return "held lock"
    if not counts["lock_from_enable"]:
        return "no lock from enable"
    return (f"lost lock {counts['held_cycles']} cycles after the first lock (locked low {counts['unlocked_cycles']}, "
            f"loss flagged {counts['loss_cycles']}, out of RUN {counts['off_run_cycles']} of "
            f"{counts['watched_cycles']} cycles)")


def jitter_run(params, folder, settle=JITTER_SETTLE_CYCLES, cycles=JITTER_CYCLES):
    """Lock the model from enable, settle and record, in folder of its own.

    Returns the hold counts, whether the run held lock, and for a run that held lock its fb phase
    error of every recorded reference cycle, its integrated jitter (s) and spectrum.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "record.txt"
    if record.exists():
        record.unlink()
    vvp = build(folder, "gayqo_jitter_tb", "model/gayqo_jitter_tb.sv",
                {"PARAMS": f'"{params}"', "RECORD": f'"{record}"', "SETTLE": int(settle), "CYCLES": int(cycles)})
    text = run_vvp(vvp, folder / "jitter.log")
    try:
        counts, held = read_hold(text, cycles)
    except ValueError as error:
        raise SystemExit(f"blocks: the jitter run in {folder}: {error}") from None
    result = {"counts": counts, "held": held, "rms_s": None}
    if held:
        try:
            phase = read_record(record, cycles)
            rms, offsets, levels = measure.integrated_jitter(phase, F_OUT / N_DIV, *JITTER_BAND_HZ, F_OUT)
        except ValueError as error:
            raise SystemExit(f"blocks: the jitter run in {folder}: {error}") from None
        result |= {"rms_s": rms, "offsets": offsets, "levels": levels}
    return result


def seed_figures(runs, seeds=JITTER_SEEDS):
    """Hold count and worst rms in ps over the seeds; the worst is None unless every seed held lock."""
    if sorted(runs) != sorted(seeds):
        raise ValueError(f"runs of seeds {sorted(runs)}, not {list(seeds)}")
    held = [seed for seed in seeds if runs[seed]["held"]]
    values = [runs[seed]["rms_s"] * 1e12 for seed in held]
    spread = (min(values), max(values)) if values else None
    worst_seed = max(held, key=lambda seed: runs[seed]["rms_s"]) if len(held) == len(seeds) else None
    return {"held": len(held), "spread_ps": spread, "worst_ps": max(values) if worst_seed is not None else None,
            "worst_seed": worst_seed}


def jitter(params, folder, budget, spectrum, settle=JITTER_SETTLE_CYCLES, cycles=JITTER_CYCLES, seeds=JITTER_SEEDS,
           workers=JITTER_WORKERS):
    """The locked jitter runs over the seeds at the budget and at twice its power, and the noiseless run.

    Every run has its own folder under folder, and up to workers runs go at once. Where every seed
    held lock at the budget, the worst seed's spectrum at the 3.2 GHz output over the band is written
    into the file spectrum (columns offset_hz, l_dbc_hz). Returns the figures of each noise power, the
    noiseless run and the CPU seconds of all runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    Path(spectrum).unlink(missing_ok=True)
    started = children_cpu()
    try:
        plan = {"quiet": noise_params(params, dict.fromkeys(NOISE_NAMES, 0.0), folder / "quiet.params")}
        for power_name, power in NOISE_POWERS.items():
            powered = scaled_budget(budget, power)
            for seed in seeds:
                name = f"{power_name}_seed{seed}"
                plan[name] = noise_params(params, powered, folder / f"{name}.params", seed)
    except ValueError as error:
        raise SystemExit(f"blocks: {error}") from None
    kicks = fit.read_params(plan[f"budget_seed{seeds[0]}"])["scalars"]
    say(f"jitter runs: osc_jitter_s = {kicks['osc_jitter_s']:.4g}, detector_noise_s = {kicks['detector_noise_s']:.4g}, "
        f"osc_flicker_fm_hz2 = {float(budget['osc_flicker_fm_hz2']):.4g} at the budget; seeds "
        f"{seeds[0]} to {seeds[-1]} at the budget and at twice its noise power, and one noiseless run, "
        f"{workers} at a time")

    # Run every seed, each in its own folder
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(jitter_run, path, folder / name, settle, cycles): name for name, path in plan.items()}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            run = runs[name] = job.result()
            label = "noiseless run" if name == "quiet" else \
                f"seed {name.split('seed')[1]} at {'the budget' if name.startswith('budget') else 'twice the noise power'}"
            value = f"{run['rms_s'] * 1e12:.4f} ps rms, " if run["held"] else ""
            say(f"jitter {label}: {value}{hold_text(run['counts'], run['held'])}")

    # Judge each noise power over the seeds
    figures = {power_name: seed_figures({seed: runs[f"{power_name}_seed{seed}"] for seed in seeds}, seeds)
               for power_name in NOISE_POWERS}
    worst = figures["budget"]["worst_seed"]
    if worst is not None:
        run = runs[f"budget_seed{worst}"]
        keep = (run["offsets"] >= JITTER_BAND_HZ[0]) & (run["offsets"] <= JITTER_BAND_HZ[1])
        lines = ["offset_hz,l_dbc_hz"] + [f"{offset:.6g},{level:.3f}" for offset, level in
                                         zip(run["offsets"][keep], run["levels"][keep])]
        Path(spectrum).write_text("\n".join(lines) + "\n")
    quiet = runs["quiet"]
    return {"powers": figures, "seeds": len(seeds), "limit_cycle_ps": quiet["rms_s"] * 1e12 if quiet["held"] else None,
            "cpu_s": children_cpu() - started}


def jitter_at_corner(corner, params):
    """The locked jitter runs on the fitted parameters with the noise budget of the corner."""
    import noise

    # The one place where the noise budget enters the model
    budget = noise.budget(corner)
    result = jitter(params, corner.folder / "jitter", budget, corner.folder / "jitter_psd.csv")
    report_jitter(result)
    return result


def report_jitter(result):
    say(f"jitter runs: {result['cpu_s']:.1f} s of CPU")
    seeds = result["seeds"]
    for power_name, label, figure in (("budget", "at the budget", "jitter_rms_ps"),
                                      ("2x", "at twice the noise power", "jitter_2x_rms_ps")):
        found = result["powers"][power_name]
        print(f"hold{'' if power_name == 'budget' else '_2x'}_seeds = {found['held']}")
        if found["spread_ps"] is not None:
            say(f"jitter {label}: {found['spread_ps'][0]:.4f} to {found['spread_ps'][1]:.4f} ps rms over the "
                f"{found['held']} of {seeds} seeds that held lock")
        if found["worst_ps"] is not None:
            print(f"{figure} = {found['worst_ps']:.4f}")
        else:
            say(f"no {figure}: {seeds - found['held']} of {seeds} seeds lost lock {label}, and a run that loses "
                "lock gives no figure")
    if result["limit_cycle_ps"] is not None:
        print(f"limit_cycle_rms_ps = {result['limit_cycle_ps']:.4f}")
    else:
        say("no limit_cycle_rms_ps: the noiseless run lost lock")


# Loop model started running, for the loop bench
def simulate(params, folder, bank, gear, integral, sigma, phase_error_s, cycles, local_gain=None, p_reset=0):
    """Run the model with gayqo_ctrl started running and return its per-cycle record.

    params: a parameter file (path), such as the model bench's fitted model.params.
    folder: a folder of the caller's for the build and the log.
    bank, gear: BANK_RESET and GEAR_RESET of gayqo_ctrl (gear 3 is tracking).
    integral, sigma: INTEGRAL_RESET (codes, the fraction kept to 1/1024) and SIGMA_RESET (0..1023).
    phase_error_s: fb's first rise after the first reference edge minus that edge, in seconds; positive
        when fb lags, which makes the loop speed up.
    cycles: reference cycles to record.
    local_gain: None, or (lock_code, hz_per_code): within 3 codes of lock_code the fine law of this bank
        is replaced by 3.2 GHz + hz_per_code (code - lock_code).
    p_reset: P_RESET of gayqo_ctrl.

    Returns a dict of numpy arrays with one entry a reference edge: phase_error_s (nearest fb rise minus
    the edge), early (the detector's decision at that edge), fine and p (the codes driven through the
    cycle after it), gear and integral (codes).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = fit.read_params(params)
    extra = {}
    if local_gain is not None:
        lock_code, gain = local_gain
        extra = {"local_bank": bank, "local_code": lock_code, "local_hz": model_decks.F_OUT,
                 "local_gain_hz": gain, "local_span_codes": LOCAL_SPAN_CODES}
    first_ref_s = 5e-9
    path = folder / "step.params"
    fit.write_params(path, [f"Copy of {params} for a started run"], source["scalars"], source["table"], extra)
    with open(path, "a") as handle:
        handle.write(f"preset_first_fb_s {first_ref_s + phase_error_s:.9e}\n")
    overrides = {
        "PARAMS": f'"{path}"', "CYCLES": int(cycles), "FIRST_REF_NS": first_ref_s * 1e9,
        "BANK_RESET": int(bank), "GEAR_RESET": int(gear), "INTEGRAL_RESET": int(round(integral * 1024)),
        "SIGMA_RESET": int(sigma), "P_RESET": int(p_reset),
    }
    if not 0 <= overrides["INTEGRAL_RESET"] < 256 * 1024 or not 0 <= overrides["SIGMA_RESET"] < 1024:
        raise ValueError("integral or sigma out of range")
    vvp = build(folder, "gayqo_step_tb", "model/gayqo_step_tb.sv", overrides)
    text = run_vvp(vvp, folder / "step.log")
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("cycle ")]
    if len(rows) != cycles:
        raise SystemExit(f"blocks: the step model printed {len(rows)} cycles, not {cycles}")
    values = np.array([[float(field) for field in row] for row in rows])
    return {"phase_error_s": values[:, 1] * 1e-12, "early": values[:, 2].astype(int), "fine": values[:, 3].astype(int),
            "p": values[:, 4].astype(int), "gear": values[:, 5].astype(int), "integral": values[:, 6] / 1024}


# Jitter run by hand on a parameter file and a noise budget written as JSON
if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: model.py PARAMS BUDGET.json FOLDER")
    try:
        hand_budget = json.loads(Path(sys.argv[2]).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"blocks: cannot read the noise budget {sys.argv[2]}: {error}") from None
    out = Path(sys.argv[3]).resolve()
    report_jitter(jitter(Path(sys.argv[1]).resolve(), out, hand_budget, out / "jitter_psd.csv"))
