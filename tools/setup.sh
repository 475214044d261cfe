#!/usr/bin/env bash
# Installs what the build and tests use. The EDA tools (ngspice 45 with d_cosim, Icarus Verilog,
# Yosys, signoff) and the IHP SG13G2 PDK come with the machine, so they are checked, not installed.
set -euo pipefail

if ! command -v make >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq make
fi

python3 -m pip install -q --no-cache-dir --disable-pip-version-check pytest numpy matplotlib

status=0
for tool in make iverilog vvp ngspice klayout yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; status=1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2" >&2; status=1; }
exit $status
