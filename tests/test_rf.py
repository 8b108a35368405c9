import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from lagoon_gain import rf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# db20

def test_db20_known_values():
    assert rf.db20(10) == pytest.approx(20.0, abs=1e-12)
    assert rf.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert rf.db20(-0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert rf.db20(3 + 4j) == pytest.approx(13.9794, abs=1e-4)
    assert numpy.allclose(rf.db20(numpy.array([1.0, 0.1j, 100.0])), [0.0, -20.0, 40.0])


@pytest.mark.parametrize("value", [0.0, math.nan, math.inf, [1.0, 0.0], [1.0, math.nan]])
def test_db20_rejects(value):
    with pytest.raises(ValueError):
        rf.db20(value)


# Stability
#
# Two-ports worked by hand:
#   stable:   S11 = S22 = 0.5,  S12 = 0.1, S21 = 2
#             Delta = 0.25 - 0.2 = 0.05,   K = (1 - 0.25 - 0.25 + 0.0025) / 0.4 = 1.25625
#   rotated:  S11 = S22 = 0.5j, S12 = 0.1, S21 = 2
#             Delta = -0.25 - 0.2 = -0.45, K = (1 - 0.25 - 0.25 + 0.2025) / 0.4 = 1.75625
#   unstable: S11 = S22 = 0.9,  S12 = 0.2, S21 = 2
#             Delta = 0.81 - 0.4 = 0.41,   K = (1 - 0.81 - 0.81 + 0.1681) / 0.8 = -0.564875

STABLE = (0.5, 0.1, 2.0, 0.5)
ROTATED = (0.5j, 0.1, 2.0, 0.5j)
UNSTABLE = (0.9, 0.2, 2.0, 0.9)


@pytest.mark.parametrize(
    "two_port, k, delta",
    [(STABLE, 1.25625, 0.05), (ROTATED, 1.75625, 0.45), (UNSTABLE, -0.564875, 0.41)],
)
def test_k_and_delta_by_hand(two_port, k, delta):
    arrays = [numpy.array([value], dtype=complex) for value in two_port]
    assert rf.rollett_k(*arrays) == pytest.approx([k], abs=1e-12)
    assert rf.delta_mag(*arrays) == pytest.approx([delta], abs=1e-12)


def sweep(*two_ports):
    return [numpy.array(column, dtype=complex) for column in zip(*two_ports)]


FREQS = numpy.array([1e9, 2e9, 3e9])


def test_worst_k_first_and_last():
    first = sweep(UNSTABLE, STABLE, ROTATED)
    last = sweep(ROTATED, STABLE, UNSTABLE)
    assert rf.k_min(FREQS, *first) == pytest.approx((-0.564875, 1e9))
    assert rf.k_min(FREQS, *last) == pytest.approx((-0.564875, 3e9))

    # Without the unstable point the least K is the real two-port at 2 GHz
    assert rf.k_min(FREQS, *sweep(ROTATED, STABLE, ROTATED)) == pytest.approx((1.25625, 2e9))


def test_worst_delta_first_and_last():
    first = sweep(ROTATED, STABLE, UNSTABLE)
    last = sweep(UNSTABLE, STABLE, ROTATED)
    assert rf.delta_max(FREQS, *first) == pytest.approx((0.45, 1e9))
    assert rf.delta_max(FREQS, *last) == pytest.approx((0.45, 3e9))


def test_stability_rejects_bad_input():
    good = sweep(STABLE, ROTATED, STABLE)
    with pytest.raises(ValueError, match="NaN"):
        rf.rollett_k(numpy.array([0.5, math.nan, 0.5]), *good[1:])
    with pytest.raises(ValueError, match="empty"):
        rf.delta_mag(numpy.array([]), *good[1:])
    with pytest.raises(ValueError, match="unequal"):
        rf.rollett_k(good[0][:2], *good[1:])
    with pytest.raises(ValueError, match="K is undefined"):
        rf.rollett_k(good[0], numpy.array([0.1, 0.0, 0.1]), *good[2:])
    with pytest.raises(ValueError):
        rf.k_min(FREQS[:2], *good)


# Noise figure

def test_noise_figure_known_values():
    # A noiseless circuit reads 0 dB at any source temperature
    assert rf.noise_figure_db(1e-18, 1e-18, 85.0) == pytest.approx(0.0, abs=1e-12)

    # Circuit noise equal to the source share: 3.01 dB at 290 K, 3.49 dB with the source at 85 C
    assert rf.noise_figure_db(2e-18, 1e-18, 290 - 273.15) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(2e-18, 1e-18, 85.0) == pytest.approx(3.4927, abs=1e-4)
    assert rf.noise_figure_db(2e-18, 1e-18, -40.0) == pytest.approx(2.5623, abs=1e-4)


@pytest.mark.parametrize(
    "total, source, temp_c",
    [
        (0.9e-18, 1e-18, 27.0),
        (1e-18, 0.0, 27.0),
        (1e-18, -1e-19, 27.0),
        (math.nan, 1e-18, 27.0),
        (1e-18, math.inf, 27.0),
        (2e-18, 1e-18, -274.0),
        (2e-18, 1e-18, None),
    ],
)
def test_noise_figure_rejects(total, source, temp_c):
    with pytest.raises(ValueError):
        rf.noise_figure_db(total, source, temp_c)


# The pad is simulated in a child process because ngspice runs once per process.
# The temperature is set with "option temp" right before each run, since a
# "reset" would reload the deck's own temperature.
PAD_RUN = """
import json, sys
from lagoon_gain import rf, spice
session = spice.Session()
session.load(sys.argv[1])
results = []
for temp_c in (85.0, -40.0):
    session.command(f"option temp={temp_c}")
    lines = session.command("run")
    total, devices = spice.noise_contributions(session, sources=["rs"])
    results.append({
        "temp_c": temp_c,
        "lines": lines,
        "total": total,
        "source": devices["rs"],
        "nf_db": rf.noise_figure_db(total, devices["rs"], temp_c),
    })
print(json.dumps(results))
"""


def test_pad_noise_figure_in_ngspice(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    child = subprocess.run(
        [sys.executable, "-c", PAD_RUN, str(CASES / "pad_3db.cir")],
        capture_output=True, text=True, timeout=120, cwd=tmp_path, env=environment,
    )
    assert child.returncode == 0, child.stderr
    hot, cold = json.loads(child.stdout)

    # F = 1 + (L - 1) T / 290 with L = 2
    assert any("TEMP = 85.000000" in line for line in hot["lines"])
    assert any("TEMP = -40.000000" in line for line in cold["lines"])
    assert hot["nf_db"] == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=0.01)
    assert cold["nf_db"] == pytest.approx(10 * math.log10(1 + 233.15 / 290), abs=0.01)
    assert round(hot["nf_db"], 2) == 3.49
    assert round(cold["nf_db"], 2) == 2.56

    # Matched pad with a noiseless load: total k T 50 ohm, half of it from the source
    boltzmann = 1.380649e-23
    assert hot["total"] == pytest.approx(boltzmann * 358.15 * 50, rel=1e-3)
    assert hot["source"] == pytest.approx(hot["total"] / 2, rel=1e-3)


# Interpolation

def test_at_frequency_interpolates():
    freqs = numpy.array([1e9, 2e9, 4e9])
    assert rf.at_frequency(freqs, numpy.array([10.0, 20.0, 40.0]), 3e9) == pytest.approx(30.0)
    assert rf.at_frequency(freqs, numpy.array([10.0, 20.0, 40.0]), 1.5e9) == pytest.approx(15.0)
    assert rf.at_frequency(freqs, numpy.array([10.0, 20.0, 40.0]), 4e9) == pytest.approx(40.0)

    values = numpy.array([1 + 1j, 3 - 1j, 5 + 0j])
    assert rf.at_frequency(freqs, values, 1.5e9) == pytest.approx(2 + 0j)
    assert rf.at_frequency(freqs.astype(complex), values, 3e9) == pytest.approx(4 - 0.5j)


def test_at_frequency_rejects():
    freqs = numpy.array([1e9, 2e9, 4e9])
    values = numpy.array([10.0, 20.0, 40.0])
    for outside in (0.99e9, 4.01e9):
        with pytest.raises(ValueError, match="outside the sweep"):
            rf.at_frequency(freqs, values, outside)
    with pytest.raises(ValueError, match="not increasing"):
        rf.at_frequency(numpy.array([1e9, 4e9, 2e9]), values, 3e9)
    with pytest.raises(ValueError, match="not increasing"):
        rf.at_frequency(numpy.array([1e9, 2e9, 2e9]), values, 2e9)
    with pytest.raises(ValueError, match="unequal"):
        rf.at_frequency(freqs, values[:2], 2e9)
    with pytest.raises(ValueError, match="NaN"):
        rf.at_frequency(freqs, numpy.array([10.0, math.nan, 40.0]), 3e9)


# Contribution table

def test_contribution_table():
    lines = rf.contribution_table({"rs": 1e-19, "m.xa1.xm1": 6e-19, "rd": 3e-19}, 1.2e-18)
    names = [line.split()[0] for line in lines]
    shares = [float(line.split()[-2]) for line in lines]
    assert names == ["m.xa1.xm1", "rd", "rs", "rest"]
    assert shares == pytest.approx([50.0, 25.0, 8.33, 16.67], abs=0.01)
    assert float(lines[0].split()[1]) == pytest.approx(6e-19)

    short = rf.contribution_table({"rs": 1e-19, "m.xa1.xm1": 6e-19, "rd": 3e-19}, 1.2e-18, limit=1)
    assert [line.split()[0] for line in short] == ["m.xa1.xm1", "rest"]
    assert float(short[-1].split()[-2]) == pytest.approx(50.0)


def test_contribution_table_rejects():
    with pytest.raises(ValueError, match="no noise"):
        rf.contribution_table({}, 1e-18)
    with pytest.raises(ValueError, match="add up"):
        rf.contribution_table({"a": 0.6e-18, "b": 0.41e-18}, 1e-18)
    assert len(rf.contribution_table({"a": 0.6e-18, "b": 0.404e-18}, 1e-18)) == 3


# Band flatness

BAND = (2.4e9, 2.4835e9)


def test_band_flatness_known_answer():
    # A parabola peaking at 2.45 GHz, 0.5 dB down at 2.40 GHz and 0.2 dB at 2.4835 GHz
    freqs = numpy.linspace(2.3e9, 2.6e9, 301)
    gain = 16.0 - 0.5 * ((freqs - 2.45e9) / 0.05e9) ** 2
    assert rf.band_flatness(freqs, gain, *BAND) == pytest.approx(0.5, abs=1e-3)

    # A straight tilt of 0.3 dB across the band, read from a coarse sweep
    freqs = numpy.linspace(2.3e9, 2.6e9, 13)
    gain = 15.0 + 0.3 * (freqs - BAND[0]) / (BAND[1] - BAND[0])
    assert rf.band_flatness(freqs, gain, *BAND) == pytest.approx(0.3, abs=1e-9)


def test_band_flatness_either_order():
    # the extreme at the start or at the end of the band reads the same
    freqs = numpy.linspace(2.38e9, 2.50e9, 25)
    rising = 10.0 + (freqs - 2.38e9) / 1e9
    falling = rising[::-1].copy()
    assert rf.band_flatness(freqs, rising, *BAND) == pytest.approx(0.0835, abs=1e-9)
    assert rf.band_flatness(freqs, falling, *BAND) == pytest.approx(0.0835, abs=1e-9)


def test_band_flatness_rejects():
    freqs = numpy.linspace(2.3e9, 2.6e9, 31)
    gain = numpy.full(freqs.size, 15.0)
    with pytest.raises(ValueError, match="outside the sweep"):
        rf.band_flatness(freqs[:5], gain[:5], *BAND)
    with pytest.raises(ValueError, match="points inside"):
        rf.band_flatness(numpy.array([2.3e9, 2.45e9, 2.6e9]), gain[:3], *BAND)
    with pytest.raises(ValueError, match="empty"):
        rf.band_flatness(freqs, gain, BAND[1], BAND[0])
    with pytest.raises(ValueError, match="NaN"):
        rf.band_flatness(freqs, numpy.where(freqs == freqs[10], math.nan, gain), *BAND)
    with pytest.raises(ValueError, match="real values"):
        rf.band_flatness(freqs, gain.astype(complex), *BAND)
    with pytest.raises(ValueError, match="unequal"):
        rf.band_flatness(freqs, gain[:-1], *BAND)
