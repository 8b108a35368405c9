#!/usr/bin/env bash
# Stand-in for a flow script that succeeds without writing a report
mkdir -p "$1"
