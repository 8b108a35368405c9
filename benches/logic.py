#!/usr/bin/env python3
"""logic bench: the self-checking testbench of lna_ctrl and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lna_ctrl.sv"
GATES = ROOT / "build" / "ctrl" / "lna_ctrl.v"
MODEL = ROOT / "tb" / "lna_analog_model.sv"
BENCH = ROOT / "tb" / "lna_ctrl_tb.sv"
RESET_TEST = ROOT / "tb" / "lna_ctrl_reset_tb.sv"

# FUNCTIONAL leaves the timing checks out of the kit's cell models, and UNIT_DELAY gives
# every cell 1 ns, well inside the testbenches' 5 ns between an edge and a check.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

COMPILE_SECONDS = 300
RUN_SECONDS = 300


class LogicError(Exception):
    pass


# Log parsing

def count_line(log, name):
    """The count N on the single line 'name = N' of a simulation log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} =' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name} =' lines, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise LogicError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def flagged_lines(log, word):
    return [line.strip() for line in log.splitlines() if line.startswith(word + " ")]


def bench_failures(log):
    """Failed checks of the testbench, which prints one FAIL line for each."""
    failures = count_line(log, "failures")
    listed = len(flagged_lines(log, "FAIL"))
    if listed != failures:
        raise LogicError(f"failures = {failures}, but the log holds {listed} FAIL lines")
    return failures


def reset_unknowns(log):
    """Unknown output bits of the reset test; a checkpoint that finds any prints an UNKNOWN line."""
    unknowns = count_line(log, "unknown_outputs")
    listed = len(flagged_lines(log, "UNKNOWN"))
    if (unknowns == 0) != (listed == 0):
        raise LogicError(f"unknown_outputs = {unknowns}, but the log holds {listed} UNKNOWN lines")
    return unknowns


def check_status(step, returncode):
    if returncode != 0:
        raise LogicError(f"{step} exited with status {returncode}")


# Runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def run_step(command, folder, seconds, step):
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{step} timed out after {seconds} s") from None
    return result, f"$ {' '.join(str(part) for part in command)}\n{result.stdout}{result.stderr}"


def simulate(folder, name, top, sources, defines=()):
    """Compile and run one testbench; the log, compile output included, is saved as NAME.log."""
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise LogicError(f"{name}: missing {', '.join(missing)}")

    log_path = folder / f"{name}.log"
    executable = folder / f"{name}.vvp"
    executable.unlink(missing_ok=True)
    compiled, log = run_step([tool("iverilog"), "-g2012", *defines, "-s", top, "-o", executable, *sources],
                             folder, COMPILE_SECONDS, f"{name}: iverilog")
    log_path.write_text(log)
    check_status(f"{name}: iverilog (log in {log_path})", compiled.returncode)

    ran, run_log = run_step([tool("vvp"), "-n", executable], folder, RUN_SECONDS, f"{name}: vvp")
    log_path.write_text(log + run_log)
    check_status(f"{name}: vvp (log in {log_path})", ran.returncode)
    return ran.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic: SIGNOFF_DIR is not set; it names the folder for the runs and their logs")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if not GATES.is_file():
            raise LogicError(f"no gate netlist {GATES}; make ctrl writes it")
        models = cell_models()
        bench_log = simulate(folder, "bench_rtl", "lna_ctrl_tb", [BENCH, MODEL, RTL])
        reset_log = simulate(folder, "reset_rtl", "lna_ctrl_reset_tb", [RESET_TEST, RTL])
        gates_log = simulate(folder, "reset_gates", "lna_ctrl_reset_tb", [RESET_TEST, GATES, *models], GATE_DEFINES)
        failures = bench_failures(bench_log)
        unknowns_rtl = reset_unknowns(reset_log)
        unknowns_gates = reset_unknowns(gates_log)
    except LogicError as error:
        sys.exit(f"logic: {error}")

    figures = {
        "failures": failures,
        "unknown_outputs": unknowns_rtl + unknowns_gates,
        "unknown_outputs_rtl": unknowns_rtl,
        "unknown_outputs_gates": unknowns_gates,
    }
    for name, log in [("bench_rtl", bench_log), ("reset_rtl", reset_log), ("reset_gates", gates_log)]:
        for line in flagged_lines(log, "FAIL") + flagged_lines(log, "UNKNOWN"):
            print(f"{name}: {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
