"""Loop bench measurements."""

from pathlib import Path

import numpy as np

LOCK_MIN_EACH = 4
LOCK_PP_S = 10e-12


def _vector(name, values, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_length:
        raise ValueError(f"{name}: {array.size} values, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _increasing(name, values, min_length=1):
    array = _vector(name, values, min_length)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise ValueError(f"{name}: not strictly increasing at index {index + 1}")
    return array


def _logic(name, values, length):
    array = _vector(name, values)
    if array.size != length:
        raise ValueError(f"{name}: {array.size} values, expected {length}")
    if np.any((array != 0) & (array != 1)):
        raise ValueError(f"{name}: values other than 0 and 1")
    return array.astype(int)


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {'time': t, name: values}.

    Columns are time/value pairs, one pair per name, or one time column
    followed by the values when wr_singlescale is set. A header line from
    wr_vecnames is checked against names. Use `set numdgt=12` for runs
    longer than a few microseconds, since the default 9 digits round the
    time to 0.1 ps at 10 us.
    """
    names = list(names)
    if not names or any(not isinstance(name, str) or not name for name in names):
        raise ValueError(f"names: expected non-empty strings, got {names!r}")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names: duplicate or reserved name in {names!r}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # Split header from data
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = [field.lower() for field in lines.pop(0)]
    if not lines:
        raise ValueError(f"{path}: header but no data")

    # Work out the column layout
    width = len(lines[0])
    if width == 2 * len(names):
        paired = True
    elif width == len(names) + 1:
        paired = False
    else:
        raise ValueError(f"{path}: {width} columns, expected {2 * len(names)} for {len(names)} vectors")
    if header is not None:
        value_names = header[1::2] if paired else header[1:]
        time_names = header[0::2] if paired else header[:1]
        if len(header) != width or set(time_names) != {"time"}:
            raise ValueError(f"{path}: header {header} does not fit {width} columns")
        if value_names != [name.lower() for name in names]:
            raise ValueError(f"{path}: header names {value_names}, expected {names}")

    # Parse rows
    rows = []
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a non-number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in data")

    # Check the time columns
    time_columns = range(0, width, 2) if paired else [0]
    time = data[:, 0]
    for column in time_columns:
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: time column {column} differs from column 0")
    _increasing(f"{path}: time", time)

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1] if paired else data[:, index + 1]
    return result


def crossings(t, v, level, edge):
    """Times where v crosses level on edge 'rise' or 'fall', interpolated.

    A sample exactly at level counts as above it. Returns an empty array
    when v never crosses.
    """
    t = _increasing("t", t, 2)
    v = _vector("v", v, 2)
    if v.size != t.size:
        raise ValueError(f"v: {v.size} values for {t.size} time points")
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge: expected 'rise' or 'fall', got {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(times):
    """Mean frequency in Hz of an edge train, from a least-squares fit of time against index."""
    times = _increasing("times", times, 3)
    index = np.arange(times.size, dtype=float)
    index -= index.mean()
    period = np.dot(index, times - times.mean()) / np.dot(index, index)
    return float(1.0 / period)


def next_divided_edge(tank_edges, divided_edge, ratio, stop, frequency):
    """Time of the first divided-clock edge after stop, counted in tank cycles from one known divided edge.

    The tank's cycle count is interpolated between its rising edges, and beyond the last edge it runs on at
    frequency, the tank frequency after stop. The divided clock rises every ratio cycles of the tank.
    """
    tank_edges = _increasing("tank_edges", tank_edges, 2)
    divided_edge = _scalar("divided_edge", divided_edge)
    stop = _scalar("stop", stop)
    frequency = _scalar("frequency", frequency)
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise ValueError(f"ratio: expected a whole number of at least 1, got {ratio!r}")
    if frequency <= 0:
        raise ValueError("frequency: must be positive")
    if not tank_edges[0] <= divided_edge <= tank_edges[-1] or stop < tank_edges[0]:
        raise ValueError("the tank's edges do not reach the divided edge or the stop")

    def count(time):
        if time <= tank_edges[-1]:
            return float(np.interp(time, tank_edges, np.arange(tank_edges.size, dtype=float)))
        return tank_edges.size - 1 + (time - tank_edges[-1]) * frequency

    known, now = count(divided_edge), count(stop)
    target = known + ratio * (np.floor((now - known) / ratio) + 1)
    return stop + (target - now) / frequency


def phase_errors(ref_edges, fb_edges):
    """fb edge minus reference edge in seconds, one value per reference edge.

    Each reference edge is paired with the nearest fb edge closer than half
    the median reference period. A reference edge with no fb edge in reach,
    or two reference edges on one fb edge, is a cycle slip and raises.
    """
    ref_edges = _increasing("ref_edges", ref_edges, 2)
    fb_edges = _increasing("fb_edges", fb_edges, 1)
    reach = 0.5 * np.median(np.diff(ref_edges))

    # Pick the nearer neighbour
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    use_before = np.abs(fb_edges[before] - ref_edges) < np.abs(fb_edges[after] - ref_edges)
    nearest = np.where(use_before, before, after)
    errors = fb_edges[nearest] - ref_edges

    missing = np.flatnonzero(np.abs(errors) >= reach)
    if missing.size:
        raise ValueError(f"no fb edge within {reach:.4g} s of reference edge {missing[0]} (slip)")
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        raise ValueError(f"reference edges {shared[0]} and {shared[0] + 1} share one fb edge (slip)")
    return errors


def cycle_counts(osc_edges, fb_edges):
    """Oscillator rising edges in each fb period [fb_k, fb_k+1), as integers."""
    osc_edges = _increasing("osc_edges", osc_edges, 1)
    fb_edges = _increasing("fb_edges", fb_edges, 2)

    # Refuse periods the oscillator record does not cover
    if osc_edges[0] >= fb_edges[0] or osc_edges[-1] < fb_edges[-1]:
        raise ValueError(
            f"oscillator edges span {osc_edges[0]:.6g} to {osc_edges[-1]:.6g} s, "
            f"fb edges {fb_edges[0]:.6g} to {fb_edges[-1]:.6g} s"
        )

    positions = np.searchsorted(osc_edges, fb_edges, side="left")
    return np.diff(positions)


def peak_to_peak(values):
    """Largest minus smallest value."""
    values = _vector("values", values, 1)
    return float(values.max() - values.min())


def lock_decision(errors_s, early, window=32):
    """Lock test over the last window reference cycles.

    Locked when early was 1 and 0 each at least LOCK_MIN_EACH times and the
    phase error stayed under LOCK_PP_S peak to peak. Returns (locked, details).
    """
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < 2 * LOCK_MIN_EACH:
        raise ValueError(f"window: expected an integer of at least {2 * LOCK_MIN_EACH}, got {window!r}")
    errors_s = _vector("errors_s", errors_s, window)
    early = _logic("early", early, errors_s.size)

    errors_s = errors_s[-window:]
    early = early[-window:]
    details = {
        "window": int(window),
        "early_high": int(early.sum()),
        "early_low": int(window - early.sum()),
        "pp_s": peak_to_peak(errors_s),
    }
    locked = (
        details["early_high"] >= LOCK_MIN_EACH
        and details["early_low"] >= LOCK_MIN_EACH
        and details["pp_s"] < LOCK_PP_S
    )
    return locked, details


def sign_check(errors_s, early, p_next, threshold_s=2e-12):
    """Check each detector decision and the p that follows it.

    errors_s[k] is fb minus reference at cycle k, early[k] the decision taken
    on it and p_next[k] the value of p in cycle k + 1. Early high must mean
    errors_s[k] < 0 wherever |errors_s[k]| >= threshold_s, and p_next must be
    the inverse of early in every cycle, because p high raises the frequency.
    Returns (ok, decisions checked against the error, bad indices). ok is
    False when no error reached the threshold.
    """
    errors_s = _vector("errors_s", errors_s, 1)
    early = _logic("early", early, errors_s.size)
    p_next = _logic("p_next", p_next, errors_s.size)
    threshold_s = _scalar("threshold_s", threshold_s)
    if threshold_s < 0:
        raise ValueError("threshold_s: negative")

    checked = np.abs(errors_s) >= threshold_s
    wrong_sign = checked & (early != (errors_s < 0))
    wrong_p = p_next != 1 - early
    bad = np.flatnonzero(wrong_sign | wrong_p).tolist()
    count = int(checked.sum())
    return count > 0 and not bad, count, bad


def average_power(t, i_supply, vdd, t0, t1):
    """Mean of -i_supply * vdd over [t0, t1] in watts, by trapezoid integration.

    ngspice gives the current through a supply source as negative while it
    delivers power.
    """
    t = _increasing("t", t, 2)
    i_supply = _vector("i_supply", i_supply, 2)
    if i_supply.size != t.size:
        raise ValueError(f"i_supply: {i_supply.size} values for {t.size} time points")
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd: expected a positive supply, got {vdd}")
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s is not inside the data [{t[0]:.6g}, {t[-1]:.6g}] s")

    # Clip the record to the window
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.interp(times, t, i_supply)

    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return float(-vdd * charge / (t1 - t0))


def step_sign_check(errors_s, early, fine_next, centre, threshold_s=2e-12):
    """Check each decision of a gear with a proportional step on the code.

    errors_s[k] is fb minus reference at cycle k, early[k] the decision taken on it and fine_next[k]
    the code in cycle k + 1. Early high must mean errors_s[k] < 0 wherever |errors_s[k]| >=
    threshold_s, and the code must then lie below centre (the integral), or above it when early is
    low. Returns (ok, decisions checked against the error, bad indices).
    """
    errors_s = _vector("errors_s", errors_s, 1)
    early = _logic("early", early, errors_s.size)
    fine_next = _vector("fine_next", fine_next, errors_s.size)
    if fine_next.size != errors_s.size:
        raise ValueError(f"fine_next: {fine_next.size} values, expected {errors_s.size}")
    centre = _scalar("centre", centre)
    threshold_s = _scalar("threshold_s", threshold_s)

    checked = np.abs(errors_s) >= threshold_s
    wrong_sign = checked & (early != (errors_s < 0))
    wrong_code = np.where(early == 1, fine_next >= centre, fine_next <= centre)
    bad = np.flatnonzero(wrong_sign | wrong_code).tolist()
    count = int(checked.sum())
    return count > 0 and not bad, count, bad


def agreement_pct(transistor_change_s, model_change_s):
    """Model against transistors on the phase change over a run, as a share of the transistors' change."""
    transistor_change_s = _scalar("transistor_change_s", transistor_change_s)
    model_change_s = _scalar("model_change_s", model_change_s)
    if abs(transistor_change_s) < 1e-13:
        raise ValueError("the transistor phase did not move, so no agreement can be taken")
    return float(100.0 * abs(model_change_s - transistor_change_s) / abs(transistor_change_s))


def lock_failure(details, errors_s, early):
    """Plain reason why lock_decision refused the window."""
    errors_s = _vector("errors_s", errors_s, details["window"])[-details["window"]:]
    early = _logic("early", early[-details["window"]:], details["window"])
    reasons = []
    if min(details["early_high"], details["early_low"]) < LOCK_MIN_EACH:
        side = "high" if details["early_high"] > details["early_low"] else "low"
        reasons.append(f"early was {side} in {max(details['early_high'], details['early_low'])} of the last "
                       f"{details['window']} cycles, so the phase is still walking one way")
    if details["pp_s"] >= LOCK_PP_S:
        reasons.append(f"the phase error moved {details['pp_s'] * 1e12:.2f} ps over the window "
                       f"(limit {LOCK_PP_S * 1e12:.0f} ps)")
    drift = (errors_s[-1] - errors_s[0]) / (errors_s.size - 1)
    reasons.append(f"from {errors_s[0] * 1e12:.2f} to {errors_s[-1] * 1e12:.2f} ps, {drift * 1e12:+.3f} ps a cycle")
    return "; ".join(reasons)


def core_source(folder):
    """"extracted core" or "schematic": what the run in folder simulated for qvco_core, read from the
    cells.spice that signoff wrote there, whose heading names each cell and marks an extracted one."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    headings = [line[2:].strip() for line in text.splitlines() if line.startswith("* ")]
    if "qvco_core, extracted by the project" in headings or any(
            line.startswith("qvco_core, extracted") for line in headings):
        return "extracted core"
    if "qvco_core" in headings:
        return "schematic"
    raise ValueError(f"{path}: names no qvco_core")


def integrated_jitter(phase_s, sample_hz, low_hz, high_hz, carrier_hz=3.2e9):
    """rms timing jitter in seconds over [low_hz, high_hz], and the spectrum at the carrier.

    phase_s holds one timing error a sample (for example the fb phase of every reference cycle). The
    one-sided PSD is a Welch average of Hann-windowed segments with 50 % overlap, each with its own
    least-squares line removed. A segment is the shortest power of two of samples whose bin is at most
    low_hz wide, and at least three segments are needed. Bins are integrated with the share of each
    bin inside the band. Returns (rms_s, offset_hz, l_dbc_hz) with L = (2 pi carrier)^2 S / 2 at every
    bin above DC.
    """
    sample_hz = _scalar("sample_hz", sample_hz)
    low_hz = _scalar("low_hz", low_hz)
    high_hz = _scalar("high_hz", high_hz)
    carrier_hz = _scalar("carrier_hz", carrier_hz)
    if sample_hz <= 0 or carrier_hz <= 0:
        raise ValueError("sample_hz and carrier_hz must be positive")
    if not 0 < low_hz < high_hz <= sample_hz / 2:
        raise ValueError(f"band {low_hz:.6g} to {high_hz:.6g} Hz is not inside 0 to {sample_hz / 2:.6g} Hz")
    length = 1 << int(np.ceil(np.log2(sample_hz / low_hz)))
    phase_s = _vector("phase_s", phase_s, 2 * length)

    # Average the segments
    step = length // 2
    starts = range(0, phase_s.size - length + 1, step)
    window = np.hanning(length + 1)[:-1]
    index = np.arange(length, dtype=float) - (length - 1) / 2
    power = np.zeros(length // 2 + 1)
    for start in starts:
        segment = phase_s[start:start + length]
        slope = np.dot(index, segment) / np.dot(index, index)
        segment = segment - segment.mean() - slope * index
        power += np.abs(np.fft.rfft(segment * window)) ** 2
    psd = power / len(starts) / (sample_hz * np.sum(window ** 2))
    psd[1:-1] *= 2

    # Integrate the band bin by bin
    bin_hz = sample_hz / length
    centres = np.arange(psd.size) * bin_hz
    inside = np.clip(np.minimum(centres + bin_hz / 2, high_hz) - np.maximum(centres - bin_hz / 2, low_hz), 0, None)
    rms_s = float(np.sqrt(np.sum(psd * inside)))

    # Floor empty bins at 1e-300 s^2/Hz, so that a noiseless record still gives finite levels
    level = (2 * np.pi * carrier_hz) ** 2 * np.maximum(psd[1:], 1e-300) / 2
    return rms_s, centres[1:], 10 * np.log10(level)
