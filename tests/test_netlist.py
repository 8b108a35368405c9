import pytest

from lagoon_gain import netlist

EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core rfin drain rfout vss
Cw0 cascode_source drain 9.5e-15
Cw1 drain rfout 3.26e-14
Cw2 drain vss 6.1e-15
Cw3 gate vss 5.8e-14
X0 drain gate cascode_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends lna_core
.subckt other drain vss
Cx drain vss 1p
.ends
"""


def test_known_answer():
    # 9.5 + 6.1 fF; the Cs fringe to rfout is skipped, the gate's capacitor is not on the net
    value = netlist.net_capacitance(EXTRACTED, "lna_core", "drain", skip=("rfout",))
    assert value == pytest.approx(15.6e-15, rel=1e-9)
    assert netlist.net_capacitance(EXTRACTED, "lna_core", "drain") == pytest.approx(48.2e-15, rel=1e-9)
    assert netlist.net_capacitance(EXTRACTED, "other", "drain") == pytest.approx(1e-12)


def test_either_node_order_and_suffixes():
    forward = ".subckt loads drain vss\ncw_drain drain vss 6f\ncw_cs drain rfout 0.033p\n.ends\n"
    backward = ".subckt loads drain vss\ncw_drain vss drain 6f\ncw_cs rfout\n+ drain 33e-15\n.ends\n"
    for text in (forward, backward):
        assert netlist.net_capacitance(text, "loads", "drain") == pytest.approx(39e-15, rel=1e-9)
        assert netlist.net_capacitance(text, "loads", "drain", skip=("vss",)) == pytest.approx(33e-15, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (".subckt loads drain vss\ncw drain vss six\n.ends\n", "cannot read"),
    (".subckt loads drain vss\ncw drain vss 6meg\n.ends\n", "cannot read"),
    (".subckt loads drain vss\ncw drain vss -6f\n.ends\n", "non-negative"),
    (".subckt loads drain vss\ncw drain vss\n.ends\n", "no value"),
    (".subckt loads drain vss\ncw drain vss 6f\n", "no .ends"),
    (".subckt other drain vss\ncw drain vss 6f\n.ends\n", "no subcircuit loads"),
    (".subckt loads a\n.ends\n.subckt loads a\n.ends\n", "defined twice"),
])
def test_refuses_garbled_input(text, message):
    with pytest.raises(ValueError, match=message):
        netlist.net_capacitance(text, "loads", "drain")
