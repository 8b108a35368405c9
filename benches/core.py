#!/usr/bin/env python3
"""core testbench: noise figure of lna_core alone with its lumped inductors and a bench gate bias."""

import sys

import rfbench
from lagoon_gain import netlist, rf
from lagoon_gain.spice import Session, SpiceError

# Bench bias: kit devices of M3's and M4's size at I_nom, fed to the gate through
# R_bias's 40 kohm, and the cascode bias at 0.85 vdd from kit resistors, as the
# mirror does
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W'")
BIAS = f"""
ibias vdd nbias 300u
xm3 replica nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=24 m=24 ad=0.165 as=0.165 pd=1.33 ps=1.33
xm4 nbias cascode replica 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 {JUNCTIONS}
cbias nbias 0 2p
rbias nbias gate 40k
xrtop vdd cascode 0 sky130_fd_pr__res_high_po W=0.35 L=57
xrbottom cascode 0 0 sky130_fd_pr__res_high_po W=0.35 L=323
"""


def core_loads(corner):
    try:
        return rfbench.block_loads(corner, names=("lna_core",))
    except ValueError as error:
        sys.exit(f"core: {error}")


def core_deck(corner, loads):
    files = [corner.header, corner.netlist, rfbench.ROOT / "spice/ind_q15.spice", loads]
    text = "lagoon-gain core bench\n" + "".join(f".include {path}\n" for path in files)
    text += f"""
* supply feed
vsupply supply 0 {{vdd}}
lfeed supply feed 0.5n
rfeed feed vdd 1
{BIAS}
* ports and pads
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cpadin rfin 0 100f
cpadout rfout 0 100f

* core with the same lumped inductors as lna_analog
xcore rfin lg_in gate source drain rfout cascode cascode_source cascode_gate vdd 0 lna_core
xcore_loads rfin lg_in gate source drain rfout cascode_source cascode_gate 0 lna_core_loads
{lumped_inductors()}
.end
"""
    path = corner.folder / "core_bench.sp"
    path.write_text(text)
    return path


def drain_wiring_ff(corner, loads):
    """Wiring capacitance on the drain but Cs's fringe to rfout: the extraction's, or the estimate's on the schematic."""
    try:
        wiring = netlist.net_capacitance(corner.netlist.read_text(), "lna_core", "drain", skip=("rfout",))
        wiring += netlist.net_capacitance(loads.read_text(), "lna_core_loads", "drain", skip=("rfout",))
    except ValueError as error:
        sys.exit(f"core: {error}")
    return wiring * 1e15


def lumped_inductors():
    inductors = rfbench.lumped_inductors()
    lines = [inductors["lg"], inductors["ld"], *rfbench.source_path("0"), rfbench.gate_resistor()[0]]
    return "\n".join(lines).replace(" vss ", " 0 ")


def main():
    corner = rfbench.corner_from_environment()
    session = Session()
    try:
        rfbench.start(session)
        loads = core_loads(corner)
        session.load(core_deck(corner, loads))
        session.command(f"option temp={corner.temp}")
        freqs, s = rfbench.s_parameters(session, 3, rfbench.FREQUENCY - 10e6, rfbench.FREQUENCY + 10e6)
        nf_db, contributions = rfbench.noise_figure(session)
    except SpiceError as error:
        rfbench.run_log(session, corner, "ngspice.log")
        sys.exit(f"core: {error}")
    rfbench.run_log(session, corner, "ngspice.log")

    rfbench.print_noise_table(contributions)
    figures = {
        "nf_db": nf_db,
        "s21_db": rf.db20(rf.at_frequency(freqs, s["S_2_1"], rfbench.FREQUENCY)),
        "s11_db": rf.db20(rf.at_frequency(freqs, s["S_1_1"], rfbench.FREQUENCY)),
        "drain_wiring_ff": drain_wiring_ff(corner, loads),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
