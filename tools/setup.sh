#!/usr/bin/env bash
# Installs what the build, the benches and the tests use. The EDA tools and the
# PDK come with the machine image; their absence stops here rather than later.
set -euo pipefail

missing=()
for tool in ngspice openvaf xschem iverilog vvp magic klayout yosys openroad signoff; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: not on PATH and not installable from the package registries here: ${missing[*]}" >&2
  exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] || { echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts with ihp-sg13g2" >&2; exit 1; }

packages=()
command -v make >/dev/null || packages+=(make)
command -v rsync >/dev/null || packages+=(rsync)
command -v python3 >/dev/null || packages+=(python3 python3-pip)
if [ ${#packages[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${packages[@]}"
fi

python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q pytest
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
python3 -c "import scipy" 2>/dev/null || python3 -m pip install -q scipy
python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install -q klayout

# the layout's GDS step runs KLayout's Python module from PYTHON_EXE where the
# image sets it
"${PYTHON_EXE:-python3}" -c "import klayout.db" || { echo "setup: no klayout module in ${PYTHON_EXE:-python3}" >&2; exit 1; }
mkdir -p "$HOME/.xschem"
