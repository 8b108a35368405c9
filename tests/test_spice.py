import json
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from lagoon_gain import spice
from lagoon_gain.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def session():
    return spice.Session()


# Session basics

def test_second_session_refused(session):
    with pytest.raises(SpiceError, match="already initialised"):
        spice.Session()


def test_command_lines_and_log(session):
    start = len(session.log)
    assert session.command("echo lagoon marker") == ["stdout lagoon marker"]
    assert session.log[start:] == ["stdout lagoon marker"]


def test_background_and_multiline_commands_refused(session):
    with pytest.raises(SpiceError, match="background"):
        session.command("bg_run")
    with pytest.raises(SpiceError, match="one command"):
        session.command("echo a\necho b")


def test_ac_vector_is_complex(session):
    session.load(CASES / "rc_lowpass.cir")
    session.command("run")
    plot = session.current_plot()
    assert plot.startswith("ac") and plot in session.plot_names()

    # At the 1 GHz corner H = 1 / (1 + j) = 0.5 - 0.5j
    freqs = session.vector("frequency")
    out = session.vector("out")
    assert out.dtype == complex and out.size == 10
    index = int(numpy.argmin(abs(freqs - 1e9)))
    assert freqs[index].real == pytest.approx(1e9)
    assert out[index] == pytest.approx(0.5 - 0.5j, abs=1e-6)
    assert session.vector("out", plot=plot)[index] == out[index]
    assert set(session.vector_names(plot)) >= {"frequency", "in", "out", "vin#branch"}


# Garbled or missing output

def test_missing_vector(session):
    session.load(CASES / "rc_lowpass.cir")
    session.command("run")
    with pytest.raises(SpiceError, match="missing"):
        session.vector("nosuch")
    with pytest.raises(SpiceError, match="missing"):
        session.vector("out", plot="noplot")
    with pytest.raises(SpiceError, match="no plot"):
        session.vector_names("noplot")


def test_nan_vector(session):
    session.load(CASES / "rc_lowpass.cir")
    session.command("run")
    session.command("let broken = 1e300 * 1e300 - 1e300 * 1e300")
    with pytest.raises(SpiceError, match="NaN"):
        session.vector("broken")


def test_failed_meas_raises_and_keeps_old_value(session):
    session.load(CASES / "rc_lowpass.cir")
    session.command("run")
    session.command("meas ac corner when vdb(out)=-3.0103")
    assert session.vector("corner")[0] == pytest.approx(1e9, rel=0.01)

    with pytest.raises(SpiceError, match="failed"):
        session.command("meas ac corner when vdb(out)=-300")

    # The trap: the vector still holds the earlier result
    assert session.vector("corner")[0] == pytest.approx(1e9, rel=0.01)


@pytest.mark.parametrize(
    "deck, message",
    [
        ("dropped_line.cir", "not a valid resistor instance line"),
        ("bad_analysis.cir", "Error on line"),
        ("pwl_repeated_time.cir", "non-increasing PWL"),
    ],
)
def test_bad_deck_raises(session, deck, message):
    with pytest.raises(SpiceError, match=message):
        session.load(CASES / deck)
    assert session.command("echo still running") == ["stdout still running"]


def test_missing_deck_raises_before_ngspice(session, tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        session.load(tmp_path / "nothing.cir")
    assert session.exit_status is None


def test_failed_operating_point(session):
    session.load(CASES / "no_operating_point.cir")
    with pytest.raises(SpiceError, match="aborted|Timestep too small"):
        session.command("run")


def test_error_lines():
    flagged = [
        "stderr Error: unknown subckt: xq a b nosuch",
        "stderr Error on line 4 or its substitute:",
        "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node \"out\"",
        "stderr tran simulation(s) aborted",
        "stderr Command 'source' failed:",
        "stdout meas ac g when vdb(out)=-300 failed!",
        "stderr .meas tran tr when v(out)=5 failed!",
        "stderr run simulation not started",
        "stderr bogus: no such command available in ngspice",
        "stderr Warning from checkvalid: vector q is not available or has zero length.",
        "stderr Warning : voltage source vwe has non-increasing PWL time points.",
    ]
    benign = [
        "stdout Note: No compatibility mode selected!",
        "stderr Warning: Model issue on line 4842 :",
        "stderr unrecognized parameter (isnoisy) - ignored",
        "stdout Warning: Drain conductance reset to 1.0e3 mho.",
        "stdout error = 1.000000e-01",
        "stdout error_db = 1.000000e-01",
        "stdout No. of Data Rows : 1",
    ]
    assert spice.error_lines(flagged + benign) == flagged


def test_error_lines_pass_only_the_expected_line():
    pause = "stderr doAnalyses: pause requested"
    timestep = "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22"
    expected = ("doAnalyses: pause requested",)
    assert spice.error_lines([pause, timestep], expected) == [timestep]
    assert spice.error_lines([pause], ()) == [pause]
    assert spice.error_lines([pause + " twice"], expected) == [pause + " twice"]


# Controlled exit, in a child process because it closes the session for good
EXIT_RUN = """
import json, sys
from lagoon_gain import spice
session = spice.Session()
results = {}
try:
    session.load(sys.argv[1])
except spice.SpiceError as error:
    results["load"] = str(error)
try:
    session.command("echo after")
except spice.SpiceError as error:
    results["after"] = str(error)
print(json.dumps(results))
"""


def test_controlled_exit_closes_session(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    child = subprocess.run(
        [sys.executable, "-c", EXIT_RUN, str(CASES / "bad_expression.cir")],
        capture_output=True, text=True, timeout=60, cwd=tmp_path, env=environment,
    )
    assert child.returncode == 0, child.stderr
    results = json.loads(child.stdout)
    assert "ngspice stopped with status 1" in results["load"]
    assert "was not run" in results["after"]


# Noise contributions

def test_pad_noise_at_27c(session):
    session.load(CASES / "pad_3db.cir")
    session.command("run")
    total, devices = spice.noise_contributions(session, sources=["rs"])

    # Matched pad with a noiseless load: k T 50 ohm at the output, half of it from the source
    assert total == pytest.approx(BOLTZMANN * 300.15 * 50, rel=1e-3)
    assert devices["rs"] == pytest.approx(total / 2, rel=1e-3)
    assert set(devices) == {"rs", "r1", "r2", "r3"}
    assert devices["rs"] == pytest.approx(session.vector("onoise_rs")[0] ** 2)


def test_noise_names_flat_and_subcircuit(session):
    session.load(CASES / "noise_names.cir")
    session.command("run")
    total, devices = spice.noise_contributions(session, sources=["rs", "r.xa1.rd", "m.xa1.m1", "d1"])
    assert set(devices) == {"rs", "r.xa1.rg", "r.xa1.rd", "m.xa1.m1", "d1"}
    assert sum(devices.values()) == pytest.approx(total, rel=1e-6)
    assert total == pytest.approx(session.vector("onoise_spectrum")[0] ** 2)

    # Squared densities give the same figures
    session.command("set sqrnoise")
    try:
        session.command("run")
        squared_total, squared = spice.noise_contributions(session)
    finally:
        session.command("unset sqrnoise")
    assert squared_total == pytest.approx(total, rel=1e-9)
    assert squared == pytest.approx(devices, rel=1e-9)


def test_noise_names_kit_nfet(session):
    session.load(CASES / "kit_nfet_noise.cir")
    session.command("run")
    total, devices = spice.noise_contributions(
        session, sources=["m.xa1.xm1.msky130_fd_pr__nfet_01v8", "r.xa1.rd", "rs"]
    )
    assert set(devices) == {"rs", "r.xa1.rg", "r.xa1.rd", "m.xa1.xm1.msky130_fd_pr__nfet_01v8"}
    assert 0 < devices["m.xa1.xm1.msky130_fd_pr__nfet_01v8"] < total


def test_noise_contributions_rejects(session):
    session.load(CASES / "pad_3db.cir")
    session.command("run")
    with pytest.raises(SpiceError, match="no noise from rl"):
        spice.noise_contributions(session, sources=["rs", "rl"])

    session.load(CASES / "rc_lowpass.cir")
    session.command("run")
    with pytest.raises(SpiceError, match="no onoise_spectrum"):
        spice.noise_contributions(session)
