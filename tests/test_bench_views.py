import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfbench  # noqa: E402

CELLS = """* The cells of bench sp
* lna_core
.subckt lna_core rfin lg_in gate source drain rfout vdd vss
.ends
* lna_mirror, extracted by Magic
.subckt lna_mirror nbias gate vdd vss
Cw0 nbias vss 1e-15
.ends
"""


def test_views_known_answer():
    assert rfbench.cell_views(CELLS) == {"lna_core": "schematic", "lna_mirror": "extracted"}


def test_views_in_either_order():
    swapped = CELLS.replace("* lna_core\n", "* lna_core, extracted by Magic\n").replace(
        "* lna_mirror, extracted by Magic\n", "* lna_mirror\n")
    assert rfbench.cell_views(swapped) == {"lna_core": "extracted", "lna_mirror": "schematic"}


def test_unknown_heading_refused():
    with pytest.raises(ValueError, match="cannot tell the view of lna_mirror"):
        rfbench.cell_views(CELLS.replace(", extracted by Magic", ", extracted by somebody"))


def test_loads_follow_the_view(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "* lna_dac\n.subckt lna_dac iref nbias code0 code1 code2 code3 vdd vss\n.ends\n"
                       "* lna_esd, extracted by Magic\n.subckt lna_esd rfin gate vdd vss\n.ends\n")
    corner = rfbench.Corner("tt", "tt", 27, 1.8, "", tmp_path / "header.spice", netlist, tmp_path)
    text = rfbench.block_loads(corner).read_text()
    assert "cw_rfin rfin vss 33f" in text
    assert ".subckt lna_mirror_loads nbias gate vss\n.ends" in text
    assert "cw_nbias nbias vss 63f" in text
    assert ".subckt lna_esd_loads rfin gate vdd vss\n.ends" in text
    alone = rfbench.block_loads(corner, ("lna_esd",), "esd_loads.spice")
    assert alone.name == "esd_loads.spice" and "lna_core_loads" not in alone.read_text()


def test_missing_block_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    corner = rfbench.Corner("tt", "tt", 27, 1.8, "", tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(ValueError, match="lna_dac is not in"):
        rfbench.block_loads(corner)


def test_protection_resistor_known_answer():
    line = rfbench.protection_resistor("xesd esd_rfin gate vdd vss lna_esd\nresd_est rfin esd_rfin 1.11\n")
    assert line == "resd_est rfin esd_rfin 1.11"
    assert rfbench.protection_resistor().split()[1:3] == ["rfin", "esd_rfin"]


@pytest.mark.parametrize("text", ["", "resd_est rfin esd_rfin one\n", "resd_est rfin esd_rfin\n",
                                  "resd_est esd_rfin rfin 1.11\n", "resd_est rfin esd_rfin 0\n",
                                  "resd_est rfin esd_rfin 1.11\nresd_est rfin esd_rfin 2\n"])
def test_protection_resistor_missing_or_garbled(text):
    with pytest.raises(SystemExit):
        rfbench.protection_resistor(text)


def test_source_path_runs_from_the_source_pin_to_vss():
    lines = rfbench.source_path()
    assert [line.split()[0] for line in lines] == ["xls", "lsource_est", "rsource_est"]
    assert lines[0].split()[1] == "source" and lines[-1].split()[2] == "vss"
    assert lines[0].split()[2] == lines[1].split()[1] and lines[1].split()[2] == lines[2].split()[1]


def test_diode_resistance_known_answer():
    text = ("* lna_esd, extracted by Magic\n.subckt lna_esd rfin gate vdd vss\n"
            "X6 rfin vdd sky130_fd_pr__diode_pd2nw_05v5 perim=81 area=20\n"
            "X7 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
            "X32 vss rfin sky130_fd_pr__diode_pw2nd_05v5 perim=81 area=20\n.ends\n")
    lines = rfbench.diodes_without_resistance(text).splitlines()
    assert lines[2] == "X6 rfin vdd sky130_fd_pr__diode_pd2nw_05v5 perim=81 area=20 rs_int=0"
    assert lines[3] == "X7 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15"
    assert lines[4].endswith("area=20 rs_int=0")


@pytest.mark.parametrize("text", [
    "X1 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    "X6 rfin vdd sky130_fd_pr__diode_pd2nw_05v5 perim=81 area=20 rs_int=0\n",
    "X6 rfin vdd sky130_fd_pr__diode_pd2nw_05v5\n+ perim=81 area=20\n",
])
def test_diode_resistance_refuses_what_it_cannot_read(text):
    with pytest.raises(ValueError):
        rfbench.diodes_without_resistance(text)
