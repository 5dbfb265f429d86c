"""Gayqo model fit: band table, parameter files and the model's printed figures."""

import re
from pathlib import Path

import numpy as np

BANKS = 16
TABLE_CODES = (0, 128, 255)
SCALARS = ("divide", "startup_s", "divider_delay_s", "detector_offset_s", "detector_delay_s", "p_codes",
           "osc_jitter_s", "detector_noise_s", "seed", "mode_cap_ratio")
OPTIONAL = ("local_bank", "local_code", "local_hz", "local_gain_hz", "local_span_codes", "osc_flicker_fm_hz2")
FIGURES = ("lock_time_us", "tracking_entry_error_codes", "peaking_db", "bandwidth_mhz", "limit_cycle_pp_ps",
           "runoff_flagged", "assert_failures")
REQUIRED = ("lock_time_us", "runoff_flagged", "assert_failures")


def band_table(runs):
    """Frequencies of all 16 banks at codes 0, 128 and 255 from runs at a few banks.

    runs maps (bank, code) to Hz. At each code 1/f^2 is fitted as a line in the bank code, because the
    binary bank adds the same capacitance for each step of its code. Returns the table as
    {bank: (f0, f128, f255)} and the worst fit residual in Hz.
    """
    table = {bank: [0.0, 0.0, 0.0] for bank in range(BANKS)}
    worst = 0.0
    for column, code in enumerate(TABLE_CODES):
        banks = sorted(bank for bank, run_code in runs if run_code == code)
        if len(banks) < 2:
            raise ValueError(f"code {code}: {len(banks)} banks measured, at least two are needed")
        frequencies = np.array([runs[(bank, code)] for bank in banks], float)
        if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
            raise ValueError(f"code {code}: frequencies must be positive and finite")
        inverse = 1.0 / frequencies ** 2
        slope, offset = np.polyfit(banks, inverse, 1)
        if slope <= 0:
            raise ValueError(f"code {code}: the frequency does not fall as the bank code rises")
        fitted = 1.0 / np.sqrt(offset + slope * np.array(banks, float))
        worst = max(worst, float(np.max(np.abs(fitted - frequencies))))
        for bank in range(BANKS):
            table[bank][column] = float(1.0 / np.sqrt(offset + slope * bank))
    for bank, row in table.items():
        if not row[0] < row[1] < row[2]:
            raise ValueError(f"bank {bank}: the frequency does not rise with the fine code ({row})")
    return {bank: tuple(row) for bank, row in table.items()}, worst


def fine_law(row, code):
    """Frequency at a fine code from a table row, the quadratic through codes 0, 128 and 255."""
    x = np.array(TABLE_CODES, float)
    coefficients = np.polyfit(x, np.array(row, float), 2)
    return float(np.polyval(coefficients, code))


def write_params(path, header, scalars, table, extra=None):
    """Write a parameter file: a comment header, `name value` lines and one `band` row a bank."""
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise ValueError(f"missing parameters: {missing}")
    if sorted(table) != list(range(BANKS)):
        raise ValueError("the band table needs all 16 banks")
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {scalars[name]:.9g}" for name in SCALARS]
    for name, value in (extra or {}).items():
        if name not in OPTIONAL:
            raise ValueError(f"unknown optional parameter {name}")
        lines.append(f"{name} {value:.9g}")
    lines += [f"band {bank} " + " ".join(f"{value:.9e}" for value in table[bank]) for bank in range(BANKS)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file as the model does; a missing file, a garbled line or a gap raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    scalars, table, extra, header = {}, {}, {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            header.append(line.lstrip("# ").rstrip())
            continue
        try:
            if fields[0] == "band":
                if len(fields) != 5:
                    raise ValueError
                bank = int(fields[1])
                row = tuple(float(value) for value in fields[2:])
                if not 0 <= bank < BANKS or not all(value > 1e9 for value in row):
                    raise ValueError
                table[bank] = row
            elif len(fields) == 2 and fields[0] in SCALARS:
                scalars[fields[0]] = float(fields[1])
            elif len(fields) == 2 and fields[0] in OPTIONAL:
                extra[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}: line {number} is garbled: {line!r}") from None
    missing = [name for name in SCALARS if name not in scalars] + [f"band {bank}" for bank in range(BANKS) if bank not in table]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return {"header": header, "scalars": scalars, "table": table, "extra": extra}


def model_figures(text, required=REQUIRED):
    """The `name = number` figures and the assertion lines that the model testbench printed.

    The transfer figures and the entry error are only printed by a model that locked, so only the
    lock time, the run-off flag and the assertion count must be there, or the names in required.
    """
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in figures:
            raise ValueError(f"the model printed {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"the model printed {name} = {value!r}, not a number") from None
    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"the model did not print {', '.join(missing)}")
    failures = re.findall(r"^ASSERT FAIL.*$", text, re.M)
    if len(failures) > figures["assert_failures"]:
        raise ValueError("the model printed more assertion failures than it counted")
    return figures, failures
