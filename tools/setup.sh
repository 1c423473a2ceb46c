#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh   install missing packages and check the kit
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages
missing=()
for tool in make patch stdbuf python3; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
python3 -c 'import ensurepip, venv' >/dev/null 2>&1 || missing+=(python3-venv)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq make patch coreutils python3 python3-venv
fi

# Python packages of the fit, its tests and the plots
# A Debian python3 refuses a system-wide pip install (PEP 668), so the
# packages go into a virtual environment that every target runs under.
venv=build/venv
if [ ! -x "$venv/bin/python3" ]; then
  rm -rf "$venv"
  python3 -m venv "$venv"
fi
"$venv/bin/python3" -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# Icarus Verilog 13 or newer
# A Debian PATH puts its Icarus 12 first, which lacks the string $fgets of the
# model's runner, so the first Icarus of 13 or newer on the PATH is linked into
# the environment, which every target puts first.
icarus=""
IFS=: read -ra folders <<< "$PATH"
for folder in "${folders[@]}"; do
  [ -x "$folder/iverilog" ] && [ -x "$folder/vvp" ] || continue
  version=$("$folder/iverilog" -V 2>/dev/null || true)
  if [[ $version =~ ^Icarus\ Verilog\ version\ (1[3-9]|[2-9][0-9])\. ]]; then
    icarus=$folder
    break
  fi
done
[ -n "$icarus" ] || { echo "setup: no Icarus Verilog 13 or newer on the PATH" >&2; exit 1; }
ln -sf "$icarus/iverilog" "$venv/bin/iverilog"
ln -sf "$icarus/vvp" "$venv/bin/vvp"

# The kit and its tools come with the machine. A missing one fails here.
for tool in ngspice magic netgen klayout openroad yosys iverilog vvp signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on the PATH" >&2; exit 1; }
done
[ -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "setup: no sky130A kit under PDK_ROOT" >&2; exit 1; }
