#!/usr/bin/env bash
# Stand-in for the flow script: writes the report named by FLOW_CASE into the work folder
set -euo pipefail
mkdir -p "$1"
cp "$(dirname "$0")/$FLOW_CASE" "$1/report.txt"
