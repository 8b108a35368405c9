#!/usr/bin/env python3
"""Two-tone power sweep and spectrum of the Verilog-A model, with the parameters of a model bench run.

Usage: model_sweep.py RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER is the model
bench's folder of one corner (e.g. build/signoff/lna/spec/model/tt). Writes
sweep.csv (tone and IM3 output against input per tone), spectrum.csv (the
output spectrum of one two-tone record) and sweep.txt (IIP3 of the sweep).
"""

import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
import rfbench  # noqa: E402
from lagoon_gain import linearity  # noqa: E402
from lagoon_gain.spice import Session, SpiceError  # noqa: E402

# The model's cubic is a weak-nonlinearity polynomial. Near its own P1dB the
# drain current turns back and the transient stops converging, so the sweep
# ends 5 dB under the transistors' P1dB at tt (about -13.8 dBm).
SWEEP_DBM = [-50.0 + 2.5 * step for step in range(15)]
SPECTRUM_DBM = -25.0
SPECTRUM_GHZ = (0.0, 10.0)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    source = run / "model_parameters.json"
    if not source.is_file():
        sys.exit(f"model_sweep: missing {source}; run the model bench first")
    if not model.OSDI.is_file():
        sys.exit(f"model_sweep: missing {model.OSDI}; run make model")
    parameters = json.loads(source.read_text())
    output.mkdir(parents=True, exist_ok=True)
    corner = rfbench.Corner(name=run.name, process="", temp=27.0, vdd=1.8, seed="",
                            header=Path(), netlist=Path(), folder=output)

    session = Session()
    rows = []
    try:
        rfbench.start(session)
        session.command(f"osdi {model.OSDI}")
        for dbm in SWEEP_DBM:
            deck = model.model_deck(corner, parameters, model.two_tone_source(dbm), "sweep_two_tone")
            rows.append((dbm, *model.two_tone_dbm(model.run_two_tone(session, deck, 27.0, "rfout"))))

        # one record's spectrum, every 10 MHz bin up to 10 GHz
        deck = model.model_deck(corner, parameters, model.two_tone_source(SPECTRUM_DBM), "spectrum_two_tone")
        session.load(deck)
        session.command("option temp=27")
        model.tran_options(session, model.TWO_TONE_OPTIONS)
        session.command("save rfout")
        stop = model.TWO_TONE_SETTLE + model.TWO_TONE_RECORD
        session.command(f"tran {model.TWO_TONE_STEP} {stop} 0 {model.TWO_TONE_STEP}")
        bins = np.arange(1, int(SPECTRUM_GHZ[1] * 1e9 * model.TWO_TONE_RECORD) + 1) / model.TWO_TONE_RECORD
        found = linearity.phasors(session.vector("time").real, session.vector("rfout").real, bins,
                                  model.TWO_TONE_SETTLE, stop)
    except (SpiceError, linearity.LinearityError) as error:
        sys.exit(f"model_sweep: {error}")

    with (output / "sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "fundamental_dbm", "im3_dbm"])
        for row in rows:
            writer.writerow([f"{value:.4f}" for value in row])
    with (output / "spectrum.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency", "output_dbm"])
        for frequency, phasor in zip(bins, found):
            level = linearity.dbm_from_volts(phasor) if abs(phasor) > 0 else -300.0
            writer.writerow([f"{frequency:.6g}", f"{max(level, -300.0):.3f}"])

    # IIP3 from the low part of the sweep, 20 dB or more under the top
    low = [row for row in rows if row[0] <= SWEEP_DBM[-1] - 20]
    slope, iip3 = linearity.intercept(*zip(*low))
    summary = (f"model sweep from {source}: {len(rows)} levels {SWEEP_DBM[0]:g} to {SWEEP_DBM[-1]:g} dBm per tone\n"
               f"IIP3 {iip3:.2f} dBm, IM3 slope {slope:.3f} over {low[0][0]:g} to {low[-1][0]:g} dBm\n")
    (output / "sweep.txt").write_text(summary)
    print(summary, end="")
    if not math.isfinite(iip3):
        sys.exit("model_sweep: IIP3 is not finite")


if __name__ == "__main__":
    main()
