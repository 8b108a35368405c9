#!/usr/bin/env python3
"""hbm testbench: the zaps of benches/hbm.sp on lna_analog at the corner.

The deck runs here, not as signoff's plain deck, so that it can include the
cells with the kit's diodes written as its ESD models write them (see
rfbench.diodes_without_resistance): with signoff's own cells each zap takes
about twenty times the CPU time.
"""

import re
import sys

import rfbench
from lagoon_gain.spice import Session, SpiceError

DECK = rfbench.ROOT / "benches/hbm.sp"
FIGURES = ("gate_source_peak_v", "gate_drain_peak_v", "clamp_peak_v", "pad_peak_v")


def hbm_deck(corner):
    """benches/hbm.sp behind the corner's models, cells, lna_analog and the blocks' loads."""
    title, _, body = DECK.read_text().partition("\n")
    text = f"{title}\n{rfbench.includes(corner)}{body}"
    path = corner.folder / "hbm_bench.sp"
    path.write_text(text)
    return path


def printed_figures(lines, names=FIGURES):
    """Each named figure from the deck's 'name = value' lines, exactly once each."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"(?:stdout )?(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise SpiceError(f"{match.group(1)} is printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("the deck printed no " + ", ".join(missing))
    return found


def main():
    corner = rfbench.corner_from_environment()
    session = Session()
    try:
        rfbench.start(session)
        # a zap that passes its stop condition pauses, as the deck asks
        lines = session.load(hbm_deck(corner), expected=("doAnalyses: pause requested",))
        figures = printed_figures(lines)
    except SpiceError as error:
        rfbench.run_log(session, corner, "ngspice.log")
        sys.exit(f"hbm: {error}")
    rfbench.run_log(session, corner, "ngspice.log")

    for line in lines:
        if line.startswith("stdout zap "):
            print(line[len("stdout "):])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
