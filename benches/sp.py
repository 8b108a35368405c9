#!/usr/bin/env python3
"""sp testbench: trim at 27 C and 1.8 V, then S-parameters and noise at the corner."""

import argparse
import csv
import sys

import numpy as np

import rfbench
from lagoon_gain import rf, trim
from lagoon_gain.spice import Session, SpiceError
from lagoon_gain.trim import TYPICAL_S21_DB, TrimError

NF_SWEEP_TOLERANCE_DB = 0.01
BAND = (2.400e9, 2.4835e9)
BAND_CENTRE = 2.44e9
REJECTION_FREQUENCIES = {"1g9": 1.9e9, "4g8": 4.8e9}


def sweep(session):
    # coarse 0.1 to 10 GHz, dense around the supply-feed resonance near 1.1 GHz
    # and across the band
    parts = [rfbench.s_parameters(session, 100, 0.1e9, 10e9),
             rfbench.s_parameters(session, 141, 0.6e9, 2.0e9),
             rfbench.s_parameters(session, 35, *BAND)]
    freqs, index = np.unique(np.concatenate([part[0] for part in parts]), return_index=True)
    merged = {name: np.concatenate([part[1][name] for part in parts])[index] for name in parts[0][1]}
    return freqs, merged


def write_sweep(path, freqs, s):
    k = rf.rollett_k(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency", "s21_db", "s11_db", "s22_db", "k"])
        for row in zip(freqs, rf.db20(s["S_2_1"]), rf.db20(s["S_1_1"]), rf.db20(s["S_2_2"]), k):
            writer.writerow([f"{value:.6g}" for value in row])


def write_s_parameters(path, freqs, s):
    names = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency", "s11_re", "s11_im", "s21_re", "s21_im",
                         "s12_re", "s12_im", "s22_re", "s22_im"])
        for index, freq in enumerate(freqs):
            row = [freq]
            for name in names:
                row += [s[name][index].real, s[name][index].imag]
            writer.writerow([f"{value:.9g}" for value in row])


def noise_sweep(session, path):
    """NF from 1.6 to 3.2 GHz, referred to a 290 K source as in rfbench.noise_figure."""
    known = set(session.plot_names())
    session.command("noise v(rfout) vport1 lin 33 1.6e9 3.2e9")

    # ngspice leaves the integrated noise as the current plot, so the spectrum's
    # plot is found among the new ones by its vectors
    spectra = [plot for plot in session.plot_names()
               if plot not in known and "inoise_spectrum" in session.vector_names(plot)]
    if len(spectra) != 1:
        raise SpiceError(f"the noise sweep made {len(spectra)} spectrum plots, not one")
    freqs = session.vector("frequency", spectra[0]).real
    output_psd = np.abs(session.vector("onoise_spectrum", spectra[0])) ** 2
    input_psd = np.abs(session.vector("inoise_spectrum", spectra[0])) ** 2
    figures = np.array([rfbench.source_referred_nf(float(output), float(noise))
                        for output, noise in zip(output_psd, input_psd)])
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency", "nf_db"])
        for row in zip(freqs, figures):
            writer.writerow([f"{value:.6g}" for value in row])
    return freqs, figures


def measure(session, corner, code, folder=None):
    rfbench.configure(session, code, corner.temp, corner.vdd)
    freqs, s = sweep(session)
    k, k_freq = rf.k_min(freqs, s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
    delta, delta_freq = rf.delta_max(freqs, s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
    nf_db, contributions = rfbench.noise_figure(session)
    s21_db = rf.db20(s["S_2_1"])
    centre_db = rf.at_frequency(freqs, s21_db, BAND_CENTRE)
    band = {
        "s11_band_low_db": rf.db20(rf.at_frequency(freqs, s["S_1_1"], BAND[0])),
        "s11_band_centre_db": rf.db20(rf.at_frequency(freqs, s["S_1_1"], BAND_CENTRE)),
        "s11_band_high_db": rf.db20(rf.at_frequency(freqs, s["S_1_1"], BAND[1])),
        "s22_band_low_db": rf.db20(rf.at_frequency(freqs, s["S_2_2"], BAND[0])),
        "s22_band_high_db": rf.db20(rf.at_frequency(freqs, s["S_2_2"], BAND[1])),
        "s21_flatness_db": rf.band_flatness(freqs, s21_db, *BAND),
    }
    for name, frequency in REJECTION_FREQUENCIES.items():
        band[f"s21_{name}_rel_db"] = rf.at_frequency(freqs, s21_db, frequency) - centre_db
    if folder:
        write_sweep(folder / "sp_sweep.csv", freqs, s)
        write_s_parameters(folder / "s_parameters.csv", freqs, s)
    return {
        "s21_db": rf.db20(rf.at_frequency(freqs, s["S_2_1"], rfbench.FREQUENCY)),
        "s11_db": rf.db20(rf.at_frequency(freqs, s["S_1_1"], rfbench.FREQUENCY)),
        "s22_db": rf.db20(rf.at_frequency(freqs, s["S_2_2"], rfbench.FREQUENCY)),
        "nf_db": nf_db,
        "k_min": k,
        "k_min_ghz": k_freq / 1e9,
        "delta_max": delta,
        "delta_max_ghz": delta_freq / 1e9,
        **band,
    }, contributions


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extra-decoupling", default="0",
                        help="bench capacitance added across vdd, e.g. 378p for ten times the core's")
    parser.add_argument("--source-inductance", default="",
                        help="Ls other than the design's, e.g. 0.2n, for design runs")
    args = parser.parse_args()

    corner = rfbench.corner_from_environment()
    session = Session()
    try:
        rfbench.start(session)
        session.load(rfbench.analog_deck(corner, args.extra_decoupling, args.source_inductance))

        # tester's trim at 27 C and 1.8 V
        table = rfbench.s21_table(session)
        for code, gain in table.items():
            print(f"trim table: code {code:2d} reads {gain:7.3f} dB")
        with (corner.folder / "trim_table.csv").open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["code", "s21_db", "target_db"])
            for code, gain in table.items():
                writer.writerow([code, f"{gain:.4f}", TYPICAL_S21_DB])
        target_error = rfbench.check_target(corner, table)
        result = rfbench.pick_code(table)

        # trimmed and reset code at the corner
        trimmed, contributions = measure(session, corner, result.code, corner.folder)
        untrimmed, _ = measure(session, corner, rfbench.RESET_CODE)

        # NF across the band at the trimmed code
        rfbench.configure(session, result.code, corner.temp, corner.vdd)
        nf_freqs, nf_figures = noise_sweep(session, corner.folder / "nf_sweep.csv")
    except (SpiceError, TrimError) as error:
        rfbench.run_log(session, corner, "ngspice.log")
        sys.exit(f"sp: {error}")
    rfbench.run_log(session, corner, "ngspice.log")

    # Stop when the sweep disagrees with nf_db at 2.4 GHz, since the datasheet's NF plot
    # would then show a different run from the figure
    nf_difference = rf.at_frequency(nf_freqs, nf_figures, rfbench.FREQUENCY) - trimmed["nf_db"]
    if abs(nf_difference) > NF_SWEEP_TOLERANCE_DB:
        sys.exit(f"sp: NF sweep reads {nf_difference:+.4f} dB off nf_db at 2.4 GHz")

    rfbench.print_noise_table(contributions, f", code {result.code}")

    figures = dict(trimmed)
    figures["code"] = result.code
    figures["saturated"] = int(result.saturated)
    figures["shortfall_db"] = result.shortfall_db
    figures["s21_error_db"] = abs(table[result.code] - TYPICAL_S21_DB)
    figures["s21_untrimmed_error_db"] = abs(table[rfbench.RESET_CODE] - TYPICAL_S21_DB)

    # the trim's reach at this process and passive corner
    figures["code15_margin_db"] = table[15] - TYPICAL_S21_DB
    figures["code0_margin_db"] = table[0] - TYPICAL_S21_DB
    figures["reading_low_db"], figures["reading_high_db"] = trim.reading_range(table)
    if corner.typical:
        figures["target_error_db"] = abs(target_error)
    for name, value in untrimmed.items():
        figures["reset_" + name] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
