#!/usr/bin/env bash
# installs what the build and the benches use; the EDA image provides ngspice,
# verilator, yosys, the kit and signoff
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
missing=()
for tool in make g++ patch rsync; do command -v "$tool" > /dev/null || missing+=("$tool"); done
# pydsm builds against cblas.h
dpkg -s libopenblas-dev > /dev/null 2>&1 || missing+=(libopenblas-dev)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  apt-get install -y -q make g++ patch rsync libopenblas-dev
fi
python3 -m pip install -q --no-cache-dir --disable-pip-version-check numpy scipy numba pytest
python3 -m pip install -q --no-cache-dir --disable-pip-version-check pydsm

for tool in ngspice verilator yosys iverilog vvp magic signoff; do
  command -v "$tool" > /dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done
test -f /usr/local/share/ngspice/scripts/vlnggen || { echo "ngspice has no vlnggen script" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -d "$PDK_ROOT/sky130A" || { echo "no sky130A kit under $PDK_ROOT" >&2; exit 1; }
