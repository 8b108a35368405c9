"""RF figures of the LNA benches: gain, stability, noise figure."""

import math
import numbers

import numpy

KELVIN_OFFSET = 273.15
REFERENCE_KELVIN = 290.0
TABLE_OVERSHOOT_PERCENT = 100.5


def db20(x):
    """20 log10 |x| of a real or complex scalar or array."""
    magnitude = numpy.abs(numpy.asarray(x))
    if magnitude.size == 0:
        raise ValueError("db20 of an empty array")
    if not numpy.all(numpy.isfinite(magnitude)):
        raise ValueError("db20 of NaN or inf")
    if numpy.any(magnitude == 0):
        raise ValueError("db20 of zero")
    result = 20.0 * numpy.log10(magnitude)
    return float(result) if result.ndim == 0 else result


def _arrays(*values, names):
    arrays = [numpy.atleast_1d(numpy.asarray(value)) for value in values]
    for name, array in zip(names, arrays):
        if array.ndim != 1:
            raise ValueError(f"{name} must be one-dimensional")
        if array.size == 0:
            raise ValueError(f"{name} is empty")
        if not numpy.issubdtype(array.dtype, numpy.number):
            raise ValueError(f"{name} is not numeric")
        if not numpy.all(numpy.isfinite(array)):
            raise ValueError(f"{name} holds NaN or inf")
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        raise ValueError(f"unequal lengths {[array.size for array in arrays]} of {', '.join(names)}")
    return arrays


def _sparameters(s11, s12, s21, s22):
    s11, s12, s21, s22 = (
        array.astype(complex)
        for array in _arrays(s11, s12, s21, s22, names=("S11", "S12", "S21", "S22"))
    )
    return s11, s12, s21, s22


def delta_mag(s11, s12, s21, s22):
    """|S11 S22 - S12 S21| at every frequency."""
    s11, s12, s21, s22 = _sparameters(s11, s12, s21, s22)
    return numpy.abs(s11 * s22 - s12 * s21)


def rollett_k(s11, s12, s21, s22):
    """Rollett stability factor K at every frequency."""
    s11, s12, s21, s22 = _sparameters(s11, s12, s21, s22)
    loop = numpy.abs(s12 * s21)
    if numpy.any(loop == 0):
        raise ValueError("S12 S21 is zero, so K is undefined")
    delta = numpy.abs(s11 * s22 - s12 * s21)
    return (1 - numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 + delta**2) / (2 * loop)


def _frequencies(freqs, size=None):
    (freqs,) = _arrays(freqs, names=("frequency",))

    # ngspice keeps the scale of an ac or sp plot as complex with zero imaginary part
    if numpy.iscomplexobj(freqs):
        if numpy.any(freqs.imag != 0):
            raise ValueError("frequency has an imaginary part")
        freqs = freqs.real
    if size is not None and freqs.size != size:
        raise ValueError(f"{freqs.size} frequencies for {size} S-parameter points")
    return freqs.astype(float)


def k_min(freqs, s11, s12, s21, s22):
    """Least K over the sweep and the frequency where it occurs."""
    k = rollett_k(s11, s12, s21, s22)
    freqs = _frequencies(freqs, k.size)
    index = int(numpy.argmin(k))
    return float(k[index]), float(freqs[index])


def delta_max(freqs, s11, s12, s21, s22):
    """Greatest |Delta| over the sweep and the frequency where it occurs."""
    delta = delta_mag(s11, s12, s21, s22)
    freqs = _frequencies(freqs, delta.size)
    index = int(numpy.argmax(delta))
    return float(delta[index]), float(freqs[index])


def _real_scalar(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} {value!r} is not a real number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def noise_figure_db(total_psd, source_psd, source_temp_c):
    """Noise figure in dB referred to a 290 K source.

    total_psd is the output noise PSD of a .noise run (V^2/Hz) and source_psd
    the source resistor's share of it, with the source at source_temp_c.
    """
    total = _real_scalar("total PSD", total_psd)
    source = _real_scalar("source PSD", source_psd)
    temp_c = _real_scalar("source temperature", source_temp_c)
    if source <= 0:
        raise ValueError(f"source PSD {source} V^2/Hz is not positive")
    if total < source:
        raise ValueError(f"total PSD {total} V^2/Hz is below the source share {source} V^2/Hz")
    kelvin = temp_c + KELVIN_OFFSET
    if kelvin <= 0:
        raise ValueError(f"source temperature {temp_c} C is at or below absolute zero")

    # The source made source_psd at its own temperature, so its share at 290 K
    # is source_psd * 290 / T and the circuit's own noise is divided by that.
    factor = 1 + (total - source) * kelvin / (source * REFERENCE_KELVIN)
    return 10 * math.log10(factor)


def at_frequency(freqs, values, f):
    """Linear interpolation of a real or complex sweep at frequency f."""
    freqs, values = _arrays(freqs, values, names=("frequency", "values"))
    freqs = _frequencies(freqs)
    f = _real_scalar("frequency", f)
    if freqs.size > 1 and not numpy.all(numpy.diff(freqs) > 0):
        raise ValueError("frequencies are not increasing")
    if not freqs[0] <= f <= freqs[-1]:
        raise ValueError(f"{f:g} Hz is outside the sweep {freqs[0]:g} to {freqs[-1]:g} Hz")

    if numpy.iscomplexobj(values):
        real = numpy.interp(f, freqs, values.real)
        imaginary = numpy.interp(f, freqs, values.imag)
        return complex(real, imaginary)
    return float(numpy.interp(f, freqs, values))


def band_flatness(freqs, values, low, high):
    """Largest less smallest of a real sweep over low to high, band edges interpolated.

    The sweep must cover both edges and hold at least two points inside the band.
    """
    freqs, values = _arrays(freqs, values, names=("frequency", "values"))
    freqs = _frequencies(freqs)
    if numpy.iscomplexobj(values):
        raise ValueError("band flatness needs real values, such as dB")
    low = _real_scalar("band start", low)
    high = _real_scalar("band stop", high)
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    edges = [at_frequency(freqs, values, low), at_frequency(freqs, values, high)]
    inside = (freqs > low) & (freqs < high)
    if inside.sum() < 2:
        raise ValueError(f"the sweep has {int(inside.sum())} points inside {low:g} to {high:g} Hz")
    band = [*edges, *values[inside]]
    return float(max(band) - min(band))


def contribution_table(contributions, total_psd, limit=12):
    """Noise contributors as text lines, largest share first, then the rest."""
    if not contributions:
        raise ValueError("no noise contributions")
    total = _real_scalar("total PSD", total_psd)
    if total <= 0:
        raise ValueError(f"total PSD {total} V^2/Hz is not positive")
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise ValueError(f"limit {limit!r} must be a positive integer")

    shares = {}
    for name, psd in contributions.items():
        psd = _real_scalar(f"PSD of {name}", psd)
        if psd < 0:
            raise ValueError(f"PSD of {name} is negative")
        shares[name] = psd
    percent = 100 * sum(shares.values()) / total
    if percent > TABLE_OVERSHOOT_PERCENT:
        raise ValueError(f"contributions add up to {percent:.2f} % of the total")

    ranked = sorted(shares.items(), key=lambda item: item[1], reverse=True)
    shown = ranked[:limit]
    rest = total - sum(psd for _, psd in shown)
    rows = shown + [(f"rest ({len(ranked) - len(shown)} more)", rest)]
    width = max(len(name) for name, _ in rows)
    return [f"{name:<{width}}  {psd:10.3e} V^2/Hz  {100 * psd / total:6.2f} %" for name, psd in rows]
