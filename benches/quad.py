"""Gayqo quad bench: quadrature error at the converter outputs near 3.2 GHz."""

import itertools
import re

import numpy as np

import duty
import measure
from decks import (F_OUT, SOLVER_OPTIONS, STEP, Corner, children_cpu, dac_outputs, deck_head, initial_state,
                   pll_instance, quadrature, reference, run_deck, sampler_loads, say, static_codes)
from session import SpiceSession, raw_columns
from tune import CODES, TuneError, next_codes, run_band, tune
from tuning import trap_shift

# Starting codes of each corner: the loop bench's lock codes at 1/100 of a cycle on the extracted core
# (176.27, 73.41 and 131.26 in the clean-clone sign-off run of commit d2c357d), the bank step from 1/f^2
# across banks 0 and 15, and the loop bench's fine gain at its lock code
GUESSES = {"tt": (8, 176), "ss": (3, 73), "ff": (13, 131)}
BANK_STEP_HZ = {"tt": 39e6, "ss": 45e6, "ff": 33e6}
FINE_GAIN_HZ = {"tt": 0.339e6, "ss": 0.284e6, "ff": 0.443e6}
# Every run steps at 1/100 of a cycle. The trapezoidal rule then runs the tanks about 1 MHz slow, and
# the quadrature error moved by at most 0.02 deg against 1/200 over a 30 ns start at tt.
RUN_STEP = 2 * STEP
PROBE_S = 6e-9
MOVE_SETTLE_S = 2e-9
WINDOW_S = 2e-9
# A run within this of 3.2 GHz keeps its codes. At most CORRECTIONS moves follow, and only the first
# may change the bank. A bank change starts again from a kick, because a bank changed in a running
# state settles slowly: from bank 8 to 7 at tt the tanks ran 318 MHz high 4 ns after the change and
# still drifted 4.8 MHz 16 ns after it.
CODE_TOLERANCE_HZ = 2e6
CORRECTIONS = 2
# A start that still drifts this much across its window runs on from its end, at most COLD_RETRIES
# times. A slow start left one tt sample 41 MHz off after 6 ns.
COLD_DRIFT_LIMIT_HZ = 3e6
COLD_RETRIES = 2
# The measured run must land this near 3.2 GHz, or the error belongs to another code
FREQUENCY_TOLERANCE_HZ = 10e6
# Open the window 18 ns after the kick. On 45 ns starts of the tank converters at tt (nominal and sample 6)
# the error read from 18 ns lay within 0.01 deg of that from 34 ns, and every duty within 0.01 %. The run
# also writes the window before, and runs on while any pair phase moves more than QUAD_DRIFT_LIMIT_DEG
# between the two, at most QUAD_RETRIES times, since ss settles more slowly than tt.
MEASURED_FROM_S = 18e-9
QUAD_DRIFT_LIMIT_DEG = 0.02
QUAD_RETRIES = 3

# A session's transient ends here unless the bench stops it sooner, which it always does
SESSION_STOP_S = 200e-9
TANK_SIGNALS = ["v(xpll.ip)", "v(xpll.in)", "v(xpll.qp)", "v(xpll.qn)"]

# Search where a corner has no starting codes
WORKERS = 1
COLD_SETTLE_CAP_S = 6e-9
WARM_SETTLE_CAP_S = 2e-9
TUNE_STEP = 2 * STEP

PHASES = ("clk0", "clk90", "clk180", "clk270")
PAIRS = tuple(zip(PHASES, PHASES[1:] + PHASES[:1]))
# The duty trim as the product runs it: the untrimmed duty at code 8, one run at a code this far toward
# 50% for the slope, the code that the slope predicts, then the untried neighbours of each best code
UNTRIMMED_CODE = 8
SLOPE_STEP = 4
TRIM_ROUNDS = 5
# Each trim step runs on from the last one. A code step settled within one cycle, after which the duty of
# every cycle lay within 0.005 % (trim steps 8 to 4, 5, 6 and back to 8 at tt, nominal and sample 6), so a
# step reads three cycles after 0.5 ns, and so does the measured window after the last step. At tt sample 6 the
# error read 2.568 deg from 0.5 ns after the step to the chosen codes and 2.565 deg from 2 ns, while four windows
# from 2.5 to 10.5 ns after it read 2.579 to 2.590 deg.
TRIM_SETTLE_S = 0.5e-9
TRIM_WINDOW_S = 1e-9
# The quadrature trim: one probe at the codes that the corner's curve predicts, which measures each phase's own
# gain on that curve, then the codes from those gains with the duty trim moved along, read over a whole window.
# Each curve is the rising edge in degrees from code 8 at codes 0 to 15 in cml2cmos_tb (schematic). Its steps
# grow with the code, since each branch taken out weakens a smaller pull-up, and the step from code 7 to 8 is
# the largest at ff.
QTRIM_CENTRE = 8
QTRIM_CURVE_DEG = {
    "tt": (-3.5, -3.178, -2.786, -2.431, -1.96, -1.57, -1.098, -0.659, 0.0, 0.499, 1.109, 1.688, 2.449, 3.139, 3.964,
           4.799),
    "ss": (-4.382, -4.002, -3.501, -3.077, -2.488, -2.0, -1.367, -0.802, 0.0, 0.67, 1.539, 2.343, 3.431, 4.428, 5.701,
           6.968),
    "ff": (-3.232, -2.927, -2.656, -2.322, -1.927, -1.564, -1.242, -0.848, 0.0, 0.458, 0.867, 1.383, 1.992, 2.572,
           3.106, 3.773),
}
# A measured gain outside this range means the trim does not work as drawn
QTRIM_GAIN_RANGE = (0.25, 4.0)
# After the probe the codes move at most this far from it. A fit of the gains further out let the search play two
# phases' gain errors against each other across many codes (nominal tt went from 0.33 to 0.61 deg).
QTRIM_REACH = 2
# Predicted errors within QTRIM_TIE_DEG of each other, or all below QTRIM_ENOUGH_DEG, count as equal, and the codes
# nearer the centre win. Below about half a step the prediction is no better than the curve, and from the centre
# the search found 0.03 deg on nominal tt by moving every code by 3 or 4, against 0.15 deg by moving two by one.
QTRIM_TIE_DEG = 0.05
QTRIM_ENOUGH_DEG = 0.25


def settled_run(run_once, settle, limit=COLD_DRIFT_LIMIT_HZ, retries=COLD_RETRIES):
    """run_once(settle) until the drift across its window is within limit, doubling the settling each time."""
    for attempt in range(retries + 1):
        run = run_once(settle)
        if not np.isfinite(run["drift"]):
            raise TuneError(f"bank {run['bank']} fine {run['fine']}: drift is not a number")
        if abs(run["drift"]) <= limit:
            return run
        say(f"  tune bank {run['bank']:2d} fine {run['fine']:3d}: drift {run['drift'] / 1e6:+.2f} MHz "
            f"after {settle * 1e9:.0f} ns" + (", settling twice as long" if attempt < retries else ""))
        settle *= 2
    raise TuneError(f"bank {run['bank']} fine {run['fine']} still drifts {run['drift'] / 1e6:+.2f} MHz "
                    f"after {settle / 2 * 1e9:.0f} ns")


def settled_start(first, again, limit=COLD_DRIFT_LIMIT_HZ, retries=COLD_RETRIES):
    """first(), then again(run) from the end of the last run, until the drift across the window is within limit."""
    run = first()
    for attempt in range(retries + 1):
        if not np.isfinite(run["drift"]):
            raise TuneError(f"bank {run['bank']} fine {run['fine']}: drift is not a number")
        if abs(run["drift"]) <= limit:
            return run
        say(f"  bank {run['bank']:2d} fine {run['fine']:3d}: drift {run['drift'] / 1e6:+.2f} MHz "
            f"{run['since_kick'] * 1e9:.0f} ns after the kick" + (", running on" if attempt < retries else ""))
        if attempt < retries:
            run = again(run)
    raise TuneError(f"bank {run['bank']} fine {run['fine']} still drifts {run['drift'] / 1e6:+.2f} MHz "
                    f"{run['since_kick'] * 1e9:.0f} ns after the kick")


def approach(run, move, bank_step, gain, target=F_OUT, tolerance=CODE_TOLERANCE_HZ, corrections=CORRECTIONS):
    """move(run, bank, fine) toward target until a run lands within tolerance, at most corrections times.

    The bank holds unless the first move would run the code off either end of its range.
    """
    for correction in range(corrections):
        if abs(run["frequency"] - target) <= tolerance:
            break
        bank, fine = next_codes(run["bank"], run["fine"], run["frequency"], bank_step, gain, target, hold_bank=True)
        if correction == 0 and fine in (0, CODES - 1):
            bank, fine = next_codes(run["bank"], run["fine"], run["frequency"], bank_step, gain, target)
        if (bank, fine) == (run["bank"], run["fine"]):
            break
        say(f"  {(run['frequency'] - target) / 1e6:+.2f} MHz off, moving to bank {bank} fine {fine}")
        run = move(run, bank, fine)
    return run


def measured_settle(since_kick, start=MEASURED_FROM_S, least=MOVE_SETTLE_S):
    """Settling of the measured run, so that its window opens start after the kick and least after the last move."""
    if not np.isfinite(since_kick) or since_kick < 0:
        raise ValueError(f"time since the kick {since_kick!r} is not a time")
    return max(start - since_kick, least)


def near_target(frequency, target=F_OUT, tolerance=FREQUENCY_TOLERANCE_HZ):
    """True when frequency (Hz) lies within tolerance of target."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency {frequency!r} is not a positive number")
    return abs(frequency - target) <= tolerance


# Measurements
def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: expected finite, strictly increasing edge times")
    return edges


def pair_phases(edges, start):
    """Phase in degrees from each output to the next one (clk0 to clk90, ..., clk270 to clk0).

    Each value is the mean over the rising edges of the first output after start of the delay to
    the next rising edge of the second, over the first output's own mean period.
    """
    if not isinstance(edges, dict) or set(edges) != set(PHASES):
        raise ValueError(f"edges: expected rising edges of {', '.join(PHASES)}")
    edges = {phase: _edges(phase, values) for phase, values in edges.items()}
    phases = {}
    for first, second in PAIRS:
        own = edges[first][edges[first] >= start]
        if own.size < 3:
            raise ValueError(f"{first}: {own.size} rising edges after {start:.4g} s, at least 3 needed")
        period = float(np.mean(np.diff(own)))
        later = np.searchsorted(edges[second], own, side="right")
        usable = later < edges[second].size
        if np.count_nonzero(usable) < 2:
            raise ValueError(f"{second}: no rising edge follows those of {first}")
        delays = edges[second][later[usable]] - own[usable]
        phases[(first, second)] = float(np.mean(delays)) / period * 360.0
    return phases


def quad_error(phases):
    """Worst deviation from 90 degrees over the four adjacent pairs."""
    if not isinstance(phases, dict) or set(phases) != set(PAIRS):
        raise ValueError("phases: expected the four adjacent pairs")
    values = np.array([phases[pair] for pair in PAIRS], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values >= 360):
        raise ValueError(f"phases out of range: {values}")
    return float(np.max(np.abs(values - 90.0)))


def phase_drift(early, late):
    """Largest change of a pair phase in degrees from early to late, two results of pair_phases."""
    for phases in (early, late):
        if not isinstance(phases, dict) or set(phases) != set(PAIRS):
            raise ValueError("phases: expected the four adjacent pairs")
    change = np.array([late[pair] - early[pair] for pair in PAIRS], dtype=float)
    if not np.all(np.isfinite(change)):
        raise ValueError(f"phases not finite: {change}")
    return float(np.max(np.abs(change)))


def _circular_mean_deg(fractions):
    angles = 2 * np.pi * np.asarray(fractions, dtype=float)
    return float(np.degrees(np.arctan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))))


def edge_positions(rises, falls, reference, start):
    """Each output's rising and falling edge, pulse centre and width in degrees, from their ideal places.

    The ideal rising edge of the k-th output lies k quarter cycles after a rising edge of reference (the
    I tank's differential crossing) and its ideal falling edge half a cycle after that. Each position is
    the circular mean over the edges after start, so it includes the converters' common delay. Returns
    {phase: (rise, fall, centre, width)}, with the width 180 for a duty cycle of 50%.
    """
    if not isinstance(rises, dict) or set(rises) != set(PHASES) or not isinstance(falls, dict) or \
            set(falls) != set(PHASES):
        raise ValueError(f"rises, falls: expected the edges of {', '.join(PHASES)}")
    reference = _edges("reference", reference)
    if reference.size < 3:
        raise ValueError(f"reference: {reference.size} edges, at least 3 needed")
    index = np.arange(reference.size)
    period, origin = np.polyfit(index, reference, 1)
    positions = {}
    for quarter, phase in enumerate(PHASES):
        places = {}
        for name, edges, shift in (("rise", rises[phase], 0.0), ("fall", falls[phase], 0.5)):
            own = _edges(phase, edges)
            own = own[own >= start]
            if own.size < 2:
                raise ValueError(f"{phase}: {own.size} {name} edges after {start:.4g} s, at least 2 needed")
            places[name] = _circular_mean_deg((own - origin) / period - quarter / 4 - shift)
        rise, fall = places["rise"], places["fall"]
        # Take the falling edge on the same turn as the rising edge
        fall = rise + (fall - rise + 180.0) % 360.0 - 180.0
        positions[phase] = (rise, fall, (rise + fall) / 2, 180.0 + fall - rise)
    return positions


def relative_positions(positions):
    """positions with each edge and centre taken from the rising edge of clk0, widths unchanged."""
    if not isinstance(positions, dict) or set(positions) != set(PHASES):
        raise ValueError(f"positions: expected {', '.join(PHASES)}")
    zero = positions["clk0"][0]
    relative = {}
    for phase, (rise, fall, centre, width) in positions.items():
        shift = (rise - zero + 180.0) % 360.0 - 180.0 - rise
        relative[phase] = (rise + shift, fall + shift, centre + shift, width)
    return relative


def tail_deck(corner, fine, levels):
    """The DAC and the bias alone at a fine code, each DAC output held at its voltage from the quad run."""
    instance, outputs = dac_outputs()
    lines = [
        f"* Gayqo DAC tails at fine code {fine}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"vdd vdd 0 {corner.vdd}",
        "vvss vss 0 0",
        f"ven en 0 {corner.vdd}",
        "xbias en nbias vdd vss bias",
        # The beta multiplier has a dead operating point, so the solution starts from the running one
        f".nodeset v(nbias)={levels['nbias']:.6f}",
    ]
    for net in instance.split()[1:-1]:
        found = re.fullmatch(r"fine(\d)_b", net)
        if found:
            lines.append(f"v{net} {net} 0 {corner.vdd * (fine >> int(found[1]) & 1)}")
        elif net == "p_b":
            lines.append(f"v{net} {net} 0 0")
        elif net.endswith("_b"):
            raise SystemExit(f"blocks: no level for the DAC input {net}")
    lines += [f"v{net} {net} 0 {levels[net]:.6f}" for net in outputs]
    lines += [instance, ".control", "set num_threads=1", "op", "print " + " ".join(f"i(v{net})" for net in outputs),
              ".endc", ".end", ""]
    return "\n".join(lines), outputs


def coupling_ratio(corner, fine, levels):
    """m of the I tank, coupling tail over core tail current, or None where the DAC has no core tail output."""
    if not {"csi", "ti"} <= set(dac_outputs()[1]):
        return None
    text, outputs = tail_deck(corner, fine, levels)
    folder = corner.folder / "tails"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "tails", text)
    try:
        return tail_ratio((folder / "tails.log").read_text(errors="replace"), outputs)
    except ValueError as error:
        raise SystemExit(f"blocks: {error}") from None


def tail_ratio(log, outputs):
    """Coupling over core tail current of the I tank from the printed source currents of a tail run."""
    currents = {}
    for net in outputs:
        found = re.findall(rf"^i\(v{net}\)\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise ValueError(f"the tail run printed {len(found)} values of i(v{net})")
        # A source that feeds a DAC output reads negative
        currents[net] = -float(found[0])
    if "csi" not in currents or "ti" not in currents:
        raise ValueError("the tail run has no csi or ti output")
    if currents["ti"] <= 1e-6 or currents["csi"] <= 0:
        raise ValueError(f"tail currents of {currents['csi'] * 1e3:.4f} and {currents['ti'] * 1e3:.4f} mA")
    return currents["csi"] / currents["ti"]


def _wrapped(value):
    return (value + 180.0) % 360.0 - 180.0


def _phase_values(name, values, low=-np.inf, high=np.inf):
    if not isinstance(values, dict) or set(values) != set(PHASES):
        raise ValueError(f"{name}: expected a value for each of {', '.join(PHASES)}")
    for phase, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or \
                not np.isfinite(value) or not low <= value <= high:
            raise ValueError(f"{name}: {phase} has {value!r}")
    return values


def _curve(curve):
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (16,) or not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
        raise ValueError("curve: expected 16 finite rising-edge positions that grow with the code")
    return curve


def quadrature_codes(rises, codes, gains, curve, reach=None):
    """Quadrature trim codes whose predicted rising edges give the least quadrature error.

    rises are the rising edges in degrees from their ideal places at codes. A phase's edge moves by its gain
    times the change of curve (degrees at codes 0 to 15). Every combination of codes within reach of codes
    (all codes by default) is predicted, and the error is the largest difference between adjacent phases'
    edges, as quad_error reads it. Errors within QTRIM_TIE_DEG count as equal, and the codes nearest the centre
    code win, to keep the most range. Returns {phase: code}.
    """
    _phase_values("rises", rises, -180.0, 180.0)
    _phase_values("codes", codes, 0, 15)
    _phase_values("gains", gains, 1e-3, 100.0)
    curve = _curve(curve)
    start = np.array([int(codes[phase]) for phase in PHASES])
    grid = np.stack(np.meshgrid(*[np.arange(16)] * 4, indexing="ij"), axis=-1).reshape(-1, 4)
    if reach is not None:
        grid = grid[np.all(np.abs(grid - start) <= reach, axis=1)]
    gain = np.array([gains[phase] for phase in PHASES])
    edges = np.array([rises[phase] for phase in PHASES]) + gain * (curve[grid] - curve[start])
    error = np.max(np.abs(np.roll(edges, -1, axis=1) - edges), axis=1)
    spread = np.sum((grid - QTRIM_CENTRE) ** 2, axis=1)
    best = np.lexsort((spread, np.round(np.maximum(error, QTRIM_ENOUGH_DEG) / QTRIM_TIE_DEG)))[0]
    return {phase: int(code) for phase, code in zip(PHASES, grid[best])}


def measured_gains(before, after, codes_before, codes_after, curve):
    """Each phase's rising-edge move over the move that curve predicts, from its edge before and after a code change.

    A phase whose code did not change keeps a gain of 1. A gain outside QTRIM_GAIN_RANGE fails, as does one of the
    wrong sign.
    """
    for name, values in (("before", before), ("after", after)):
        _phase_values(name, values, -360.0, 360.0)
    for name, values in (("codes before", codes_before), ("codes after", codes_after)):
        _phase_values(name, values, 0, 15)
    curve = _curve(curve)
    gains = {}
    for phase in PHASES:
        expected = curve[int(codes_after[phase])] - curve[int(codes_before[phase])]
        if expected == 0:
            gains[phase] = 1.0
            continue
        gain = _wrapped(after[phase] - before[phase]) / expected
        if not QTRIM_GAIN_RANGE[0] <= gain <= QTRIM_GAIN_RANGE[1]:
            raise ValueError(f"{phase}: the rising edge moved {gain:.2f} times the {expected:+.3f} deg expected")
        gains[phase] = gain
    return gains


def retrimmed_duty_code(duties, code, duty_now):
    """The duty trim code nearest 50% once the quadrature trim moved the duty at code to duty_now.

    duties are the duty trim's own reads {code: percent} at the centre quadrature code; the move is taken as
    the same at every code.
    """
    if not isinstance(duties, dict) or code not in duties or len(duties) < 2:
        raise ValueError(f"duties: expected reads at duty code {code!r} and at least one other")
    duty.nearest_trim(duties)
    if isinstance(duty_now, bool) or not isinstance(duty_now, (int, float)) or not np.isfinite(duty_now) or \
            not 0 < duty_now < 100:
        raise ValueError(f"duty {duty_now!r} is not a percentage")
    slope = np.polyfit(np.array(list(duties), dtype=float), np.array(list(duties.values()), dtype=float), 1)[0]
    if duty.CODE_RAISES_DUTY and slope <= 0 or not duty.CODE_RAISES_DUTY and slope >= 0:
        raise ValueError(f"the duty moves by {slope:+.3f} % a code, the wrong way")
    return int(np.clip(round(code + (50.0 - duty_now) / slope), 0, 15))


# Session on the whole deck
class Session(SpiceSession):
    """The whole deck in one ngspice process from a kick, with its fine and trim code lines stepped between runs."""

    def __init__(self, corner, bank, fine, name):
        self.corner, self.bank, self.fine, self.trims = corner, bank, fine, (8, 8, 8, 8)
        self.qtrims = (QTRIM_CENTRE,) * 4
        super().__init__(corner.folder / f"{name}_b{bank}_f{fine}", session_deck(corner, bank, fine), RUN_STEP,
                         SESSION_STOP_S)

    def set_codes(self, fine=None, trims=None, qtrims=None):
        """Step the fine, duty trim or quadrature trim code lines at the present time, through the code-line buffers."""
        vdd = self.corner.vdd
        lines = []
        if fine is not None:
            lines += [f"alter vc_fine{bit} dc = {vdd * (fine >> bit & 1)}" for bit in range(8)]
            self.fine = fine
        if trims is not None:
            lines += [f"alter vc_trim{phase}_{bit} dc = {vdd * (trims[phase] >> bit & 1)}"
                      for phase in range(4) for bit in range(4)]
            self.trims = tuple(trims)
        if qtrims is not None:
            lines += [f"alter vc_qtrim{phase}_{bit} dc = {vdd * (qtrims[phase] >> bit & 1)}"
                      for phase in range(4) for bit in range(4)]
            self.qtrims = tuple(qtrims)
        if lines:
            self.send(*lines)

    def read(self, window, name, tank=True):
        """A run dict for the last window, its data written to a raw file; tank adds frequency, drift and lead."""
        path = self.write(name)
        run = {"bank": self.bank, "fine": self.fine, "p": 0, "trims": self.trims, "qtrims": self.qtrims,
               "since_kick": self.time,
               "state": path, "stop": self.time, "read_from": self.time - window, "session": self,
               "folder": self.folder}
        if tank:
            try:
                data = raw_columns(path, TANK_SIGNALS)
                inside = data["time"] >= run["read_from"]
                t = data["time"][inside]
                data = {name: values[inside] for name, values in data.items()}
                run["frequency"], run["lead_deg"] = quadrature(t, data, "xpll.")
                edges = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
                half = len(edges) // 2
                run["drift"] = measure.frequency(edges[half:]) - measure.frequency(edges[:half + 1])
            except ValueError as error:
                raise SystemExit(f"blocks: {path}: {error}") from None
        return run


def session_deck(corner, bank, fine):
    """The whole deck with its codes on sources through 1 kohm, kicked on the I tank, saving what the bench reads."""
    tails = [f"v(xpll.{net})" for net in ["nbias", *dac_outputs()[1]]]
    saved = [f"v({phase})" for phase in PHASES] + TANK_SIGNALS + tails
    body = deck_head(corner, f"Gayqo quad session, bank {bank} fine {fine}")
    body += reference(corner, 2e-9) + pll_instance() + sampler_loads() + static_codes(corner, bank, fine, 0)
    body += f".ic v(xpll.ip)={corner.vdd + 0.3} v(xpll.in)={corner.vdd - 0.3}\n"
    return body + "\n".join([".save " + " ".join(dict.fromkeys(saved)), SOLVER_OPTIONS, ".end", ""])


def advance(session, length, window, name, tank=True):
    """Run the session on by length and read its last window."""
    session.run_to(session.time + length)
    run = session.read(window, name, tank)
    if tank:
        say(f"  {name} bank {run['bank']:2d} fine {run['fine']:3d}: {run['frequency'] / 1e9:.5f} GHz, drift "
            f"{run['drift'] / 1e6:+.2f} MHz, I leads Q by {run['lead_deg']:.1f} deg, "
            f"{run['since_kick'] * 1e9:.0f} ns after the kick")
    return run


def started(corner, bank, fine, count):
    """A start from a kick at bank and fine, run on until it no longer drifts."""
    session = Session(corner, bank, fine, f"start{next(count)}")
    return settled_start(lambda: advance(session, PROBE_S, WINDOW_S, f"probe{next(count)}"),
                         lambda last: advance(session, PROBE_S, WINDOW_S, f"probe{next(count)}"))


def moved(corner, last, bank, fine, count):
    """The fine code stepped in the running session, or a new start where the bank changes."""
    if bank != last["bank"]:
        last["session"].close()
        return started(corner, bank, fine, count)
    last["session"].set_codes(fine=fine)
    return advance(last["session"], MOVE_SETTLE_S + WINDOW_S, WINDOW_S, f"move{next(count)}")


def search(corner):
    """Bank and code from tune's search, for a corner without starting codes."""
    def runner(bank, fine, settle, state_run):
        if state_run:
            return run_band(corner, bank, fine, settle=min(settle, WARM_SETTLE_CAP_S), window=WINDOW_S,
                            state=initial_state(state_run), name="tune", step=TUNE_STEP)
        return settled_run(lambda time: run_band(corner, bank, fine, settle=time, window=WINDOW_S, name="tune",
                                                 step=TUNE_STEP),
                           min(settle, COLD_SETTLE_CAP_S))

    found = tune(corner, runner=runner, workers=WORKERS, refine=False)
    return found["bank"], int(np.clip(round(found["code"]), 0, 255))


def read_outputs(corner, run, start=None, stop=None):
    """A run's data from start to stop (its window by default): the rising edges, duty and edge positions."""
    tails = ["nbias", *dac_outputs()[1]]
    tank = [f"v(xpll.{node})" for node in ("ip", "in", "qp", "qn")]
    names = [f"v({phase})" for phase in PHASES] + tank + [f"v(xpll.{net})" for net in tails]
    try:
        data = raw_columns(run["state"], names)
        inside = (data["time"] >= (run["read_from"] if start is None else start)) & \
            (data["time"] <= (run["stop"] if stop is None else stop))
        data = {name: values[inside] for name, values in data.items()}
        t = data["time"]
        rises = {phase: measure.crossings(t, data[f"v({phase})"], corner.vdd / 2, "rise") for phase in PHASES}
        falls = {phase: measure.crossings(t, data[f"v({phase})"], corner.vdd / 2, "fall") for phase in PHASES}
        duties = {phase: duty.duty_cycle(t, data[f"v({phase})"], corner.vdd / 2) for phase in PHASES}
        reference = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
        positions = edge_positions(rises, falls, reference, t[0])
    except ValueError as error:
        raise SystemExit(f"blocks: {run['state']}: {error}") from None
    return data, rises, duties, positions


def trimmed_run(corner, run, count):
    """Run on from run through the duty trim, and return the run at the chosen codes with every duty read."""
    def step(last, codes, label, final=False):
        settle = 0.0 if list(codes) == list(last["trims"]) else TRIM_SETTLE_S
        window = WINDOW_S if final else TRIM_WINDOW_S
        last["session"].set_codes(trims=codes)
        moved_run = advance(last["session"], settle + window, window, f"{label}{next(count)}", tank=final)
        _, _, read, _ = read_outputs(corner, moved_run)
        for phase, code in zip(PHASES, codes):
            duties[phase][code] = read[phase]
        say(f"  trims {' '.join(str(code) for code in codes)}: "
            + ", ".join(f"{phase} {read[phase]:.2f} %" for phase in PHASES))
        return moved_run

    # Read the untrimmed duty, then the slope toward 50%
    _, _, untrimmed, _ = read_outputs(corner, run)
    duties = {phase: {UNTRIMMED_CODE: untrimmed[phase]} for phase in PHASES}
    say("  untrimmed: " + ", ".join(f"{phase} {untrimmed[phase]:.2f} %" for phase in PHASES))
    toward = [UNTRIMMED_CODE + SLOPE_STEP * (1 if (untrimmed[phase] < 50) == duty.CODE_RAISES_DUTY else -1)
              for phase in PHASES]
    last = step(run, toward, "slope")

    # Go to the predicted codes, then fill in the neighbours of each best code
    try:
        codes = [duty.slope_code(duties[phase]) for phase in PHASES]
    except ValueError as error:
        raise SystemExit(f"blocks: the duty trim slope: {error}") from None
    for _ in range(TRIM_ROUNDS):
        if any(code not in duties[phase] for phase, code in zip(PHASES, codes)):
            last = step(last, codes, "trim")
        wanted = {phase: duty.missing_neighbours(duties[phase]) for phase in PHASES}
        if not any(wanted.values()):
            break
        codes = [wanted[phase][0] if wanted[phase] else duty.nearest_trim(duties[phase]) for phase in PHASES]
    else:
        raise SystemExit(f"blocks: neighbours of the best duty trims still untried after {TRIM_ROUNDS} runs")
    chosen, short = duty.chosen_codes(duties)
    if short:
        raise SystemExit("blocks: " + "; ".join(short))

    # Measure at the chosen codes over a whole window
    last = step(last, [chosen[phase] for phase in PHASES], "trimmed", final=True)
    return last, run, duties


def quadrature_trimmed_run(corner, run, duties, count):
    """Run on from the duty-trimmed run through the quadrature trim, and return the run at the chosen codes.

    Also returns each phase's measured gain on the corner's curve.
    """
    def step(last, qtrims, trims, label, final=False):
        window = WINDOW_S if final else TRIM_WINDOW_S
        last["session"].set_codes(trims=[trims[phase] for phase in PHASES], qtrims=[qtrims[phase] for phase in PHASES])
        moved_run = advance(last["session"], TRIM_SETTLE_S + window, window, f"{label}{next(count)}", tank=final)
        _, _, read, positions = read_outputs(corner, moved_run)
        say(f"  qtrims {' '.join(str(qtrims[phase]) for phase in PHASES)}, trims "
            f"{' '.join(str(trims[phase]) for phase in PHASES)}: "
            + ", ".join(f"{phase} rise {relative_positions(positions)[phase][0]:+.3f} deg {read[phase]:.2f} %"
                        for phase in PHASES))
        return moved_run, read, positions

    curve = QTRIM_CURVE_DEG.get(corner.name, QTRIM_CURVE_DEG["tt"])
    centre = {phase: QTRIM_CENTRE for phase in PHASES}
    trims = dict(zip(PHASES, run["trims"]))
    _, _, start_duties, start_positions = read_outputs(corner, run)
    start_rises = {phase: values[0] for phase, values in relative_positions(start_positions).items()}

    # Probe at the codes that the curve predicts, unless the centre codes already give the least error
    try:
        probe_codes = quadrature_codes(start_rises, centre, dict.fromkeys(PHASES, 1.0), curve)
    except ValueError as error:
        raise SystemExit(f"blocks: the quadrature trim: {error}") from None
    if probe_codes == centre:
        say(f"  no code move predicts a smaller error, the quadrature trims stay at code {QTRIM_CENTRE}")
        return run, dict.fromkeys(PHASES, 1.0)
    probe, probe_duties, probe_positions = step(run, probe_codes, trims, "qprobe")

    # Choose the codes from each phase's own step, and move the duty trim by what the probe moved
    try:
        gains = measured_gains({phase: start_positions[phase][0] for phase in PHASES},
                               {phase: probe_positions[phase][0] for phase in PHASES}, centre, probe_codes, curve)
        probe_rises = {phase: values[0] for phase, values in relative_positions(probe_positions).items()}
        codes = quadrature_codes(probe_rises, probe_codes, gains, curve, reach=QTRIM_REACH)
        # A later rising edge shortens the high time
        predicted = {phase: probe_duties[phase] - 100.0 * gains[phase] *
                     (curve[codes[phase]] - curve[probe_codes[phase]]) / 360.0 for phase in PHASES}
        new_trims = {phase: retrimmed_duty_code(duties[phase], trims[phase], predicted[phase]) for phase in PHASES}
    except ValueError as error:
        raise SystemExit(f"blocks: the quadrature trim: {error}") from None
    say("  gains " + ", ".join(f"{phase} {gains[phase]:.3f}" for phase in PHASES)
        + "; duty at code 8 " + ", ".join(f"{start_duties[phase]:.2f} %" for phase in PHASES))

    # Measure at the chosen codes over a whole window
    final, _, _ = step(probe, codes, new_trims, "qtrimmed", final=True)
    return final, gains


def measured_run(corner, run, count):
    """Run on from run to the measured window, and on again while a pair phase still moves from the window before."""
    length = measured_settle(run["since_kick"]) + WINDOW_S
    for attempt in range(QUAD_RETRIES + 1):
        run = advance(run["session"], length, 2 * WINDOW_S, f"quad{next(count)}")
        run["read_from"] = run["stop"] - WINDOW_S
        early = read_outputs(corner, run, start=run["stop"] - 2 * WINDOW_S, stop=run["read_from"])
        late = read_outputs(corner, run)
        try:
            moved = phase_drift(pair_phases(early[1], early[0]["time"][0]), pair_phases(late[1], late[0]["time"][0]))
        except ValueError as error:
            raise SystemExit(f"blocks: {run['state']}: {error}") from None
        say(f"  pair phases moved by at most {moved:.3f} deg over the last {WINDOW_S * 1e9:.0f} ns")
        if moved <= QUAD_DRIFT_LIMIT_DEG:
            return run
        length = 2 * WINDOW_S
    raise SystemExit(f"blocks: the pair phases still move by {moved:.3f} deg {run['since_kick'] * 1e9:.0f} ns after "
                     "the kick")


def main():
    corner = Corner()
    say(f"corner {corner.name}: quadrature error at the codes nearest {F_OUT / 1e9} GHz")

    # Start from the corner's codes and move toward the target
    count = itertools.count()
    try:
        if corner.name in GUESSES:
            run = started(corner, *GUESSES[corner.name], count)
            run = approach(run, lambda last, bank, fine: moved(corner, last, bank, fine, count),
                           BANK_STEP_HZ[corner.name], FINE_GAIN_HZ[corner.name])
        else:
            say(f"no starting codes for corner {corner.name}, searching")
            run = started(corner, *search(corner), count)
    except (TuneError, ValueError) as error:
        raise SystemExit(f"blocks: finding the codes failed: {error}") from None

    # Run on at those codes to the window
    run = measured_run(corner, run, count)
    if abs(run["lead_deg"] - 90) > 20:
        raise SystemExit(f"blocks: bank {run['bank']} fine {run['fine']} settled with I leading Q by "
                         f"{run['lead_deg']:.1f} deg")
    if abs(run["drift"]) > COLD_DRIFT_LIMIT_HZ:
        raise SystemExit(f"blocks: bank {run['bank']} fine {run['fine']} still drifts {run['drift'] / 1e6:+.2f} MHz "
                         f"in the measured window")
    say(f"codes: bank {run['bank']} fine {run['fine']}, {run['frequency'] / 1e9:.5f} GHz at a step of "
        f"{RUN_STEP * 1e12:.4f} ps, where the trapezoidal rule runs the tanks "
        f"{trap_shift(F_OUT, RUN_STEP) / 1e6:.2f} MHz slow")
    if not near_target(run["frequency"]):
        raise SystemExit(f"blocks: bank {run['bank']} fine {run['fine']} ran at {run['frequency'] / 1e9:.5f} GHz, more "
                         f"than {FREQUENCY_TOLERANCE_HZ / 1e6:.0f} MHz from {F_OUT / 1e9} GHz")

    # Trim the duty of every output as the product does, then read there
    say("duty trim of the converters in this deck")
    run, untrimmed_run, duties = trimmed_run(corner, run, count)
    say("quadrature trim of the converters' rising edges")
    qtrimmed, gains = quadrature_trimmed_run(corner, run, duties, count)
    cpu = run["session"].close()
    say(f"the session ran {qtrimmed['since_kick'] * 1e9:.1f} ns in {cpu:.0f} s of CPU")
    _, untrimmed_edges, _, untrimmed_positions = read_outputs(corner, untrimmed_run)
    untrimmed_error = quad_error(pair_phases(untrimmed_edges, untrimmed_edges["clk0"][0]))
    data, edges, duties, positions = read_outputs(corner, run)
    t = data["time"]
    tails = ["nbias", *dac_outputs()[1]]
    phases = pair_phases(edges, t[0])
    error = quad_error(phases)
    say(f"quadrature error {untrimmed_error:.3f} deg at code {UNTRIMMED_CODE}, {error:.3f} deg at the trimmed codes")
    for phase in PHASES:
        shift = positions[phase][0] - untrimmed_positions[phase][0]
        say(f"{phase}: rising edge {positions[phase][0]:.3f} deg after its ideal place at code {run['trims'][PHASES.index(phase)]}, "
            f"{shift:+.3f} deg from code {UNTRIMMED_CODE}")
    cycles = min(len(values) for values in edges.values())
    say(f"{cycles} cycles from {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, step {np.median(np.diff(t)) * 1e12:.4f} ps")
    for (first, second), value in phases.items():
        say(f"{first} to {second}: {value:.3f} deg")

    # Separate the tanks' own quadrature from the converters'
    _, tank_lead = quadrature(t, data, "xpll.")
    say(f"the tanks alone: I leads Q by {tank_lead:.3f} deg between differential zero crossings")

    # Read m from the tail currents
    levels = {net: float(np.mean(data[f"v(xpll.{net})"])) for net in tails}
    ratio = coupling_ratio(corner, run["fine"], levels)
    if ratio is None:
        say("m is not read: the DAC has no core tail output")
    else:
        say(f"m = {ratio:.3f} from the DAC tails at the mean tail voltages of the run")

    # Read the run at the quadrature trim codes
    trimmed_data, trimmed_edges, trimmed_duties, trimmed_positions = read_outputs(corner, qtrimmed)
    trimmed_phases = pair_phases(trimmed_edges, trimmed_data["time"][0])
    trimmed_error = quad_error(trimmed_phases)
    say(f"quadrature error {trimmed_error:.3f} deg at quadrature trims {' '.join(map(str, qtrimmed['qtrims']))}, "
        f"duty trims {' '.join(map(str, qtrimmed['trims']))}")

    print(f"frequency_ghz = {run['frequency'] / 1e9:.5f}")
    if ratio is not None:
        print(f"m = {ratio:.4f}")
    print(f"bank = {run['bank']}")
    print(f"fine = {run['fine']}")
    for (first, second), value in phases.items():
        print(f"phase_{first}_{second}_deg = {value:.3f}")
    print(f"tank_lead_deg = {tank_lead:.3f}")
    for index, phase in enumerate(PHASES):
        print(f"trim{index} = {run['trims'][index]}")
        print(f"duty{index}_pct = {duties[phase]:.3f}")
    relative = relative_positions(positions)
    for index, phase in enumerate(PHASES):
        rise, fall, centre, width = relative[phase]
        print(f"rise{index}_deg = {rise:.3f}")
        print(f"fall{index}_deg = {fall:.3f}")
        print(f"centre{index}_deg = {centre:.3f}")
        print(f"width{index}_deg = {width:.3f}")
        print(f"rise{index}_shift_deg = {positions[phase][0] - untrimmed_positions[phase][0]:.3f}")
    trimmed_relative = relative_positions(trimmed_positions)
    for index, phase in enumerate(PHASES):
        print(f"qtrim{index} = {qtrimmed['qtrims'][index]}")
        print(f"qtrim{index}_gain = {gains[phase]:.3f}")
        print(f"trim{index}_qtrimmed = {qtrimmed['trims'][index]}")
        print(f"duty{index}_qtrimmed_pct = {trimmed_duties[phase]:.3f}")
        print(f"rise{index}_trimmed_deg = {trimmed_relative[phase][0]:.3f}")
    for (first, second), value in trimmed_phases.items():
        print(f"phase_{first}_{second}_trimmed_deg = {value:.3f}")
    print(f"quad_error_untrimmed_deg = {untrimmed_error:.3f}")
    print(f"quad_error_deg = {error:.3f}")
    print(f"quad_error_trimmed_deg = {trimmed_error:.3f}")
    print(f"quad_cpu_s = {children_cpu():.1f}")
