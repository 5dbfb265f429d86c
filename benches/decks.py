"""Deck pieces shared by the Gayqo benches."""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

import measure
import rawfile

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
N_DIV = 32
F_OUT = F_REF * N_DIV
STEP = 1 / (F_OUT * 200)
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FINE_BITS = [f"fine{bit}" for bit in range(8)]
BANK_BITS = [f"bank{bit}" for bit in range(4)]
TRIM_BITS = [f"trim{phase}_{bit}" for phase in range(4) for bit in range(4)]
CODE_LINES = ["en", "div_rst_n", *BANK_BITS, *FINE_BITS, "p", *TRIM_BITS]
PLL_PORTS = ["ref_in", "ref_clk", "fb_clk", "early", "clk0", "clk90", "clk180", "clk270", "en", "div_rst_n",
             *BANK_BITS, *FINE_BITS, "p", *TRIM_BITS, "vdd", "0"]



def say(text):
    print(f"blocks: {text}", flush=True)


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        except KeyError as missing:
            raise SystemExit(f"blocks: {missing} is not set; run through signoff (make loop CORNER=tt)") from None
        for path in (self.header, self.netlist, KIT_CELLS):
            if not path.is_file():
                raise SystemExit(f"blocks: {path} is missing")


def ngspice(deck_path, log_path):
    """Run one deck on one thread; any error line or a non-zero exit stops the bench."""
    started = time.process_time()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"blocks: ngspice failed on {deck_path.name} (exit {done.returncode}): "
                         f"{bad[0] if bad else 'see ' + str(log_path)}")
    return time.process_time() - started


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


# Deck pieces
def deck_head(corner, title):
    return "\n".join([
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{KIT_CELLS}"',
        f'.include "{ROOT / "analog/pll_analog.sp"}"',
        f"vdd vdd 0 {corner.vdd}",
        "",
    ])


def reference(corner, first_edge_s):
    """100 MHz reference through a 50 ohm source with 40 ps edges; first_edge_s is the start of its first rise."""
    return "\n".join([
        f"vrefsrc refsrc 0 pulse(0 {corner.vdd} {first_edge_s:.6e} 40p 40p 4.96n 10n)",
        "rrefsrc refsrc ref_in 50",
        "",
    ])


def sampler_loads():
    lines = ["* Sampler clock inputs, one nfet and two pfets with 30 fF of wire each"]
    for phase in ("clk0", "clk90", "clk180", "clk270"):
        lines += [
            f"xsn_{phase} s_{phase} {phase} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15",
            f"xspa_{phase} s_{phase} {phase} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            f"xspb_{phase} s_{phase} {phase} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            f"cw_{phase} {phase} 0 30f",
        ]
    return "\n".join(lines) + "\n"


def pll_instance():
    return "xpll " + " ".join(PLL_PORTS) + " pll_analog\n"


def static_codes(corner, bank, fine, p):
    """Code lines held by sources through 1 kohm, as the logic's drivers would hold them."""
    levels = {"en": 1, "div_rst_n": 1, "p": p}
    levels |= {f"bank{bit}": bank >> bit & 1 for bit in range(4)}
    levels |= {f"fine{bit}": fine >> bit & 1 for bit in range(8)}
    levels |= {f"trim{phase}_{bit}": int(bit == 3) for phase in range(4) for bit in range(4)}
    lines = []
    for name in CODE_LINES:
        lines += [f"vc_{name} cs_{name} 0 {corner.vdd * levels[name]}", f"rc_{name} cs_{name} {name} 1k"]
    return "\n".join(lines) + "\n"



def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return ngspice(deck, folder / f"{name}.log")



def initial_state(run):
    """.ic lines for every node and alter lines for every inductor current at the end of a lock-band run."""
    names, values = rawfile.last_point(run["folder"] / "state.raw")
    ics, alters = [], []
    for name, value in zip(names, values):
        voltage = re.fullmatch(r"v\((.+)\)", name)
        current = re.fullmatch(r"i\((l\..+)\)", name)
        # Body nodes inside the kit's transistors take no .ic, and settle within picoseconds
        if voltage and "#" not in name:
            ics.append(f".ic v({voltage[1]})={value:.9e}")
        elif current:
            alters.append(f"alter @{current[1]}[ic] = {value:.9e}")
    if not alters:
        raise SystemExit("blocks: the state dump holds no inductor current")
    return ics + alters



def quadrature(t, data, prefix=""):
    """Frequency and the delay from I to Q as a phase, I leading Q reading +90 degrees."""
    osc_i = measure.crossings(t, data[f"v({prefix}ip)"] - data[f"v({prefix}in)"], 0.0, "rise")
    osc_q = measure.crossings(t, data[f"v({prefix}qp)"] - data[f"v({prefix}qn)"], 0.0, "rise")
    frequency = measure.frequency(osc_i)
    delays = [float(np.min(osc_q[osc_q > edge] - edge)) for edge in osc_i[:-1] if np.any(osc_q > edge)]
    if not delays:
        raise SystemExit("blocks: no Q edge follows an I edge")
    return frequency, float(np.median(delays)) * frequency * 360.0
