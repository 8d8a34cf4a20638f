#!/usr/bin/env bash
# Installs what the build and the checks use; quick when all is there.
set -euo pipefail

missing=()
for command in make patch git; do
    command -v "$command" >/dev/null || missing+=("$command")
done
if ((${#missing[@]})); then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${missing[@]}"
fi

# PYTHON
# The system interpreter refuses pip (PEP 668), so the checks run in a virtual
# environment under build/ that sees the system's own packages. The Makefile puts
# its bin folder first on PATH.
venv=build/venv
if ! "$venv/bin/python3" -c 'import pytest, numpy, matplotlib' 2>/dev/null; then
    python3 -c 'import venv, ensurepip' 2>/dev/null || {
        apt-get update
        DEBIAN_FRONTEND=noninteractive apt-get install -y python3-venv
    }
    rm -rf "$venv"
    python3 -m venv --system-site-packages "$venv"
    "$venv/bin/python3" -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
fi

# KIT AND TOOLS
# These come with the machine image; none of them is served by a package registry here.
status=0
for command in ngspice openvaf xschem magic netgen klayout iverilog vvp yosys openroad signoff; do
    command -v "$command" >/dev/null || { echo "install: $command is not on PATH" >&2; status=1; }
done
pdk_root=${PDK_ROOT:-/opt/pdk}
[ -d "$pdk_root/sky130A/libs.tech/combined" ] || { echo "install: no sky130A kit under $pdk_root" >&2; status=1; }
[ -f "${FLOW_HOME:-}/Makefile" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] ||
    { echo "install: FLOW_HOME does not point at an ORFS flow folder with sky130hd" >&2; status=1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] && [ -f /usr/local/lib/ngspice/ivlng.vpi ] ||
    { echo "install: ngspice has no Icarus co-simulation library (ivlng) for d_cosim" >&2; status=1; }
exit $status
