"""Gayqo model bench: block runs that feed the model's fit."""

import re

import numpy as np

import measure
from decks import F_OUT, FINE_BITS, ROOT, SOLVER_OPTIONS, STEP, deck_head, quadrature, run_deck, sampler_loads, static_codes

# The end banks at three codes give the fit; the middle bank checks that 1/f^2 is straight in the bank code
FIT_RUNS = ((0, 0), (0, 128), (0, 255), (15, 0), (15, 128), (15, 255), (8, 128))
# Each group is one ngspice process, which parses the deck once (about 8 s) for its runs
FIT_GROUPS = (FIT_RUNS[:3], FIT_RUNS[3:6], FIT_RUNS[6:])
OSC_SETTLE_S = 4.8e-9
OSC_WINDOW_S = 1.2e-9
BIAS_STEP = 0.25e-9
# The cold start's bias run: at ss the bias and tails settle about 208 ns after en (hand run of the ss deck)
BIAS_STOP_S = 300e-9
COLD_STEP = 1 / (F_OUT * 10)
COLD_EN_S = 5e-9
COLD_STOP_S = 52e-9
COLD_BANK = 8
COLD_FINE = 128
DIVIDER_STEP = 1 / (F_OUT * 100)
DIVIDER_FREQUENCIES = (3.2e9, 2.9e9, 2.6e9)
DIVIDER_RELEASE_S = 4e-9
RESOLVE_SPREAD_S = 30e-12
DIVIDER_STOP_S = 12e-9
DETECTOR_STEP = 1e-12
# A shorter coarse sweep moves the fine sweep's centre by some femtoseconds through the median of the pins, and the
# loop model's figures move with the offset, so every coarse skew stays
COARSE_SKEWS_S = np.arange(-150e-12, 150.1e-12, 15e-12)
BUFFER_GUESS_S = 110e-12
DIVIDER_STAGE_GUESS_S = 150e-12
FINE_SPAN_S = 6e-12
FINE_SKEWS = 13
# Parallel loss of one tank at Q = 10 and 3 nH, and kT at 300 K: the noise only seeds the start-up
TANK_RESISTANCE = 600.0
THERMAL_ENERGY_J = 1.380649e-23 * 300.0
NOISE_STEP_S = COLD_STEP

OSC_PORTS = ["ref_in", "ref_clk", "fb_clk", "early", "clk0", "clk90", "clk180", "clk270", "en", "div_rst_n",
             *[f"bank{bit}" for bit in range(4)], *FINE_BITS, "p",
             *[f"trim{phase}_{bit}" for phase in range(4) for bit in range(4)],
             *[f"qtrim{phase}_{bit}" for phase in range(4) for bit in range(4)], "mode", "vdd", "vss"]


# Oscillator deck
def oscillator_subckt(drop_converters=False):
    """pll_analog with each static code-line buffer replaced by a wire, read from analog/pll_analog.sp.

    The buffers only hold static levels in these runs and cost more CPU than the tanks, so they are left
    out; every block and every load on the tanks stays as wired in pll_analog.
    """
    text = (ROOT / "analog/pll_analog.sp").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt pll_analog "))
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise SystemExit("blocks: analog/pll_analog.sp has no pll_analog subcircuit") from None
    ports = lines[start].split()[2:]
    if ports != OSC_PORTS:
        raise SystemExit(f"blocks: pll_analog ports changed: {ports}")
    body, replaced = [], 0
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[-1] == "sky130_fd_sc_hd__buf_2" and fields[0].lower().startswith("xb_"):
            body.append(f"rwire_{fields[0][3:]} {fields[1]} {fields[6]} 1")
            replaced += 1
        elif drop_converters and fields and fields[-1] == "cml2cmos":
            continue
        else:
            body.append(line)
    if replaced < 20:
        raise SystemExit(f"blocks: only {replaced} code-line buffers found in pll_analog")
    return "\n".join([".subckt gayqo_osc " + " ".join(OSC_PORTS), *body, ".ends gayqo_osc", ""])


def osc_instance():
    return "xpll " + " ".join(OSC_PORTS[:-1]) + " 0 gayqo_osc\n"


def dac_instance():
    """The DAC's instance line in pll_analog and its nets that are neither code lines nor bias or supply."""
    instance = next((line for line in oscillator_subckt().splitlines() if line.startswith("xdac ")), None)
    if instance is None:
        raise SystemExit("blocks: pll_analog has no xdac instance")
    nets = instance.split()[1:-1]
    outputs = [net for net in nets if not net.endswith("_b") and net not in ("nbias", "vdd", "vss")]
    if not outputs:
        raise SystemExit(f"blocks: the DAC instance has no output net: {instance}")
    return instance, outputs


def code_alters(corner, bank, fine):
    """alter lines that move the static bank and fine code lines of static_codes to bank and fine."""
    levels = {f"bank{bit}": bank >> bit & 1 for bit in range(4)} | {f"fine{bit}": fine >> bit & 1 for bit in range(8)}
    return [f"alter vc_{name} dc={corner.vdd * level}" for name, level in levels.items()]


def osc_deck(corner, runs, outputs, p=0):
    """The oscillator at each (bank, fine) of runs, one transient after another in one ngspice process."""
    stop = OSC_SETTLE_S + OSC_WINDOW_S
    probes = "v(xpll.ip) v(xpll.in) v(xpll.qp) v(xpll.qn) " + " ".join(f"v(xpll.{net})" for net in outputs)
    (bank, fine), later = runs[0], runs[1:]
    listed = ", ".join(f"bank {run_bank} fine {run_fine}" for run_bank, run_fine in runs)
    body = deck_head(corner, f"Gayqo model fit, oscillator at {listed}, p {p}")
    body += oscillator_subckt() + osc_instance() + sampler_loads() + static_codes(corner, bank, fine, p)
    transient = f"tran {STEP:.6e} {stop:.6e} {OSC_SETTLE_S:.6e} {STEP:.6e}"
    again = []
    for run_bank, run_fine in later:
        again += ["destroy all", *code_alters(corner, run_bank, run_fine), transient,
                  f"wrdata {osc_name(run_bank, run_fine)}.txt {probes}"]
    body += "\n".join([
        "vrefsrc refsrc 0 0",
        "rrefsrc refsrc ref_in 50",
        f".ic v(xpll.ip)={corner.vdd + 0.3} v(xpll.in)={corner.vdd - 0.3}",
        SOLVER_OPTIONS,
        f".save {probes}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        transient,
        f"wrdata {osc_name(bank, fine)}.txt {probes}",
        *again,
        ".endc",
        ".end",
        "",
    ])
    return body


def osc_name(bank, fine):
    return f"osc_b{bank}_f{fine}"


def run_osc(corner, runs):
    """Frequency, lead and the DAC's mean output voltages of each (bank, fine) of runs, from one ngspice process."""
    folder = corner.folder / osc_name(*runs[0])
    folder.mkdir(parents=True, exist_ok=True)
    outputs = dac_instance()[1]
    cpu = run_deck(folder, "osc", osc_deck(corner, runs, outputs))
    results = []
    for bank, fine in runs:
        data = measure.read_wrdata(folder / f"{osc_name(bank, fine)}.txt",
                                   ["v(xpll.ip)", "v(xpll.in)", "v(xpll.qp)", "v(xpll.qn)",
                                    *[f"v(xpll.{net})" for net in outputs]])
        frequency, lead = quadrature(data["time"], data, "xpll.")
        voltages = {net: float(np.mean(data[f"v(xpll.{net})"])) for net in outputs}
        results.append({"bank": bank, "fine": fine, "frequency": frequency, "lead_deg": lead, "voltages": voltages})
    return results, cpu


# Cold start
def cold_bias_deck(corner):
    """en rises on the idle loop with no seed; the tanks start only from the solver's own residue, if at all."""
    body = deck_head(corner, "Gayqo model fit, cold start: bias and tails after en")
    body += oscillator_subckt(drop_converters=True) + osc_instance()
    codes = static_codes(corner, COLD_BANK, COLD_FINE, 0).splitlines()
    codes = [line for line in codes if not re.match(r"(vc|rc)_en\b", line)]
    body += "\n".join([
        *codes,
        f"vensrc ensrc 0 pwl(0 0 {COLD_EN_S:.6e} 0 {COLD_EN_S + 100e-12:.6e} {corner.vdd})",
        "rensrc ensrc en 1k",
        "vrefsrc refsrc 0 0",
        "rrefsrc refsrc ref_in 50",
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {BIAS_STEP:.6e} {BIAS_STOP_S:.6e} 0 {BIAS_STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata bias.txt v(en) v(xpll.nbias) v(fb_clk)",
        "set filetype=binary",
        "write state.raw",
        ".endc",
        ".end",
        "",
    ])
    return body


def cold_osc_deck(corner, state_lines):
    """From the settled bias, the tank's own thermal noise, from a seeded source, starts the oscillation."""
    noise = np.sqrt(4 * THERMAL_ENERGY_J / TANK_RESISTANCE / (2 * NOISE_STEP_S))
    body = deck_head(corner, "Gayqo model fit, cold start: oscillation from noise to a stable fb")
    body += oscillator_subckt(drop_converters=True) + osc_instance()
    codes = static_codes(corner, COLD_BANK, COLD_FINE, 0)
    body += codes + "\n".join([
        "vrefsrc refsrc 0 0",
        "rrefsrc refsrc ref_in 50",
        # Thermal noise of the tank loss, 4kT/R over the source's bandwidth, in place of the silicon's own
        f"inoisei xpll.ip xpll.in dc 0 trrandom(2 {NOISE_STEP_S:.4e} 0 {noise:.4e} 0)",
        f"inoiseq xpll.qp xpll.qn dc 0 trrandom(2 {NOISE_STEP_S:.4e} 0 {noise:.4e} 0)",
        *[line for line in state_lines if line.startswith(".ic") and "cs_" not in line and "ensrc" not in line],
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        "setseed 1",
        *[line for line in state_lines if line.startswith("alter")],
        f"tran {COLD_STEP:.6e} {COLD_STOP_S:.6e} 0 {COLD_STEP:.6e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata cold.txt v(fb_clk)",
        ".endc",
        ".end",
        "",
    ])
    return body


def settle_time(t, v, start, tolerance=0.01):
    """Time from start until v last leaves a band of tolerance around its final value."""
    final = float(v[-1])
    outside = np.flatnonzero((np.abs(v - final) > tolerance * abs(final)) & (t >= start))
    if not len(outside):
        return 0.0
    settled = float(t[outside[-1] + 1])
    if t[-1] - settled < 0.1 * (t[-1] - start):
        raise ValueError("the value has not settled by the end of the run")
    return settled - start


def stable_fb(t, fb, vdd, start=0.0, stable_periods=3, tolerance=0.01):
    """Time from start to the first fb rise of a run of periods that stay within tolerance of the final one."""
    rises = measure.crossings(t, fb, vdd / 2, "rise")
    rises = rises[rises > start]
    if len(rises) < stable_periods + 2:
        raise ValueError(f"only {len(rises)} fb rises after the start")
    periods = np.diff(rises)
    final = float(np.median(periods[-stable_periods:]))
    good = np.abs(periods / final - 1.0) <= tolerance
    for index in range(len(good) - stable_periods + 1):
        if good[index:].all():
            return float(rises[index] - start), final
    raise ValueError("fb never settles to a stable period")


# Divider delay
def divider_deck(corner, f_in):
    """The CML divider and the TSPC chain on a tank-like sine, fb loaded by the detector, reset released once."""
    swing = 0.4
    body = deck_head(corner, f"Gayqo model fit, divider delay at {f_in / 1e9:.2f} GHz")
    body += "\n".join([
        "ven en 0 {0}".format(corner.vdd),
        "xbias en nbias vdd 0 bias",
        f"vclkp clkpsrc 0 sin({corner.vdd} {swing / 2} {f_in:.6e})",
        f"vclkn clknsrc 0 sin({corner.vdd} {-swing / 2} {f_in:.6e})",
        "rclkp clkpsrc clkp 50",
        "rclkn clknsrc clkn 50",
        "xdiv clkp clkn divp divn div2 nbias vdd 0 cml_div2",
        f"vrst rstsrc 0 pwl(0 0 {DIVIDER_RELEASE_S:.6e} 0 {DIVIDER_RELEASE_S + 50e-12:.6e} {corner.vdd})",
        "rrst rstsrc rstn 1k",
        "xdiv4 div2 div4 div4b rstn vdd 0 tspc_div2",
        "xdiv8 div4 div8 div8b rstn vdd 0 tspc_div2",
        "xdiv16 div8 div16 div16b rstn vdd 0 tspc_div2",
        "xdiv32 div16 fb fbb rstn vdd 0 tspc_div2",
        "vck cksrc 0 0",
        "rck cksrc ck 1k",
        "xbbpd ck fb fbb early late vdd 0 bbpd",
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {DIVIDER_STEP:.6e} {DIVIDER_STOP_S:.6e} 0 {DIVIDER_STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata divider.txt v(clkp) v(clkn) v(div2) v(div4) v(rstn) v(fb)",
        ".endc",
        ".end",
        "",
    ])
    return body


def divider_delay(t, clkp, clkn, div2, div4, rstn, fb, vdd, f_in):
    """Delay from the input's rising zero crossing to div2's rise, modulo one input period, and the chain's.

    The TSPC stages are all reset low, so the div2 rise that first clocks div4 after the release clocks
    every stage, and fb rises the chain's delay after it. One stage is faster than a div2 period, so
    that div2 rise is the last one before div4's first rise. The CML divider has no reset, so its own
    delay is only known modulo one input period here; resolve_delay() takes it from runs at several
    input frequencies.
    """
    release = measure.crossings(t, rstn, 0.1 * vdd, "rise")
    if not len(release):
        raise ValueError("the divider reset is never released")
    div_rises = measure.crossings(t, div2, vdd / 2, "rise")
    div4_rises = measure.crossings(t, div4, vdd / 2, "rise")
    fb_rises = measure.crossings(t, fb, vdd / 2, "rise")
    div4_after = div4_rises[div4_rises > release[0]]
    fb_after = fb_rises[fb_rises > release[0]]
    if not len(div4_after) or not len(fb_after):
        raise ValueError("no div4 or fb rise after the release")
    clocking = div_rises[div_rises < div4_after[0]]
    if not len(clocking):
        raise ValueError("no div2 rise before div4's first rise")
    chain = float(fb_after[0] - clocking[-1])
    if not 0 < chain < 16 / f_in:
        raise ValueError(f"fb rose {chain:.3e} s after div2, outside one half period")
    inputs = measure.crossings(t, clkp - clkn, 0.0, "rise")
    delays = []
    for rise in div_rises:
        before = inputs[inputs < rise]
        if len(before):
            delays.append(rise - before[-1])
    if not delays:
        raise ValueError("no input crossing before a div2 rise")
    return float(np.median(delays)), chain


def resolve_delay(residuals, most_periods=2):
    """The one delay that fits every residual, given as {input frequency: delay modulo its period}.

    Each candidate adds whole periods at the first frequency; the other frequencies take their nearest
    candidate, and the candidate with the least spread wins.
    """
    if len(residuals) < 2:
        raise ValueError("resolve_delay needs two or more input frequencies")
    items = sorted(residuals.items())
    best = None
    for whole in range(most_periods + 1):
        candidate = items[0][1] + whole / items[0][0]
        values = [candidate]
        for frequency, residual in items[1:]:
            count = round((candidate - residual) * frequency)
            values.append(residual + max(count, 0) / frequency)
        spread = max(values) - min(values)
        if best is None or spread < best[0]:
            best = (spread, float(np.mean(values)))
    spread, delay = best
    if spread > RESOLVE_SPREAD_S:
        raise ValueError(f"the residuals {residuals} fit no single delay (spread {spread:.3e} s)")
    return delay, spread


# Detector offset
def detector_deck(corner, skews, name):
    """Reference through the kit's clock buffer, fb and its complement from the last divider stage.

    The detector's turning point moves by several picoseconds with the shape of the fb edges, so fb and
    fb_clkb come from a tspc_div2, clocked at 200 MHz through 200 ohm. Cycle k places fb's rise about
    skews[k] after the buffered reference edge; the skews at the pins are read back.
    """
    period = 10e-9
    first = 5e-9
    ref = ["0 0"]
    clock = ["0 0"]
    for k, skew in enumerate(skews):
        edge = first + k * period
        ref += [f"{edge:.6e} 0", f"{edge + 40e-12:.6e} {corner.vdd}", f"{edge + period / 2:.6e} {corner.vdd}",
                f"{edge + period / 2 + 40e-12:.6e} 0"]

        # Rise the stage's clock for fb's rise, and again half a period later for its fall
        rise = edge + 20e-12 + BUFFER_GUESS_S + skew - DIVIDER_STAGE_GUESS_S
        for start in (rise, rise + period / 2):
            clock += [f"{start - 15e-12:.6e} 0", f"{start + 15e-12:.6e} {corner.vdd}",
                      f"{start + period / 4 - 15e-12:.6e} {corner.vdd}", f"{start + period / 4 + 15e-12:.6e} 0"]
    stop = first + len(skews) * period
    body = deck_head(corner, f"Gayqo model fit, detector offset ({name})")
    body += "\n".join([
        f"vrefsrc refsrc 0 pwl({' '.join(ref)})",
        "rrefsrc refsrc ref_in 50",
        "xrefbuf ref_in 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4",
        f"vclocksrc clocksrc 0 pwl({' '.join(clock)})",
        "rclock clocksrc div16 200",
        # Release the stage with fb low, so the first clock rise raises fb
        f"vrst rstn 0 pwl(0 0 {first / 2:.6e} 0 {first / 2 + 50e-12:.6e} {corner.vdd})",
        "xdiv32 div16 fb fbb rstn vdd 0 tspc_div2",
        "xbbpd ck fb fbb early late vdd 0 bbpd",
        "cearly early 0 5f",
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        # Step as the loop decks do, since the divider's own edges set the turning point
        f"tran {DETECTOR_STEP:.6e} {stop:.6e} 0 {STEP:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata detector.txt v(ck) v(fb) v(early)",
        ".endc",
        ".end",
        "",
    ])
    return body


def detector_decisions(t, ck, fb, early, vdd):
    """Skew of fb after ck at the pins, the decision and the clock-to-output time, one a reference cycle."""
    ck_rises = measure.crossings(t, ck, vdd / 2, "rise")
    fb_rises = measure.crossings(t, fb, vdd / 2, "rise")
    skews, decisions, delays = [], [], []
    for edge in ck_rises:
        nearest = fb_rises[np.argmin(np.abs(fb_rises - edge))] if len(fb_rises) else np.nan
        if not abs(nearest - edge) < 1e-9:
            raise ValueError(f"no fb edge near the reference edge at {edge:.4e} s")
        window = (t > edge) & (t < edge + 4e-9)
        if not window.any():
            continue
        value = float(np.interp(edge + 4e-9, t, early))
        decision = int(value > vdd / 2)
        settled = early[window] > vdd / 2 if decision else early[window] < vdd / 2
        last_wrong = np.flatnonzero(~settled)
        delays.append(float(t[window][last_wrong[-1] + 1] - edge) if len(last_wrong) and last_wrong[-1] + 1 < window.sum() else 0.0)
        skews.append(float(nearest - edge))
        decisions.append(decision)
    if len(skews) < 3:
        raise ValueError("fewer than three detector decisions")
    return np.array(skews), np.array(decisions), np.array(delays)


def detector_threshold(skews, decisions):
    """Skew at which early turns from high (fb ahead) to low, the middle of the band where it turns."""
    skews = np.asarray(skews, float)
    decisions = np.asarray(decisions, int)
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order]
    if decisions.all() or not decisions.any():
        raise ValueError("the detector gives one sign over the whole sweep")
    if decisions[0] != 1 or decisions[-1] != 0:
        raise ValueError("early is not high for fb well ahead and low for fb well behind")
    last_early = skews[np.flatnonzero(decisions == 1)[-1]]
    first_late = skews[np.flatnonzero(decisions == 0)[0]]
    return float((last_early + first_late) / 2), float(abs(last_early - first_late))
