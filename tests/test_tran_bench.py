import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tran  # noqa: E402


def points(wave):
    numbers = re.match(r"pwl\((.*)\)", wave).group(1).split()
    times = [float(value) for value in numbers[0::2]]
    levels = [float(re.search(r"\{(\S+)\*vdd\}", value).group(1)) for value in numbers[1::2][1:]]
    return times, [float(numbers[1]) if numbers[1] == "0" else levels[0]] + levels


def test_single_pulse():
    times, levels = points(tran.level_wave([(100e-9, 1), (120e-9, 0)]))
    assert times == pytest.approx([0, 100e-9, 100.2e-9, 120e-9, 120.2e-9])
    assert levels[-4:] == [0, 1, 1, 0]


def test_back_to_back_writes_hold_we_high():
    we, _, _ = tran.write_waves(5)
    times, levels = points(we)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # CODE at 200 ns and CTRL at 220 ns: one rise at 200 ns, one fall at 240 ns
    rises = [times[index] for index in range(1, len(times)) if levels[index] > levels[index - 1]]
    falls = [times[index] for index in range(1, len(times)) if levels[index] < levels[index - 1]]
    assert rises[0] == pytest.approx(tran.WRITE_CODE + tran.EDGE)
    assert falls[0] == pytest.approx(tran.WRITE_ENABLE + tran.PERIOD + tran.EDGE)


def test_changes_in_either_order():
    forward = tran.level_wave([(100e-9, 1), (150e-9, 0)])
    backward = tran.level_wave([(150e-9, 0), (100e-9, 1)])
    assert forward == backward


def test_overlapping_edges_refused():
    with pytest.raises(ValueError, match="overlaps"):
        tran.level_wave([(100e-9, 1), (100.1e-9, 0)])


# Power-down and settling figures

def ramp(start, stop, count=200):
    return tran.np.linspace(start, stop, count)


def test_own_current_known_answer():
    time = ramp(0, 100e-9)
    supply = tran.np.full_like(time, 52.5e-6)
    reference = tran.np.full_like(time, 50.0e-6)
    assert tran.own_current_ua(time, supply, reference, (20e-9, 80e-9)) == pytest.approx(2.5, rel=1e-6)


def test_own_current_keeps_the_sign():
    # a reference larger than the supply current reads negative, never folded
    time = ramp(0, 100e-9)
    supply = tran.np.full_like(time, 48e-6)
    reference = tran.np.full_like(time, 50e-6)
    assert tran.own_current_ua(time, supply, reference, (20e-9, 80e-9)) == pytest.approx(-2.0, rel=1e-6)


def test_settling_known_answer_both_ways():
    time = ramp(0, 1e-6, 1001)
    rising = 0.75 - 0.01 * tran.np.exp(-time / 100e-9)
    falling = 0.75 + 0.01 * tran.np.exp(-time / 100e-9)
    expected = 10 * tran.np.exp(-3)  # mV, 300 ns after the start
    for wave in (rising, falling):
        assert tran.settling_mv(time, wave, 300e-9, (900e-9, 1e-6)) == pytest.approx(expected, rel=0.01)


def test_settling_refuses_bad_input():
    time = ramp(0, 1e-6, 1001)
    wave = tran.np.zeros_like(time)
    with pytest.raises(tran.SpiceError, match="not before the window"):
        tran.settling_mv(time, wave, 950e-9, (900e-9, 1e-6))
    with pytest.raises(tran.SpiceError, match="too few time points"):
        tran.settling_mv(time[:5], wave[:5], 1e-9, (900e-9, 1e-6))
