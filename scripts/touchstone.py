#!/usr/bin/env python3
"""Touchstone 1.1 file of the trimmed LNA from one run folder of the sp bench."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

COLUMNS = ["frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im"]


class TouchstoneError(Exception):
    pass


def read_sweep(path):
    """Rows of s_parameters.csv as floats in COLUMNS order, frequency in Hz."""
    if not path.is_file():
        raise TouchstoneError(f"missing {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise TouchstoneError(f"{path} is empty")
        missing = [name for name in COLUMNS if name not in reader.fieldnames]
        if missing:
            raise TouchstoneError(f"{path} has no column {', '.join(missing)}")

        rows = []
        for record in reader:
            where = f"{path} line {reader.line_num}"
            if None in record:
                raise TouchstoneError(f"{where} has more fields than the header")
            row = []
            for name in COLUMNS:
                text = record[name]
                try:
                    value = float(text)
                except (TypeError, ValueError):
                    raise TouchstoneError(f"{where}: {name} {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise TouchstoneError(f"{where}: {name} {text!r} is not a number")
                row.append(value)
            if rows and row[0] <= rows[-1][0]:
                raise TouchstoneError(f"{where}: frequency {record['frequency']} Hz does not increase")
            if row[0] < 0:
                raise TouchstoneError(f"{where}: frequency {record['frequency']} Hz is negative")
            rows.append(row)

    if not rows:
        raise TouchstoneError(f"{path} has a header but no rows")
    return rows


def trimmed_code(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise TouchstoneError(f"missing {log}, which holds the bench's trimmed code")
    codes = re.findall(r"^code = (\d+)$", log.read_text(), re.MULTILINE)
    if len(codes) != 1:
        raise TouchstoneError(f"{log} holds {len(codes)} 'code = N' lines, not one")
    return int(codes[0])


def touchstone_text(rows, corner, code, folder):
    lines = [
        "# GHz S RI R 50",
        f"! lagoon-gain LNA at corner {corner}, trim code {code}, sp bench run {folder}",
    ]
    for frequency, *parameters in rows:
        lines.append(" ".join([f"{frequency / 1e9:.9g}"] + [f"{value:.9g}" for value in parameters]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", type=Path, help="s_parameters.csv in the run folder of one corner")
    parser.add_argument("output", type=Path, help="Touchstone file to write (.s2p)")
    options = parser.parse_args(argv)

    # the run folder is named after its corner
    folder = options.sweep.parent
    try:
        rows = read_sweep(options.sweep)
        text = touchstone_text(rows, folder.name, trimmed_code(folder), folder)
    except TouchstoneError as error:
        print(f"touchstone: error: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
