"""Gayqo osc bench: bank table, fine law and DNL on the oscillator deck."""

import concurrent.futures
import json
import re

import tuning
from decks import F_OUT, KLU_OPTION, STEP, Corner, children_cpu, quadrature, run_deck, say
import tanks
from tanks import bank_alters, oscillator_deck, read_tanks, window

WORKERS = 4
BAND_STEP = 1 / (F_OUT * 100)
# The fine law steps at 1/100 of a cycle and each code is moved to 1/200 by the trap shift. The shift changes by
# about 0.3 Hz across a code step, so every step error read within 0.02 LSB of the run at 1/200 at tt and ss, and
# the lock code 0.2 code lower, because the formula moves each code 20 to 90 kHz more than a run at 1/200 does.
CHAIN_STEP = BAND_STEP
FIRST_S = 6.5e-9
SEGMENT_S = 4e-9
BAND_MEASURE_S = 2e-9
# Stop each reading this long before the next code, because the code edge kicks the tanks
GUARD_S = 0.3e-9

# Fine law on the band nearest 3.2 GHz, each code read over the last MEASURE_S of its dwell
# The first code waits out the start from the kick, which at ss still moves 0.3 MHz after 10 ns
CHAIN_FIRST_S = 14e-9
FINE_CODES = (15, 16, 31, 32, 63, 64, 88, 89, 90, 127, 128, 255)
CARRY_DWELL_S = 6.5e-9
STEP_DWELL_S = 3.5e-9
JUMP_DWELL_S = 7e-9
MEASURE_S = 2e-9
DNL_PAIRS = ((15, 16), (31, 32), (63, 64), (127, 128), (88, 89), (89, 90))
GAIN_CODES = (16, 32, 64, 128, 255)
TAIL_LEVELS = {"csi": 0.8, "csq": 0.8, "ti": 0.95, "tq": 0.95}


def swing(data):
    """Peak amplitude of one tank node, from the differential I waveform."""
    differential = data["v(ip)"] - data["v(in)"]
    return float(differential.max() - differential.min()) / 4


def segments(codes, first, dwell):
    """(start, stop) of each held code, the first held for first and each later one for dwell(previous, code)."""
    times = []
    start = 0.0
    for index, code in enumerate(codes):
        stop = start + (first if index == 0 else dwell(codes[index - 1], code))
        times.append((start, stop))
        start = stop
    return times


def band_groups(workers=WORKERS):
    """The banks dealt out to one ngspice process a worker, each process running its banks one after another."""
    return [list(range(tuning.BANKS))[first::workers] for first in range(workers)]


def band_run(corner, banks):
    """Each band of banks at fine code 0, then 255, one transient a band in one ngspice process."""
    folder = corner.folder / f"banks{banks[0]:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    codes = (0, tuning.TOP_CODE)
    times = segments(codes, FIRST_S, lambda previous, current: SEGMENT_S)
    schedule = [(start, banks[0], code, 0) for (start, _), code in zip(times, codes)]
    title = f"Gayqo tanks, banks {', '.join(map(str, banks))} at fine codes 0 and 255"
    cpu = run_deck(folder, "tanks", oscillator_deck(corner, title, schedule, BAND_STEP, times[-1][1],
                                                    FIRST_S - GUARD_S - BAND_MEASURE_S, options=[KLU_OPTION],
                                                    written_only=True,
                                                    reruns=[(f"bank{bank:02d}", bank_alters(corner, bank))
                                                            for bank in banks[1:]]))
    results = {}
    for index, bank in enumerate(banks):
        data = read_tanks(folder, "tanks" if index == 0 else f"bank{bank:02d}")
        result = {}
        for code, (_, stop) in zip(codes, times):
            part = window(data, stop - GUARD_S - BAND_MEASURE_S, stop - GUARD_S)
            frequency, lead = quadrature(part["time"], part)
            if abs(lead - 90) > 10:
                raise SystemExit(f"blocks: bank {bank} code {code} runs with I leading Q by {lead:.1f} deg")
            result[code] = (frequency, swing(part))
        results[bank] = result
    return results, cpu


def dwell(previous, current):
    """A carry glitches the tanks for about 4 ns, and a jump of many codes settles in 3 ns at tt and 5 ns at ss."""
    if abs(current - previous) != 1:
        return JUMP_DWELL_S
    return CARRY_DWELL_S if bin(previous ^ current).count("1") >= 3 else STEP_DWELL_S


def chain_run(corner, bank, codes):
    """Step through codes on one band; frequency of each code at STEP and its drift over the window, with the CPU."""
    folder = corner.folder / "fine"
    folder.mkdir(parents=True, exist_ok=True)
    times = segments(codes, CHAIN_FIRST_S, dwell)
    schedule = [(start, bank, code, 0) for (start, _), code in zip(times, codes)]
    cpu = run_deck(folder, "tanks", oscillator_deck(corner, f"Gayqo fine law, bank {bank}, codes {codes}",
                                                    schedule, CHAIN_STEP, times[-1][1],
                                                    CHAIN_FIRST_S - GUARD_S - MEASURE_S, options=[KLU_OPTION],
                                                    written_only=True))
    data = read_tanks(folder)
    result = {}
    for code, (_, stop) in zip(codes, times):
        end = stop - GUARD_S
        begin = end - MEASURE_S
        part = window(data, begin, end)
        frequency, _ = quadrature(part["time"], part)
        halves = [window(data, begin, begin + MEASURE_S / 2), window(data, end - MEASURE_S / 2, end)]
        early, late = (quadrature(half["time"], half)[0] for half in halves)
        result[code] = (tuning.restep(frequency, CHAIN_STEP, STEP), late - early)
    return result, cpu


def tail_currents(corner):
    """Coupling and core tail currents of the I tank at fine codes 0 and 255, DAC and bias alone."""
    folder = corner.folder / "tails"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "* Gayqo DAC tails at fine codes 0 and 255",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        "xbias en nbias vdd 0 bias",
        *[f"v{node} {node} 0 {level}" for node, level in TAIL_LEVELS.items()],
        "vcode code 0 0",
        "xdac csi csq ti tq code code code code code code code code 0 nbias vdd 0 fine_dac",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vcsi) i(vti)",
        f"alter vcode dc={corner.vdd}",
        "op",
        "print i(vcsi) i(vti)",
        ".endc",
        ".end",
        "",
    ]
    run_deck(folder, "tails", "\n".join(lines))
    text = (folder / "tails.log").read_text()
    coupling = [-float(value) for value in re.findall(r"^i\(vcsi\)\s*=\s*(\S+)", text, re.M)]
    core = [-float(value) for value in re.findall(r"^i\(vti\)\s*=\s*(\S+)", text, re.M)]
    if len(coupling) != 2 or len(core) != 2:
        raise SystemExit(f"blocks: expected two tail readings in {folder / 'tails.log'}")
    return (coupling[0], core[0]), (coupling[1], core[1])


def main():
    corner = Corner()
    say(f"corner {corner.name}: 16 bands at fine codes 0 and 255, step {BAND_STEP * 1e12:.4f} ps "
        f"(1/100 of a 3.2 GHz cycle), {WORKERS} runs at a time")

    # Sweep the bands
    bands, band_cpu = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for results, cpu in pool.map(lambda banks: band_run(corner, banks), band_groups()):
            bands |= results
            band_cpu += cpu
    rows = {bank: (bands[bank][0][0], bands[bank][tuning.TOP_CODE][0]) for bank in bands}
    figures = tuning.band_figures(rows)
    say("bank  code 0 GHz  code 255 GHz  fine MHz  step to next MHz  overlap %")
    for bank in range(tuning.BANKS):
        step = f"{figures['steps'][bank] / 1e6:8.1f}  {figures['overlaps'][bank]:8.1f}" if bank < 15 else ""
        say(f"{bank:4d}  {rows[bank][0] / 1e9:10.4f}  {rows[bank][1] / 1e9:12.4f}  "
            f"{figures['ranges'][bank] / 1e6:8.1f}  {step}")
    swings = [values[1] for result in bands.values() for values in result.values()]
    shift = tuning.trap_shift(F_OUT, BAND_STEP)
    say(f"band runs: {band_cpu:.0f} s of CPU")
    say(f"band figures are as simulated; the trap shift (omega*h)^2/12 lowers them by {shift / 1e6:.2f} MHz "
        f"at 3.2 GHz, and it would lower the fine law by {tuning.trap_shift(F_OUT, STEP) / 1e6:.2f} MHz")

    # Stop at the band ends in the 3.0 GHz mode
    if tanks.MODE:
        say("3.0 GHz mode: band table only")
        print(f"fmin_3g0_ghz = {figures['fmin'] / 1e9:.4f}")
        print(f"fmax_3g0_ghz = {figures['fmax'] / 1e9:.4f}")
        print(f"overlap_3g0_pct = {figures['overlap_pct']:.1f}")
        print(f"osc_cpu_s = {children_cpu():.1f}")
        return

    # Read the fine law on the band nearest 3.2 GHz
    bank = tuning.nearest_band(rows, F_OUT)
    say(f"fine law on bank {bank} at step {CHAIN_STEP * 1e12:.4f} ps (1/100 of a cycle), each code moved to "
        f"{STEP * 1e12:.4f} ps (1/200 of a cycle) by the trap shift")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(chain_run, corner, bank, FINE_CODES)
        tails = pool.submit(tail_currents, corner).result()
        fine, chain_cpu = chain.result()
    say(f"fine law run: {chain_cpu:.0f} s of CPU")
    points = {code: values[0] for code, values in fine.items()}
    points[0] = tuning.restep(rows[bank][0], BAND_STEP, STEP)
    errors = tuning.step_errors(points, DNL_PAIRS)
    worst_pair, dnl = tuning.worst_error(errors)
    ratio, gains = tuning.gain_ratio(points, GAIN_CODES)
    dnl_codes = {code for pair in DNL_PAIRS for code in pair}
    drift = max(abs(fine[code][1]) for code in dnl_codes) / tuning.mean_step(points)
    for code in sorted(points):
        say(f"code {code:3d}: {points[code] / 1e9:.6f} GHz" + ("" if code in fine else ", from the band run"))
    for (lower, upper), error in errors.items():
        say(f"step {lower} to {upper}: {error:+.2f} LSB")
    say("chord gains MHz a code: " + ", ".join(f"{gain / 1e6:.3f}" for gain in gains))
    say(f"largest drift of a DNL code across its {MEASURE_S * 1e9:.1f} ns window: {drift:.2f} LSB")
    lock_code = tuning.code_at(points, F_OUT)
    m_lock = tuning.coupling_ratio(lock_code, *tails)
    say(f"3.2 GHz at bank {bank}, fine code {lock_code:.1f}; tails at code 0 {tails[0][0] * 1e3:.3f} and "
        f"{tails[0][1] * 1e3:.3f} mA, at code 255 {tails[1][0] * 1e3:.3f} and {tails[1][1] * 1e3:.3f} mA")

    # Keep the results for the tuning plot
    (corner.folder / "tuning.json").write_text(json.dumps({
        "corner": corner.name, "folder": str(corner.folder), "bands": {str(b): rows[b] for b in rows},
        "fine_bank": bank, "fine": {str(code): points[code] for code in sorted(points)}}, indent=1))

    print(f"fmin_ghz = {figures['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {figures['fmax'] / 1e9:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.1f}")
    print(f"fine_min_mhz = {figures['ranges'].min() / 1e6:.1f}")
    print(f"fine_max_mhz = {figures['ranges'].max() / 1e6:.1f}")
    print(f"step_max_mhz = {figures['steps'].max() / 1e6:.1f}")
    print(f"swing_min_v = {min(swings):.3f}")
    print(f"swing_max_v = {max(swings):.3f}")
    print(f"trap_shift_mhz = {shift / 1e6:.3f}")
    print(f"lock_bank = {bank}")
    print(f"lock_code = {lock_code:.1f}")
    print(f"m_3g2 = {m_lock:.2f}")
    print(f"fine_gain_ratio = {ratio:.2f}")
    print(f"dnl_lsb = {dnl:.2f}")
    say(f"worst step {worst_pair[0]} to {worst_pair[1]}")
    print(f"osc_cpu_s = {children_cpu():.1f}")
