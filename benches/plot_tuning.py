#!/usr/bin/env python3
"""Tuning curves from an osc bench run."""

import json
import sys
from pathlib import Path

import matplotlib

import measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402



def load(folder):
    path = Path(folder) / "tuning.json"
    if not path.is_file():
        raise SystemExit(f"plot_tuning: {path} is missing; run make osc first")
    try:
        run = json.loads(path.read_text())
        bands = {int(bank): [float(value) for value in pair] for bank, pair in run["bands"].items()}
        fine = {int(code): float(value) for code, value in run["fine"].items()}
        fine_bank = int(run["fine_bank"])
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"plot_tuning: {path} is not an osc bench result ({error})") from None
    if sorted(bands) != list(range(16)) or len(fine) < 3:
        raise SystemExit(f"plot_tuning: {path} lacks bands or fine codes")
    return run, bands, fine, fine_bank


def main(folder, output):
    load_folder = folder
    run, bands, fine, fine_bank = load(folder)
    print(f"plot_tuning: {len(bands)} bands and {len(fine)} fine codes from {folder}")

    # Draw each band from its two end codes, and the measured fine law on top
    figure, axis = plt.subplots(figsize=(5.6, 3.8), dpi=90)
    colours = plt.cm.viridis([bank / 15 for bank in range(16)])
    for bank, (low, high) in sorted(bands.items()):
        axis.plot([0, 255], [low / 1e9, high / 1e9], color=colours[bank], linewidth=1)
        axis.text(258, high / 1e9, str(bank), fontsize=6, va="center", color=colours[bank])
    codes = sorted(fine)
    axis.plot(codes, [fine[code] / 1e9 for code in codes], "o", color="black", markersize=2.5,
              label=f"bank {fine_bank}, codes read at 1/200 of a cycle")
    axis.axhline(3.2, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 270)
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (GHz)")
    # The run's folder from build/ on, so that a run made in another checkout reads the same
    folder = Path(run["folder"])
    if "build" in folder.parts:
        folder = Path(*folder.parts[folder.parts.index("build"):])
    try:
        source = measure.core_source(load_folder)
    except ValueError as error:
        raise SystemExit(f"plot_tuning: {error}") from None
    axis.set_title(f"{source.capitalize()}, osc bench at {run['corner']}: bands 0 to 15 at fine codes 0 and 255\n"
                   f"run in {folder}", fontsize=8)
    axis.legend(fontsize=7, loc="upper left")
    figure.text(0.99, 0.01, "made by benches/plot_tuning.py", fontsize=6, ha="right", color="grey")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_tuning: wrote {output} ({Path(output).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py OSC_RUN_FOLDER OUTPUT.png "
                         "(for example build/signoff/gayqo.sim.osc/spec/osc/tt doc/tuning_curves_tt.png)")
    main(sys.argv[1], sys.argv[2])
