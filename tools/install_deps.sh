#!/usr/bin/env bash
# Debian packages that the benches, tests and plots use beyond the EDA tools of the machine.
set -euo pipefail
missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v gnuplot >/dev/null || missing+=(gnuplot-nox)
command -v make >/dev/null || missing+=(make)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
for tool in ngspice signoff tclsh gnuplot iverilog magic openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
