import math

import numpy
import pytest

from lagoon_gain import linearity
from lagoon_gain.linearity import LinearityError

TONES = (2.40e9, 2.41e9)
PRODUCTS = (2.39e9, 2.42e9)
RECORD = 100e-9


def uneven_time(stop, step=3e-12, seed=5):
    """A time axis with ngspice-like uneven steps."""
    generator = numpy.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop + 3 * step]


def cubic_two_tone(amplitude, gm, gm3, time):
    v = amplitude * (numpy.cos(2 * math.pi * TONES[0] * time) + numpy.cos(2 * math.pi * TONES[1] * time))
    return gm * v + gm3 * v**3


# Phasors

def test_phasor_of_known_tones():
    time = uneven_time(RECORD)
    values = 0.3 * numpy.cos(2 * math.pi * TONES[0] * time + 0.4) + 0.02 * numpy.sin(2 * math.pi * PRODUCTS[0] * time)
    found = linearity.phasors(time, values, [TONES[0], PRODUCTS[0], TONES[1]], 0.0, RECORD)
    assert abs(found[0]) == pytest.approx(0.3, rel=1e-3)
    assert numpy.angle(found[0]) == pytest.approx(0.4, abs=2e-3)
    assert abs(found[1]) == pytest.approx(0.02, rel=1e-3)
    assert numpy.angle(found[1]) == pytest.approx(-math.pi / 2, abs=2e-3)
    assert abs(found[2]) < 1e-5


def test_phasor_needs_whole_periods():
    time = uneven_time(RECORD)
    values = numpy.cos(2 * math.pi * TONES[0] * time)
    with pytest.raises(LinearityError, match="whole number"):
        linearity.phasors(time, values, [TONES[0]], 0.0, 99.9e-9)


@pytest.mark.parametrize("case", ["nan", "short", "backwards", "outside", "shape"])
def test_phasor_rejects_bad_records(case):
    time = uneven_time(RECORD)
    values = numpy.cos(2 * math.pi * TONES[0] * time)
    start, stop = 0.0, RECORD
    if case == "nan":
        values[100] = math.nan
    elif case == "short":
        time, values = time[:10], values[:10]
    elif case == "backwards":
        time[200], time[201] = time[201], time[200]
    elif case == "outside":
        start, stop = 5e-9, 5e-9 + RECORD
    elif case == "shape":
        values = values[:-1]
    with pytest.raises(LinearityError):
        linearity.phasors(time, values, [TONES[0]], start, stop)


# Powers

def test_power_conversions():
    # 1 V peak into 50 ohm is 10 mW; a matched 50 ohm source of 0 dBm has 0.632 V EMF
    assert linearity.dbm_from_volts(1.0) == pytest.approx(10.0, abs=1e-9)
    assert linearity.source_volts(0.0) == pytest.approx(2 * math.sqrt(0.1), rel=1e-12)
    assert linearity.dbm_from_volts(linearity.source_volts(-23.0) / 2) == pytest.approx(-23.0, abs=1e-9)
    with pytest.raises(LinearityError):
        linearity.dbm_from_volts(0.0)


# Intercept of a known cubic

def tones_of_cubic(levels, gain_db=16.0, iip3_dbm=-4.0):
    """Output tone and IM3 powers of an ideal cubic with a known gain and IIP3."""
    fundamental = [level + gain_db for level in levels]
    im3 = [3 * level + gain_db - 2 * iip3_dbm for level in levels]
    return fundamental, im3


def test_intercept_of_known_cubic_both_orders():
    levels = [-33.0, -28.0, -23.0]
    fundamental, im3 = tones_of_cubic(levels)
    slope, iip3 = linearity.intercept(levels, fundamental, im3)
    assert slope == pytest.approx(3.0, abs=1e-9)
    assert iip3 == pytest.approx(-4.0, abs=1e-9)
    reverse = linearity.intercept(levels[::-1], fundamental[::-1], im3[::-1])
    assert reverse == pytest.approx((slope, iip3))


def test_intercept_from_simulated_cubic():
    # i = gm v + gm3 v^3 has IIP3 (in volts of v) sqrt(4/3 gm / |gm3|)
    gm, gm3 = 0.032, -0.06
    iip3_volts = math.sqrt(4 / 3 * gm / abs(gm3))
    iip3_dbm = linearity.dbm_from_volts(iip3_volts)
    time = uneven_time(RECORD)
    levels, fundamental, im3 = [], [], []
    for amplitude in (0.01, 0.01 * 10 ** 0.25, 0.01 * 10 ** 0.5):
        found = linearity.phasors(time, cubic_two_tone(amplitude, gm, gm3, time) * 50.0,
                                  [*TONES, *PRODUCTS], 0.0, RECORD)
        levels.append(linearity.dbm_from_volts(amplitude))
        fundamental.append(linearity.dbm_from_volts(abs(found[0])))
        im3.append(linearity.dbm_from_volts(abs(found[2])))
    slope, iip3 = linearity.intercept(levels, fundamental, im3)
    assert slope == pytest.approx(3.0, abs=0.05)
    assert iip3 == pytest.approx(iip3_dbm, abs=0.1)


def test_intercept_rejects_slope_outside_cubic_region():
    levels = [-33.0, -28.0, -23.0]
    fundamental, _ = tones_of_cubic(levels)
    with pytest.raises(LinearityError, match="slope"):
        linearity.intercept(levels, fundamental, [-90.0, -85.0, -80.0])


@pytest.mark.parametrize("case", ["one", "repeated", "unequal", "nan"])
def test_intercept_rejects_bad_levels(case):
    levels = [-33.0, -28.0, -23.0]
    fundamental, im3 = tones_of_cubic(levels)
    if case == "one":
        levels, fundamental, im3 = levels[:1], fundamental[:1], im3[:1]
    elif case == "repeated":
        levels = [-33.0, -33.0, -23.0]
    elif case == "unequal":
        im3 = im3[:2]
    elif case == "nan":
        fundamental[1] = math.nan
    with pytest.raises(LinearityError):
        linearity.intercept(levels, fundamental, im3)


# Cubic coefficient

@pytest.mark.parametrize("gm3", [-0.06, 0.02])
def test_cubic_coefficient_and_sign(gm3):
    time = uneven_time(RECORD)
    amplitude = 0.02
    found = linearity.phasors(time, cubic_two_tone(amplitude, 0.032, gm3, time), [*TONES, *PRODUCTS], 0.0, RECORD)
    assert linearity.cubic_coefficient(amplitude, *found[:3]) == pytest.approx(gm3, rel=0.01)


@pytest.mark.parametrize("gm3", [-0.1, 0.03])
def test_cubic_from_output_through_a_network(gm3):
    # The drain current of i = gm v + gm3 v^3 driven by a voltage that already
    # holds a small product of its own, seen through a gain of 40 at -70 degrees
    time = uneven_time(RECORD)
    amplitude, gm = 0.03, 0.032
    v = amplitude * (numpy.cos(2 * math.pi * TONES[0] * time) + numpy.cos(2 * math.pi * TONES[1] * time)
                     + 0.01 * numpy.cos(2 * math.pi * PRODUCTS[0] * time + 0.5))
    current = gm * v + gm3 * v**3
    gain = 40 * numpy.exp(-1.2j)
    tones = [*TONES, *PRODUCTS]
    volts = linearity.phasors(time, v, tones, 0.0, RECORD)
    drain = linearity.phasors(time, current, tones, 0.0, RECORD)
    output = gain * drain
    found = linearity.cubic_from_output(volts[0], volts[1], volts[2], output[0], output[2], gm)
    assert found == pytest.approx(gm3, rel=0.02)


def test_cubic_from_output_rejects_zero_tone():
    with pytest.raises(LinearityError):
        linearity.cubic_from_output(0j, 1 + 0j, 0j, 1 + 0j, 1e-3 + 0j, 0.03)


def test_cubic_coefficient_rejects_zero_tone():
    with pytest.raises(LinearityError):
        linearity.cubic_coefficient(0.01, 0j, 1 + 0j, 1e-6 + 0j)
    with pytest.raises(LinearityError):
        linearity.cubic_coefficient(0.0, 1 + 0j, 1 + 0j, 1e-6 + 0j)


# Compression

def compressed(levels, p1db):
    """Output of a limiter whose gain falls smoothly, 1 dB down at p1db."""
    output = []
    for level in levels:
        drop = 10 ** ((level - p1db) / 10)
        output.append(level + 16.0 - drop)
    return output


def test_p1db_of_known_curve_both_orders():
    levels = [-40.0 + 0.5 * step for step in range(81)]
    output = compressed(levels, -13.4)
    assert linearity.input_p1db(levels, output) == pytest.approx(-13.4, abs=0.05)
    assert linearity.input_p1db(levels[::-1], output[::-1]) == pytest.approx(-13.4, abs=0.05)


def test_p1db_fails_without_compression():
    levels = [-40.0, -35.0, -30.0, -25.0]
    with pytest.raises(LinearityError, match="fell only"):
        linearity.input_p1db(levels, [level + 16.0 for level in levels])


def test_two_tone_levels():
    assert linearity.two_tone_levels(-13.4) == pytest.approx([-33.4, -28.4, -23.4])
    with pytest.raises(LinearityError):
        linearity.two_tone_levels(math.nan)
