"""Shared circuit and procedures of the sp and tran testbenches."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Benches take the package from the tree they sit in, so that a patched copy of
# the project (a planted fault) runs its own trim code, not an installed one.
sys.path.insert(0, str(ROOT))

from lagoon_gain import rf, trim  # noqa: E402
from lagoon_gain.spice import noise_contributions  # noqa: E402

FREQUENCY = 2.4e9
RESET_CODE = 8
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
PORT_OHMS = 50.0
BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    @property
    def typical(self):
        # Only the plain typical run may judge the stored target; a mismatch
        # sample or another process moves code 8 on purpose.
        return self.process == "tt" and not self.seed


def corner_from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("bench: not run by signoff, missing " + ", ".join(missing))
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ["SIGNOFF_PROCESS"],
        temp=float(os.environ["SIGNOFF_TEMP"]),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        sys.exit("bench: PDK_ROOT does not hold sky130A")
    return Path(root)


DRAWN = ("lna_core", "lna_mirror", "lna_dac", "lna_esd")


def cell_views(netlist_text):
    """The view of each cell in a signoff cells file: 'schematic' or 'extracted'.

    signoff heads each cell with '* NAME' or '* NAME, extracted by Magic'; a
    cell under any other heading stops the bench, since its loads would be
    counted twice or not at all.
    """
    views = {}
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        name = words[1]
        heading = lines[index - 1].strip() if index else ""
        if heading == f"* {name}":
            views[name] = "schematic"
        elif heading == f"* {name}, extracted by Magic":
            views[name] = "extracted"
        else:
            raise ValueError(f"cannot tell the view of {name} from {heading!r}")
    return views


def block_loads(corner, names=DRAWN, file_name="block_loads.spice"):
    """Each drawn block's estimated loads while it runs as schematic, an empty stub once extracted."""
    views = cell_views(corner.netlist.read_text())
    text = ""
    for name in names:
        estimate = (ROOT / "spice/loads" / f"{name}.spice").read_text()
        if views.get(name) == "schematic":
            text += estimate
        elif views.get(name) == "extracted":
            header = next(line for line in estimate.splitlines() if line.lower().startswith(".subckt"))
            text += f"{header}\n.ends\n"
        else:
            raise ValueError(f"{name} is not in {corner.netlist}")
    path = corner.folder / file_name
    path.write_text(text)
    return path


KIT_DIODES = ("sky130_fd_pr__diode_pw2nd_05v5", "sky130_fd_pr__diode_pd2nw_05v5")


def diodes_without_resistance(text):
    """The cells text with rs_int=0 on every one of the kit's plain 5 V diodes.

    Their models put 600e-12 / area ohm in series, a few picoohm for these
    diodes, which ngspice solves as an extra node of about 1e11 S; a transient
    then takes four to five times the Newton iterations. The kit's own ESD
    diode models instance the same models with rs_int=0.
    """
    lines = text.splitlines()
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].lower() != "x" or not any(word in KIT_DIODES for word in words):
            continue
        if any(word.lower().startswith("rs_int") for word in words):
            raise ValueError(f"a diode already sets rs_int: {line!r}")
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise ValueError(f"a diode continues on the next line: {line!r}")
        lines[index] = line + " rs_int=0"
        found += 1
    if not found:
        raise ValueError("the cells hold none of the kit's 5 V diodes")
    return "\n".join(lines) + "\n"


def cells_file(corner):
    """The signoff cells file with the protection's diodes written as the kit's ESD models write them."""
    try:
        text = diodes_without_resistance(corner.netlist.read_text())
    except ValueError as error:
        sys.exit(f"bench: {error}")
    path = corner.folder / "cells_diodes.spice"
    path.write_text(text)
    return path


def includes(corner, *extra, analog=None):
    cells = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        loads = block_loads(corner)
    except ValueError as error:
        sys.exit(f"bench: {error}")
    files = [corner.header, cells_file(corner), cells, ROOT / "spice/ind_q15.spice",
             analog or ROOT / "spice/lna_analog.spice", loads, *extra]
    for path in files:
        if not Path(path).is_file():
            sys.exit(f"bench: missing {path}")
    return "".join(f".include {path}\n" for path in files)


def surroundings(extra_decoupling="0"):
    """Supply feed, reference sink and RF pads that every bench puts around the macro."""
    return f"""
* supply feed
vsupply supply 0 {{vdd}}
lfeed supply feed 0.5n
rfeed feed vdd 1
cextra vdd 0 {extra_decoupling}

* bench logic supply, kept apart so its current is not the macro's
vlogic logic 0 {{vdd}}

* reference sink: NMOS mirror fed from an ideal 50 uA, long and wide so it
* still pulls 49 uA with iref at 0.35 V (ss_cold)
iset logic refdiode 50u
xmrefd refdiode refdiode 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 m=1
vrefmeter iref refsink 0
xmrefo refsink refdiode 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 m=1
cirefpin iref 0 1p

* pads
cpadin rfin 0 100f
cpadout rfout 0 100f
"""


def driver(name, source, net):
    return f"x{name} {source} 0 0 logic logic {net} sky130_fd_sc_hd__buf_2\n"


def code_drivers(code=RESET_CODE):
    """Code bits and pd (low) held by buf_2 cells; alterparam bitN changes the code."""
    text = ".param " + " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(4)) + "\n"
    for bit in range(4):
        text += f"vbit{bit} in{bit} 0 {{bit{bit}*vdd}}\n"
    text += "vpdin inpd 0 0\n"
    for bit in range(4):
        text += driver(f"buf{bit}", f"in{bit}", f"code{bit}")
    return text + driver("bufpd", "inpd", "pd")


def analog_lines(names, text=None):
    """Lines of lna_analog (or of the text given) by their element names, each exactly once."""
    if text is None:
        text = (ROOT / "spice/lna_analog.spice").read_text()
    found = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] in names]
    lines = {line.split()[0]: line for line in found}
    if len(found) != len(lines):
        sys.exit(f"bench: lna_analog.spice repeats one of {', '.join(names)}")
    if sorted(lines) != sorted(names):
        sys.exit(f"bench: lna_analog.spice does not hold exactly one each of {', '.join(names)}")
    return [lines[name] for name in names]


def lumped_inductors():
    """The xlg, xls and xld lines of lna_analog by name, so every bench uses one set of values."""
    names = ("xlg", "xls", "xld")
    return {name[1:]: line for name, line in zip(names, analog_lines(names))}


def source_path(ground="vss"):
    """Ls with M1's estimated source path under it, from the core's source pin to ground."""
    return [line.replace(" vss ", f" {ground} ") for line in analog_lines(("xls", "lsource_est", "rsource_est"))]


def protection_resistor(text=None):
    """The resd_est line of lna_analog (or of the text given): the primary diodes' series resistance, from rfin to esd_rfin."""
    line = analog_lines(("resd_est",), text)[0]
    words = line.split()
    try:
        value = float(words[3]) if len(words) == 4 else None
    except ValueError:
        value = None
    if value is None or words[1:3] != ["rfin", "esd_rfin"] or not value > 0:
        sys.exit(f"bench: cannot read {line!r} as a resistor from rfin to esd_rfin in ohm")
    return line


def gate_resistor():
    """The rgate_est line of lna_analog (M1's estimated gate resistance) and its value in ohm."""
    lines = analog_lines(("rgate_est",))
    words = lines[0].split()
    try:
        value = float(words[3])
    except (IndexError, ValueError):
        sys.exit(f"bench: cannot read the value of {lines[0]!r}")
    if not value > 0:
        sys.exit(f"bench: rgate_est is {value} ohm")
    return lines[0], value


def source_inductance_copy(corner, inductance):
    """A copy of lna_analog.spice in the run folder with Ls set to another value, for design runs."""
    lines = (ROOT / "spice/lna_analog.spice").read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xls"]]
    if len(found) != 1 or not re.search(r"inductance=\S+", lines[found[0]]):
        sys.exit("bench: lna_analog.spice does not hold exactly one xls with an inductance")
    lines[found[0]] = re.sub(r"inductance=\S+", f"inductance={inductance}", lines[found[0]])
    path = corner.folder / "lna_analog_ls.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def analog_deck(corner, extra_decoupling="0", source_inductance=""):
    """Deck for the small-signal runs: lna_analog with code and pd held by buf_2 cells.

    A source inductance other than the design's (design runs only) takes a
    copy of lna_analog with that Ls.
    """
    analog = source_inductance_copy(corner, source_inductance) if source_inductance else None
    text = "lagoon-gain small-signal bench\n" + includes(corner, analog=analog)
    text += surroundings(extra_decoupling)
    text += """
* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* code and power-down drivers
"""
    text += code_drivers()
    text += "\nxdut rfin rfout vdd 0 iref code0 code1 code2 code3 pd lna_analog\n.end\n"
    path = corner.folder / "sp_bench.sp"
    path.write_text(text)
    return path


def start(session):
    # the kit's models bin by finger width only in ngspice's hsa mode
    session.command("set ngbehavior=hsa")
    session.command("set num_threads=1")


def configure(session, code, temp, vdd):
    """Load a code and operating point; reset keeps the mismatch draw."""
    if code not in range(16):
        raise ValueError(f"code {code} is outside 0 to 15")
    for bit in range(4):
        session.command(f"alterparam bit{bit}={(code >> bit) & 1}")
    session.command(f"alterparam vdd={vdd}")
    session.command("reset")
    session.command(f"option temp={temp}")


def s_parameters(session, points, start, stop):
    session.command(f"sp lin {points} {start} {stop}")
    freqs = session.vector("frequency").real
    return freqs, {name: session.vector(name) for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")}


def s21_at_carrier(session):
    freqs, s = s_parameters(session, 3, FREQUENCY - 10e6, FREQUENCY + 10e6)
    return rf.db20(rf.at_frequency(freqs, s["S_2_1"], FREQUENCY))


def s21_table(session):
    """|S21| at 2.4 GHz for every code at 27 C and 1.8 V: the tester's readings."""
    table = {}
    for code in range(16):
        configure(session, code, TRIM_TEMP, TRIM_VDD)
        table[code] = s21_at_carrier(session)
    return table


def check_target(corner, table):
    """Error of the stored target against this netlist's typical S21 (tt, code 8, 27 C, 1.8 V).

    The row trim_target holds it within 0.1 dB at tt; the warning says what to do.
    """
    error = table[RESET_CODE] - trim.TYPICAL_S21_DB
    if corner.typical and abs(error) > 0.1:
        print(f"warning: stored typical S21 {trim.TYPICAL_S21_DB:.2f} dB differs from this "
              f"netlist's {table[RESET_CODE]:.2f} dB by {error:+.2f} dB; update "
              "TYPICAL_S21_DB in lagoon_gain/trim.py and the datasheet")
    return error


def pick_code(table):
    return trim.pick_code(lambda code: table[code], trim.TYPICAL_S21_DB)


def noise_figure(session):
    """NF at 2.4 GHz referred to a 290 K source, and the output-noise shares.

    The port sources are noiseless, so the input-referred noise holds the
    circuit alone at the corner's temperature, and the source's own share is
    taken at 290 K whatever the corner.
    """
    session.command(f"noise v(rfout) vport1 lin 1 {FREQUENCY} {FREQUENCY} 1")
    output_psd, devices = noise_contributions(session)
    input_psd = float(abs(session.vector("inoise_spectrum")[0])) ** 2
    return source_referred_nf(output_psd, input_psd), rf.contribution_table(devices, output_psd)


def source_referred_nf(output_psd, input_psd):
    """NF with the source's share of the output noise taken at 290 K, from one frequency's PSDs."""
    source_psd = 4 * BOLTZMANN * 290.0 * PORT_OHMS * output_psd / input_psd
    return rf.noise_figure_db(output_psd + source_psd, source_psd, 290.0 - 273.15)


def print_noise_table(contributions, condition=""):
    print(f"noise at {FREQUENCY / 1e9:g} GHz{condition}, largest shares first:")
    for line in contributions:
        print("  " + line)


def run_log(session, corner, name):
    (corner.folder / name).write_text("\n".join(session.log) + "\n")
