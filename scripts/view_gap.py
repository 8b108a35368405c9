#!/usr/bin/env python3
"""Figures of one bench in the schematic and the extracted view, side by side."""

import argparse
import math
import re
import sys

LINE = re.compile(r"^(?P<bench>[a-z0-9_]+) (?P<corner>[a-z0-9_]+): (?P<figures>.*)$")


class ViewError(ValueError):
    pass


def bench_figures(text, bench):
    """{corner: {figure: value}} from the lines 'BENCH CORNER: a=1, b=2' that signoff sim prints."""
    corners = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        figures = {}
        for item in match["figures"].split(", "):
            name, _, value = item.partition("=")
            if not name or not value or " " in name:
                continue
            try:
                number = float(value.split()[0])
            except ValueError as error:
                raise ViewError(f"{bench} {match['corner']}: {item!r} is not a number") from error
            if not math.isfinite(number):
                raise ViewError(f"{bench} {match['corner']}: {name} is {number}")
            figures[name] = number
        if match["corner"] in corners:
            raise ViewError(f"{bench} {match['corner']} is printed twice")
        corners[match["corner"]] = figures
    if not corners:
        raise ViewError(f"no figures of {bench}")
    return corners


def gaps(schematic, extracted, tolerances):
    """Rows (corner, figure, schematic, extracted, gap, bound, within) for every corner of either view."""
    rows = []
    for corner in sorted(set(schematic) | set(extracted)):
        for name, bound in tolerances.items():
            try:
                left = schematic[corner][name]
                right = extracted[corner][name]
            except KeyError as error:
                raise ViewError(f"{corner}: {name} is missing from a view") from error
            gap = left - right
            rows.append((corner, name, left, right, gap, bound, abs(gap) <= bound))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("schematic_log")
    parser.add_argument("extracted_log")
    parser.add_argument("--within", action="append", required=True, metavar="FIGURE=BOUND",
                        help="largest allowed difference, e.g. s21_db=0.1")
    args = parser.parse_args(argv)

    tolerances = {}
    for item in args.within:
        name, _, bound = item.partition("=")
        try:
            tolerances[name] = float(bound)
        except ValueError:
            sys.exit(f"view_gap: {item!r} is not FIGURE=BOUND")
    try:
        with open(args.schematic_log) as handle:
            schematic = bench_figures(handle.read(), args.bench)
        with open(args.extracted_log) as handle:
            extracted = bench_figures(handle.read(), args.bench)
        rows = gaps(schematic, extracted, tolerances)
    except (OSError, ViewError) as error:
        sys.exit(f"view_gap: {error}")

    print("corner figure schematic extracted difference bound")
    for corner, name, left, right, gap, bound, within in rows:
        print(f"{corner} {name} {left:.4f} {right:.4f} {gap:+.4f} {bound:g} {'ok' if within else 'OUTSIDE'}")
    outside = [row for row in rows if not row[-1]]
    if outside:
        sys.exit(f"view_gap: {len(outside)} figure(s) differ by more than their bound")


if __name__ == "__main__":
    main()
