"""Gayqo div bench: divider chain against input frequency."""

import concurrent.futures
import os

import numpy as np

import measure
from decks import N_DIV, SOLVER_OPTIONS, Corner, children_cpu, run_deck, say
from duty import TANK_RESISTANCE, weakest_swing

FREQUENCIES_GHZ = [round(2.6 + 0.2 * index, 1) for index in range(11)]
# DIV_FREQUENCIES_GHZ, a comma-separated list, replaces it in development runs
if os.environ.get("DIV_FREQUENCIES_GHZ"):
    FREQUENCIES_GHZ = [float(text) for text in os.environ["DIV_FREQUENCIES_GHZ"].split(",")]
SETTLE_S = 5e-9
COUNTED_PERIODS = 2
# A chain that divides by exactly 32 puts its first output edge after SETTLE_S within one output period, so
# the counted edges end within COUNTED_PERIODS + 1 periods of it; the runs at tt, ss and ff put that first
# edge 0.08 to 0.76 of a period after SETTLE_S at every frequency of the list. STOP_MARGIN is the part of a
# period that each run goes on beyond that.
STOP_MARGIN = 0.1
POINTS_PER_CYCLE = 64
# Decks run side by side, each with every sixth frequency of the list. The planted fault on the TSPC stage
# reruns this bench with the machine otherwise idle, where more decks side by side end sooner. DIV_WORKERS
# lowers it on a shared machine.
WORKERS = int(os.environ.get("DIV_WORKERS", "6"))
# DIV_RATIO=30 runs the chain in the 3.0 GHz mode
RATIOS = {32: 0, 30: 1}


# Measurements
def division_counts(input_edges, output_edges, settle_s, periods):
    """Input rising edges in each of the first `periods` output periods that start after settle_s."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    for name, edges in (("input_edges", input_edges), ("output_edges", output_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name}: expected finite, strictly increasing times")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods: expected a positive integer, got {periods!r}")

    # Keep whole output periods after the settling time
    starts = output_edges[output_edges >= settle_s]
    if starts.size < periods + 1:
        return None
    starts = starts[:periods + 1]
    if input_edges.size == 0 or input_edges[0] >= starts[0] or input_edges[-1] < starts[-1]:
        raise ValueError("the input record does not cover the counted output periods")
    return np.diff(np.searchsorted(input_edges, starts, side="left")).astype(int)


def divides_exactly(counts, ratio, periods):
    """True when every one of `periods` counted output periods held exactly `ratio` input cycles."""
    if counts is None:
        return False
    counts = np.asarray(counts)
    if counts.size != periods:
        raise ValueError(f"{counts.size} counts for {periods} periods")
    return bool(np.all(counts == ratio))


def highest_passing(frequencies, passed):
    """Top of the run of passing frequencies that starts at the lowest one; a hole above it ends the run."""
    frequencies = np.asarray(frequencies, dtype=float)
    passed = list(passed)
    if frequencies.ndim != 1 or frequencies.size == 0 or frequencies.size != len(passed):
        raise ValueError(f"{frequencies.size} frequencies for {len(passed)} results")
    if not all(isinstance(result, (bool, np.bool_)) for result in passed):
        raise ValueError("results must be True or False")
    order = np.argsort(frequencies)
    if np.any(np.diff(frequencies[order]) <= 0):
        raise ValueError("frequencies repeat")
    if not passed[order[0]]:
        raise ValueError(f"the chain fails already at {frequencies[order[0]]:.3g}, the lowest frequency of the list")
    top = frequencies[order[0]]
    for index in order:
        if not passed[index]:
            break
        top = frequencies[index]
    return float(top)


def stop_time(frequency, ratio=N_DIV):
    """End of the run at an input frequency: room for the counted periods after the first edge past SETTLE_S."""
    frequency = float(frequency)
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency {frequency!r} is not a positive number")
    return SETTLE_S + (COUNTED_PERIODS + 1 + STOP_MARGIN) * ratio / frequency


# Deck
def chain_deck(corner, frequencies, amplitude, common_mode, ratio=N_DIV):
    """CML divider, the four TSPC stages and the divide-by-15 as wired in the analog top level, fed by a sinusoid
    through the tank's resistance, one transient a frequency."""
    # Release the divider reset at 1 ns in the 3.0 GHz mode, as the sequencer does, so that the odd counters
    # start from their reset state and not from the operating point. The 3.2 GHz run starts as it always has.
    if ratio == N_DIV:
        rst_source = f"vrst rsts 0 {corner.vdd}"
    else:
        rst_source = f"vrst rsts 0 pwl(0 0 1n 0 1.05n {corner.vdd})"
    lines = [
        "* Gayqo divider chain",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        f".param freq={frequencies[0]:.6e}",
        "",
        "* Hold enable and the divider reset as the code-line drivers would",
        f"ven ens 0 {corner.vdd}",
        "ren ens en 1k",
        rst_source,
        "rrst rsts rstn 1k",
        "cwrstn rstn 0 10f",
        f"vmode modes 0 {corner.vdd * RATIOS[ratio]}",
        "rmode modes mode 1k",
        "xbias en nbias vdd 0 bias",
        "",
        "* Drive the I tank nodes",
        f"vsip sip 0 sin({common_mode:.4f} {amplitude:.4f} {{freq}} 0 0 0)",
        f"vsin sin 0 sin({common_mode:.4f} {amplitude:.4f} {{freq}} 0 0 180)",
        f"rsip sip ip {TANK_RESISTANCE}",
        f"rsin sin in {TANK_RESISTANCE}",
        "",
        "* Divide as in pll_analog",
        "xdivi ip in divip divin div2 nbias vdd 0 cml_div2",
        "xdiv15 div2 mode rstn rstn32 shared vdd 0 div15",
        "xdiv4 div2 div4 div4b rstn32 vdd 0 tspc_div2",
        "xdiv8 div4 div8 div8b rstn32 vdd 0 tspc_div2",
        "xdiv16 div8 div16 div16b rstn32 vdd 0 tspc_div2",
        "xdiv32 div16 shared fb fbb rstn rstn32 vdd 0 tspc_div2_sel",
        "",
        "* Load fb and its complement with the detector, clocked at the divided rate",
        f"vck cks 0 pulse(0 {corner.vdd} {SETTLE_S:.6e} 40p 40p {{{ratio // 2}/freq-40p}} {{{ratio}/freq}})",
        "rck cks ck 50",
        "xbbpd ck fb fbb early late vdd 0 bbpd",
        "",
        "* Break the balanced state of both latches",
        f".ic v(xdivi.mq)={corner.vdd} v(xdivi.mqb)={corner.vdd - 0.6} "
        f"v(divip)={corner.vdd - 0.6} v(divin)={corner.vdd}",
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, frequency in enumerate(frequencies):
        step = 1 / (frequency * POINTS_PER_CYCLE)
        stop = stop_time(frequency, ratio)
        lines += [f"alterparam freq={frequency:.6e}",
                  "reset",
                  f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                  f"wrdata chain_{index} v(ip) v(in) v(fb) v(fbb) v(nbias)",
                  f"echo chain run {index} done",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pair_skew(t, fb, fbb, threshold, settle_s):
    """Worst skew of the fb pair after settle_s: fb rise less the nearest fbb fall, and fb fall less the nearest fbb
    rise, in seconds; None where an edge has no partner."""
    worst = []
    for fb_sense, fbb_sense in (("rise", "fall"), ("fall", "rise")):
        fb_edges = np.asarray(measure.crossings(t, fb, threshold, fb_sense), dtype=float)
        fbb_edges = np.asarray(measure.crossings(t, fbb, threshold, fbb_sense), dtype=float)
        fb_edges = fb_edges[fb_edges > settle_s]
        if fb_edges.size == 0 or fbb_edges.size == 0:
            return None
        skews = [edge - fbb_edges[np.argmin(np.abs(fbb_edges - edge))] for edge in fb_edges]
        worst.append(max(skews, key=abs))
    return tuple(worst)


def run_chain(corner, frequencies, amplitude, common_mode, ratio=N_DIV):
    """Pass or fail, the counts, the median nbias, the fb pair's skew and the first fb edge at each frequency.

    The list is dealt out to WORKERS decks, one folder and one ngspice thread each, run side by side.
    """
    groups = [list(range(start, len(frequencies), WORKERS)) for start in range(min(WORKERS, len(frequencies)))]
    folders = []
    for group, indices in enumerate(groups):
        folder = corner.folder / f"chain{group}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.append(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
        jobs = [pool.submit(run_deck, folder, "chain",
                            chain_deck(corner, [frequencies[index] for index in indices], amplitude, common_mode,
                                       ratio))
                for folder, indices in zip(folders, groups)]
        for job in jobs:
            job.result()
    results = [None] * len(frequencies)
    for folder, indices in zip(folders, groups):
        for run, index in enumerate(indices):
            data = measure.read_wrdata(folder / f"chain_{run}", ["v(ip)", "v(in)", "v(fb)", "v(fbb)", "v(nbias)"])
            t = data["time"]
            inputs = measure.crossings(t, data["v(ip)"] - data["v(in)"], 0.0, "rise")
            outputs = measure.crossings(t, data["v(fb)"], corner.vdd / 2, "rise")
            counts = division_counts(inputs, outputs, SETTLE_S, COUNTED_PERIODS)
            nbias = float(np.median(data["v(nbias)"][t > SETTLE_S]))
            skew = pair_skew(t, data["v(fb)"], data["v(fbb)"], corner.vdd / 2, SETTLE_S)
            first = outputs[outputs >= SETTLE_S][0] if np.any(outputs >= SETTLE_S) else None
            results[index] = (divides_exactly(counts, ratio, COUNTED_PERIODS), counts, nbias, skew, first)
    return results


def main():
    corner = Corner()
    ratio = int(os.environ.get("DIV_RATIO", str(N_DIV)))
    if ratio not in RATIOS:
        raise SystemExit(f"blocks: DIV_RATIO {ratio} is not one of {sorted(RATIOS)}")
    say(f"corner {corner.name}: divider chain by {ratio} from {FREQUENCIES_GHZ[0]} to {FREQUENCIES_GHZ[-1]} GHz")

    # Find the drive
    amplitude, common_mode = weakest_swing(corner)
    say(f"drive: {amplitude:.3f} V a node around {common_mode:.3f} V through {TANK_RESISTANCE} ohm")

    # Run the list
    results = []
    runs = run_chain(corner, [frequency * 1e9 for frequency in FREQUENCIES_GHZ], amplitude, common_mode, ratio)
    rise_skews, fall_skews = [], []
    for frequency_ghz, (passed, counts, nbias, skew, first) in zip(FREQUENCIES_GHZ, runs):
        counted = "no whole periods" if counts is None else " ".join(str(count) for count in counts)
        pair = "no fb pair" if skew is None else f"fb pair skew {skew[0] * 1e12:.2f} ps rising, {skew[1] * 1e12:.2f} ps falling"
        edge = "" if first is None else f"; first fb edge {first * 1e12:.1f} ps"
        say(f"{frequency_ghz:.1f} GHz: {'pass' if passed else 'FAIL'} (input cycles a period: {counted}; "
            f"nbias {nbias:.3f} V; {pair}{edge})")
        results.append(passed)
        if passed and skew is not None:
            rise_skews.append(skew[0])
            fall_skews.append(skew[1])

    fmax = highest_passing(FREQUENCIES_GHZ, results)
    if fmax == FREQUENCIES_GHZ[-1]:
        say(f"the chain divides at the top of the list; it was not tried above {fmax} GHz")
    print(f"fmax_ghz = {fmax:.2f}")
    # The loop locks on the fb rise, so that edge's skew is the figure that matters
    if rise_skews:
        print(f"fb_skew_ps = {max(rise_skews, key=abs) * 1e12:.2f}")
        print(f"fb_skew_fall_ps = {max(fall_skews, key=abs) * 1e12:.2f}")
    print(f"div_cpu_s = {children_cpu():.1f}")
