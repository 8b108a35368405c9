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
    with pytest.raises(tran.SpiceError, match="outside the record"):
        tran.settling_mv(time[:5], wave[:5], 1e-9, (900e-9, 1e-6))
    sparse = tran.np.array([0.0, 0.5e-6, 0.95e-6, 1e-6])
    with pytest.raises(tran.SpiceError, match="too few time points"):
        tran.settling_mv(sparse, tran.np.zeros(4), 1e-9, (900e-9, 1e-6))


# Tone gain and supply power: the figures of the function and power rows

def uneven_time(start, stop, count, seed=7):
    """Sorted time points with steps from 1 to 30 ps, as a transient leaves them."""
    generator = tran.np.random.default_rng(seed)
    steps = generator.uniform(1e-12, 30e-12, count)
    time = start + tran.np.concatenate([[0.0], tran.np.cumsum(steps)])
    return time[time <= stop]


def tone(time, gain_db, phase=0.4):
    amplitude = 10 ** (gain_db / 20) * tran.TONE_EMF / 2
    return amplitude * tran.np.sin(2 * tran.math.pi * tran.rfbench.FREQUENCY * time + phase)


WINDOW = (1658e-9, 1673e-9)


def test_tone_gain_known_answer():
    time = uneven_time(1650e-9, 1675e-9, 2000)
    assert time[-1] > WINDOW[1]
    assert tran.tone_gain_db(time, tone(time, 16.0), WINDOW) == pytest.approx(16.0, abs=0.01)


def test_tone_gain_half_amplitude():
    # half the output must read 6.02 dB less, so a lost factor of 2 cannot pass
    time = uneven_time(1650e-9, 1675e-9, 2000)
    half = tone(time, 16.0) / 2
    assert tran.tone_gain_db(time, half, WINDOW) == pytest.approx(16.0 - 6.0206, abs=0.01)


def test_tone_gain_ignores_offset_and_harmonic():
    # the output's DC level and a second harmonic as large as the tone
    time = uneven_time(1650e-9, 1675e-9, 2000)
    harmonic = tone(time, 12.0, phase=1.1) * tran.np.sin(2 * tran.math.pi * tran.rfbench.FREQUENCY * time)
    wave = 0.9 + tone(time, 12.0) + harmonic
    assert tran.tone_gain_db(time, wave, WINDOW) == pytest.approx(12.0, abs=0.01)


def test_tone_gain_refuses_bad_input():
    time = uneven_time(1650e-9, 1675e-9, 2000)
    wave = tone(time, 16.0)
    with pytest.raises(tran.SpiceError, match="outside the record"):
        tran.tone_gain_db(time, wave, (1640e-9, 1660e-9))
    with pytest.raises(tran.SpiceError, match="NaN"):
        tran.tone_gain_db(time, tran.np.where(time > 1660e-9, tran.np.nan, wave), WINDOW)
    with pytest.raises(tran.SpiceError, match="no whole cycle"):
        tran.tone_gain_db(time, wave, (1660e-9, 1660.3e-9))
    with pytest.raises(tran.SpiceError, match="shape"):
        tran.tone_gain_db(time, wave[:-1], WINDOW)
    with pytest.raises(tran.SpiceError, match="not increasing"):
        tran.tone_gain_db(time[::-1], wave[::-1], WINDOW)
    with pytest.raises(tran.SpiceError, match="outside the record"):
        tran.tone_gain_db(time[:0], wave[:0], WINDOW)


def test_window_mean_known_answer():
    # 3.5 mA with a 0.2 mA ripple at 50 MHz over four whole periods reads 3.5 mA
    time = uneven_time(1600e-9, 1660e-9, 6000)
    current = 3.5e-3 + 0.2e-3 * tran.np.sin(2 * tran.math.pi * 50e6 * time)
    assert tran.window_mean(time, current, (1610e-9, 1650e-9)) == pytest.approx(3.5e-3, rel=1e-3)

    # a step from 1 to 3 mA at the middle of the window reads 2 mA
    step = tran.np.where(time < 1630e-9, 1e-3, 3e-3)
    assert tran.window_mean(time, step, (1610e-9, 1650e-9)) == pytest.approx(2e-3, rel=2e-3)


def test_window_mean_refuses_bad_input():
    time = uneven_time(1600e-9, 1660e-9, 6000)
    current = tran.np.full(time.size, 3.5e-3)
    with pytest.raises(tran.SpiceError, match="NaN"):
        tran.window_mean(time, tran.np.where(time > 1620e-9, tran.np.inf, current), (1610e-9, 1650e-9))
    with pytest.raises(tran.SpiceError, match="empty"):
        tran.window_mean(time, current, (1650e-9, 1610e-9))
    with pytest.raises(tran.SpiceError, match="outside the record"):
        tran.window_mean(time, current, (1610e-9, 1700e-9))


def test_window_peak_known_answer_both_orders():
    time = ramp(0.0, 1e-6, 1001)
    rising = tran.np.linspace(0.0, 2.0, time.size)
    falling = rising[::-1]
    assert tran.window_peak(time, rising, (0.2e-6, 0.6e-6)) == pytest.approx(1.2, abs=0.005)
    assert tran.window_peak(time, falling, (0.2e-6, 0.6e-6)) == pytest.approx(1.6, abs=0.005)


def test_window_peak_refuses_bad_input():
    time = ramp(0.0, 1e-6, 1001)
    wave = tran.np.zeros_like(time)
    wave[500] = tran.np.nan
    with pytest.raises(tran.SpiceError, match="NaN"):
        tran.window_peak(time, wave, (0.2e-6, 0.6e-6))
    with pytest.raises(tran.SpiceError, match="outside the record"):
        tran.window_peak(time, tran.np.zeros_like(time), (0.5e-6, 2e-6))


def test_clock_and_writes_follow_the_ramp():
    offset = 10e-6
    plain, _ = points(tran.clock_wave())
    shifted, _ = points(tran.clock_wave(offset))
    assert shifted[1:] == pytest.approx([time + offset for time in plain[1:]])
    assert shifted[1] == pytest.approx(offset + tran.CLOCK_RUNS[0][0])
    we, _, _ = tran.write_waves(5, offset)
    times, _ = points(we)
    assert times[1] == pytest.approx(offset + tran.WRITE_CODE)
