"""Oscillator deck shared by the osc and mode benches."""

import os

import numpy as np

import measure
from decks import sampler_loads

EDGE_S = 50e-12
TANK_NODES = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
# GAYQO_MODE=1 runs the tank decks in the 3.0 GHz mode, for development runs only
MODE = int(os.environ.get("GAYQO_MODE", "0"))


def code_levels(bank, fine, p):
    levels = {f"b{bit}": bank >> bit & 1 for bit in range(4)}
    levels |= {f"d{bit}": fine >> bit & 1 for bit in range(8)}
    return levels | {"p": p, "en": 1, "t3": 1, "t2": 0, "t1": 0, "t0": 0, "m": MODE, "mn": 1 - MODE}


def code_sources(corner, schedule):
    """Code lines through 1 kohm, stepping with 50 ps edges at each (start_s, bank, fine, p) of the schedule."""
    if not schedule or schedule[0][0] != 0:
        raise ValueError("the code schedule must start at time 0")
    names = list(code_levels(0, 0, 0))
    lines = []
    for name in names:
        points = []
        level = None
        for start, bank, fine, p in schedule:
            new = code_levels(bank, fine, p)[name] * corner.vdd
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(start, level), (start + EDGE_S, new)]
            level = new
        if len(points) == 1:
            lines.append(f"vc_{name} cs_{name} 0 {points[0][1]}")
        else:
            pairs = " ".join(f"{time:.6e} {value}" for time, value in points)
            lines.append(f"vc_{name} cs_{name} 0 pwl({pairs})")
        lines.append(f"rc_{name} cs_{name} {name} 1k")
    return lines


# The core between its coils, its tails from the DAC and the DAC's current from the bias
CORE_INSTANCES = [
    "xbias en nbias vdd 0 bias",
    "xcoili ip in vdd coil",
    "xcoilq qp qn vdd coil",
    "xcore ip in qp qn csi csq ti tq b0 b1 b2 b3 m mn vdd 0 qvco_core",
    "xdac csi csq ti tq d0 d1 d2 d3 d4 d5 d6 d7 p nbias vdd 0 fine_dac",
]


def bank_alters(corner, bank):
    """alter lines that move the static bank code lines of an oscillator deck to bank."""
    return [f"alter vc_{name} dc={level * corner.vdd}" for name, level in code_levels(bank, 0, 0).items()
            if name.startswith("b")]


def oscillator_deck(corner, title, schedule, step, stop, save_from, state_lines=(), dump=False, probes=(), options=(),
                    written_only=False, reruns=()):
    """Both tanks with coils, DAC, bias, both CML dividers and the four converters with sampler loads.

    options are extra option lines. With written_only the run keeps only the vectors that it writes.
    reruns are (name, alter lines): each repeats the transient in the same ngspice process after its
    alter lines and writes NAME.txt, which saves the deck's parse (about 8 s) a run.
    """
    if reruns and dump:
        raise ValueError("a deck with reruns writes no state")
    again = []
    for name, alters in reruns:
        again += ["destroy all", *alters,
                  f"tran {step:.6e} {stop:.6e} {save_from:.6e} {step:.6e}" + (" uic" if state_lines else ""),
                  f"wrdata {name}.txt " + " ".join(TANK_NODES)]
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        *code_sources(corner, schedule),
        *CORE_INSTANCES,
        "xdivi ip in divip divin div2 nbias vdd 0 cml_div2",
        "xdivq qp qn divqp divqn divq2 nbias vdd 0 cml_div2",
        "xconvi ip in clk0 clk180 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 nbias vdd 0 cml2cmos",
        "xconvq qp qn clk90 clk270 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 nbias vdd 0 cml2cmos",
        sampler_loads().rstrip("\n"),
        *[line for line in state_lines if line.startswith(".ic")],
        *([] if state_lines else [f".ic v(ip)={corner.vdd + 0.3} v(in)={corner.vdd - 0.3}"]),
        *options,
        *([".save " + " ".join([*TANK_NODES, *probes])] if written_only else []),
        ".control",
        "set num_threads=1",
        *[line for line in state_lines if line.startswith("alter")],
        f"tran {step:.6e} {stop:.6e} {save_from:.6e} {step:.6e}" + (" uic" if state_lines else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tanks.txt " + " ".join(TANK_NODES),
        *([f"wrdata probes.txt {' '.join(probes)}"] if probes else []),
        *again,
        *(["set filetype=binary", "write state.raw"] if dump else []),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_tanks(folder, name="tanks"):
    return measure.read_wrdata(folder / f"{name}.txt", TANK_NODES)


def window(data, start, stop):
    """The samples of data with start <= time < stop."""
    keep = (data["time"] >= start) & (data["time"] < stop)
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"no data between {start:.3e} and {stop:.3e} s")
    return {name: values[keep] for name, values in data.items()}
