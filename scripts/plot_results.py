#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of a sign-off run and the model sweep.

Usage: plot_results.py SPEC_FOLDER MODEL_SWEEP OUTPUT_FOLDER, for example
plot_results.py build/signoff/lna/spec build/model/sweep.csv doc/plots.
SPEC_FOLDER holds sp/CORNER for the four corners and model/tt. The PNG files in
doc/plots, other than the layouts, are written by this script.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lagoon_gain import linearity, trim  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
LIMITS_FILE = Path(__file__).resolve().parents[1] / "signoff" / "lna.limits.toml"
SIGNOFF_SOURCE = "sign-off sp bench, every analog block extracted, trimmed code"
SIZE = (6.4, 4.8)
DPI = 80


def fail(message):
    sys.exit(f"plot_results: {message}")


def read(path, columns, text=()):
    """Named columns of a csv file, as floats except those in `text`."""
    if not path.is_file():
        fail(f"missing {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"{path} has no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        fail(f"{path} has no column {', '.join(missing)}")
    data = {}
    for name in columns:
        values = [row[name] for row in rows]
        if name not in text:
            try:
                values = [float(value) for value in values]
            except (TypeError, ValueError):
                fail(f"{path} holds a non-number in column {name}")
        data[name] = values
    return data


def limit(name, bound):
    """A row's min or max from the specification's limits file."""
    if not LIMITS_FILE.is_file():
        fail(f"missing {LIMITS_FILE}")
    rows = tomllib.loads(LIMITS_FILE.read_text()).get("spec", [])
    values = [row[bound] for row in rows if row.get("name") == name and bound in row]
    if len(values) != 1:
        fail(f"{LIMITS_FILE} has {len(values)} rows {name} with a {bound}, not one")
    return values[0]


def ghz(frequencies):
    return [f / 1e9 for f in frequencies]


def finish(figure, axis, title, source, output, name):
    axis.set_title(f"{title}\n{source}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / name, dpi=DPI)
    plt.close(figure)


def sparameters_plot(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read(runs / corner / "sp_sweep.csv", ["frequency", "s21_db", "s11_db", "s22_db"])
        frequency = ghz(data["frequency"])
        axis.plot(frequency, data["s21_db"], "-", color=COLOURS[corner], linewidth=1.2)
        axis.plot(frequency, data["s11_db"], "--", color=COLOURS[corner], linewidth=1)
        axis.plot(frequency, data["s22_db"], ":", color=COLOURS[corner], linewidth=1)

    # limits of the specification, which hold at 2.4 GHz only
    s21_min = limit("s21", "min")
    s11_max = limit("s11", "max")
    for level, text in [(s21_min, f"S21 at least {s21_min:g} dB"), (s11_max, f"S11 at most {s11_max:g} dB")]:
        axis.axhline(level, color="grey", linewidth=0.6)
        axis.text(9.9, level + 0.6, f"{text} at 2.4 GHz", fontsize=7, color="grey", ha="right")
    axis.axvline(2.4, color="grey", linewidth=0.6)

    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linestyle=style, label=label)
                for style, label in [("-", "S21"), ("--", "S11"), (":", "S22")]]
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="lower right")
    axis.set_xlim(0, 10)
    axis.set_ylim(-40, 25)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    finish(figure, axis, "S-parameters at the sign-off corners", SIGNOFF_SOURCE, output, "sparameters.png")


def noise_plot(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read(runs / corner / "nf_sweep.csv", ["frequency", "nf_db"])
        axis.plot(ghz(data["frequency"]), data["nf_db"], color=COLOURS[corner], label=corner)
    nf_max = limit("nf", "max")
    axis.axhline(nf_max, color="grey", linewidth=0.6, label=f"limit {nf_max:g} dB at 2.4 GHz")
    axis.axvline(2.4, color="grey", linewidth=0.6)
    axis.set_ylim(0, nf_max + 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB), 290 K source")
    axis.legend(fontsize=7)
    finish(figure, axis, "Noise figure at the sign-off corners", SIGNOFF_SOURCE, output, "noise_figure.png")


def stability_plot(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read(runs / corner / "sp_sweep.csv", ["frequency", "k"])
        axis.loglog(ghz(data["frequency"]), data["k"], color=COLOURS[corner], label=corner)
    k_min = limit("stability_k", "min")
    axis.axhline(k_min, color="black", linestyle="--", linewidth=0.8, label=f"K = {k_min:g}")
    axis.set_xlim(0.1, 10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.legend(fontsize=7)
    finish(figure, axis, "Stability at the sign-off corners", SIGNOFF_SOURCE, output, "stability.png")


def picked_code(folder, table):
    """The trim's pick on the table, checked against the code the bench printed."""
    try:
        code = trim.pick_code(lambda code: table[code], trim.TYPICAL_S21_DB).code
    except trim.TrimError as error:
        fail(f"no trim code for {folder}: {error}")
    log = folder / "command.log"
    printed = re.findall(r"^code = (\d+)$", log.read_text(), re.MULTILINE) if log.is_file() else []
    if printed and int(printed[-1]) != code:
        fail(f"{log} reads code {printed[-1]}, but its trim table picks code {code}")
    return code


def trim_plot(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)

    # corners of one process share a table at 27 C and 1.8 V, so those are drawn once
    groups = {}
    for corner in CORNERS:
        folder = runs / corner
        data = read(folder / "trim_table.csv", ["code", "s21_db", "target_db"])
        if any(target != trim.TYPICAL_S21_DB for target in data["target_db"]):
            fail(f"{folder} was trimmed to another target than {trim.TYPICAL_S21_DB} dB")
        table = dict(zip((int(code) for code in data["code"]), data["s21_db"]))
        groups.setdefault(tuple(sorted(table.items())), []).append((corner, picked_code(folder, table)))

    for key, members in groups.items():
        table = dict(key)
        colour = COLOURS[members[0][0]]
        label = " and ".join(corner for corner, _ in members)
        axis.plot(list(table), list(table.values()), "o-", markersize=3, color=colour, label=label)
        for code in {code for _, code in members}:
            axis.plot(code, table[code], "o", markersize=10, markerfacecolor="none", color=colour)
    target = trim.TYPICAL_S21_DB
    axis.axhline(target, color="black", linewidth=0.8, label=f"target {target:g} dB")
    axis.plot([], [], "o", markersize=10, markerfacecolor="none", color="black", label="picked code")
    axis.set_xlabel("trim code")
    axis.set_ylabel("S21 at 2.4 GHz (dB)")
    axis.legend(fontsize=7)
    finish(figure, axis, "Trim table at 27 C and 1.8 V",
           "sign-off sp bench, every analog block extracted", output, "trim_table.png")


def intercept(points):
    """Offsets of the slope-1 and slope-3 lines through two-tone points, and IIP3.

    The points are only drawn here, so their slope is shown, not checked.
    """
    _, iip3 = linearity.intercept(points["input_dbm"], points["fundamental_dbm"], points["im3_dbm"],
                                  check_slope=False)
    fundamental = sum(out - level for level, out in zip(points["input_dbm"], points["fundamental_dbm"]))
    fundamental /= len(points["input_dbm"])
    return fundamental, fundamental - 2 * iip3, iip3


def linearity_plot(model_sweep, two_tone, output):
    columns = ["input_dbm", "fundamental_dbm", "im3_dbm"]
    sweep = read(model_sweep, columns)
    tones = read(two_tone, ["source", *columns], text=("source",))
    unknown = set(tones["source"]) - {"model", "transistors"}
    if unknown:
        fail(f"{two_tone} has sources {', '.join(sorted(unknown))}, not model or transistors")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(sweep["input_dbm"], sweep["fundamental_dbm"], color="tab:blue", label="one tone, model")
    axis.plot(sweep["input_dbm"], sweep["im3_dbm"], color="tab:red", label="IM3, model")

    styles = {"transistors": ("o", "full", "--"), "model": ("s", "none", ":")}
    for source, (marker, fill, line) in styles.items():
        rows = [index for index, name in enumerate(tones["source"]) if name == source]
        if not rows:
            fail(f"{two_tone} has no {source} points")
        points = {name: [tones[name][index] for index in rows] for name in columns}
        fundamental, im3, iip3 = intercept(points)
        axis.plot(points["input_dbm"], points["fundamental_dbm"], marker, fillstyle=fill, color="tab:blue",
                  label=f"two-tone points, {source} (IIP3 {iip3:.1f} dBm)")
        axis.plot(points["input_dbm"], points["im3_dbm"], marker, fillstyle=fill, color="tab:red")

        # slope-1 and slope-3 lines through the points, up to their crossing
        span = [min(points["input_dbm"]), iip3]
        axis.plot(span, [level + fundamental for level in span], line, color="grey", linewidth=0.8)
        axis.plot(span, [3 * level + im3 for level in span], line, color="grey", linewidth=0.8)
        axis.plot(iip3, iip3 + fundamental, marker, fillstyle=fill, color="black", markersize=7)

    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power per tone (dBm)")
    axis.legend(fontsize=7)
    finish(figure, axis, "Two-tone linearity at tt",
           "lines: Verilog-A model sweep, points: sign-off model bench, grey: fits to IIP3",
           output, "linearity.png")


def main():
    if len(sys.argv) != 4:
        fail("usage: plot_results.py SPEC_FOLDER MODEL_SWEEP OUTPUT_FOLDER")
    spec, model_sweep, output = (Path(argument) for argument in sys.argv[1:])
    runs = spec / "sp"
    two_tone = spec / "model" / "tt" / "two_tone.csv"

    # every input is looked for first, so that a missing one leaves no plot redrawn
    inputs = [runs / corner / name for corner in CORNERS
              for name in ("sp_sweep.csv", "nf_sweep.csv", "trim_table.csv")]
    missing = [str(path) for path in [*inputs, model_sweep, two_tone] if not path.is_file()]
    if missing:
        fail("missing " + ", ".join(missing))

    output.mkdir(parents=True, exist_ok=True)
    sparameters_plot(runs, output)
    noise_plot(runs, output)
    stability_plot(runs, output)
    trim_plot(runs, output)
    linearity_plot(model_sweep, two_tone, output)


if __name__ == "__main__":
    main()
