"""Report parsing and failure paths of the flow bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def report(name):
    return flow.read_report(CASES / name)


# Worst slack

def test_slow_corner_worse():
    figures = flow.figures(report("flow_report_slow_worse.txt"))
    assert figures["setup_slack_ns"] == 5.3997
    assert figures["hold_slack_ns"] == 0.0512
    assert figures["setup_slack_fast_ns"] == 7.3270
    assert figures["hold_slack_fast_ns"] == 0.1881


def test_fast_corner_worse():
    figures = flow.figures(report("flow_report_fast_worse.txt"))
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.03
    assert figures["setup_slack_slow_ns"] == 6.125
    assert figures["hold_slack_slow_ns"] == 0.5853


def test_clean_report_figures():
    figures = flow.figures(report("flow_report_slow_worse.txt"))
    assert figures["violations"] == 0
    assert figures["cells"] == 65
    assert figures["core_area_um2"] == 1506.44
    assert figures["die_area_um2"] == 2500.0


def test_violations_add_up():
    assert flow.figures(report("flow_report_violations.txt"))["violations"] == 7


# Broken reports

def test_missing_line_fails():
    with pytest.raises(flow.FlowError, match="no hold_slack_fast_ns"):
        report("flow_report_missing.txt")


def test_garbled_number_fails():
    with pytest.raises(flow.FlowError, match="garbled number in 'setup_slack_slow_ns = 5.39.97'"):
        report("flow_report_garbled.txt")


def test_not_finite_fails():
    with pytest.raises(flow.FlowError, match="'hold_slack_slow_ns' is not finite"):
        report("flow_report_not_finite.txt")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="no report"):
        flow.read_report(CASES / "flow_report_absent.txt")


@pytest.mark.parametrize("line", ["cells = 6.5", "cells = -1", "cells: 65", "cells =", "cells = 65 cells"])
def test_other_garbled_lines_fail(line):
    text = (CASES / "flow_report_slow_worse.txt").read_text().replace("cells = 65", line)
    with pytest.raises(flow.FlowError):
        flow.parse_report(text)


def test_repeated_line_fails():
    text = (CASES / "flow_report_slow_worse.txt").read_text()
    with pytest.raises(flow.FlowError, match="appears twice"):
        flow.parse_report(text + "cells = 65\n")


# Runs

def test_run_reads_the_report(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_CASE", "flow_report_fast_worse.txt")
    figures = flow.run_flow(CASES / "flow_stand_in.sh", tmp_path / "work")
    assert figures["setup_slack_ns"] == -0.25


def test_failed_flow_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with status 1"):
        flow.run_flow(CASES / "flow_failing.sh", tmp_path / "work")


def test_flow_without_report_fails(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    (work / "report.txt").write_text((CASES / "flow_report_slow_worse.txt").read_text())
    with pytest.raises(flow.FlowError, match="no report"):
        flow.run_flow(CASES / "flow_silent.sh", work)


def test_bench_without_signoff_dir_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    child = subprocess.run([sys.executable, str(Path(flow.__file__))], capture_output=True, text=True,
                           env=environment, timeout=60)
    assert child.returncode != 0
    assert "SIGNOFF_DIR is not set" in child.stderr
    assert " = " not in child.stdout
