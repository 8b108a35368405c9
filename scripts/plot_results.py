#!/usr/bin/env python3
"""Draws the datasheet's plots from the sp bench's run folders of a sign-off run.

Usage: plot_results.py RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER holds one
folder per corner (e.g. build/signoff/lna/spec/sp). The PNG files in doc/plots
are written by this script.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def read(path):
    if not path.is_file():
        sys.exit(f"plot_results: missing {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot_results: {path} is empty")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def sweep_plot(runs, output):
    figure, (gain, stability) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        data = read(runs / corner / "sp_sweep.csv")
        ghz = [f / 1e9 for f in data["frequency"]]
        gain.plot(ghz, data["s21_db"], color=COLOURS[corner], label=f"S21 {corner}")
        if corner == "tt":
            gain.plot(ghz, data["s11_db"], "--", color="tab:orange", label="S11 tt")
            gain.plot(ghz, data["s22_db"], ":", color="tab:brown", label="S22 tt")
        stability.semilogy(ghz, data["k"], color=COLOURS[corner], label=corner)
    gain.axvline(2.4, color="grey", linewidth=0.8)
    gain.set_ylabel("dB")
    gain.set_ylim(-40, 20)
    gain.legend(fontsize=7, ncol=2)
    gain.grid(True, linewidth=0.3)
    stability.axhline(1, color="black", linestyle="--", linewidth=0.8)
    stability.set_xlabel("frequency (GHz)")
    stability.set_ylabel("Rollett K")
    stability.legend(fontsize=7)
    stability.grid(True, linewidth=0.3)
    figure.suptitle("lagoon-gain, trimmed code, core, mirror and DAC extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output / "sparameters.png", dpi=80)


def trim_plot(runs, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in ["tt", "ss_hot", "ff_cold"]:
        data = read(runs / corner / "trim_table.csv")
        process = {"tt": "tt", "ss_hot": "ss, cap high", "ff_cold": "ff, cap low"}[corner]
        axis.plot(data["code"], data["s21_db"], "o-", markersize=3, color=COLOURS[corner], label=process)
    target = read(runs / "tt" / "trim_table.csv")["target_db"][0]
    axis.axhline(target, color="black", linewidth=0.8, label="target (typical)")
    axis.axhspan(target - 1, target + 1, color="grey", alpha=0.15, label="within 1.0 dB")
    axis.set_xlabel("trim code")
    axis.set_ylabel("S21 at 2.4 GHz (dB)")
    axis.set_title("Trim table at 27 C and 1.8 V, core, mirror and DAC extracted", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "trim_table.png", dpi=80)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    sweep_plot(runs, output)
    trim_plot(runs, output)


if __name__ == "__main__":
    main()
