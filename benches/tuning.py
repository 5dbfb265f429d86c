"""Tuning measurements of the osc bench."""

import math

import numpy as np

BANKS = 16
TOP_CODE = 255


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


def trap_shift(frequency, step):
    """How far trapezoidal integration at a fixed step lowers an LC frequency, in Hz."""
    frequency = _number("frequency", frequency)
    step = _number("step", step)
    if frequency <= 0 or step <= 0:
        raise ValueError("frequency and step must be positive")
    return frequency * (2 * math.pi * frequency * step) ** 2 / 12


def restep(frequency, old_step, new_step):
    """A frequency simulated at old_step, moved to what new_step would give, by the trap shift of each."""
    frequency = _number("frequency", frequency)
    true = frequency + trap_shift(frequency, old_step)
    return true - trap_shift(true, new_step)


def band_table(rows):
    """Check {bank: (f_code0, f_code255)} and return it as an array ordered by bank."""
    if sorted(rows) != list(range(BANKS)):
        raise ValueError(f"banks {sorted(rows)}, expected 0 to {BANKS - 1}")
    table = np.array([[_number(f"bank {bank}", value) for value in rows[bank]] for bank in range(BANKS)])
    if table.shape != (BANKS, 2) or np.any(table <= 0):
        raise ValueError("every bank needs two positive frequencies")
    return table


def band_figures(rows):
    """Coverage, steps, fine ranges and the least overlap of adjacent bands.

    A higher bank code lowers the band. The step between banks b and b + 1 is
    taken at fine code 0, and their overlap is the top of band b + 1 less the
    bottom of band b, as a share of that step.
    """
    table = band_table(rows)
    low, high = table[:, 0], table[:, 1]
    steps = low[:-1] - low[1:]
    if np.any(steps <= 0):
        bank = int(np.argmax(steps <= 0))
        raise ValueError(f"bank {bank + 1} does not run below bank {bank} at fine code 0")
    overlaps = 100 * (high[1:] - low[:-1]) / steps
    worst = int(np.argmin(overlaps))
    return {
        "fmin": float(low[-1]),
        "fmax": float(high[0]),
        "steps": steps,
        "ranges": high - low,
        "overlaps": overlaps,
        "overlap_pct": float(overlaps[worst]),
        "worst_pair": (worst, worst + 1),
    }


def nearest_band(rows, target):
    """The bank whose fine range holds target closest to its middle."""
    table = band_table(rows)
    inside = [bank for bank in range(BANKS) if table[bank, 0] <= target <= table[bank, 1]]
    if not inside:
        raise ValueError(f"no band holds {target / 1e9:.4f} GHz")
    return min(inside, key=lambda bank: abs(table[bank].mean() - target))


def _code_curve(points):
    codes = sorted(points)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != TOP_CODE:
        raise ValueError(f"codes {codes} must include 0 and {TOP_CODE}")
    for code in codes:
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP_CODE:
            raise ValueError(f"code {code!r} is not an integer from 0 to {TOP_CODE}")
    return codes, [_number(f"code {code}", points[code]) for code in codes]


def mean_step(points):
    codes, freqs = _code_curve(points)
    step = (freqs[-1] - freqs[0]) / TOP_CODE
    if step <= 0:
        raise ValueError("the fine range is not positive")
    return step


def step_errors(points, pairs):
    """Each code step's error against the mean step, in LSB, as {(lower, upper): error}."""
    step = mean_step(points)
    errors = {}
    for lower, upper in pairs:
        if upper != lower + 1 or lower not in points or upper not in points:
            raise ValueError(f"step {lower} to {upper} is not a measured pair of adjacent codes")
        errors[(lower, upper)] = (_number("f", points[upper]) - _number("f", points[lower])) / step - 1
    return errors


def worst_error(errors):
    """The signed error farthest from zero and its step."""
    if not errors:
        raise ValueError("no step to judge")
    pair = max(errors, key=lambda key: abs(errors[key]))
    return pair, errors[pair]


def gain_ratio(points, codes):
    """Largest to smallest chord gain between consecutive listed codes, with the gains in Hz a code."""
    curve_codes, _ = _code_curve(points)
    codes = sorted(codes)
    if len(codes) < 3 or any(code not in curve_codes for code in codes):
        raise ValueError(f"gain codes {codes} must be three or more measured codes")
    gains = np.array([(points[b] - points[a]) / (b - a) for a, b in zip(codes[:-1], codes[1:])])
    if np.any(gains <= 0):
        raise ValueError("the fine law does not rise between every pair of gain codes")
    return float(gains.max() / gains.min()), gains


def code_at(points, target):
    """Fine code where the curve through the measured codes reaches target, by linear interpolation."""
    codes, freqs = _code_curve(points)
    for (a, fa), (b, fb) in zip(zip(codes[:-1], freqs[:-1]), zip(codes[1:], freqs[1:])):
        if fa <= target <= fb and fb > fa:
            return a + (b - a) * (target - fa) / (fb - fa)
    raise ValueError(f"{target / 1e9:.4f} GHz is outside the measured codes")


def coupling_ratio(code, tails_low, tails_high):
    """m at a fine code from the coupling and core tail currents at codes 0 and 255."""
    coupling = np.interp(code, [0, TOP_CODE], [tails_low[0], tails_high[0]])
    core = np.interp(code, [0, TOP_CODE], [tails_low[1], tails_high[1]])
    if core <= 0 or coupling <= 0:
        raise ValueError("tail currents must be positive")
    return float(coupling / core)
