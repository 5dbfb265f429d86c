"""Gayqo noise budget by source from a model run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ("build/signoff/gayqo/spec/model/tt", "build/signoff/gayqo.model.tt/spec/model/tt")
OSCILLATOR_SOURCES = ("core_pairs", "coupling_pairs", "tails", "tank_loss", "dac", "bias")
EDGE_SOURCES = ("detector", "divider", "reference")
F_OUT = 3.2e9
F_REF = 100e6
BAND_HZ = (1e4, 50e6)
PLOT = ROOT / "doc/phase_noise_tt.png"
PLOT_FLOOR_DBC = -180.0


def latest_run(root=ROOT):
    """The newer of the two model run folders at tt that holds noise_sources.csv."""
    found = [root / run for run in RUNS if (root / run / "noise_sources.csv").is_file()]
    if not found:
        raise SystemExit("budget: no model run at tt with noise_sources.csv (make model CORNER=tt)")
    return max(found, key=lambda folder: (folder / "noise_sources.csv").stat().st_mtime)


def read_table(path, header):
    """Rows of a small CSV whose first line must be header, every other field a number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise ValueError(f"{path}: first line is not '{header}'")
    width = len(header.split(","))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, not {width}")
        try:
            values = [float(field) for field in fields[1:]] if not header.startswith("offset") else \
                [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite")
        rows.append(values if header.startswith("offset") else [fields[0], *values])
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_sources(path):
    """{source: (offsets, dBc/Hz)} of the free-running phase noise, every source present."""
    curves = {}
    for source, offset, level in read_table(path, "source,offset_hz,l_dbc_hz"):
        curves.setdefault(source, ([], []))
        curves[source][0].append(offset)
        curves[source][1].append(level)
    missing = [source for source in OSCILLATOR_SOURCES if source not in curves]
    if missing or set(curves) - set(OSCILLATOR_SOURCES):
        raise ValueError(f"{path}: sources {sorted(curves)}, expected {list(OSCILLATOR_SOURCES)}")
    result = {}
    for source, (offsets, levels) in curves.items():
        offsets = measure._increasing(f"{source} offsets", offsets, 3)
        if offsets[0] > BAND_HZ[0] or offsets[-1] < BAND_HZ[1]:
            raise ValueError(f"{path}: {source} does not cover {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
        result[source] = (offsets, np.array(levels))
    return result


def read_jitters(path):
    rows = read_table(path, "source,jitter_s")
    jitters = {source: value for source, value in rows}
    if sorted(jitters) != sorted(EDGE_SOURCES) or len(rows) != len(EDGE_SOURCES):
        raise ValueError(f"{path}: sources {[row[0] for row in rows]}, expected {list(EDGE_SOURCES)}")
    if any(value < 0 for value in jitters.values()):
        raise ValueError(f"{path}: a negative jitter")
    return jitters


def read_figure(folder, name):
    """The last value of a figure that the model bench printed as 'name = value'."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(errors="replace"), re.M)
    if not found:
        raise ValueError(f"{path}: no {name} line")
    try:
        return float(found[-1])
    except ValueError:
        raise ValueError(f"{path}: {name} = {found[-1]!r} is not a number") from None


def read_bandwidth(folder):
    """The tracking gear's bandwidth in Hz, as the model bench printed it."""
    value = read_figure(folder, "bandwidth_mhz") * 1e6
    if not value > 0:
        raise ValueError(f"{Path(folder) / 'command.log'}: bandwidth_mhz is not positive")
    return value


def integrate_jitter(offsets, levels, band=BAND_HZ, f0=F_OUT):
    """rms timing in seconds of an SSB phase noise L (dBc/Hz) over the band, 2 L integrated as phase."""
    offsets = measure._increasing("offsets", offsets, 2)
    levels = measure._vector("levels", levels)
    if levels.size != offsets.size:
        raise ValueError(f"{offsets.size} offsets for {levels.size} levels")
    if offsets[0] > band[0] or offsets[-1] < band[1]:
        raise ValueError("the offsets do not cover the band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    power = 10 ** (np.interp(np.log(grid), np.log(offsets), levels) / 10)
    return math.sqrt(2 * np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2) / (2 * math.pi * f0)


def loop_shapes(offsets, bandwidth):
    """|1 - H|^2 and |H|^2 of a first-order loop at the bandwidth."""
    ratio = (np.asarray(offsets, float) / bandwidth) ** 2
    return ratio / (1 + ratio), 1 / (1 + ratio)


def edge_levels(jitter_s, offsets, f_ref=F_REF, f0=F_OUT):
    """L (dBc/Hz) at the output of white timing noise of jitter_s rms on each reference edge, before the loop."""
    if jitter_s <= 0:
        return np.full(np.shape(offsets), -400.0)
    return np.full(np.shape(offsets), 10 * math.log10((2 * math.pi * f0) ** 2 * jitter_s ** 2 / f_ref))


def shares(curves, jitters, bandwidth):
    """Integrated jitter of each source through a first-order loop at the bandwidth."""
    result = {}
    for source, (offsets, levels) in curves.items():
        high, _ = loop_shapes(offsets, bandwidth)
        result[source] = integrate_jitter(offsets, levels + 10 * np.log10(np.maximum(high, 1e-30)))
    offsets = np.logspace(math.log10(BAND_HZ[0] / 1.01), math.log10(BAND_HZ[1] * 1.01), 401)
    _, low = loop_shapes(offsets, bandwidth)
    for source, value in jitters.items():
        result[source] = integrate_jitter(offsets, edge_levels(value, offsets) + 10 * np.log10(low)) if value > 0 else 0.0
    return result


def plot(curves, closed_loop, folder, core, path=PLOT, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(8, 5))
    total = None
    for source, (offsets, levels) in curves.items():
        # Leave out levels below the floor, where a source is the small difference of two runs
        shown = np.where(levels >= PLOT_FLOOR_DBC, levels, np.nan)
        axis.semilogx(offsets, shown, label=source.replace("_", " "))
        power = 10 ** (levels / 10)
        total = power if total is None else total + np.interp(offsets, curves[source][0], power)
    first = next(iter(curves.values()))[0]
    axis.semilogx(first, 10 * np.log10(total), "k--", label="free-running sum")
    if closed_loop is not None:
        axis.semilogx(closed_loop[0], closed_loop[1], "k-", linewidth=2, label="closed loop (model, worst seed)")
    axis.set_ylim(bottom=PLOT_FLOOR_DBC)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz) at 3.2 GHz")
    axis.set_title(f"Phase noise at {corner} by source, an estimate from simulated sensitivities and device noise")
    axis.grid(True, which="both", alpha=0.4)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Run {folder}, {core}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Noise budget by source from a model run at tt")
    parser.add_argument("--run", type=Path, help="model run folder (default: the newer of the two at tt)")
    parser.add_argument("--plot", type=Path, default=PLOT, help=f"plot file (default: {PLOT.relative_to(ROOT)})")
    options = parser.parse_args(arguments)
    folder = options.run.resolve() if options.run else latest_run()
    if not (folder / "noise_sources.csv").is_file():
        raise SystemExit(f"budget: {folder} holds no noise_sources.csv")
    run = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    print(f"budget: model run {run}")
    try:
        curves = read_sources(folder / "noise_sources.csv")
        jitters = read_jitters(folder / "noise_jitter.csv")
        bandwidth = read_bandwidth(folder)
        core = measure.core_source(folder)
        closed_loop = None
        if (folder / "jitter_psd.csv").is_file():
            rows = np.array(read_table(folder / "jitter_psd.csv", "offset_hz,l_dbc_hz"))
            closed_loop = (measure._increasing("closed-loop offsets", rows[:, 0], 3), rows[:, 1])
        holds = {name: read_figure(folder, name) for name in ("hold_seeds", "hold_2x_seeds")}
    except ValueError as error:
        raise SystemExit(f"budget: {error}") from None
    print(f"budget: {core}; every figure is an estimate from simulated sensitivities and device noise")

    # Each source through a first-order loop
    print(f"budget: shares through a first-order loop at the model's {bandwidth / 1e6:.2f} MHz tracking bandwidth, "
          f"{BAND_HZ[0] / 1e3:.0f} kHz to {BAND_HZ[1] / 1e6:.0f} MHz")
    values = shares(curves, jitters, bandwidth)
    squares = sum(value ** 2 for value in values.values())
    print(f"{'source':<16}{'jitter_ps':>10}{'share_pct':>11}")
    for source, value in values.items():
        print(f"{source:<16}{value * 1e12:>10.4f}{100 * value ** 2 / squares:>11.1f}")
    print(f"{'rss':<16}{math.sqrt(squares) * 1e12:>10.4f}{100.0:>11.1f}")
    print(f"budget: seeds that held lock, {holds['hold_seeds']:.0f} at the budget and {holds['hold_2x_seeds']:.0f} "
          "at twice its noise power")
    if closed_loop is not None:
        # The model's own Welch bins start just above 10 kHz, so its printed figure is taken, not the curve
        try:
            total, limit_cycle = (read_figure(folder, name) for name in ("jitter_rms_ps", "limit_cycle_rms_ps"))
        except ValueError as error:
            raise SystemExit(f"budget: {error}") from None
        print(f"budget: closed-loop total of the model (limit cycle included, worst seed) {total:.4f} ps rms, "
              f"limit cycle alone {limit_cycle:.4f} ps rms")
    else:
        print("budget: no jitter_psd.csv in the model run, which is written only when every seed held lock at the "
              "budget, so no closed-loop total")

    options.plot.parent.mkdir(parents=True, exist_ok=True)
    plot(curves, closed_loop, run, core, options.plot, folder.name)
    print(f"budget: wrote {options.plot}")


if __name__ == "__main__":
    main()
