"""Production trim of the LNA bias code at 27 C and 1.8 V."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

import numpy

# Target of every trim: typical S21 at 2.4 GHz (tt, code 8, 27 C, 1.8 V) with
# every analog block extracted, from the sp bench's trim table at tt. The sp
# bench's row trim_target fails when its own code-8 reading moves more than
# 0.1 dB from this value.
TYPICAL_S21_DB = 14.19

# Reading checks
WINDOW_BELOW_DB = 4.0
WINDOW_ABOVE_DB = 3.0
REVERSAL_DB = 0.2

# Code range
LOWEST_CODE = 0
HIGHEST_CODE = 15
MAX_READINGS = 5


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    gain_db: float
    saturated: bool
    shortfall_db: float
    readings: dict[int, float]


def _db(value):
    return repr(round(value, 4))


def _finite_gain(code, value):
    if value is None:
        raise TrimError(f"code {code} returned no reading")
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code} read {value!r}, not a real number")
    gain = float(value)
    if not math.isfinite(gain):
        raise TrimError(f"code {code} read {gain} dB, not a finite number")
    return gain


class _Probe:
    """Reads codes through the tester and checks every reading as it arrives."""

    def __init__(self, read_gain, target_db):
        self.read_gain = read_gain
        self.low_db = target_db - WINDOW_BELOW_DB
        self.high_db = target_db + WINDOW_ABOVE_DB
        self.readings = {}

    def __call__(self, code):
        if not LOWEST_CODE <= code <= HIGHEST_CODE or code in self.readings:
            raise RuntimeError(f"trim search asked for code {code} out of turn")
        if len(self.readings) == MAX_READINGS:
            raise RuntimeError(f"trim search needs more than {MAX_READINGS} readings")

        gain = _finite_gain(code, self.read_gain(code))
        if not self.low_db <= gain <= self.high_db:
            raise TrimError(
                f"code {code} read {_db(gain)} dB, outside the window "
                f"{_db(self.low_db)} to {_db(self.high_db)} dB"
            )

        for other, other_gain in self.readings.items():
            if other > code and other_gain < gain - REVERSAL_DB:
                raise TrimError(
                    f"code {code} read {_db(gain)} dB, {_db(gain - other_gain)} dB "
                    f"above the higher code {other} ({_db(other_gain)} dB)"
                )
            if other < code and gain < other_gain - REVERSAL_DB:
                raise TrimError(
                    f"code {code} read {_db(gain)} dB, {_db(other_gain - gain)} dB "
                    f"below the lower code {other} ({_db(other_gain)} dB)"
                )

        self.readings[code] = gain
        return gain


def pick_code(read_gain, target_db=TYPICAL_S21_DB):
    """Pick the code whose gain is nearest the target.

    read_gain(code) returns the gain in dB that the tester measured at that
    code. A missing, non-finite, out-of-window or reversed reading raises
    TrimError and no code is returned.
    """
    if isinstance(target_db, bool) or not isinstance(target_db, numbers.Real):
        raise TrimError(f"target {target_db!r} is not a number")
    target = float(target_db)
    if not math.isfinite(target):
        raise TrimError(f"target {target} dB is not finite")
    probe = _Probe(read_gain, target)

    # Lowest code that reaches the target
    low, high = LOWEST_CODE, HIGHEST_CODE + 1
    while low < high:
        middle = (low + high) // 2
        if probe(middle) >= target:
            high = middle
        else:
            low = middle + 1

    # Both neighbours of the boundary have been read by now
    readings = probe.readings
    if low > HIGHEST_CODE:
        gain = readings[HIGHEST_CODE]
        return TrimResult(HIGHEST_CODE, gain, True, target - gain, dict(readings))
    if low == LOWEST_CODE:
        gain = readings[LOWEST_CODE]
        return TrimResult(LOWEST_CODE, gain, True, gain - target, dict(readings))

    above = readings[low]
    below = readings[low - 1]
    if target - below < above - target:
        return TrimResult(low - 1, below, False, 0.0, dict(readings))
    return TrimResult(low, above, False, 0.0, dict(readings))


def reading_range(readings, target_db=TYPICAL_S21_DB):
    """Lowest and highest reading of a full code table, each less the target.

    The design keeps both inside the reading window, so that a part needing
    an end code still gets a code.
    """
    codes = range(LOWEST_CODE, HIGHEST_CODE + 1)
    missing = [code for code in codes if code not in readings]
    if missing:
        raise TrimError(f"the table has no reading for codes {missing}")
    gains = [_finite_gain(code, readings[code]) for code in codes]
    return min(gains) - target_db, max(gains) - target_db


def _stdin_reader(stdin, stdout):
    def read_gain(code):
        stdout.write(f"read {code}\n")
        stdout.flush()
        line = stdin.readline()
        if not line:
            raise TrimError(f"end of input while waiting for code {code}")
        try:
            return float(line.strip())
        except ValueError:
            raise TrimError(f"code {code} read {line.strip()!r}, not a number") from None

    return read_gain


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="lagoon-trim",
        description="Pick the LNA bias trim code from gains measured by a tester.",
    )
    parser.add_argument(
        "--target", type=float, default=TYPICAL_S21_DB, metavar="DB",
        help=f"target S21 at 2.4 GHz in dB (default {TYPICAL_S21_DB})",
    )
    options = parser.parse_args(argv)

    try:
        result = pick_code(_stdin_reader(sys.stdin, sys.stdout), options.target)
    except TrimError as error:
        print(f"lagoon-trim: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"code = {result.code}")
    print(f"gain_db = {result.gain_db:.4f}")
    print(f"saturated = {int(result.saturated)}")
    print(f"shortfall_db = {result.shortfall_db:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
