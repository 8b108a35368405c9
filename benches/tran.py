#!/usr/bin/env python3
"""tran testbench: trim, then lna_top from power-up through reset, writes, wake-up and a 2.4 GHz tone."""

import argparse
import math
import sys

import numpy as np

import rfbench
from lagoon_gain.spice import Session, SpiceError
from lagoon_gain.trim import TrimError

PERIOD = 20e-9
EDGE = 200e-12
TONE_DBM = -40.0
TONE_EMF = math.sqrt(8 * rfbench.PORT_OHMS * 1e-3 * 10 ** (TONE_DBM / 10))

# The supply rises over 10 us, as an SoC supply does. A faster edge is a zap
# to the protection's clamp, which then holds vdd down for about a microsecond.
SUPPLY_RAMP = 10e-6

# schedule (s) from the end of the supply ramp; register inputs change on
# falling edges, the macro samples on rising ones
RESET_RELEASE = 50e-9
CLOCK_RUNS = [(10e-9, 1500e-9), (1670e-9, 1750e-9), (1910e-9, 3320e-9)]
WRITE_CODE = 100e-9
WRITE_ENABLE = 120e-9
WRITE_DISABLE = 1700e-9
WRITE_WAKE = 1940e-9
READY_CHECKS = [1490e-9, 3310e-9]
POWER_WINDOW = (1510e-9, 1550e-9)
PD_WINDOW = (1850e-9, 1900e-9)
TONE_WINDOWS = [(1550e-9, 1575e-9), (3340e-9, 3365e-9)]
MEASURE_WINDOWS = [(1558e-9, 1573e-9), (3348e-9, 3363e-9)]
STOP = 3365e-9
TONE_BREAKPOINTS = 25e-12


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9e} {v}" for t, v in points) + ")"


def level_wave(changes, initial=0.0, start=0.0):
    """Stepwise 0/vdd wave with 200 ps edges: changes is a list of (time, level 0 or 1), counted from start.

    Where two changes fall at the same time the later one wins, so a write that
    ends as the next begins keeps its level instead of stepping back and forth.
    """
    final = {}
    for time, new in changes:
        final[round(start + time, 15)] = new
    points = [(0.0, f"{{{initial}*vdd}}")]
    level = initial
    last_edge = -EDGE
    for time in sorted(final):
        new = final[time]
        if new == level:
            continue
        if time < last_edge + EDGE:
            raise ValueError(f"level change at {time * 1e9:.3f} ns overlaps the edge before it")
        points.append((time, f"{{{level}*vdd}}"))
        points.append((time + EDGE, f"{{{new}*vdd}}"))
        level = new
        last_edge = time
    return pwl(points)


def clock_wave(start=0.0):
    changes = []
    for first, last in CLOCK_RUNS:
        time = first
        while time + PERIOD <= last + 1e-15:
            changes += [(time, 1), (time + PERIOD / 2, 0)]
            time += PERIOD
    return level_wave(changes, start=start)


def write_waves(code, start=0.0):
    """we, addr and wdata for the CODE write, the enable, and the power-down and wake-up."""
    writes = [(WRITE_CODE, 0, code), (WRITE_ENABLE, 1, 1), (WRITE_DISABLE, 1, 0), (WRITE_WAKE, 1, 1)]
    we, addr, data = [], [], [[] for _ in range(4)]
    for time, address, value in writes:
        we += [(time, 1), (time + PERIOD, 0)]
        addr.append((time, address))
        for bit in range(4):
            data[bit].append((time, (value >> bit) & 1))
    return (level_wave(we, start=start), level_wave(addr, start=start),
            [level_wave(bits, start=start) for bits in data])


def tran_deck(corner, code, ramp):
    text = "lagoon-gain transient bench\n"
    text += rfbench.includes(corner, rfbench.ROOT / "spice/lna_top.spice",
                             rfbench.ROOT / "build/ctrl/lna_ctrl.spice")
    text += rfbench.surroundings().replace("vsupply supply 0 {vdd}",
                                           f"vsupply supply 0 {pwl([(0, 0), (ramp, '{vdd}')])}")
    we, addr, data = write_waves(code, ramp)

    # The run's step cap is 10 ns, so the quiet ramp costs seconds. From the
    # end of the ramp a breakpoint every 1 ns holds the steps the power and
    # settling windows need, and every 25 ps while the tone is on (truncation
    # error control alone reads the gain 1.8 dB low).
    steps = [(0.0, 0)] + [(ramp + time, 0) for time in np.arange(0.0, STOP, 1e-9)]
    window_points = [(0.0, 0)]
    for start, stop in TONE_WINDOWS:
        start, stop = ramp + start, ramp + stop
        window_points += [(start, 0), (start + EDGE, 1)]
        window_points += [(time, 1) for time in np.arange(start + 2 * EDGE, stop - TONE_BREAKPOINTS / 2, TONE_BREAKPOINTS)]
        window_points += [(stop, 1), (stop + EDGE, 0)]
    text += f"""
* breakpoints only
vsteps steps 0 {pwl(steps)}
rsteps steps 0 1k

* tone from a 50 ohm source, gated so the clock never runs under it
vwindow window 0 {pwl(window_points)}
btone emf 0 v = {TONE_EMF:.6e} * sin(2 * pi * {rfbench.FREQUENCY:.6e} * time) * v(window)
rsource emf rfin 50
rload rfout 0 50

* register interface through buf_2 cells with 200 ps edges
vclk inclk 0 {clock_wave(ramp)}
vrst inrst 0 {level_wave([(RESET_RELEASE, 1)], start=ramp)}
vwe inwe 0 {we}
vaddr inaddr 0 {addr}
"""
    for bit in range(4):
        text += f"vwdata{bit} inwdata{bit} 0 {data[bit]}\n"
    for pin in ["clk", "rst", "we", "addr"] + [f"wdata{bit}" for bit in range(4)]:
        text += rfbench.driver(f"buf{pin}", f"in{pin}", pin)
    text += """
xdut rfin rfout vdd 0 iref clk rst we addr wdata0 wdata1 wdata2 wdata3 ready lna_top
.end
"""
    path = corner.folder / "tran_bench.sp"
    path.write_text(text)
    return path


def record(time, values, window):
    """The samples of a waveform inside a window, refused when the record cannot serve."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpiceError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if not window[0] < window[1]:
        raise SpiceError(f"window {window} is empty")
    if not np.all(np.diff(time) > 0):
        raise SpiceError("time points are not increasing")
    if time.size == 0 or window[0] < time[0] or window[1] > time[-1]:
        raise SpiceError(f"window {window} is outside the record")
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise SpiceError(f"too few time points in {window}")
    if not np.all(np.isfinite(values[inside])):
        raise SpiceError(f"the waveform holds NaN or inf in {window}")
    return time, values, inside


def window_mean(time, values, window):
    time, values, inside = record(time, values, window)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def window_peak(time, values, window):
    """Largest value of a waveform inside a window."""
    time, values, inside = record(time, values, window)
    return float(values[inside].max())


def own_current_ua(time, supply, reference, window):
    """Mean supply current in a window less the reference sink's, which flows through the macro in power-down."""
    return window_mean(time, supply - reference, window) * 1e6


def settling_mv(time, values, instant, window):
    """Distance of a node at an instant from its mean over a later window, in mV."""
    if not window[0] > instant >= time[0]:
        raise SpiceError(f"instant {instant * 1e9:.1f} ns is not before the window {window}")
    return abs(float(np.interp(instant, time, values)) - window_mean(time, values, window)) * 1e3


def tone_gain_db(time, vout, window):
    """Tone gain from the 2.4 GHz amplitude of v(rfout) over a whole number of cycles."""
    time, vout, _ = record(time, vout, window)
    cycles = math.floor((window[1] - window[0]) * rfbench.FREQUENCY)
    if cycles < 1:
        raise SpiceError(f"window {window} holds no whole cycle of the tone")
    start = window[0]
    stop = start + cycles / rfbench.FREQUENCY

    # Least-squares fit of the tone, its second and third harmonics and an
    # offset to the simulator's own time points. Resampling them linearly would
    # read a 2.4 GHz tone 0.1 dB low at the 25 ps steps of the tone windows.
    inside = (time >= start) & (time <= stop)
    phase = 2 * math.pi * rfbench.FREQUENCY * time[inside]
    columns = [np.ones(phase.size)]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), vout[inside], rcond=None)
    return 20 * math.log10(2 * math.hypot(fit[1], fit[2]) / TONE_EMF)


def crossing(time, values, level, after):
    index = np.nonzero((time > after) & (values >= level))[0]
    if index.size == 0:
        return None
    return float(time[index[0]])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp", type=float, default=SUPPLY_RAMP, help="supply ramp time in seconds")
    arguments = parser.parse_args()
    ramp = arguments.ramp
    if not ramp > 0:
        sys.exit(f"tran: the supply ramp must be positive, not {ramp:g} s")

    def after_ramp(window):
        return (ramp + window[0], ramp + window[1])

    corner = rfbench.corner_from_environment()
    session = Session()
    try:
        rfbench.start(session)

        # tester's trim on lna_analog at 27 C and 1.8 V
        session.load(rfbench.analog_deck(corner))
        table = rfbench.s21_table(session)
        result = rfbench.pick_code(table)

        # whole macro from power-up at the corner
        session.load(tran_deck(corner, result.code, ramp))
        session.command(f"option temp={corner.temp}")
        session.command("save rfout ready xdut.pd xdut.code0 xdut.code1 xdut.code2 xdut.code3 vsupply#branch "
                        "vrefmeter#branch xdut.xanalog.gate xdut.xanalog.xesd.clamp_gate")
        # No tmax: ngspice caps every step at the 10 ns print step
        session.command(f"tran 10n {ramp + STOP}")
        time = session.vector("time").real
        vout = session.vector("rfout").real
        ready = session.vector("ready").real
        pd = session.vector("xdut.pd").real
        codes = [session.vector(f"xdut.code{bit}").real for bit in range(4)]
        supply = -session.vector("vsupply#branch").real
        reference = session.vector("vrefmeter#branch").real
        gate = session.vector("xdut.xanalog.gate").real
        clamp_gate = session.vector("xdut.xanalog.xesd.clamp_gate").real
    except (SpiceError, TrimError) as error:
        rfbench.run_log(session, corner, "ngspice.log")
        sys.exit(f"tran: {error}")
    rfbench.run_log(session, corner, "ngspice.log")

    # logic checks: a wrong state voids the run
    half = corner.vdd / 2
    for check in READY_CHECKS:
        if np.interp(ramp + check, time, ready) < half:
            sys.exit(f"tran: ready is low {check * 1e9:.0f} ns after the ramp, before the clock stops")
        if np.interp(ramp + check, time, pd) > half:
            sys.exit(f"tran: pd is high {check * 1e9:.0f} ns after the ramp")
    seen = sum((np.interp(ramp + READY_CHECKS[0], time, bit) > half) << index for index, bit in enumerate(codes))
    if seen != result.code:
        sys.exit(f"tran: code pins hold {seen}, the trim picked {result.code}")
    if np.interp(ramp + PD_WINDOW[0], time, pd) < half:
        sys.exit("tran: pd is low after CTRL was cleared")
    if np.interp(ramp + PD_WINDOW[0], time, ready) > half:
        sys.exit("tran: ready is high after CTRL was cleared")

    enable_edge = ramp + WRITE_ENABLE + PERIOD / 2
    ready_rise = crossing(time, ready, half, enable_edge)
    if ready_rise is None:
        sys.exit("tran: ready never rose after the enable")
    gains = [tone_gain_db(time, vout, after_ramp(window)) for window in MEASURE_WINDOWS]
    power_window = after_ramp(POWER_WINDOW)
    pd_window = after_ramp(PD_WINDOW)
    power_up = (0.0, ramp + RESET_RELEASE)
    figures = {
        "gain_db": min(gains),
        "gain_first_db": gains[0],
        "gain_rewake_db": gains[1],
        "power_mw": window_mean(time, supply, power_window) * corner.vdd * 1e3,
        "pd_current_ua": window_mean(time, supply, pd_window) * 1e6,
        "pd_own_current_ua": own_current_ua(time, supply, reference, pd_window),
        "wake_ns": (ready_rise - enable_edge) * 1e9,
        "gate_at_ready_mv": settling_mv(time, gate, ready_rise, power_window),
        "clamp_gate_power_up_v": window_peak(time, clamp_gate, power_up),
        "supply_power_up_ma": window_peak(time, supply, power_up) * 1e3,
        "clamp_gate_operating_mv": window_mean(time, clamp_gate, power_window) * 1e3,
        "code": result.code,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
