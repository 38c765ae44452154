#!/usr/bin/env bash
# Tool set-up for a fresh machine
set -euo pipefail
cd "$(dirname "$0")/.."

# check the EDA tools of the machine image
missing=()
for tool in ngspice openvaf xschem yosys klayout signoff stdbuf; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: missing tools: ${missing[*]}" >&2
  exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 kit under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }

# install the system packages the build calls
need=()
for tool in make patch; do
  command -v "$tool" >/dev/null || need+=("$tool")
done
if [ ${#need[@]} -gt 0 ]; then
  echo "setup: installing ${need[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need[@]}"
fi

# install the Python packages into the project's own environment
if [ ! -x build/venv/bin/python3 ]; then
  echo "setup: creating build/venv"
  python3 -m venv build/venv
fi
build/venv/bin/python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
echo "setup: done"
