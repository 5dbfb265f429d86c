"""Gayqo mode bench: the tanks started in the other quadrature mode."""

import re

import measure
from decks import STEP, Corner, children_cpu, initial_state, quadrature, run_deck, say


# Mode start
TANK_SWAP = [("qp", "qn"), ("xcoilq.a1", "xcoilq.b1"), ("xcoilq.s1", "xcoilq.s2"), ("xcore.gqp", "xcore.gqn"),
             *[(f"xcore.xbq.b{bit}a", f"xcore.xbq.b{bit}b") for bit in range(4)],
             *[(f"xcore.xbq.b{bit}p{stage}", f"xcore.xbq.b{bit}n{stage}")
               for bit, stages in ((0, 6), (1, 3), (2, 3), (3, 3)) for stage in range(1, stages)]]
MODE_BANK = 15
MODE_FINE = 0


def mode_deck(corner, title, stop, save_from, state_lines=(), dump=False):
    """Both tanks with their real loads and the DAC and bias, codes held by sources."""
    codes = {f"b{bit}": MODE_BANK >> bit & 1 for bit in range(4)} | {f"d{bit}": MODE_FINE >> bit & 1 for bit in range(8)}
    codes |= {"p": 0, "en": 1, "t3": 1, "t2": 0, "t1": 0, "t0": 0}
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        *[f"v{name} {name} 0 {corner.vdd * level}" for name, level in codes.items()],
        "xbias en nbias vdd 0 bias",
        "xcoili ip in vdd coil",
        "xcoilq qp qn vdd coil",
        "xcore ip in qp qn csi csq b0 b1 b2 b3 nbias vdd 0 qvco_core",
        "xdac csi csq d0 d1 d2 d3 d4 d5 d6 d7 p nbias vdd 0 fine_dac",
        "xdivi ip in divip divin div2 nbias vdd 0 cml_div2",
        "xdivq qp qn divqp divqn divq2 nbias vdd 0 cml_div2",
        *[f"xclk{name} {a} {b} clk{name} t0 t1 t2 t3 nbias vdd 0 cml2cmos"
          for name, a, b in (("0", "ip", "in"), ("90", "qp", "qn"), ("180", "in", "ip"), ("270", "qn", "qp"))],
        *[f"cl{name} clk{name} 0 40f" for name in ("0", "90", "180", "270")],
        *[line for line in state_lines if line.startswith(".ic")],
        *([] if state_lines else [f".ic v(ip)={corner.vdd + 0.3} v(in)={corner.vdd - 0.3}"]),
        ".control",
        "set num_threads=1",
        *[line for line in state_lines if line.startswith("alter")],
        f"tran {STEP:.6e} {stop:.6e} {save_from:.6e} {STEP:.6e}" + (" uic" if state_lines else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tanks.txt v(ip) v(in) v(qp) v(qn)",
        *(["set filetype=binary", "write state.raw"] if dump else []),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)



def swapped(state_lines):
    """The same state with the Q tank mirrored, which puts Q 90 degrees ahead of I: the other mode."""
    partner = {}
    for first, second in TANK_SWAP:
        partner[first], partner[second] = second, first
    values = {}
    for line in state_lines:
        found = re.match(r"\.ic v\(([^)]+)\)=(\S+)$", line)
        if found:
            values[found[1]] = found[2]
    for first, second in TANK_SWAP:
        if first not in values or second not in values:
            raise SystemExit(f"blocks: the state dump lacks {first} or {second}")
    out = []
    for line in state_lines:
        found = re.match(r"\.ic v\(([^)]+)\)=(\S+)$", line)
        if found and found[1] in partner:
            out.append(f".ic v({found[1]})={values[partner[found[1]]]}")
        elif "@l.xcoilq.l1[ic]" in line:
            out.append(line.replace("@l.xcoilq.l1[ic]", "@l.xcoilq.l2[ic]"))
        elif "@l.xcoilq.l2[ic]" in line:
            out.append(line.replace("@l.xcoilq.l2[ic]", "@l.xcoilq.l1[ic]"))
        else:
            out.append(line)
    return out


def main():
    corner = Corner()
    say(f"corner {corner.name}: bank {MODE_BANK}, fine {MODE_FINE}, the weakest coupling and the lossiest bank")
    folder = corner.folder / "wanted"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "tanks", mode_deck(corner, "Gayqo tanks settling in the wanted mode", 25e-9, 20e-9, dump=True))
    data = measure.read_wrdata(folder / "tanks.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)"])
    frequency, settled_lead = quadrature(data["time"], data)
    say(f"wanted mode: {frequency / 1e9:.4f} GHz, I leads Q by {settled_lead:.1f} deg")

    state = swapped(initial_state({"folder": folder}))
    folder = corner.folder / "other"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "tanks", mode_deck(corner, "Gayqo tanks started in the other mode", 40e-9, 0, state))
    data = measure.read_wrdata(folder / "tanks.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)"])
    t = data["time"]
    first = {name: values[t < 1.5e-9] for name, values in data.items()}
    last = {name: values[t > 35e-9] for name, values in data.items()}
    _, start_lead = quadrature(first["time"], first)
    frequency, end_lead = quadrature(last["time"], last)
    say(f"other mode at the start: I leads Q by {start_lead:.1f} deg; after 35 ns: {end_lead:.1f} deg at {frequency / 1e9:.4f} GHz")
    print(f"start_lead_deg = {start_lead:.2f}")
    print(f"lead_deg = {end_lead:.2f}")
    print(f"mode_cpu_s = {children_cpu():.1f}")
