"""Tone phasors, compression and third-order intercept from transient records."""

import math

import numpy

PORT_OHMS = 50.0
SLOPE_TOLERANCE = 0.3
POINTS_PER_PERIOD = 64


class LinearityError(ValueError):
    pass


def _record(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise LinearityError(f"time and values differ in shape: {time.shape} against {values.shape}")
    if time.size < 16:
        raise LinearityError(f"a record of {time.size} points is too short")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise LinearityError("the record holds NaN or inf")
    if numpy.any(numpy.diff(time) <= 0):
        raise LinearityError("the record's time does not increase")
    return time, values


def phasors(time, values, freqs, start, stop):
    """Complex amplitude of each tone in `freqs` over [start, stop].

    The window must hold a whole number of periods of every tone, so that the
    tones fall on exact bins and do not leak into each other. The record is
    resampled on a uniform grid first, because ngspice's time step is not.
    A tone of amplitude a and phase p returns a * exp(j p) for a cosine.
    """
    time, values = _record(time, values)
    span = stop - start
    if span <= 0:
        raise LinearityError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise LinearityError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")

    highest = max(freqs)
    cycles = [f * span for f in freqs]
    for f, count in zip(freqs, cycles):
        if f <= 0:
            raise LinearityError(f"tone at {f} Hz")
        if abs(count - round(count)) > 1e-6:
            raise LinearityError(f"{count:.6f} periods of {f / 1e9:g} GHz in the window, not a whole number")

    points = int(math.ceil(highest * span)) * POINTS_PER_PERIOD
    grid = start + span * numpy.arange(points) / points
    sampled = numpy.interp(grid, time, values)
    result = []
    for f in freqs:
        result.append(2.0 * numpy.mean(sampled * numpy.exp(-2j * math.pi * f * (grid - start))))
    return numpy.array(result)


def dbm_from_volts(amplitude, ohms=PORT_OHMS):
    """Power in dBm of a sine of peak `amplitude` volts across `ohms`."""
    amplitude = abs(amplitude)
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise LinearityError(f"amplitude {amplitude} V has no power in dBm")
    return 10.0 * math.log10(amplitude**2 / (2 * ohms) / 1e-3)


def source_volts(dbm, ohms=PORT_OHMS):
    """Peak open-circuit voltage of a source of `ohms` that gives `dbm` into a matched load."""
    return 2.0 * math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10.0))


def _levels(inputs, *outputs):
    inputs = numpy.asarray(inputs, dtype=float)
    arrays = [numpy.asarray(output, dtype=float) for output in outputs]
    if inputs.ndim != 1 or any(array.shape != inputs.shape for array in arrays):
        raise LinearityError("input and output levels differ in number")
    for array in [inputs, *arrays]:
        if not numpy.all(numpy.isfinite(array)):
            raise LinearityError("a level is NaN or inf")
    if len(set(inputs.tolist())) != inputs.size:
        raise LinearityError("two measurements at the same input level")
    order = numpy.argsort(inputs)
    return inputs[order], [array[order] for array in arrays]


def input_p1db(inputs_dbm, outputs_dbm):
    """Input power at which the gain has fallen 1 dB below its value at the lowest level."""
    inputs, (outputs,) = _levels(inputs_dbm, outputs_dbm)
    if inputs.size < 3:
        raise LinearityError(f"{inputs.size} levels cannot show compression")
    gain = outputs - inputs
    drop = gain[0] - gain
    beyond = numpy.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise LinearityError(f"the gain fell only {drop.max():.2f} dB up to {inputs[-1]:.1f} dBm")
    index = beyond[0]
    if index == 0:
        raise LinearityError("compressed at the lowest level")
    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(inputs[index - 1] + share * (inputs[index] - inputs[index - 1]))


def two_tone_levels(p1db_dbm, count=3, step_db=5.0, backoff_db=10.0):
    """Tone levels for the IM3 fit: `count` levels `step_db` apart, the highest `backoff_db` under P1dB."""
    if not math.isfinite(p1db_dbm):
        raise LinearityError(f"P1dB {p1db_dbm} dBm")
    top = p1db_dbm - backoff_db
    return [top - step_db * (count - 1 - index) for index in range(count)]


def intercept(inputs_dbm, fundamental_dbm, im3_dbm, check_slope=True):
    """Slope of the IM3 line and the input intercept (IIP3) of a two-tone sweep.

    The fundamental and the IM3 product are fitted with lines of slope 1 and 3
    through their points, and IIP3 is where those lines cross. The sweep must
    hold at least two levels, and the IM3 product's own slope must be within
    3.0 plus or minus 0.3, else the points are not in the cubic region. A
    sweep that is only printed beside another may skip that check, and then
    its slope must be printed with it.
    """
    inputs, (fundamental, im3) = _levels(inputs_dbm, fundamental_dbm, im3_dbm)
    if inputs.size < 2:
        raise LinearityError("one level gives no slope")
    slope = float(numpy.polyfit(inputs, im3, 1)[0])
    if check_slope and abs(slope - 3.0) > SLOPE_TOLERANCE:
        raise LinearityError(f"IM3 slope {slope:.2f}, outside 3.0 +- {SLOPE_TOLERANCE}")
    fundamental_offset = float(numpy.mean(fundamental - inputs))
    im3_offset = float(numpy.mean(im3 - 3.0 * inputs))
    return slope, (fundamental_offset - im3_offset) / 2.0


def cubic_coefficient(amplitude, first, second, im3_low):
    """gm3 of i = gm v + gm3 v^3 from the phasors of a two-tone record.

    With v = a (cos w1 t + cos w2 t), the product at 2 w1 - w2 is 3/4 gm3 a^3
    in phase with first^2 / second, or opposite to it when gm3 is negative.
    """
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise LinearityError(f"tone amplitude {amplitude} V")
    if abs(first) == 0 or abs(second) == 0:
        raise LinearityError("a fundamental of zero")
    reference = first * first / second
    sign = 1.0 if (im3_low * numpy.conj(reference)).real >= 0 else -1.0
    return sign * 4.0 / 3.0 * abs(im3_low) / amplitude**3


def cubic_from_output(first, second, low_product, output_first, output_product, gm):
    """gm3 of a drain current i = gm v + gm3 v^3 seen through a linear output network.

    first, second and low_product are the gate-source voltage's phasors at
    w1, w2 and 2 w1 - w2, and output_first and output_product the output's at
    w1 and 2 w1 - w2. The network scales the drain current alike at w1 and at
    2 w1 - w2, so the output's product over its tone equals the drain's,
    (gm low + 3/4 gm3 first^2 conj(second)) / (gm first). What the voltage's
    own product makes linearly is taken off before gm3 is solved for; gm is
    complex and gm3 is returned real.
    """
    for name, value in (("first", first), ("second", second), ("output_first", output_first), ("gm", gm)):
        if not numpy.isfinite(value) or abs(value) == 0:
            raise LinearityError(f"{name} is {value}")
    ratio = output_product / output_first
    cubic = (ratio - low_product / first) * gm * first / (0.75 * first * first * numpy.conj(second))
    return float(cubic.real)
