#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh  --  install what the build and tests use
# ------------------------------------------------------------------------------
set -euo pipefail

# ---------------------------------------------------------------- Debian packages
packages="make g++ perl patch"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $missing
fi

# ---------------------------------------------------------------- Python packages
python3 -m pip install -q --disable-pip-version-check pytest==9.2.0 numpy==2.4.6 matplotlib==3.11.2

# ---------------------------------------------------------------- tools of the image
for tool in ngspice verilator magic klayout signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
