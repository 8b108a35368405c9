"""Touchstone files from the sp bench's s_parameters.csv, and their bad inputs."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(tmp_path, sweep=None, log="touchstone_command.log"):
    """Runs the script on a run folder tmp_path/tt made of the named cases."""
    folder = tmp_path / "tt"
    folder.mkdir()
    if sweep:
        shutil.copy(CASES / sweep, folder / "s_parameters.csv")
    if log:
        shutil.copy(CASES / log, folder / "command.log")
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "touchstone.py"), "tt/s_parameters.csv", "out/lna_tt.s2p"],
        cwd=tmp_path, capture_output=True, text=True,
    )


def test_two_rows(tmp_path):
    result = run(tmp_path, "touchstone_two_rows.csv")
    assert result.returncode == 0, result.stderr
    expected = (CASES / "touchstone_two_rows.s2p").read_text()
    assert (tmp_path / "out" / "lna_tt.s2p").read_text() == expected


@pytest.mark.parametrize("sweep, message", [
    (None, "missing tt/s_parameters.csv"),
    ("touchstone_empty.csv", "is empty"),
    ("touchstone_header_only.csv", "has a header but no rows"),
    ("touchstone_missing_column.csv", "has no column s12_im"),
    ("touchstone_not_a_number.csv", "line 3: s21_re 'n/a' is not a number"),
    ("touchstone_repeated_frequency.csv", "line 3: frequency 2.3e+09 Hz does not increase"),
    ("touchstone_decreasing_frequency.csv", "line 3: frequency 2.3e+09 Hz does not increase"),
])
def test_bad_sweep_fails(tmp_path, sweep, message):
    result = run(tmp_path, sweep)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_log_fails(tmp_path):
    result = run(tmp_path, "touchstone_two_rows.csv", log=None)
    assert result.returncode == 1
    assert "missing tt/command.log" in result.stderr


def test_log_without_code_fails(tmp_path):
    result = run(tmp_path, "touchstone_two_rows.csv", log="touchstone_two_rows.csv")
    assert result.returncode == 1
    assert "holds 0 'code = N' lines" in result.stderr
