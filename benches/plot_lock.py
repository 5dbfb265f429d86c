#!/usr/bin/env python3
"""Lock transient plot from a loop bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402


def load(path):
    if not path.is_file():
        raise SystemExit(f"plot_lock: {path} is missing; run make loop first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5 or len(data) < 2:
        raise SystemExit(f"plot_lock: {path} has {data.shape} values, expected five columns a cycle")
    return data


def main(folder, output):
    folder = Path(folder)
    settling = load(folder / "settling_cycles.txt")
    corner = folder.name
    print(f"plot_lock: {len(settling)} cycles of the settling run in {folder}")

    # Draw phase error and fine code against the cycle
    figure, (phase_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=90)
    cycle = np.arange(len(settling))
    phase_axis.plot(cycle, settling[:, 1] * 1e12, "-", lw=0.6, color="0.5")
    early = settling[:, 2] > 0.5
    phase_axis.plot(cycle[early], settling[early, 1] * 1e12, "v", ms=2.5, label="early high")
    phase_axis.plot(cycle[~early], settling[~early, 1] * 1e12, "^", ms=2.5, label="early low")
    phase_axis.legend(fontsize=7, loc="upper right")
    phase_axis.axhline(0, color="0.6", lw=0.5)
    phase_axis.set_ylabel("fb - ref (ps)")
    code_axis.step(cycle, settling[:, 4], where="post", lw=0.4, color="0.6", label="fine")
    width = min(16, len(settling))
    mean = np.convolve(settling[:, 4], np.ones(width) / width, mode="valid")
    code_axis.plot(cycle[width - 1:], mean, lw=1.0, label=f"mean over {width} cycles")
    code_axis.legend(fontsize=7, loc="upper right")
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("reference cycle")
    try:
        source = measure.core_source(folder)
    except ValueError as error:
        raise SystemExit(f"plot_lock: {error}") from None
    figure.suptitle(f"Gayqo lock transient at {corner}: settling run of the two-run form, gear 2 into tracking\n"
                    "transistor DAC, detector, buffers, bias and logic around a phase model of oscillator\n"
                    f"and dividers fitted to the lock band on the {source} (benches/plot_lock.py)", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    size = Path(output).stat().st_size
    print(f"plot_lock: wrote {output}, {size / 1024:.0f} kB")
    if size > 100 * 1024:
        raise SystemExit(f"plot_lock: {output} is over 100 kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
