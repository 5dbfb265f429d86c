"""Gayqo core bench: quadrature error between the drawn core's tanks near 3.2 GHz."""

import numpy as np

import measure
from decks import F_OUT, ROOT, SOLVER_OPTIONS, STEP, Corner, children_cpu, quadrature, run_deck, say
from quad import COLD_DRIFT_LIMIT_HZ, COLD_RETRIES, pair_phases, quad_error, settled_run
from tanks import CORE_INSTANCES, TANK_NODES, code_sources, read_tanks
from tune import TuneError, in_mode, next_codes

BLOCKS = ("analog/coil.sp", "analog/fine_dac.sp", "analog/bias.sp")
TRIM_LINES = ("t0", "t1", "t2", "t3")

# Codes of the tanks alone near 3.2 GHz on the schematic, and the local bank step and fine gain.
# Without the dividers and converters the tanks run 15 to 20 MHz above the loop's lock codes.
GUESSES = {"tt": (8, 159), "ss": (3, 57), "ff": (13, 134)}
BANK_STEP_HZ = {"tt": 46e6, "ss": 50e6, "ff": 39e6}
FINE_GAIN_HZ = {"tt": 0.39e6, "ss": 0.32e6, "ff": 0.50e6}

SETTLE_S = 12e-9
WINDOW_S = 3e-9
TOLERANCE_HZ = 10e6
# Extraction lowers every band by a few percent, about two banks. The first correction moves the bank
# and the fine code together, and the second takes up the error of the assumed bank step with the code.
CORRECTIONS = 2
MIN_SWING_V = 0.1
PHASE_OF_EDGE = {"clk0": ("i", "rise"), "clk90": ("q", "rise"), "clk180": ("i", "fall"), "clk270": ("q", "fall")}


def differentials(data):
    missing = [node for node in TANK_NODES if node not in data]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the tank data")
    return {"i": np.asarray(data["v(ip)"], float) - np.asarray(data["v(in)"], float),
            "q": np.asarray(data["v(qp)"], float) - np.asarray(data["v(qn)"], float)}


def tank_edges(data):
    """Zero crossings of both differential tanks as the four phases of quad.pair_phases."""
    t = data["time"]
    tanks = differentials(data)
    return {phase: measure.crossings(t, tanks[tank], 0.0, edge) for phase, (tank, edge) in PHASE_OF_EDGE.items()}


def swings(data):
    """Peak amplitude a node of the I and Q tanks, a quarter of the differential peak to peak."""
    result = {}
    for tank, values in differentials(data).items():
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"{tank} tank: no finite samples")
        result[tank] = float(values.max() - values.min()) / 4
    return result


def core_deck(corner, bank, fine, settle):
    """The core between its coils, its tails from the DAC and bias, started with a kick on the I tank."""
    # Drop the converter trims, which have no load here
    codes = [line for line in code_sources(corner, [(0.0, bank, fine, 0)])
             if line.split()[1][3:] not in TRIM_LINES]
    lines = [
        f"* Gayqo core alone, bank {bank} fine {fine}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *[f'.include "{ROOT / path}"' for path in BLOCKS],
        f"vdd vdd 0 {corner.vdd}",
        *codes,
        *CORE_INSTANCES,
        f".ic v(ip)={corner.vdd + 0.3} v(in)={corner.vdd - 0.3}",
        ".save " + " ".join(TANK_NODES),
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {STEP:.6e} {settle + WINDOW_S:.6e} {settle:.6e} {STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tanks.txt " + " ".join(TANK_NODES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_core(corner, bank, fine, settle):
    """One cold start; frequency, drift across the window, lead of I over Q and the tank data."""
    folder = corner.folder / f"core_b{bank}_f{fine}_{settle * 1e9:.0f}ns"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = run_deck(folder, "core", core_deck(corner, bank, fine, settle))
    try:
        data = read_tanks(folder)
        amplitude = swings(data)
        if min(amplitude.values()) < MIN_SWING_V:
            raise ValueError(f"swings of {amplitude['i']:.3f} and {amplitude['q']:.3f} V, the tanks do not oscillate")
        frequency, lead = quadrature(data["time"], data)

        # Compare the halves of the window
        edges = tank_edges(data)["clk0"]
        half = len(edges) // 2
        drift = measure.frequency(edges[half:]) - measure.frequency(edges[:half + 1])
    except ValueError as error:
        raise SystemExit(f"blocks: core: bank {bank} fine {fine}: {error}") from None
    say(f"  bank {bank:2d} fine {fine:3d}, {settle * 1e9:.0f} ns settled: {frequency / 1e9:.5f} GHz, "
        f"drift {drift / 1e6:+.2f} MHz, I leads Q by {lead:.2f} deg, {cpu:.0f} s of CPU")
    return {"bank": bank, "fine": fine, "frequency": frequency, "drift": drift, "lead_deg": lead, "data": data,
            "swings": amplitude}


def settled(corner, bank, fine):
    """A run at bank and fine that no longer drifts, in the wanted mode."""
    try:
        run = settled_run(lambda time: run_core(corner, bank, fine, time), SETTLE_S, COLD_DRIFT_LIMIT_HZ,
                          COLD_RETRIES)
    except TuneError as error:
        raise SystemExit(f"blocks: core: {error}") from None
    if not in_mode(run):
        raise SystemExit(f"blocks: core: bank {bank} fine {fine} settled with I leading Q by {run['lead_deg']:.1f} deg")
    return run


def find_codes(start, runner, bank_step, gain, target=F_OUT, tolerance=TOLERANCE_HZ):
    """runner(bank, fine) from the start codes, then at most CORRECTIONS moves toward target; the last run.

    Only the first correction may move the bank, so an error in bank_step cannot swing it back and forth.
    """
    run = runner(*start)
    for correction in range(CORRECTIONS):
        if abs(run["frequency"] - target) <= tolerance:
            break
        bank, fine = next_codes(run["bank"], run["fine"], run["frequency"], bank_step, gain, target,
                                hold_bank=correction > 0)
        if (bank, fine) == (run["bank"], run["fine"]):
            break
        say(f"  {(run['frequency'] - target) / 1e6:+.1f} MHz off, moving to bank {bank} fine {fine}")
        run = runner(bank, fine)
    return run


def main():
    corner = Corner()
    if corner.name not in GUESSES:
        raise SystemExit(f"blocks: core has no starting codes for corner {corner.name}")
    say(f"corner {corner.name}: the core alone between its coils near {F_OUT / 1e9} GHz, "
        f"step {STEP * 1e12:.4f} ps")

    # Run the starting codes, then correct toward the target
    try:
        run = find_codes(GUESSES[corner.name], lambda bank, fine: settled(corner, bank, fine),
                         BANK_STEP_HZ[corner.name], FINE_GAIN_HZ[corner.name])
    except ValueError as error:
        raise SystemExit(f"blocks: core: {error}") from None
    if abs(run["frequency"] - F_OUT) > TOLERANCE_HZ:
        raise SystemExit(f"blocks: core: bank {run['bank']} fine {run['fine']} ran at "
                         f"{run['frequency'] / 1e9:.5f} GHz, more than {TOLERANCE_HZ / 1e6:.0f} MHz from {F_OUT / 1e9} GHz")

    # Measure the quadrature
    data = run["data"]
    try:
        edges = tank_edges(data)
        phases = pair_phases(edges, data["time"][0])
        error = quad_error(phases)
    except ValueError as problem:
        raise SystemExit(f"blocks: core: {problem}") from None
    for (first, second), value in phases.items():
        say(f"{first} to {second}: {value:.3f} deg")

    print(f"frequency_ghz = {run['frequency'] / 1e9:.5f}")
    print(f"bank = {run['bank']}")
    print(f"fine = {run['fine']}")
    print(f"lead_deg = {run['lead_deg']:.3f}")
    print(f"swing_i_v = {run['swings']['i']:.4f}")
    print(f"swing_q_v = {run['swings']['q']:.4f}")
    print(f"quad_error_deg = {error:.3f}")
    print(f"core_cpu_s = {children_cpu():.1f}")
