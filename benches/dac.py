"""Gayqo dac bench: the fine DAC's static transfer over all 256 codes, at DC.

The DAC and the bias block run alone. Each tail output is held by a source at a fixed voltage, near the
mean voltage of that tail in the loop bench's lock band over the three corners, and the current into each
source is read at every code. The cascodes keep the cells' sum nodes off the tail nodes, so the currents
hardly depend on the held voltages.
"""

import numpy as np

from decks import Corner, children_cpu, run_deck, say

CODES = 256
# Held tail voltages: the lock band's mean tail voltages span 0.73 to 0.98 V on the coupling side and
# 0.87 to 1.10 V on the core side over ss, tt and ff.
HELD_V = {"csi": 0.8, "csq": 0.8, "ti": 1.0, "tq": 1.0}
# Design full scale of a tank's coupling tail: 255 LSB cells of 6 uA
DESIGN_SPAN_A = 255 * 6e-6
# At -40 C plain Newton fails at every code of the sweep, even from the solution of the same code, and each
# code then steps gmin. Below this temperature the sweep goes straight to gmin stepping (option noopiter),
# which left every current at ff bit for bit the same and took the bench from 124 s to 47 s of CPU. At 27 C
# plain Newton converges in about 14 iterations a code, and going straight to stepping took 22 s against 9 s.
NOOPITER_BELOW_C = 0


# Measurements
def transfer(currents):
    """Span, LSB, DNL and INL of one output's currents over codes 0, 1, ... in order.

    The LSB is the end-point step, span / (codes - 1); DNL(k) is the step from code k to k + 1 in LSB, less 1;
    INL(k) is the distance of code k from the end-point line in LSB.
    """
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError(f"expected one current a code for at least 3 codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a current is not finite")
    span = values[-1] - values[0]
    if span == 0:
        raise ValueError("the output does not move from the first code to the last")
    lsb = span / (values.size - 1)
    dnl = np.diff(values) / lsb - 1
    inl = (values - values[0]) / lsb - np.arange(values.size)
    return {"span": float(span), "lsb": float(lsb), "dnl": dnl, "inl": inl}


def worst(values):
    """The value of largest magnitude, with its sign and index; the first of equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected a non-empty list of finite values")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def span_extremes(spans):
    """Least and largest of the tanks' coupling-tail spans, from a dict of output name to span."""
    values = [float(value) for value in spans.values()]
    if not values or not all(np.isfinite(values)):
        raise ValueError("expected at least one finite span")
    return min(values), max(values)


def read_currents(text, outputs, codes):
    """Currents into each held output at codes 0 to codes - 1, from the deck's wrdata file.

    The file has a header of vector names and one row a code, each vector beside its own copy of the swept
    code. A held source's current flows from its + node through it, so the current into the DAC's output is
    its negative. Every code must come once, in order, and every output must be there.
    """
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("the DAC sweep wrote no lines")
    names = rows[0]
    wanted = [f"i(vhold_{net})" for net in outputs]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise ValueError(f"the DAC sweep has no column {missing[0]}")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"an unreadable line in the DAC sweep: {error}") from None
    if table.ndim != 2 or table.shape != (codes, len(names)):
        raise ValueError(f"the DAC sweep has {len(rows) - 1} rows of {table.shape[-1] if table.ndim == 2 else 0} "
                         f"values, not {codes} rows of {len(names)}")
    if not np.all(np.isfinite(table)):
        raise ValueError("a value of the DAC sweep is not finite")
    sweeps = [index for index, name in enumerate(names) if name in ("v-sweep", "v(code)")]
    if not sweeps or any(not np.array_equal(table[:, index], np.arange(codes)) for index in sweeps):
        raise ValueError(f"the DAC sweep does not step the code from 0 to {codes - 1} in order")
    return {net: -table[:, names.index(f"i(vhold_{net})")] for net in outputs}


# Deck
def sweep_options(temperature):
    """Solver options of the sweep at a temperature in C (None where the corner does not give one)."""
    if temperature is None:
        return []
    if not np.isfinite(temperature):
        raise ValueError(f"temperature {temperature!r} is not a number")
    return [".option noopiter"] if temperature < NOOPITER_BELOW_C else []


def dac_deck(corner, instance, outputs):
    """One DC sweep of a code source from 0 to 255; each code line is a bit of it, at 0 or the supply."""
    lines = [
        "* Gayqo fine DAC, static transfer over every code",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        "xbias en nbias vdd 0 bias",
        *[f"vhold_{net} {net} 0 {HELD_V[net]}" for net in outputs],
        "vcode code 0 0",
        # The half code keeps floor() off its steps at the swept integers
        *[f"bd{bit} fine{bit}_b 0 v={corner.vdd}*(floor((v(code)+0.5)/{2 ** bit})"
          f"-2*floor((v(code)+0.5)/{2 ** (bit + 1)}))" for bit in range(8)],
        "vp p_b 0 0",
        "vvss vss 0 0",
        instance,
        *sweep_options(corner.temp),
        ".control",
        "set num_threads=1",
        f"dc vcode 0 {CODES - 1} 1",
        "set wr_vecnames",
        "wrdata dac.txt " + " ".join(f"i(vhold_{net})" for net in outputs),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def dac_instance():
    """The DAC's instance line in the analog top level, with its held outputs."""
    from decks import dac_outputs
    instance, outputs = dac_outputs()
    missing = [net for net in outputs if net not in HELD_V]
    if missing:
        raise SystemExit(f"blocks: no held voltage for the DAC outputs {missing}")
    return instance, outputs


def main():
    corner = Corner()
    instance, outputs = dac_instance()
    say(f"corner {corner.name}: fine DAC alone at DC, codes 0 to {CODES - 1}, outputs held at "
        + ", ".join(f"{net} {HELD_V[net]} V" for net in outputs))
    folder = corner.folder / "dac"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "dac", dac_deck(corner, instance, outputs))
    try:
        currents = read_currents((folder / "dac.txt").read_text(errors="replace"), outputs, CODES)
    except ValueError as error:
        raise SystemExit(f"blocks: {error}") from None

    # Each tank's coupling and core tails move by the same cells in opposite directions
    spans, dnls, inls = {}, {}, {}
    for net in outputs:
        law = transfer(currents[net])
        sign = 1 if net.startswith("cs") else -1
        spans[net] = sign * law["span"]
        dnls[net] = worst(law["dnl"])
        inls[net] = worst(law["inl"])
        total = currents[net][0], currents[net][-1]
        say(f"{net}: {total[0] * 1e3:.4f} mA at code 0, {total[1] * 1e3:.4f} mA at code {CODES - 1}, "
            f"span {law['span'] * 1e3:+.4f} mA, worst DNL {dnls[net][0]:+.3f} LSB at step {dnls[net][1]} to "
            f"{dnls[net][1] + 1}, worst INL {inls[net][0]:+.3f} LSB at code {inls[net][1]}")
    for tank in ("i", "q"):
        coupling, core = currents[f"cs{tank}"], currents[f"t{tank}"]
        drift = np.ptp(coupling + core)
        say(f"tank {tank.upper()}: coupling plus core tail {np.mean(coupling + core) * 1e3:.4f} mA, "
            f"moving by {drift * 1e6:.2f} uA over the codes")

    # Coupling-side spans against the design's 255 cells of 6 uA
    low, high = span_extremes({net: spans[net] for net in outputs if net.startswith("cs")})
    worst_dnl = worst([dnls[net][0] for net in outputs])[0]
    worst_inl = worst([inls[net][0] for net in outputs])[0]
    say(f"design span {DESIGN_SPAN_A * 1e3:.3f} mA a tank")
    print(f"span_low_ma = {low * 1e3:.4f}")
    print(f"span_high_ma = {high * 1e3:.4f}")
    print(f"dnl_lsb = {worst_dnl:.3f}")
    print(f"inl_lsb = {worst_inl:.3f}")
    print(f"dac_cpu_s = {children_cpu():.1f}")
