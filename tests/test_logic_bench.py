"""Log parsing and failure paths of the logic bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Counts

def test_failures_known_count():
    assert logic.bench_failures(case("logic_bench_failed.log")) == 2


def test_unknown_outputs_known_count():
    assert logic.reset_unknowns(case("logic_reset_unknown.log")) == 8


def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="no 'failures =' line"):
        logic.bench_failures(case("logic_bench_missing.log"))


def test_garbled_number_fails():
    with pytest.raises(logic.LogicError, match="garbled line 'failures = 2x'"):
        logic.bench_failures(case("logic_bench_garbled.log"))


@pytest.mark.parametrize("line", ["failures = -1", "failures = 1.5", "failures =", "failures: 0", "failures=0"])
def test_other_garbled_lines_fail(line):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.count_line(line + "\n", "failures")


def test_two_lines_fail():
    with pytest.raises(logic.LogicError, match="2 'failures =' lines"):
        logic.bench_failures(case("logic_bench_twice.log"))


def test_count_must_match_fail_lines():
    with pytest.raises(logic.LogicError, match="1 FAIL lines"):
        logic.bench_failures(case("logic_bench_unlisted.log"))


def test_longer_names_are_other_figures():
    assert logic.count_line("unknown_outputs_rtl = 3\nunknown_outputs = 0\n", "unknown_outputs") == 0


# Exit status

def test_nonzero_status_fails():
    with pytest.raises(logic.LogicError, match="vvp exited with status 1"):
        logic.check_status("vvp", 1)
    logic.check_status("vvp", 0)


def test_vvp_error_fails_despite_a_good_count(tmp_path):
    with pytest.raises(logic.LogicError, match=r"fatal: vvp \(log in .*\) exited with status [1-9]"):
        logic.simulate(tmp_path, "fatal", "logic_fatal_tb", [CASES / "logic_fatal_tb.sv"])
    assert "failures = 0" in (tmp_path / "fatal.log").read_text()


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        logic.main()
    assert "=" not in capsys.readouterr().out


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "GATES", tmp_path / "no_netlist.v")
    with pytest.raises(SystemExit, match="no gate netlist"):
        logic.main()
    assert "=" not in capsys.readouterr().out


# Compile errors and time-outs

def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match=r"broken: iverilog \(log in .*\) exited with status [1-9]"):
        logic.simulate(tmp_path, "broken", "logic_broken_tb", [CASES / "logic_broken_tb.sv"])
    assert not (tmp_path / "broken.vvp").exists()


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RUN_SECONDS", 1)
    with pytest.raises(logic.LogicError, match="endless: vvp timed out after 1 s"):
        logic.simulate(tmp_path, "endless", "logic_endless_tb", [CASES / "logic_endless_tb.sv"])
