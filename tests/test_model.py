"""The Verilog-A model against its own equations, and the model bench's parameter extraction."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * 2.4e9

# A parameter set near the extracted core at tt
PARAMETERS = {
    "c_in": 3.31e-12, "c_rfin": 33e-15, "c_lg_in": 6.2e-15,
    "l_g": 9.5e-9, "r_g": 9.55, "l_s": 0.3e-9, "r_s": 0.302, "l_d": 14e-9, "r_d": 14.07,
    "c_gs": 0.428e-12, "g_gs": 0.47e-3, "c_gate": 0.112e-12, "g_bias": 18.5e-6, "g_gate": -6e-6, "c_gd": 4.6e-15,
    "gm": 0.0324, "c_m": -0.528e-12, "gm_source": 0.0333, "c_m_source": -0.243e-12, "gmb": 7.6e-3,
    "gm3": -0.057, "gamma": 1.4,
    "g_source": 7.6e-3, "c_source": 0.16e-12, "g_ds": 0.14e-3,
    "c_d": 40e-15, "g_d": 1.42e-3, "c_s": 0.48e-12, "c_p": 87e-15,
}
CORE = ["rfin", "lg_in", "gate", "source", "drain", "rfout"]


def core_admittance(p):
    """Six-port admittance of the model's core part, as its equations give it."""
    y = numpy.zeros((6, 6), dtype=complex)
    index = {name: position for position, name in enumerate(CORE)}

    def branch(a, b, value):
        i = index[a]
        y[i, i] += value
        if b is not None:
            j = index[b]
            y[j, j] += value
            y[i, j] -= value
            y[j, i] -= value

    branch("rfin", "lg_in", 1j * OMEGA * p["c_in"])
    branch("rfin", None, 1j * OMEGA * p["c_rfin"])
    branch("lg_in", None, 1j * OMEGA * p["c_lg_in"])
    branch("gate", "source", p["g_gs"] + 1j * OMEGA * p["c_gs"])
    branch("gate", None, p["g_bias"] + p["g_gate"] + 1j * OMEGA * p["c_gate"])
    branch("gate", "drain", 1j * OMEGA * p["c_gd"])
    branch("source", None, p["g_source"] + 1j * OMEGA * p["c_source"])
    branch("drain", "source", p["g_ds"])
    branch("drain", None, p["g_d"] + 1j * OMEGA * p["c_d"])
    branch("drain", "rfout", 1j * OMEGA * p["c_s"])
    branch("rfout", None, 1j * OMEGA * p["c_p"])
    drain_gm = p["gm"] + 1j * OMEGA * p["c_m"]
    source_gm = p["gm_source"] + 1j * OMEGA * p["c_m_source"]
    y[index["drain"], index["gate"]] += drain_gm
    y[index["drain"], index["source"]] -= drain_gm + p["gmb"]
    y[index["source"], index["gate"]] -= source_gm
    y[index["source"], index["source"]] += source_gm
    return y


def s21_of_equations(p):
    """S21 at 2.4 GHz of the model with its inductors, the bench's 100 fF pads and 50 ohm ports."""
    y = core_admittance(p)
    for name, node in (("g", None), ("s", 3), ("d", 4)):
        impedance = p[f"r_{name}"] + 1j * OMEGA * p[f"l_{name}"]
        if node is None:
            y[1, 1] += 1 / impedance
            y[2, 2] += 1 / impedance
            y[1, 2] -= 1 / impedance
            y[2, 1] -= 1 / impedance
        else:
            y[node, node] += 1 / impedance
    for node in (0, 5):
        y[node, node] += 1 / 50 + 1j * OMEGA * 100e-15
    current = numpy.zeros(6, dtype=complex)
    current[0] = 1 / 50
    volts = numpy.linalg.solve(y, current)
    return 20 * math.log10(abs(2 * volts[5]))


# The compiled model

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    target = folder / "lna.osdi"
    child = subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(target)],
                           capture_output=True, text=True, timeout=300)
    assert child.returncode == 0 and target.is_file(), child.stdout + child.stderr
    return target


def model_s21(osdi, folder, parameters):
    card = " ".join(f"{name}={value:.12g}" for name, value in parameters.items())
    deck = f"""model on its own
.model lna_model lna_va {card}
nlna rfin rfout 0 lna_model
cpadin rfin 0 100f
cpadout rfout 0 100f
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
pre_osdi {osdi}
sp lin 1 2.4e9 2.4e9
let gain = db(S_2_1)
echo "s21 = $&gain"
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    child = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=300, env=dict(os.environ, HOME=str(folder)))
    found = re.findall(r"^s21 = ([-+0-9.eE]+)\s*$", child.stdout, re.MULTILINE)
    assert child.returncode == 0 and len(found) == 1, child.stdout + child.stderr
    return float(found[0])


LINEAR = [name for name in PARAMETERS if name not in ("gm3", "gamma")]


@pytest.mark.parametrize("name", [None, *LINEAR])
def test_compiled_model_follows_its_equations(osdi, tmp_path, name):
    # Every parameter in turn is raised by half, and the compiled model must move
    # with the equations: OpenVAF has dropped a ddt() on a branch that held two
    parameters = dict(PARAMETERS)
    if name:
        parameters[name] *= 1.5
    assert model_s21(osdi, tmp_path, parameters) == pytest.approx(s21_of_equations(parameters), abs=0.002)


# Parameter extraction

INDUCTORS = {"lg": (9.5e-9, 9.55), "ls": (0.3e-9, 0.302), "ld": (14e-9, 14.07)}
BIAS = 18.5e-6 + 1j * OMEGA * 0.05e-12


def test_parameters_from_known_admittances():
    # The core part of a known parameter set, less the bias network, must give the set back
    known = dict(PARAMETERS)
    y = core_admittance(known)
    y[2, 2] -= BIAS
    thermal = 4 * 1.380649e-23 * (27 + 273.15)
    noise = thermal * (known["gamma"] * known["gm"] + known["g_d"])
    found = model.model_parameters(y, noise, 27.0, BIAS, INDUCTORS)
    for name, value in known.items():
        if name == "gm3":
            continue
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-18), name


def test_parameters_swapped_ports_fail():
    # Gate and drain swapped: the drain no longer gains current from the gate
    y = core_admittance(PARAMETERS)
    order = [0, 1, 4, 3, 2, 5]
    swapped = y[numpy.ix_(order, order)]
    with pytest.raises(Exception, match="gm|channel|parameter"):
        model.model_parameters(swapped, 1e-22, 27.0, BIAS, INDUCTORS)


def test_parameters_reject_noise_below_drain_loss():
    y = core_admittance(PARAMETERS)
    with pytest.raises(Exception, match="channel noise"):
        model.model_parameters(y, 1e-30, 27.0, BIAS, INDUCTORS)
