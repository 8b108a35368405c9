"""The measurement code of the mirror and DAC compliance decks, run on stand-in blocks."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run_deck(tmp_path, bench, stand_in, params):
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    deck = f"* {bench} on a stand-in\n.include {CASES / 'tt_models.spice'}\n.include {CELLS}\n"
    deck += f".param vdd=1.8 {params}\n.include {CASES / stand_in}\n{body}"
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    child = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                           timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", child.stdout, re.MULTILINE)}
    return child, figures


def test_mirror_ratio_known_answer(tmp_path):
    child, figures = run_deck(tmp_path, "mirror.sp", "fake_mirror.spice", "gate_volts=0.75")
    assert child.returncode == 0, child.stdout + child.stderr
    # With the gate held, M1 carries one current for every input: each error is
    # |I1 / (10 Iin) - 1|, so the three must agree on I1
    inputs = {"error_code0_pct": 200e-6, "error_code8_pct": 300e-6, "error_code15_pct": 387.5e-6}
    currents = []
    for name, current in inputs.items():
        error = figures[name] / 100
        candidates = [10 * current * (1 + error), 10 * current * (1 - error)]
        currents.append(candidates)
    matched = [value for value in currents[0]
               if all(min(abs(value - other) for other in rest) < 1e-3 * value for rest in currents[1:])]
    assert matched, figures


def test_mirror_ratio_is_the_worst_code(tmp_path):
    # two gate voltages put the largest error at the lowest and at the highest input
    worst = []
    for volts in ("0.70", "0.85"):
        child, figures = run_deck(tmp_path, "mirror.sp", "fake_mirror.spice", f"gate_volts={volts}")
        assert child.returncode == 0, child.stdout + child.stderr
        codes = [figures[f"error_code{code}_pct"] for code in (0, 8, 15)]
        assert figures["ratio_error_pct"] == pytest.approx(max(codes), rel=1e-6)
        worst.append(codes.index(max(codes)))
    assert worst == [2, 0]


def test_mirror_without_m1_current_fails(tmp_path):
    child, _ = run_deck(tmp_path, "mirror.sp", "fake_mirror.spice", "gate_volts=-0.5")
    assert child.returncode != 0
    assert "no M1 current" in child.stdout + child.stderr


def test_dac_compliance_known_answer(tmp_path):
    child, figures = run_deck(tmp_path, "dac_compliance.sp", "fake_dac.spice", "dac_amps=400u")
    assert child.returncode == 0, child.stdout + child.stderr
    assert figures["compliance_v"] == pytest.approx(1.01, abs=0.003)
    assert figures["iref_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["headroom_v"] == pytest.approx(figures["compliance_v"] - figures["nbias_v"], abs=1e-9)


def test_dac_compliance_without_current_fails(tmp_path):
    child, figures = run_deck(tmp_path, "dac_compliance.sp", "fake_dac.spice", "dac_amps=0")
    assert child.returncode != 0 or "compliance_v" not in figures
