#!/usr/bin/env python3
"""model testbench: the Verilog-A model's parameters from block runs, its S21 beside the transistors', and IIP3."""

import argparse
import csv
import json
import math
import sys

import numpy as np

import rfbench
from lagoon_gain import linearity, rf
from lagoon_gain.linearity import LinearityError
from lagoon_gain.spice import VOLTAGE_DENSITY, Session, SpiceError
from lagoon_gain.trim import TrimError

OSDI = rfbench.ROOT / "build/model/lna.osdi"
OMEGA = 2 * math.pi * rfbench.FREQUENCY
CORE_PORTS = ("rfin", "lg_in", "gate", "source", "drain", "rfout")

# Two-tone record: tones 10 MHz apart, so 100 ns holds whole periods of both
# tones and of both IM3 products
TONES = (2.40e9, 2.41e9)
PRODUCTS = (2.39e9, 2.42e9)
TONE_RAMP = 5e-9
TWO_TONE_SETTLE = 10e-9
TWO_TONE_RECORD = 100e-9

# Compression staircase at 2.4 GHz: each step settles for 6 periods and is read
# over the next 12, so every step starts at a zero crossing. The steps are far
# shorter than the gate bias's own time constant, so the P1dB found is the one
# at a fixed bias.
STAIRCASE_DBM = [-40.0 + 2.5 * step for step in range(17)]
STEP_SETTLE = 2.5e-9
STEP_READ = 5e-9

# Transient accuracy: the IM3 products sit 60 dB or more under the tones, while
# the staircase needs only its fundamentals
TWO_TONE_STEP = 4e-12
TWO_TONE_OPTIONS = "reltol=1e-5 abstol=1e-14 vntol=1e-8"
STAIRCASE_STEP = 10e-12


def tran_options(session, options):
    for option in options.split():
        session.command(f"option {option}")


# Deck parts

def core_lines(core_netlist, loads):
    return f".include {core_netlist}\n.include {loads}\n"


def wire_lines():
    """The estimated wires between the blocks, as lna_analog holds them, with vss at ground."""
    lines = [line for line in (rfbench.ROOT / "spice/lna_analog.spice").read_text().splitlines()
             if line.startswith("cw_")]
    if not lines:
        sys.exit("model: lna_analog.spice holds no cw_ wire capacitors")
    return "\n".join(line.replace(" vss ", " 0 ") for line in lines) + "\n"


def inductor_lines():
    """Each lumped inductor's words after its two nodes (ind_q15 and its value), by name."""
    return {name: line.split()[3:] for name, line in rfbench.lumped_inductors().items()}


def bias_deck(corner):
    """Mirror, DAC and switch with their loads, and a current probe at the gate port.

    The blocks are joined here as the design intends, not read from lna_analog,
    so that a wiring slip in lna_analog shows as a model-to-transistor difference.
    """
    text = "lagoon-gain bias chain block run\n" + rfbench.includes(corner)
    text += rfbench.surroundings() + rfbench.code_drivers() + wire_lines()
    text += """
xmirror nbias gate cascode vdd 0 lna_mirror
xdac iref nbias code0 code1 code2 code3 vdd 0 lna_dac
xpd pd iref nbias vdd 0 lna_pd
xmirror_loads nbias gate 0 lna_mirror_loads
xdac_loads iref nbias 0 lna_dac_loads

* AC probe at the gate port, carrying no DC
iprobe 0 gate dc 0 ac 1
.end
"""
    path = corner.folder / "bias_block.sp"
    path.write_text(text)
    return path


def inductor_deck(corner):
    """Each lumped inductor alone, with M1's estimated gate resistance under Lg and source path under Ls as in lna_analog."""
    text = "lagoon-gain lumped inductors block run\n"
    text += f".include {rfbench.ROOT / 'spice/ind_q15.spice'}\n"
    for name, rest in inductor_lines().items():
        end = "0"
        if name == "lg":
            end = "lg_gate"
            text += f"rgate_est lg_gate 0 {rfbench.gate_resistor()[1]:.9g}\n"
        if name == "ls":
            end = "ls_return"
            text += "\n".join(rfbench.source_path("0")[1:]) + "\n"
        text += f"v{name} t{name} 0 dc 0 ac 1\nx{name} t{name} {end} {' '.join(rest)}\n"
    text += ".end\n"
    path = corner.folder / "inductor_block.sp"
    path.write_text(text)
    return path


def protection_deck(corner, gate):
    """lna_esd biased as in the amplifier, with an AC probe on its rfin and on its gate."""
    text = (f"lagoon-gain protection block run\n.include {corner.header}\n.include {rfbench.cells_file(corner)}\n"
            f".include {rfbench.block_loads(corner, ('lna_esd',), 'protection_loads.spice')}\n")
    text += f"""vvdd vdd 0 {corner.vdd:.6g}
irfin 0 rfin dc 0 ac 1
rrfin_dc rfin 0 1g
igate 0 gate dc 0 ac 0
vgate_dc gate_dc 0 {gate:.9g}
rgate_dc gate_dc gate 1g
xesd rfin gate vdd 0 lna_esd
xesd_loads rfin gate vdd 0 lna_esd_loads
.end
"""
    path = corner.folder / "protection_block.sp"
    path.write_text(text)
    return path


def linear_protection_copy(corner, rfin_admittance, gate_admittance):
    """A copy of lna_analog with lna_esd as its small-signal capacitances at the corner.

    The compression staircase takes it because its top steps swing rfin past
    0.1 V below vss, where ngspice integrates the kit's pw2nd diode's sidewall
    charge with the bottom junction's coefficient: the charge steps by about
    6 fC and the transient stops with a time step too small. The amplifier's
    own two-tone takes it because the clamp's 400 extracted fingers more than
    double its CPU time; at its levels rfin and the gate swing a few tens of
    mV, where the diodes act as their capacitances.
    """
    lines = (rfbench.ROOT / "spice/lna_analog.spice").read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xesd"]]
    if len(found) != 1:
        sys.exit("model: lna_analog.spice does not hold exactly one xesd")
    words = lines[found[0]].split()
    rfin, gate, vss = words[1], words[2], words[4]
    lines[found[0]] = (f"cesd_rfin {rfin} {vss} {rfin_admittance.imag / OMEGA:.6e}\n"
                       f"cesd_gate {gate} {vss} {gate_admittance.imag / OMEGA:.6e}")

    # the block run's admittances hold lna_esd's estimated loads already
    loads = [index for index, line in enumerate(lines) if line.split()[:1] == ["xesd_loads"]]
    if len(loads) != 1:
        sys.exit("model: lna_analog.spice does not hold exactly one xesd_loads")
    del lines[loads[0]]
    path = corner.folder / "lna_analog_linear_protection.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def core_deck(corner, core_netlist, loads, name):
    """lna_core with a voltage source on every port; .params set each port's DC and AC."""
    text = f"lagoon-gain core block run\n.include {corner.header}\n" + core_lines(core_netlist, loads)
    text += ".param vsup=1.8 vg=0.5 vs=0 vd=1.8 vcas=1.5\n"
    text += "".join(f".param ac_{port}=0\n" for port in CORE_PORTS)
    dc = {"rfin": "0", "lg_in": "{vg}", "gate": "{vg}", "source": "{vs}", "drain": "{vd}", "rfout": "0"}
    for port in CORE_PORTS:
        text += f"v{port} {port} 0 dc {dc[port]} ac {{ac_{port}}}\n"
    text += """vvdd vdd 0 {vsup}
vcascode cascode 0 {vcas}
xcore rfin lg_in gate source drain rfout cascode cascode_source cascode_gate vdd 0 lna_core
xcore_loads rfin lg_in gate source drain rfout cascode_source cascode_gate 0 lna_core_loads

* drain port current as a voltage, for .noise
hsense sense 0 vdrain 1
.end
"""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path


def core_two_tone_deck(corner, core_netlist, loads, bias, amplitude, loaded):
    """lna_core with two tones on its gate.

    The source and the drain are held at their DC voltages, or, when loaded,
    returned through Ls and Ld with the output port's 50 ohm and pad on rfout,
    so that both move as they do in the amplifier.
    """
    text = f"lagoon-gain core two-tone\n.include {corner.header}\n" + core_lines(core_netlist, loads)
    text += f"""
vrfin rfin 0 0
vlg_in lg_in 0 {bias['vg']:.9g}
{emf_lines([(TONES[0], amplitude), (TONES[1], amplitude)]).splitlines()[0].replace("bemf emf 0", "bgate gate tone")}
vgate tone 0 {bias['vg']:.9g}
vvdd vdd 0 {bias['vsup']:.9g}
vcascode cascode 0 {bias['vcas']:.9g}
xcore rfin lg_in gate source drain rfout cascode cascode_source cascode_gate vdd 0 lna_core
xcore_loads rfin lg_in gate source drain rfout cascode_source cascode_gate 0 lna_core_loads
"""
    if loaded:
        inductors = inductor_lines()
        text += f".include {rfbench.ROOT / 'spice/ind_q15.spice'}\n"
        text += "\n".join(rfbench.source_path("0")) + "\n"
        text += f"xld vdd drain {' '.join(inductors['ld'])}\n"
        text += "rload rfout 0 50\ncpadout rfout 0 100f\n"
    else:
        text += f"vsource source 0 {bias['vs']:.9g}\nvdrain drain 0 {bias['vd']:.9g}\nvrfout rfout 0 0\n"
    text += ".end\n"
    path = corner.folder / ("core_two_tone_loaded.sp" if loaded else "core_two_tone.sp")
    path.write_text(text)
    return path


def emf_lines(tones):
    """A 50 ohm source of sine tones [(frequency, peak volts)] into rfin, and a 50 ohm load.

    The tones rise under a raised-cosine envelope. A tone switched on at full
    amplitude charges Cin through R_bias (about 130 ns), and that tail mixes
    into the IM3 bins of a 100 ns record.
    """
    ramp = f"(time < {TONE_RAMP:.3e} ? 0.5 * (1 - cos(pi * time / {TONE_RAMP:.3e})) : 1)"
    terms = " + ".join(f"{volts:.9e} * sin(2 * pi * {frequency:.6e} * time)" for frequency, volts in tones)
    return f"bemf emf 0 v = {ramp} * ({terms})\nrsource emf rfin 50\nrload rfout 0 50\n"


def staircase_lines():
    points = []
    for step, dbm in enumerate(STAIRCASE_DBM):
        start = step * (STEP_SETTLE + STEP_READ)
        volts = linearity.source_volts(dbm)
        points += [(start, volts), (start + STEP_SETTLE + STEP_READ - 1e-12, volts)]
    wave = "pwl(" + " ".join(f"{t:.9e} {v:.9e}" for t, v in points) + ")"
    return (f"vlevel level 0 {wave}\n"
            f"bemf emf 0 v = v(level) * sin(2 * pi * {rfbench.FREQUENCY:.6e} * time)\n"
            "rsource emf rfin 50\nrload rfout 0 50\n")


def transistor_tran_deck(corner, code, source, name, analog=None):
    text = f"lagoon-gain {name}\n" + rfbench.includes(corner, analog=analog)
    text += rfbench.code_drivers(code)
    text += rfbench.surroundings() + source
    text += "xdut rfin rfout vdd 0 iref code0 code1 code2 code3 pd lna_analog\n.end\n"
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path


def model_card(parameters):
    words = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model lna_model lna_va {words}\n"


def model_deck(corner, parameters, source=None, name="model_sp"):
    text = "lagoon-gain Verilog-A model\n" + model_card(parameters)
    text += "nlna rfin rfout 0 lna_model\ncpadin rfin 0 100f\ncpadout rfout 0 100f\n"
    if source is None:
        text += "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nvport2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    else:
        text += source
    text += ".end\n"
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path


# Block runs

def bias_run(session, corner, code):
    session.load(bias_deck(corner))
    rfbench.configure(session, code, corner.temp, corner.vdd)
    session.command("op")
    gate = float(session.vector("gate").real[0])
    cascode = float(session.vector("cascode").real[0])
    session.command(f"ac lin 1 {rfbench.FREQUENCY} {rfbench.FREQUENCY}")
    admittance = 1.0 / complex(session.vector("gate")[0])
    if admittance.real <= 0:
        raise SpiceError(f"the bias network's conductance at the gate is {admittance.real:g} S")
    return gate, cascode, admittance


def inductor_run(session, corner):
    session.load(inductor_deck(corner))
    session.command(f"ac lin 1 {rfbench.FREQUENCY} {rfbench.FREQUENCY}")
    values = {}
    for name in inductor_lines():
        impedance = 1.0 / -complex(session.vector(f"i(v{name})")[0])
        if impedance.real <= 0 or impedance.imag <= 0:
            raise SpiceError(f"{name} reads {impedance:.4g} ohm at 2.4 GHz")
        values[name] = (impedance.imag / OMEGA, impedance.real)
    return values


def protection_run(session, corner, gate):
    """lna_esd's own admittance at its rfin and at its gate, at 2.4 GHz.

    The gate is held at its bias through 1 Gohm, and each probe's own 1 nS is
    taken back out.
    """
    session.load(protection_deck(corner, gate))
    session.command(f"option temp={corner.temp}")
    admittances = []
    for port, other in (("rfin", "gate"), ("gate", "rfin")):
        session.command(f"alter @i{port}[acmag] = 1")
        session.command(f"alter @i{other}[acmag] = 0")
        session.command(f"ac lin 1 {rfbench.FREQUENCY} {rfbench.FREQUENCY}")
        admittances.append(1.0 / complex(session.vector(port)[0]) - 1e-9)
    for port, admittance in zip(("rfin", "gate"), admittances):
        if admittance.imag <= 0:
            raise SpiceError(f"the protection reads {admittance:.4g} S at {port}")
    return admittances


def core_bias(session, gate, cascode, vsup, inductors):
    """Port DC of the core: the drain current through Ls and Ld moves the source and the drain."""
    source, drain = 0.0, vsup
    for _ in range(3):
        for name, value in (("vg", gate), ("vs", source), ("vd", drain), ("vsup", vsup), ("vcas", cascode)):
            session.command(f"alterparam {name}={value:.9g}")
        session.command("reset")
        session.command("op")
        current = -float(session.vector("i(vdrain)").real[0])
        source = current * inductors["ls"][1]
        drain = vsup - current * inductors["ld"][1]
    return {"vg": gate, "vs": source, "vd": drain, "vsup": vsup, "vcas": cascode, "id": current}


def y_matrix(session):
    """Admittance matrix of the core's six RF ports at 2.4 GHz, current into each port."""
    matrix = np.zeros((len(CORE_PORTS), len(CORE_PORTS)), dtype=complex)
    for column, driven in enumerate(CORE_PORTS):
        for port in CORE_PORTS:
            session.command(f"alterparam ac_{port}={1 if port == driven else 0}")
        session.command("reset")
        session.command(f"ac lin 1 {rfbench.FREQUENCY} {rfbench.FREQUENCY}")
        for row, port in enumerate(CORE_PORTS):
            matrix[row, column] = -complex(session.vector(f"i(v{port})")[0])
    return matrix


def drain_noise(session):
    """PSD of the drain port's short-circuit noise current, A^2/Hz."""
    session.command(f"noise v(sense) vgate lin 1 {rfbench.FREQUENCY} {rfbench.FREQUENCY} 1")
    value, kind = session.vector_with_type("onoise_spectrum")
    return float(value[0]) ** 2 if kind == VOLTAGE_DENSITY else float(value[0])


def model_parameters(y, noise_psd, temp, bias_admittance, inductors):
    """The Verilog-A model's parameters from the core's port admittances and the other block runs.

    A reciprocal branch between ports i and j is -Y[i, j]. The drain row less
    the gate-drain branch gives the drain's transconductances, the source row
    the source's. What each of the source's and drain's rows holds beyond its
    branches and controlled currents is that port's shunt to ground, so the
    model's admittances equal the core's at 2.4 GHz.
    """
    port = {name: position for position, name in enumerate(CORE_PORTS)}

    def entry(a, b):
        return y[port[a], port[b]]

    def row(a):
        return y[port[a]].sum()

    gate_source = -entry("gate", "source")
    gate_drain = -entry("gate", "drain")
    drain_source = -entry("source", "drain")
    drain_gm = entry("drain", "gate") + gate_drain
    drain_gmb = -entry("drain", "source") - drain_gm - drain_source
    source_gm = -entry("source", "gate") - gate_source
    drain_shunt = row("drain") + drain_gmb
    source_shunt = row("source")
    gate_shunt = row("gate") + bias_admittance.imag * 1j

    thermal = 4 * rfbench.BOLTZMANN * (temp + rf.KELVIN_OFFSET)
    channel = noise_psd - thermal * drain_shunt.real
    if drain_gm.real <= 0 or channel <= 0:
        raise SpiceError(f"core reads gm {drain_gm.real:g} S and channel noise {channel:g} A^2/Hz")
    parameters = {
        "c_in": -entry("rfin", "lg_in").imag / OMEGA,
        "c_rfin": row("rfin").imag / OMEGA,
        "c_lg_in": row("lg_in").imag / OMEGA,
        "l_g": inductors["lg"][0], "r_g": inductors["lg"][1],
        "l_s": inductors["ls"][0], "r_s": inductors["ls"][1],
        "l_d": inductors["ld"][0], "r_d": inductors["ld"][1],
        "c_gs": gate_source.imag / OMEGA,
        "g_gs": gate_source.real,
        "c_gate": gate_shunt.imag / OMEGA,
        "g_bias": bias_admittance.real,
        "g_gate": gate_shunt.real,
        "c_gd": gate_drain.imag / OMEGA,
        "gm": drain_gm.real,
        "c_m": drain_gm.imag / OMEGA,
        "gm_source": source_gm.real,
        "c_m_source": source_gm.imag / OMEGA,
        "gmb": drain_gmb.real,
        "gamma": channel / (thermal * drain_gm.real),
        "g_source": source_shunt.real,
        "c_source": source_shunt.imag / OMEGA,
        "g_ds": drain_source.real,
        "c_d": drain_shunt.imag / OMEGA,
        "g_d": drain_shunt.real,
        "c_s": -entry("drain", "rfout").imag / OMEGA,
        "c_p": row("rfout").imag / OMEGA,
    }
    for name in ("c_in", "c_gs", "g_gs", "c_gate", "g_bias", "gm_source", "c_rfin", "c_lg_in",
                 "c_source", "g_ds", "c_d", "g_d", "c_s", "c_p"):
        if parameters[name] < 0:
            raise SpiceError(f"model parameter {name} reads {parameters[name]:g} from the core's ports")
    return parameters


def leftover(y, parameters):
    """Largest port admittance that the model's branches leave out, as a share of gm."""
    kept = {("rfin", "lg_in"), ("gate", "source"), ("gate", "drain"), ("drain", "rfout"), ("drain", "source")}
    largest = 0.0
    for i, a in enumerate(CORE_PORTS):
        for j, b in enumerate(CORE_PORTS):
            if i != j and (a, b) not in kept and (b, a) not in kept:
                largest = max(largest, abs(y[i, j]))
    return largest / parameters["gm"]


def model_noise_shares(session):
    """Each of the model's noise sources as a share of its output noise, from the last .noise run."""
    total = float(session.vector("onoise_spectrum")[0].real) ** 2
    prefix = "onoise_nlna_"
    shares = {}
    for name in session.vector_names():
        if name.startswith(prefix):
            shares[name[len(prefix):]] = 100 * float(session.vector(name)[0].real) ** 2 / total
    if not shares:
        raise SpiceError("the model's .noise run names none of its noise sources")
    return dict(sorted(shares.items(), key=lambda item: -item[1]))


# Transient measurements

def staircase(session, corner, code, analog):
    session.load(transistor_tran_deck(corner, code, staircase_lines(), "compression", analog))
    session.command(f"option temp={corner.temp}")
    session.command("save rfout xdut.gate xdut.source")
    stop = len(STAIRCASE_DBM) * (STEP_SETTLE + STEP_READ)
    session.command(f"tran {STAIRCASE_STEP} {stop} 0 {STAIRCASE_STEP}")
    time = session.vector("time").real
    out = session.vector("rfout").real
    vgs = session.vector("xdut.gate").real - session.vector("xdut.source").real
    outputs = []
    for step, dbm in enumerate(STAIRCASE_DBM):
        start = step * (STEP_SETTLE + STEP_READ) + STEP_SETTLE
        phasor = linearity.phasors(time, out, [rfbench.FREQUENCY], start, start + STEP_READ)[0]
        outputs.append(linearity.dbm_from_volts(phasor))
        if step == 0:
            gate = linearity.phasors(time, vgs, [rfbench.FREQUENCY], start, start + STEP_READ)[0]
            gate_per_volt = abs(gate) / linearity.source_volts(dbm)
    return outputs, gate_per_volt


def two_tone_products(session, node):
    time = session.vector("time").real
    values = session.vector(node).real
    start = TWO_TONE_SETTLE
    return linearity.phasors(time, values, [*TONES, *PRODUCTS], start, start + TWO_TONE_RECORD)


def two_tone_dbm(found):
    """Mean power of the two tones and of the two IM3 products, dBm."""
    def mean_dbm(pair):
        return 10 * math.log10(np.mean([10 ** (linearity.dbm_from_volts(v) / 10) for v in pair]))
    return mean_dbm(found[0:2]), mean_dbm(found[2:4])


def two_tone_source(dbm):
    volts = linearity.source_volts(dbm)
    return emf_lines([(TONES[0], volts), (TONES[1], volts)])


def run_two_tone(session, deck, temp, node):
    session.load(deck)
    session.command(f"option temp={temp}")
    tran_options(session, TWO_TONE_OPTIONS)
    session.command(f"save {node}")
    session.command(f"tran {TWO_TONE_STEP} {TWO_TONE_SETTLE + TWO_TONE_RECORD} 0 {TWO_TONE_STEP}")
    return two_tone_products(session, node)


def core_cubic(session, corner, bias, levels, gate_per_volt, gm):
    """gm3 from the schematic core, its gate driven by the two tones that each level puts there.

    The core sits in its own surroundings but for the input network: Ls under
    the source, Ld on the drain and the output port on rfout. The drain's IM3
    current is read at the output against the tone (the output network passes
    both alike), less what the gate-source voltage's own IM3 makes linearly, so
    gm3 holds the drain swing's share and the products fed back through Ls,
    which the model does not carry apart. gm is the drain's complex gm.
    """
    schematic = rfbench.ROOT / "build/xschem/lna_core.spice"
    estimate = rfbench.ROOT / "spice/loads/lna_core.spice"
    for path in (schematic, estimate):
        if not path.is_file():
            raise SpiceError(f"missing {path}")
    amplitudes, products, coefficients = [], [], []
    for dbm in levels:
        deck = core_two_tone_deck(corner, schematic, estimate, bias, gate_per_volt * linearity.source_volts(dbm),
                                  loaded=True)
        session.load(deck)
        session.command(f"option temp={corner.temp}")
        tran_options(session, TWO_TONE_OPTIONS)
        session.command("save rfout gate source")
        session.command(f"tran {TWO_TONE_STEP} {TWO_TONE_SETTLE + TWO_TONE_RECORD} 0 {TWO_TONE_STEP}")
        time = session.vector("time").real
        window = (TWO_TONE_SETTLE, TWO_TONE_SETTLE + TWO_TONE_RECORD)
        out = linearity.phasors(time, session.vector("rfout").real, [*TONES, *PRODUCTS], *window)
        vgs = linearity.phasors(time, session.vector("gate").real - session.vector("source").real,
                                [*TONES, *PRODUCTS], *window)
        low = linearity.cubic_from_output(vgs[0], vgs[1], vgs[2], out[0], out[2], gm)
        high = linearity.cubic_from_output(vgs[1], vgs[0], vgs[3], out[1], out[3], gm)
        amplitudes.append(abs(vgs[0]))
        products.append(abs(out[2]))
        coefficients.append((low + high) / 2)
    slope = float(np.polyfit([20 * math.log10(a) for a in amplitudes], [20 * math.log10(p) for p in products], 1)[0])
    if abs(slope - 3.0) > linearity.SLOPE_TOLERANCE:
        raise LinearityError(f"core IM3 slope {slope:.2f}, outside 3.0 +- {linearity.SLOPE_TOLERANCE}")
    # least squares on the products themselves, so the top level weighs most
    cubes = np.array(amplitudes) ** 3
    return float(np.sum(np.array(coefficients) * cubes**2) / np.sum(cubes**2)), slope


def write_records(folder, parameters, levels, model_tones, transistor_tones, outputs):
    """Parameters, two-tone points and the compression staircase, for the plots and the model sweep."""
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    with (folder / "two_tone.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "input_dbm", "fundamental_dbm", "im3_dbm"])
        for source, tones in (("model", model_tones), ("transistors", transistor_tones)):
            for level, (fundamental, im3) in zip(levels, tones):
                writer.writerow([source, f"{level:.4f}", f"{fundamental:.4f}", f"{im3:.4f}"])
    with (folder / "compression.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "output_dbm"])
        for level, output in zip(STAIRCASE_DBM, outputs):
            writer.writerow([f"{level:.4f}", f"{output:.4f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor-two-tone", choices=("tt", "always", "never"), default="tt",
                        help="where the whole LNA's own two-tone runs beside the model's")
    parser.add_argument("--small-signal", action="store_true",
                        help="the block runs and the model's S21 and NF only, without the linearity runs")
    args = parser.parse_args()

    corner = rfbench.corner_from_environment()
    if not OSDI.is_file():
        sys.exit(f"model: missing {OSDI}; run make model")
    session = Session()
    figures = {}
    try:
        rfbench.start(session)
        session.command(f"osdi {OSDI}")

        # transistors: trim at 27 C and 1.8 V, then S21 and NF at the corner
        session.load(rfbench.analog_deck(corner))
        table = rfbench.s21_table(session)
        code = rfbench.pick_code(table).code
        rfbench.configure(session, code, corner.temp, corner.vdd)
        s21_transistors = rfbench.s21_at_carrier(session)
        nf_transistors, _ = rfbench.noise_figure(session)

        # block runs at the corner and the trimmed code
        loads = rfbench.block_loads(corner)
        gate, cascode, bias_admittance = bias_run(session, corner, code)
        inductors = inductor_run(session, corner)
        session.load(core_deck(corner, corner.netlist, loads, "core_block"))
        session.command(f"option temp={corner.temp}")
        bias = core_bias(session, gate, cascode, corner.vdd, inductors)
        y = y_matrix(session)
        noise_psd = drain_noise(session)
        parameters = model_parameters(y, noise_psd, corner.temp, bias_admittance, inductors)
        # the protection loads rfin through resd_est and the gate, outside the
        # core; resd_est's loss, 0.2% of the output noise, has no branch in
        # the model
        protection_rfin, protection_gate = protection_run(session, corner, gate)
        resistance = float(rfbench.protection_resistor().split()[3])
        parameters["c_rfin"] += (1 / (resistance + 1 / protection_rfin)).imag / OMEGA
        parameters["c_gate"] += protection_gate.imag / OMEGA
        parameters["g_gate"] += protection_gate.real
        linear_protection = linear_protection_copy(corner, protection_rfin, protection_gate)

        # the model's S21 and NF
        session.load(model_deck(corner, parameters))
        session.command(f"option temp={corner.temp}")
        s21_model = rfbench.s21_at_carrier(session)
        nf_model, _ = rfbench.noise_figure(session)
        contributions = model_noise_shares(session)

        # compression of the transistors, the cubic term from the schematic
        # core, and the model's own two-tone
        levels, model_tones, transistor_tones, outputs = [], [], [], []
        if not args.small_signal:
            outputs, gate_per_volt = staircase(session, corner, code, linear_protection)
            p1db = linearity.input_p1db(STAIRCASE_DBM, outputs)
            levels = linearity.two_tone_levels(p1db)
            parameters["gm3"], core_slope = core_cubic(session, corner, bias, levels, gate_per_volt,
                                                       parameters["gm"] + 1j * OMEGA * parameters["c_m"])
            for dbm in levels:
                deck = model_deck(corner, parameters, two_tone_source(dbm), "model_two_tone")
                model_tones.append(two_tone_dbm(run_two_tone(session, deck, corner.temp, "rfout")))
            model_slope, model_iip3 = linearity.intercept(levels, *zip(*model_tones))
            figures.update({
                "iip3_dbm": model_iip3,
                "im3_slope_model": model_slope,
                "im3_slope": core_slope,
                "p1db_dbm": p1db,
                "level_high_dbm": levels[-1],
                "level_mid_dbm": levels[1],
                "level_low_dbm": levels[0],
                "gm3_ma_per_v3": parameters["gm3"] * 1e3,
            })

        if not args.small_signal and (args.transistor_two_tone == "always"
                                      or (args.transistor_two_tone == "tt" and corner.typical)):
            for dbm in levels:
                deck = transistor_tran_deck(corner, code, two_tone_source(dbm), "transistor_two_tone",
                                            linear_protection)
                transistor_tones.append(two_tone_dbm(run_two_tone(session, deck, corner.temp, "rfout")))
            figures["im3_slope_transistors"], figures["iip3_transistors_dbm"] = (
                linearity.intercept(levels, *zip(*transistor_tones), check_slope=False))
    except (SpiceError, TrimError, LinearityError) as error:
        rfbench.run_log(session, corner, "ngspice.log")
        sys.exit(f"model: {error}")
    rfbench.run_log(session, corner, "ngspice.log")
    if not args.small_signal:
        write_records(corner.folder, parameters, levels, model_tones, transistor_tones, outputs)

    print("model parameters from the block runs:")
    for name, value in parameters.items():
        print(f"  {name} = {value:.6g}")
    print(f"core port admittance left out of the model: {100 * leftover(y, parameters):.2f} % of gm")
    print(f"noise at {rfbench.FREQUENCY / 1e9:g} GHz, model, by source:")
    for name, share in contributions.items():
        print(f"  {name:12s} {share:6.2f} %")

    figures.update({
        "s21_db": s21_model,
        "s21_transistors_db": s21_transistors,
        "s21_error_db": abs(s21_model - s21_transistors),
        "nf_db": nf_model,
        "nf_transistors_db": nf_transistors,
        "gm_ms": parameters["gm"] * 1e3,
        "drain_current_ma": bias["id"] * 1e3,
        "protection_rfin_ff": protection_rfin.imag / OMEGA * 1e15,
        "protection_gate_ff": protection_gate.imag / OMEGA * 1e15,
        "code": code,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
