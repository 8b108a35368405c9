import math
import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from lagoon_gain import trim
from lagoon_gain.trim import TrimError, pick_code

ROOT = Path(__file__).resolve().parents[1]


class RecordingTester:
    """Answers each code from a curve and records what was asked."""

    def __init__(self, curve):
        self.curve = curve
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.curve(code)

    def check_asked(self):
        assert len(self.asked) <= trim.MAX_READINGS
        assert len(set(self.asked)) == len(self.asked)
        assert all(type(code) is int and 0 <= code <= 15 for code in self.asked)


def linear(code):
    return 11.0 + 0.25 * code


def table(gains):
    return lambda code: gains[code]


# Synthetic curve

def test_linear_curve_known_code():
    tester = RecordingTester(linear)
    result = pick_code(tester, target_db=12.9)

    # Code 8 reads 13.0 (0.1 above), code 7 reads 12.75 (0.15 below)
    assert result.code == 8
    assert result.gain_db == 13.0
    assert not result.saturated
    assert result.shortfall_db == 0.0
    assert result.readings == {code: linear(code) for code in tester.asked}
    tester.check_asked()


@pytest.mark.parametrize("expected", range(16))
def test_every_code_reachable(expected):
    # A target 0.05 dB below the expected code's gain picks that code
    tester = RecordingTester(linear)
    result = pick_code(tester, target_db=linear(expected) - 0.05)
    assert result.code == expected
    assert result.saturated == (expected == 0)
    tester.check_asked()


def test_tie_goes_to_code_at_or_above_target():
    tester = RecordingTester(linear)
    result = pick_code(tester, target_db=12.875)
    assert result.code == 8
    tester.check_asked()


# Unequal readings in both orders

def test_nearer_code_above_target_wins():
    gains = [10.0, 10.4, 10.8, 11.1, 11.5, 11.9, 12.3, 12.62, 12.93, 13.3, 13.6, 14.0, 14.3, 14.6, 15.0, 15.3]
    tester = RecordingTester(table(gains))
    result = pick_code(tester, target_db=12.8)

    # Code 8 is 0.13 above, code 7 is 0.18 below
    assert (result.code, result.gain_db) == (8, 12.93)
    tester.check_asked()


def test_nearer_code_below_target_wins():
    gains = [10.0, 10.4, 10.8, 11.1, 11.5, 11.9, 12.3, 12.72, 13.03, 13.3, 13.6, 14.0, 14.3, 14.6, 15.0, 15.3]
    tester = RecordingTester(table(gains))
    result = pick_code(tester, target_db=12.8)

    # Code 8 is 0.23 above, code 7 is 0.08 below
    assert (result.code, result.gain_db) == (7, 12.72)
    assert not result.saturated
    tester.check_asked()


# Saturation at both ends

def test_curve_below_target_returns_15():
    tester = RecordingTester(lambda code: 9.5 + 0.1 * code)
    result = pick_code(tester, target_db=12.0)
    assert result.code == 15
    assert result.saturated
    assert result.gain_db == pytest.approx(11.0)
    assert result.shortfall_db == pytest.approx(1.0)
    tester.check_asked()


def test_curve_above_target_returns_0():
    tester = RecordingTester(lambda code: 13.5 + 0.1 * code)
    result = pick_code(tester, target_db=13.0)
    assert result.code == 0
    assert result.saturated
    assert result.shortfall_db == pytest.approx(0.5)
    assert -1 not in tester.asked
    tester.check_asked()


def test_reading_equal_to_target_reaches_it():
    # Code 15 exactly on target is a normal pick, code 0 exactly on target is saturated
    high = pick_code(lambda code: 10.0 + 0.2 * code, target_db=13.0)
    assert (high.code, high.saturated, high.shortfall_db) == (15, False, 0.0)
    low = pick_code(lambda code: 13.0 + 0.2 * code, target_db=13.0)
    assert (low.code, low.saturated, low.shortfall_db) == (0, True, 0.0)


def test_window_edges():
    # Window at target 13 is 9 to 16 dB
    assert pick_code(lambda code: 9.1, target_db=13.0).code == 15
    assert pick_code(lambda code: 15.9, target_db=13.0).code == 0
    for outside in (8.9, 16.1):
        with pytest.raises(TrimError, match="outside the window 9.0 to 16.0 dB"):
            pick_code(lambda code: outside, target_db=13.0)


# Readings that must stop the trim

@pytest.mark.parametrize("value", [None, "abc", "13.0", True, math.nan, math.inf, -math.inf, 13 + 0j])
def test_unusable_reading_raises(value):
    with pytest.raises(TrimError, match="code 8"):
        pick_code(lambda code: value, target_db=13.0)


def test_missing_reading_message():
    with pytest.raises(TrimError, match="code 8 returned no reading"):
        pick_code(lambda code: None, target_db=13.0)


def test_dropped_digit_at_first_probe():
    curve = lambda code: 13.0 + 0.15 * (code - 8)
    with pytest.raises(TrimError, match="code 8 read 1.42 dB, outside the window"):
        pick_code(lambda code: 1.42 if code == 8 else curve(code), target_db=14.2)


@pytest.mark.parametrize("shifted", [127.5, 1.275])
def test_decimal_shift_at_last_reading(shifted):
    clean = RecordingTester(linear)
    assert pick_code(clean, target_db=12.9).code == 8
    last = clean.asked[-1]

    tester = RecordingTester(lambda code: shifted if code == last else linear(code))
    with pytest.raises(TrimError, match=f"code {last} read {shifted}"):
        pick_code(tester, target_db=12.9)
    assert tester.asked == clean.asked


def test_power_down_reading():
    with pytest.raises(TrimError, match=r"code 8 read -25.0 dB, outside the window 9.0 to 16.0 dB"):
        pick_code(lambda code: -25.0 if code == 8 else linear(code), target_db=13.0)


def test_reversed_pair_higher_code_read_last():
    # Code 8 reads 13.0 below a 13.2 target, then code 12 reads 12.75
    gains = {8: 13.0, 12: 12.75}
    with pytest.raises(TrimError, match="code 12 read 12.75 dB, 0.25 dB below the lower code 8"):
        pick_code(lambda code: gains.get(code, 13.0), target_db=13.2)


def test_reversed_pair_lower_code_read_last():
    # Code 8 reaches a 12.5 target, then code 4 reads 0.25 dB above it
    gains = {8: 13.0, 4: 13.25}
    with pytest.raises(TrimError, match="code 4 read 13.25 dB, 0.25 dB above the higher code 8"):
        pick_code(lambda code: gains.get(code, 12.0), target_db=12.5)


def test_small_dip_is_accepted():
    gains = {8: 13.0, 12: 12.85, 14: 13.4, 13: 13.3}
    result = pick_code(lambda code: gains[code], target_db=13.2)
    assert result.code == 13


def test_bad_target():
    for target in (math.nan, "13"):
        with pytest.raises(TrimError, match="target"):
            pick_code(linear, target_db=target)


# Command line through a pipe

def run_trim(target, answer, limit=20):
    """Runs python -m lagoon_gain.trim and answers every "read N" prompt.

    answer(code) returns the line to send, or None to close stdin.
    """
    # Without PYTHONUNBUFFERED the prompts only arrive if the trim flushes them
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("PYTHONUNBUFFERED", None)
    process = subprocess.Popen(
        [sys.executable, "-m", "lagoon_gain.trim", "--target", str(target)],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
        text=True, bufsize=1, cwd=ROOT, env=environment,
    )
    watchdog = threading.Timer(30, process.kill)
    watchdog.start()
    asked, output = [], []
    try:
        for _ in range(limit):
            line = process.stdout.readline()
            if not line:
                break
            if not line.startswith("read "):
                output.append(line.rstrip("\n"))
                continue
            code = int(line.split()[1])
            asked.append(code)
            reply = answer(code)
            if reply is None:
                process.stdin.close()
            else:
                process.stdin.write(f"{reply}\n")
                process.stdin.flush()
        output += process.stdout.read().splitlines()
        errors = process.stderr.read()
        status = process.wait()
    finally:
        watchdog.cancel()
    return status, asked, output, errors


def test_cli_picks_code():
    status, asked, output, errors = run_trim(13.6, lambda code: f"{linear(code):.2f}")

    # Code 10 reads 13.5 (0.1 below), code 11 reads 13.75 (0.15 above)
    assert status == 0, errors
    assert output == ["code = 10", "gain_db = 13.5000", "saturated = 0", "shortfall_db = 0.0000"]
    assert len(asked) <= 5 and len(set(asked)) == len(asked)
    assert errors == ""


def test_cli_saturated():
    status, asked, output, errors = run_trim(12.0, lambda code: f"{9.5 + 0.1 * code:.2f}")
    assert status == 0, errors
    assert output == ["code = 15", "gain_db = 11.0000", "saturated = 1", "shortfall_db = 1.0000"]


@pytest.mark.parametrize(
    "reply, message",
    [
        (lambda code: "abc", "code 8 read 'abc', not a number"),
        (lambda code: "", "code 8 read '', not a number"),
        (lambda code: f"{linear(code)}" if code == 8 else None, "end of input while waiting for code 4"),
        (lambda code: "-25.0", "code 8 read -25.0 dB, outside the window"),
    ],
)
def test_cli_errors(reply, message):
    status, asked, output, errors = run_trim(12.9, reply)
    assert status == 1
    assert errors.startswith("lagoon-trim: error: ")
    assert message in errors
    assert not any(line.startswith("code =") for line in output)


def test_reading_range_of_a_rising_table():
    readings = {code: 11.0 + 0.25 * code for code in range(16)}
    assert trim.reading_range(readings, 13.0) == pytest.approx((-2.0, 1.75))


def test_reading_range_takes_the_extremes_in_either_order():
    rising = {code: 14.0 + 0.1 * code for code in range(16)}
    rising[3], rising[11] = 10.5, 17.5
    falling = {code: rising[15 - code] for code in range(16)}
    assert trim.reading_range(rising, 15.0) == pytest.approx((-4.5, 2.5))
    assert trim.reading_range(falling, 15.0) == pytest.approx((-4.5, 2.5))


@pytest.mark.parametrize("broken", [
    {code: 15.0 for code in range(15)},
    {**{code: 15.0 for code in range(16)}, 7: None},
    {**{code: 15.0 for code in range(16)}, 7: "15.2"},
    {**{code: 15.0 for code in range(16)}, 7: math.nan},
])
def test_reading_range_refuses_a_missing_or_garbled_reading(broken):
    with pytest.raises(TrimError):
        trim.reading_range(broken, 15.0)
