#!/usr/bin/env bash
# Stand-in for a flow script that fails after writing a report
set -euo pipefail
mkdir -p "$1"
cp "$(dirname "$0")/flow_report_slow_worse.txt" "$1/report.txt"
echo "detailed routing stopped"
exit 1
