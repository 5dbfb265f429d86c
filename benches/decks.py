"""Deck pieces shared by the Gayqo benches."""

import contextlib
import fcntl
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
# KLU and looser absolute tolerances cut the cost of a step, and moved no tank edge by 1 fs over 2 ns
# Some mismatch samples of the whole deck (ff sample 1 in the duty bench's tank run, tt sample 8 in the quad bench's
# probe) stalled in the operating point through every stepping method since the tank converters came in. A shunt of
# 1 Gohm on every node and a gmin of 1e-11 let it converge, against about 3 mS of tank loss.
SOLVER_OPTIONS = ".option klu abstol=1e-10 vntol=1e-5 rshunt=1e9 gmin=1e-11"
# KLU alone changes only the sparse solver. The osc bench's band runs at tt and ss wrote every sample within 1e-10 V of
# the runs without it, the noise budget's tank voltages moved by at most 2e-8 V, and a step took about a fifth less
# CPU (development runs).
KLU_OPTION = ".option klu"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# Benches run side by side share SPICE_SLOTS ngspice runs at once through lock files in SLOT_FOLDER (make osc)
SLOT_FOLDER = ROOT / "build/spice_slots"
SLOT_WAIT_S = 0.5

FINE_BITS = [f"fine{bit}" for bit in range(8)]
BANK_BITS = [f"bank{bit}" for bit in range(4)]
TRIM_BITS = [f"trim{phase}_{bit}" for phase in range(4) for bit in range(4)]
QTRIM_BITS = [f"qtrim{phase}_{bit}" for phase in range(4) for bit in range(4)]
CODE_LINES = ["en", "div_rst_n", *BANK_BITS, *FINE_BITS, "p", *TRIM_BITS, *QTRIM_BITS, "mode"]
PLL_PORTS = ["ref_in", "ref_clk", "fb_clk", "early", "clk0", "clk90", "clk180", "clk270", "en", "div_rst_n",
             *BANK_BITS, *FINE_BITS, "p", *TRIM_BITS, *QTRIM_BITS, "mode", "vdd", "0"]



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
            # Only the duty and dac benches need the corner's temperature
            self.temp = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
        except KeyError as missing:
            raise SystemExit(f"blocks: {missing} is not set; run through signoff (make loop CORNER=tt)") from None
        for path in (self.header, self.netlist, KIT_CELLS):
            if not path.is_file():
                raise SystemExit(f"blocks: {path} is missing")


# ngspice reports these and still exits 0 in batch mode
NGSPICE_FAILURES = re.compile(
    r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|singular matrix|no such command"
    r"|Undefined parameter|Cannot compute substitute|Could not find include file|Unable to open|unknown subckt"
    r"|^\s*meas\S*\s.*\sfailed!|no simulations run")


def failed_lines(text):
    """Lines of an ngspice log that show a failed deck, command or measure."""
    return [line for line in text.splitlines() if NGSPICE_FAILURES.search(line)]


def slot_count(text):
    """The number of shared ngspice slots from SPICE_SLOTS, or None where it is unset or empty."""
    if text is None or not text.strip():
        return None
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise SystemExit(f"blocks: SPICE_SLOTS is {text!r}, not a whole number of at least 1")
    return count


def take_slot(folder, count):
    """One free slot of count in folder, locked and open, or None where every slot is taken."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def spice_slot(count=None, folder=SLOT_FOLDER):
    """Hold a shared slot for one ngspice run, waiting for one to come free; no slot is taken without a count."""
    if count is None:
        count = slot_count(os.environ.get("SPICE_SLOTS"))
    if count is None:
        yield None
        return
    handle = take_slot(folder, count)
    while handle is None:
        time.sleep(SLOT_WAIT_S)
        handle = take_slot(folder, count)
    try:
        yield handle
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def ngspice(deck_path, log_path):
    """Run one deck on one thread and return its CPU seconds; an error line or a non-zero exit stops the bench."""
    with spice_slot(), open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                 cwd=deck_path.parent)
        # Reap the child here so that its own CPU time is known while other runs go on beside it
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = Path(log_path).read_text(errors="replace")
    bad = failed_lines(text)
    if child.returncode != 0 or bad:
        raise SystemExit(f"blocks: ngspice failed on {deck_path.name} (exit {child.returncode}): "
                         f"{bad[0] if bad else 'see ' + str(log_path)}")
    return usage.ru_utime + usage.ru_stime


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


def reference(corner, first_edge_s, period_s=1 / F_REF):
    """Reference through a 50 ohm source with 40 ps edges; first_edge_s is the start of its first rise."""
    if not 1e-9 < period_s < 1e-6:
        raise ValueError(f"period_s: expected a reference period in seconds, got {period_s!r}")
    return "\n".join([
        f"vrefsrc refsrc 0 pulse(0 {corner.vdd} {first_edge_s:.6e} 40p 40p {period_s / 2 - 40e-12:.9e} {period_s:.9e})",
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


def dac_outputs():
    """The DAC's instance line in pll_analog and its output nets, the I coupling tail first."""
    text = (ROOT / "analog/pll_analog.sp").read_text()
    instance = next((line for line in text.splitlines() if line.startswith("xdac ")), None)
    if instance is None:
        raise SystemExit("blocks: analog/pll_analog.sp has no xdac instance")
    outputs = [net for net in instance.split()[1:-1] if not net.endswith("_b") and net not in ("nbias", "vdd", "vss")]
    if not outputs:
        raise SystemExit(f"blocks: the DAC instance has no output net: {instance}")
    return instance, outputs


def pll_instance():
    return "xpll " + " ".join(PLL_PORTS) + " pll_analog\n"


def static_codes(corner, bank, fine, p, fine_steps=(), trims=(8, 8, 8, 8), qtrims=(8, 8, 8, 8), mode=0):
    """Code lines held by sources through 1 kohm, as the logic's drivers would hold them.

    fine_steps = [(code, time, edge), ...] moves the fine lines to each code at its time, over its edge, in
    order of time. trims and qtrims are the duty and quadrature trim codes of clk0, clk90, clk180 and clk270, and
    mode is 1 in the 3.0 GHz mode.
    """
    levels = {"en": 1, "div_rst_n": 1, "p": p}
    levels |= {f"bank{bit}": bank >> bit & 1 for bit in range(4)}
    levels |= {f"fine{bit}": fine >> bit & 1 for bit in range(8)}
    levels |= {f"trim{phase}_{bit}": trims[phase] >> bit & 1 for phase in range(4) for bit in range(4)}
    levels |= {f"qtrim{phase}_{bit}": qtrims[phase] >> bit & 1 for phase in range(4) for bit in range(4)}
    levels["mode"] = mode
    times = [time for _, time, _ in fine_steps]
    if any(later <= earlier + edge for (_, earlier, edge), later in zip(fine_steps, times[1:])):
        raise ValueError(f"fine code steps overlap or are out of order at {times}")
    lines = []
    for name in CODE_LINES:
        source = f"{corner.vdd * levels[name]}"
        if fine_steps and name.startswith("fine"):
            level, points = source, ["0", source]
            for code, time, edge in fine_steps:
                high = (code >> int(name[4:]) & 1) * corner.vdd
                points += [f"{time:.6e}", level, f"{time + edge:.6e}", f"{high}"]
                level = f"{high}"
            source = f"pwl({' '.join(points)})"
        lines += [f"vc_{name} cs_{name} 0 {source}", f"rc_{name} cs_{name} {name} 1k"]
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
        # Body nodes inside the kit's transistors take no .ic and start at 0 V, which upsets the converters' duty
        # by up to 0.2 % for a few ns after the start, so a bench reads later than that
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


# DAC currents at the lock code
def bias_state(state_lines):
    """The bias block's and the DAC's node voltages from a lock-band state, named as at the top of a deck."""
    found = {}
    for line in state_lines:
        match = re.fullmatch(r"\.ic v\(xpll\.((?:xbias\.|xdac\.)?[\w.]+)\)=(\S+)", line)
        if match and (match[1].startswith(("xbias.", "xdac.")) or match[1] == "nbias"):
            found[match[1]] = float(match[2])
    if "nbias" not in found or not any(name.startswith("xbias.") for name in found):
        raise SystemExit("blocks: the state dump lacks the bias block's nodes")
    return found


def dac_lines(tails):
    """The DAC as wired in pll_analog, its outputs held at their mean lock-band voltages by sources."""
    instance, outputs = dac_outputs()
    fields = instance.split()
    nets = ["0" if net == "vss" else net for net in fields[1:-1]]
    return [" ".join([fields[0], *nets, fields[-1]]),
            *[f"vhold_{net} {net} 0 {tails[net]:.4f}" for net in outputs]], outputs[0]


def dac_alone(corner, title, bias, code, p_level):
    """Head of a deck with the DAC and the bias block alone, the fine code a parameter driving its buffered lines."""
    return [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        "xbias en nbias vdd 0 bias",
        # A beta multiplier has a second, dead operating point, so the solution starts from the lock-band state
        *[f".nodeset v({name})={value:.6e}" for name, value in bias.items() if not name.startswith("xdac.")],
        f".param code={code} pcell=0",
        *[f"vd{bit} fine{bit}_b 0 {{{corner.vdd}*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
          for bit in range(8)],
        f"vp p_b 0 {p_level}",
    ]


def dac_weight(corner, tails, bias, code, name="dac"):
    """DAC currents at a code, the next code and the code with p, with the real bias block at its lock-band state."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    instance, control = dac_lines(tails)
    lines = [
        *dac_alone(corner, "Gayqo fine DAC currents around the lock code", bias, code, "{pcell*%s}" % corner.vdd),
        *instance,
        ".control",
        "set num_threads=1",
        "op", f"print i(vhold_{control})",
        f"alterparam code={code + 1}", "reset", "op", f"print i(vhold_{control})",
        f"alterparam code={code}", "alterparam pcell=1", "reset", "op", f"print i(vhold_{control})",
        ".endc",
        ".end",
    ]
    run_deck(folder, "dac", "\n".join(lines) + "\n")
    found = [-float(value) for value in re.findall(rf"^i\(vhold_{control}\)\s*=\s*(\S+)", (folder / "dac.log").read_text(), re.M)]
    if len(found) != 3:
        raise SystemExit(f"blocks: the DAC run printed {len(found)} currents, not 3")
    values = {"code": code, "low": found[0], "step": found[1] - found[0], "pw": found[2] - found[0]}
    if not values["step"] > 0 or not values["pw"] > 0:
        raise SystemExit(f"blocks: DAC steps into {control} are not positive: {values}")
    return values["pw"] / values["step"], values
