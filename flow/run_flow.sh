#!/usr/bin/env bash
# lna_ctrl through the stock OpenROAD flow into WORK_DIR, then the timing and area report
set -euo pipefail

if [[ $# -ne 1 || -z $1 ]]; then
    echo "usage: $0 WORK_DIR" >&2
    exit 2
fi
for name in FLOW_HOME PDK_ROOT; do
    if [[ -z ${!name:-} ]]; then
        echo "run_flow: $name is not set" >&2
        exit 2
    fi
done

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=$work/orfs
results=$orfs/results/sky130hd/lna_ctrl/base
reports=$orfs/reports/sky130hd/lna_ctrl/base

export NUM_CORES=${NUM_CORES:-$(nproc)}
# abc hangs in yosys under a long TMPDIR when TERM is unset or dumb
export TMPDIR=/tmp

flow=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$orfs" FLOW_VARIANT=base)

# Stock flow
rm -rf "$orfs" "$work/flow.log" "$work/report.txt" "$work/report.log"
start=$(date +%s)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow: the flow failed (log in $work/flow.log)" >&2
    exit 1
fi
echo "run_flow: flow took $(( $(date +%s) - start )) s with NUM_CORES=$NUM_CORES"

# Report on the routed block
library() {
    "${flow[@]}" "print-$1" | sed -n "s/^$1: *//p"
}
if ! FINAL_ODB=$results/6_final.odb \
     FINAL_SPEF=$results/6_final.spef \
     ROUTE_DRC=$reports/5_route_drc.rpt \
     SLOW_LIBERTY=$(library SLOW_LIB_FILES) \
     FAST_LIBERTY=$(library FAST_LIB_FILES) \
     SDC_FILE=$flow_dir/lna_ctrl.sdc \
     REPORT_FILE=$work/report.txt \
     openroad -exit -no_init -threads "$NUM_CORES" "$flow_dir/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    echo "run_flow: the report step failed (log in $work/report.log)" >&2
    exit 1
fi
cat "$work/report.txt"
