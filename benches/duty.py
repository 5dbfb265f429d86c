"""Gayqo duty bench: converter trim search at the weakest tank swing."""

import re

import numpy as np

import measure
from decks import (F_OUT, SOLVER_OPTIONS, STEP, Corner, children_cpu, deck_head, pll_instance, quadrature,
                   reference, run_deck, sampler_loads, say, static_codes)

# The coil's parallel loss at 3.2 GHz, Q times the reactance of one 1.5 nH half
TANK_RESISTANCE = 300
# The lossiest bank with the smallest core share of the steered tail current. At tt the weakest node
# swings 0.327 V here against 0.415 V at fine code 0.
TANK_CONDITIONS = ((15, 255),)
TANK_SETTLE_S = 6e-9
TANK_WINDOW_S = 2.5e-9
TANK_DRIFT_LIMIT = 0.02
# A tank that is still starting is run again with twice the settling time, at most this many times
TANK_RETRIES = 3
PHASES = ("clk0", "clk90", "clk180", "clk270")
TANK_NODES = ("ip", "in", "qp", "qn")
# Start each node at its mean, so the coupling capacitors take no step. Q lags I by a quarter cycle.
NODE_STARTS = {"ip": (0, 0), "in": (0, 180), "qp": (0.25, 0), "qn": (0.25, 180)}
# One converter a tank, each with two outputs: (positive node, negative node, outp, outn)
CONVERTERS = {"xconvi": ("ip", "in", "clk0", "clk180"), "xconvq": ("qp", "qn", "clk90", "clk270")}
# The other output of each phase's converter
PARTNERS = {**{p: n for _, _, p, n in CONVERTERS.values()}, **{n: p for _, _, p, n in CONVERTERS.values()}}
# A set trim bit adds pull-down to the output driver, so the duty cycle falls as the code rises
CODE_RAISES_DUTY = False
# The quadrature trims stay at their centre code in this bench
QUADRATURE_CODE = 8
SEARCH_ROUNDS = 5
# Runs after the bisection that fill in the untried neighbours of each best code
CHECK_ROUNDS = 6
# A code run twice must read the same duty, or the two runs did not draw the same mismatch
REPEAT_TOLERANCE_PCT = 0.05
MEASURED_CYCLES = 6
DRIVE_SETTLE_S = 6e-9
DRIVE_WINDOW_S = 2.5e-9
DRIVE_STEP = 2 * STEP
# The duty hold: trim at TRIM_CONDITIONS, then read the same codes at each of HOLD_CONDITIONS (temperature in C,
# supply in V)
TRIM_CONDITIONS = (27, 1.8)
HOLD_CONDITIONS = {"cold": (-40, 1.89), "hot": (125, 1.71)}


# Measurements
def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError(f"expected two 1-D arrays of one length, got shapes {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("times must be finite and strictly increasing, values finite")
    return t, v


def swing(t, v, edges):
    """Node amplitude (half the peak to peak, median over cycles) and mean, over the cycles between edges."""
    t, v = _record(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise ValueError(f"need at least three cycle edges, got {edges.size}")
    amplitudes, means = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t < stop)
        if np.count_nonzero(inside) < 8:
            raise ValueError(f"fewer than 8 points in the cycle at {start:.4g} s")
        amplitudes.append((v[inside].max() - v[inside].min()) / 2)
        means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return float(np.median(amplitudes)), float(np.mean(means))


def duty_cycle(t, v, level):
    """High time over period in percent, averaged over every whole cycle between rising edges."""
    t, v = _record(t, v)
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising edges, at least 3 needed")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the cycle at {start:.4g} s")
        duties.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(duties))


def nearest_trim(duties):
    """The trim code whose duty lies nearest 50%; a tie goes to the code nearer the centre code 8."""
    if not isinstance(duties, dict) or not duties:
        raise ValueError("duties: expected a non-empty {code: percent} dict")
    for code, duty in duties.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
            raise ValueError(f"trim code {code!r} is not 0 to 15")
        if not np.isfinite(duty) or not 0 < duty < 100:
            raise ValueError(f"duty {duty!r} at code {code} is not a percentage")
    return min(duties, key=lambda code: (abs(duties[code] - 50.0), abs(code - 8)))


def slope_code(duties):
    """The code, 0 to 15, at which a straight line through the measured duties reaches 50%."""
    if not isinstance(duties, dict) or len(duties) < 2:
        raise ValueError("duties: expected a {code: percent} dict of at least two codes")
    nearest_trim(duties)
    codes = np.array(list(duties), dtype=float)
    values = np.array(list(duties.values()), dtype=float)
    slope, offset = np.polyfit(codes, values, 1)
    if CODE_RAISES_DUTY and slope <= 0 or not CODE_RAISES_DUTY and slope >= 0:
        raise ValueError(f"the duty moves by {slope:+.3f} % a code, the wrong way")
    return int(np.clip(round((50.0 - offset) / slope), 0, 15))


class TrimRangeError(ValueError):
    """The trim range ends short of 50% duty."""


def missing_neighbours(duties):
    """Codes next to the best code so far that have not been tried."""
    best = nearest_trim(duties)
    return [code for code in (best - 1, best + 1) if 0 <= code <= 15 and code not in duties]


def choose_trim(duties):
    """The best code once both of its neighbours are tried; an end code must lie within half a step of 50%."""
    best = nearest_trim(duties)
    missing = missing_neighbours(duties)
    if missing:
        raise ValueError(f"code {best} is best but its neighbours {missing} were not tried")
    if best not in (0, 15):
        return best
    inner = 14 if best == 15 else 1
    # 50% lies between the end code and its neighbour, so the range reaches it
    if (duties[best] - 50.0) * (duties[inner] - 50.0) <= 0:
        return best
    if abs(duties[best] - 50.0) > abs(duties[best] - duties[inner]) / 2:
        raise TrimRangeError(f"the trim range ends at code {best} with {duties[best]:.2f} % "
                             f"(code {inner} {duties[inner]:.2f} %), short of 50 %")
    return best


# Tank run
def tank_deck(corner, bank, fine, settle):
    """The whole analog deck with its codes held, started from a kick on the I tank."""
    stop = settle + TANK_WINDOW_S
    step = 2 * STEP
    body = deck_head(corner, f"Gayqo tank swing, bank {bank} fine {fine}")
    body += reference(corner, 2e-9) + pll_instance() + sampler_loads() + static_codes(corner, bank, fine, 0)
    body += f".ic v(xpll.ip)={corner.vdd + 0.3} v(xpll.in)={corner.vdd - 0.3}\n"
    body += "\n".join([
        SOLVER_OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {step:.6e} {stop:.6e} {settle:.6e} {step:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tank.txt v(xpll.ip) v(xpll.in) v(xpll.qp) v(xpll.qn)",
        ".endc",
        ".end",
        "",
    ])
    return body


def tank_swings(t, data):
    """{node: (amplitude, mean, early amplitude, late amplitude)} over the window, halves split at an I edge."""
    edges = measure.crossings(t, data["v(xpll.ip)"] - data["v(xpll.in)"], 0.0, "rise")
    half = len(edges) // 2
    swings = {}
    for node in TANK_NODES:
        values = data[f"v(xpll.{node})"]
        amplitude, mean = swing(t, values, edges)
        early, _ = swing(t, values, edges[:half + 1])
        late, _ = swing(t, values, edges[half:])
        swings[node] = (amplitude, mean, early, late)
    return swings


def unsettled(swings):
    """The first node whose swing moves by more than the drift limit across the window, or None."""
    for node, (amplitude, _, early, late) in swings.items():
        if abs(late - early) > TANK_DRIFT_LIMIT * amplitude:
            return node
    return None


def weakest_swing(corner):
    """Smallest node amplitude over the tank conditions, with the common mode of that node."""
    weakest = None
    for bank, fine in TANK_CONDITIONS:
        folder = corner.folder / f"tank_b{bank}_f{fine}"
        folder.mkdir(parents=True, exist_ok=True)
        names = [f"v(xpll.{node})" for node in TANK_NODES]

        # Run longer while the swing still moves
        settle = TANK_SETTLE_S
        for attempt in range(TANK_RETRIES + 1):
            run_deck(folder, "tank", tank_deck(corner, bank, fine, settle))
            data = measure.read_wrdata(folder / "tank.txt", names)
            t = data["time"]
            swings = tank_swings(t, data)
            moving = unsettled(swings)
            if moving is None:
                break
            _, _, early, late = swings[moving]
            say(f"tank at bank {bank} fine {fine}: the swing of {moving} moves from {early:.3f} to {late:.3f} V "
                f"after {settle * 1e9:.0f} ns")
            if attempt == TANK_RETRIES:
                raise SystemExit(f"blocks: the swing of {moving} still moves from {early:.3f} to {late:.3f} V "
                                 f"at bank {bank} fine {fine} after {settle * 1e9:.0f} ns")
            settle *= 2

        frequency, lead = quadrature(t, data, "xpll.")
        if abs(lead - 90) > 20:
            raise SystemExit(f"blocks: the tanks settled with I leading Q by {lead:.1f} deg at bank {bank} fine {fine}")
        for amplitude, mean, _, _ in swings.values():
            if weakest is None or amplitude < weakest[0]:
                weakest = (amplitude, mean)
        say(f"tank at bank {bank} fine {fine}: {frequency / 1e9:.4f} GHz, I leads Q by {lead:.1f} deg, "
            f"weakest node so far {weakest[0]:.3f} V around {weakest[1]:.3f} V")
    return weakest


# Converter trim search
def converter_deck(corner, amplitude, common_mode, codes=(8, 8, 8, 8), control=None, conditions=None):
    """Both converters as wired in the analog top level, each tank node a sinusoid through the tank's resistance.

    The control block defaults to the bisection. conditions = (temperature, supply) runs the deck there instead
    of at the corner's own, with the common mode the same distance below the supply. The netlist does not
    depend on the control, the codes or the conditions, so every deck of one sample draws the same mismatch.
    """
    stop = DRIVE_SETTLE_S + DRIVE_WINDOW_S
    supply = corner.vdd if conditions is None else conditions[1]
    if control is None:
        control = search_control(supply / 2, stop)
    lines = [
        "* Gayqo converter trim search",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        # The last .temp of a deck holds, so this one overrides the header's
        *([f".temp {conditions[0]}"] if conditions is not None else []),
        f".param supply={supply} drop={corner.vdd - common_mode:.4f}",
        "vdd vdd 0 {supply}",
        "ven en 0 {supply}",
        "xbias en nbias vdd 0 bias",
        ".param " + " ".join(f"code{index}={code}" for index, code in enumerate(codes)),
        "",
        "* Drive the tank nodes",
    ]
    for node, (delay, phase) in NODE_STARTS.items():
        lines += [f"vs{node} s{node} 0 sin({{supply-drop}} {amplitude:.4f} {F_OUT:.6e} {delay / F_OUT:.6e} 0 {phase})",
                  f"rs{node} s{node} {node} {TANK_RESISTANCE}"]
    lines += ["", "* Hold each trim through 1 kohm as the code-line buffers would"]
    for index in range(4):
        for bit in range(4):
            level = f"supply*(floor(code{index}/{2 ** bit})-2*floor(code{index}/{2 ** (bit + 1)}))"
            lines += [f"vt{index}_{bit} ts{index}_{bit} 0 {{{level}}}", f"rt{index}_{bit} ts{index}_{bit} t{index}_{bit} 1k"]
    lines += ["", "* Hold every quadrature trim at code 8"]
    for bit in range(4):
        lines += [f"vq{bit} qs{bit} 0 {{supply*{QUADRATURE_CODE >> bit & 1}}}", f"rq{bit} qs{bit} q{bit} 1k"]
    lines += ["", "* Convert"]
    quadrature_trims = " ".join(f"q{bit}" for bit in range(4))
    for name, (positive, negative, first, second) in CONVERTERS.items():
        trims = [" ".join(f"t{PHASES.index(phase)}_{bit}" for bit in range(4)) for phase in (first, second)]
        lines.append(f"{name} {positive} {negative} {first} {second} {trims[0]} {trims[1]} {quadrature_trims} "
                     f"{quadrature_trims} nbias vdd 0 cml2cmos")
    lines += [sampler_loads(), SOLVER_OPTIONS, *control, ".end", ""]
    return "\n".join(lines)


def search_control(threshold, stop):
    """Control block that bisects each converter's trim code toward 50% duty, one transient a round."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # Bisect between lo and hi, starting from the open range. lo is the side whose duty lies below 50%
    # where the duty rises with the code, and above it where it falls. A converter that has finished
    # repeats a code that it has tried.
    short, long = ("lo", "hi") if CODE_RAISES_DUTY else ("hi", "lo")
    lines += [f"let lo{index} = -1" for index in range(4)] + [f"let hi{index} = 16" for index in range(4)]
    lines.append(f"foreach round {' '.join(str(number) for number in range(1, SEARCH_ROUNDS + 1))}")
    for index in range(4):
        lines += [f"  let code{index} = ceil((lo{index} + hi{index}) / 2)",
                  f"  if hi{index} - lo{index} <= 1",
                  f"    let code{index} = lo{index}",
                  f"    if hi{index} < 16",
                  f"      let code{index} = hi{index}",
                  "    end",
                  "  end",
                  f"  alterparam code{index}=$&code{index}"]
    lines += ["  reset",
              f"  tran {DRIVE_STEP:.6e} {stop:.6e} {DRIVE_SETTLE_S:.6e} {DRIVE_STEP:.6e}",
              "  wrdata round_$round " + " ".join(f"v({phase})" for phase in PHASES),
              "  echo search round $round codes " + " ".join(f"$&code{index}" for index in range(4))]

    # Steer by a duty from the measured edges; the bench recomputes every duty from the written data
    for index, phase in enumerate(PHASES):
        for edge in ("rise", "fall"):
            for count in (1, MEASURED_CYCLES + 1):
                lines.append(f"  meas tran {edge[0]}{count}_{index} when v({phase})={threshold} {edge}={count} "
                             f"td={DRIVE_SETTLE_S:.6e}")
        first, last = f"r1_{index}", f"r{MEASURED_CYCLES + 1}_{index}"
        lines += [f"  let period{index} = ({last} - {first}) / {MEASURED_CYCLES}",
                  f"  let high{index} = (f1_{index} - {first} + f{MEASURED_CYCLES + 1}_{index} - {last}) / 2",
                  f"  if high{index} < 0",
                  f"    let high{index} = high{index} + period{index}",
                  "  end",
                  f"  if hi{index} - lo{index} > 1",
                  f"    if high{index} < period{index} / 2",
                  f"      let {short}{index} = code{index}",
                  "    else",
                  f"      let {long}{index} = code{index}",
                  "    end",
                  "  end"]
    lines += ["  if " + " & ".join(f"(hi{index} - lo{index} <= 1)" for index in range(4)),
              "    break",
              "  end",
              "end",
              ".endc"]
    return lines


def fixed_control(name, stop):
    """Control block that runs the held codes once."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran {DRIVE_STEP:.6e} {stop:.6e} {DRIVE_SETTLE_S:.6e} {DRIVE_STEP:.6e}",
            f"wrdata {name} " + " ".join(f"v({phase})" for phase in PHASES), ".endc"]


def read_round(folder, name, codes, threshold, duties, partners):
    """Add the duty of each phase at its code in one written run to duties; a repeated code must agree.

    The latch of a converter ties its two outputs, so a phase's duty moves a little with its partner's code
    (0.05 % for a move of two partner codes at ss_high_cold). partners, {phase: {code: partner code}}, keeps the
    partner's code of each reading; a repeat is compared, and a reading replaced, only at the same partner code.
    """
    data = measure.read_wrdata(folder / name, [f"v({phase})" for phase in PHASES])
    coded = dict(zip(PHASES, codes))
    for phase, code in zip(PHASES, codes):
        value = duty_cycle(data["time"], data[f"v({phase})"], threshold)
        partner = coded[PARTNERS[phase]]
        earlier = duties[phase].get(code)
        if earlier is not None and partners[phase].get(code) != partner:
            continue
        if earlier is not None and abs(value - earlier) > REPEAT_TOLERANCE_PCT:
            raise SystemExit(f"blocks: {phase} read {value:.3f} % at code {code} in {name} against {earlier:.3f} % "
                             "before, so the runs did not draw the same mismatch")
        duties[phase][code] = value
        partners[phase][code] = partner
    say(f"trim {name}: " + ", ".join(f"{phase} code {code} {duties[phase][code]:.2f} %"
                                      for phase, code in zip(PHASES, codes)))


def read_search(folder, threshold, partners):
    """Duty of every phase at each trim code that the bisection tried, {phase: {code: percent}}.

    partners is filled as read_round fills it."""
    log = (folder / "trim.log").read_text(errors="replace")
    rounds = re.findall(r"^search round (\d+) codes ([-\d. ]+)$", log, re.M)
    if not rounds:
        raise SystemExit("blocks: the trim search printed no round")
    duties = {phase: {} for phase in PHASES}
    for number, codes in rounds:
        codes = [int(float(code)) for code in codes.split()]
        if len(codes) != 4:
            raise SystemExit(f"blocks: round {number} of the trim search printed {codes}")
        read_round(folder, f"round_{number}", codes, threshold, duties, partners)
    return duties


def trim_search(corner, amplitude, common_mode, conditions=None, name="trim"):
    """Bisect every trim, then try the untried neighbours of each best code until none is left."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    threshold = (corner.vdd if conditions is None else conditions[1]) / 2
    run_deck(folder, "trim", converter_deck(corner, amplitude, common_mode, conditions=conditions))
    partners = {phase: {} for phase in PHASES}
    duties = read_search(folder, threshold, partners)

    # Fill in neighbours; a phase with none left repeats its best code, a check on the mismatch draw where its
    # partner's code is also unchanged
    for number in range(1, CHECK_ROUNDS + 1):
        wanted = {phase: missing_neighbours(duties[phase]) for phase in PHASES}
        if not any(wanted.values()):
            break
        codes = [wanted[phase][0] if wanted[phase] else nearest_trim(duties[phase]) for phase in PHASES]
        check = f"check_{number}"
        control = fixed_control(check, DRIVE_SETTLE_S + DRIVE_WINDOW_S)
        run_deck(folder, check, converter_deck(corner, amplitude, common_mode, codes, control, conditions))
        read_round(folder, check, codes, threshold, duties, partners)
    else:
        if any(missing_neighbours(duties[phase]) for phase in PHASES):
            raise SystemExit(f"blocks: neighbours of the best codes still untried after {CHECK_ROUNDS} check runs")
    return duties


def chosen_codes(duties):
    """{phase: code} from choose_trim, the nearest code where the range ends short, and the shortfalls."""
    chosen, short = {}, []
    for phase in PHASES:
        try:
            chosen[phase] = choose_trim(duties[phase])
        except TrimRangeError as error:
            chosen[phase] = nearest_trim(duties[phase])
            short.append(f"{phase}: {error}")
    return chosen, short


# Duty hold over temperature and supply
def hold_control(stop):
    """Control block that runs the held codes at the trim conditions, then at each hold condition.

    reset reloads the deck, which restores its own .temp, so the temperature is set after it. The bias
    voltage and the supply current are measured in each run to show that the conditions took effect.
    """
    window = f"from={DRIVE_SETTLE_S:.6e} to={stop:.6e}"
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    runs = [("trim", None), *HOLD_CONDITIONS.items()]
    for name, conditions in runs:
        if conditions is not None:
            lines += [f"alterparam supply={conditions[1]}", "reset", f"option temp={conditions[0]}"]
        lines += [f"tran {DRIVE_STEP:.6e} {stop:.6e} {DRIVE_SETTLE_S:.6e} {DRIVE_STEP:.6e}",
                  f"wrdata hold_{name} " + " ".join(f"v({phase})" for phase in PHASES),
                  f"meas tran nbias_{name} avg v(nbias) {window}",
                  f"meas tran current_{name} avg i(vdd) {window}",
                  f"meas tran supply_{name} avg v(vdd) {window}"]
    return lines + [".endc"]


def read_hold_log(log):
    """{run: (nbias V, supply current A, supply V)} from the measures of a hold run's log."""
    values = {}
    for name in ("trim", *HOLD_CONDITIONS):
        found = []
        for quantity in ("nbias", "current", "supply"):
            match = re.findall(rf"^{quantity}_{name}\s*=\s*(\S+)", log, re.M)
            if len(match) != 1:
                raise ValueError(f"the hold run printed {len(match)} values of {quantity}_{name}")
            found.append(float(match[0]))
        values[name] = tuple(found)
    return values


def hold_extremes(duties):
    """(lowest, highest) duty over the phases for each hold condition, from {condition: {phase: percent}}."""
    if not isinstance(duties, dict) or set(duties) != set(HOLD_CONDITIONS):
        raise ValueError(f"expected duties at {', '.join(HOLD_CONDITIONS)}")
    extremes = {}
    for name, values in duties.items():
        if not isinstance(values, dict) or set(values) != set(PHASES):
            raise ValueError(f"{name}: expected a duty for each of {', '.join(PHASES)}")
        numbers = np.array([values[phase] for phase in PHASES], dtype=float)
        if not np.all(np.isfinite(numbers)) or np.any(numbers <= 0) or np.any(numbers >= 100):
            raise ValueError(f"{name}: duties out of range: {numbers}")
        extremes[name] = (float(numbers.min()), float(numbers.max()))
    return extremes


def duty_hold(corner, amplitude, common_mode, codes, trimmed):
    """Duty of every phase at the codes trimmed at TRIM_CONDITIONS, read at each hold condition."""
    folder = corner.folder / "hold"
    folder.mkdir(parents=True, exist_ok=True)
    stop = DRIVE_SETTLE_S + DRIVE_WINDOW_S
    ordered = [codes[phase] for phase in PHASES]
    run_deck(folder, "hold", converter_deck(corner, amplitude, common_mode, ordered, hold_control(stop),
                                            TRIM_CONDITIONS))
    try:
        measured = read_hold_log((folder / "hold.log").read_text(errors="replace"))
    except ValueError as error:
        raise SystemExit(f"blocks: {error}") from None

    # Check the first run against the trim search, so the hold deck drew the same mismatch
    duties = {}
    for name, (temperature, supply) in [("trim", TRIM_CONDITIONS), *HOLD_CONDITIONS.items()]:
        data = measure.read_wrdata(folder / f"hold_{name}", [f"v({phase})" for phase in PHASES])
        duties[name] = {phase: duty_cycle(data["time"], data[f"v({phase})"], supply / 2) for phase in PHASES}
        nbias, current, level = measured[name]
        if abs(level - supply) > 1e-3:
            raise SystemExit(f"blocks: the hold run at {name} held the supply at {level:.4f} V, not {supply} V")
        say(f"hold {name} ({temperature} C, {supply} V): nbias {nbias:.4f} V, supply current {-current * 1e3:.3f} mA, "
            + ", ".join(f"{phase} {duties[name][phase]:.2f} %" for phase in PHASES))
    for phase in PHASES:
        if abs(duties["trim"][phase] - trimmed[phase]) > REPEAT_TOLERANCE_PCT:
            raise SystemExit(f"blocks: {phase} read {duties['trim'][phase]:.3f} % in the hold run against "
                             f"{trimmed[phase]:.3f} % in the trim search, so the runs did not draw the same mismatch")
    return hold_extremes({name: duties[name] for name in HOLD_CONDITIONS}), measured


def main():
    corner = Corner()
    say(f"corner {corner.name}: converter trim search at the weakest tank swing")

    # Find the weakest swing
    amplitude, common_mode = weakest_swing(corner)
    say(f"drive: {amplitude:.3f} V a node around {common_mode:.3f} V through {TANK_RESISTANCE} ohm at {F_OUT / 1e9} GHz")

    # Search the trims at the corner's own conditions
    duties = trim_search(corner, amplitude, common_mode)
    chosen, short = chosen_codes(duties)
    for phase in PHASES:
        say(f"{phase}: trim {chosen[phase]}, duty {duties[phase][chosen[phase]]:.2f} %")
    trimmed = [duties[phase][chosen[phase]] for phase in PHASES]

    # Trim again at the trim conditions, where the corner's own differ, then read those codes at both ends
    temperature, supply = TRIM_CONDITIONS
    if corner.temp is None:
        raise SystemExit("blocks: SIGNOFF_TEMP is not set, so the duty hold cannot tell the corner's temperature")
    if (corner.temp, corner.vdd) == (temperature, supply):
        held_duties = duties
    else:
        say(f"trim search at {temperature} C and {supply} V with the corner's process, passives and swing")
        held_duties = trim_search(corner, amplitude, common_mode, TRIM_CONDITIONS, "trim_hold")
    held, held_short = chosen_codes(held_duties)
    short += [f"at {temperature} C and {supply} V, {text}" for text in held_short]
    extremes, measured = duty_hold(corner, amplitude, common_mode, held,
                                   {phase: held_duties[phase][held[phase]] for phase in PHASES})

    print(f"swing_v = {amplitude:.4f}")
    for index, phase in enumerate(PHASES):
        print(f"trim{index} = {chosen[phase]}")
        print(f"duty{index}_untrimmed_pct = {duties[phase][8]:.3f}")
        print(f"duty{index}_pct = {duties[phase][chosen[phase]]:.3f}")
    print(f"duty_min_pct = {min(trimmed):.3f}")
    print(f"duty_max_pct = {max(trimmed):.3f}")
    for index, phase in enumerate(PHASES):
        print(f"hold_trim{index} = {held[phase]}")
    for name, (low, high) in extremes.items():
        print(f"duty_hold_{name}_min_pct = {low:.3f}")
        print(f"duty_hold_{name}_max_pct = {high:.3f}")
    for name, (nbias, current, _) in measured.items():
        print(f"hold_{name}_nbias_v = {nbias:.4f}")
        print(f"hold_{name}_current_ma = {-current * 1e3:.4f}")
    print(f"duty_cpu_s = {children_cpu():.1f}")
    if short:
        raise SystemExit("blocks: " + "; ".join(short))
