#!/usr/bin/env bash
# puncap set-up
set -euo pipefail
cd "$(dirname "$0")/.."
venv=build/venv

# install the system packages that are missing
# A distribution's python3 is externally managed and refuses pip, so the packages go into a virtual
# environment under build/, which needs the venv module (Debian's python3-venv).
missing=()
for tool in make patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ! -x "$venv/bin/python3" ] && ! python3 -c 'import ensurepip, venv' 2>/dev/null; then
  missing+=(python3-venv)
fi
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]} from Debian"
  if [ "$(id -u)" -eq 0 ]; then apt_get="apt-get"; else apt_get="sudo apt-get"; fi
  export DEBIAN_FRONTEND=noninteractive
  $apt_get update -qq
  $apt_get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
fi

# make the virtual environment
if [ ! -x "$venv/bin/python3" ]; then
  echo "setup: virtual environment in $venv from $(command -v python3) ($(python3 --version))"
  python3 -m venv "$venv"
fi

# install the python packages that the project imports
echo "setup: python packages from requirements.txt"
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
"$venv/bin/python3" -m pip install --quiet -r requirements.txt
"$venv/bin/python3" -c 'import numpy, scipy, matplotlib, gdstk, pytest'

# check the tools that are not packages
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
if [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: the SKY130 PDK is not under $PDK_ROOT" >&2
  exit 1
fi
for tool in ngspice signoff magic netgen; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not installed, so nothing can be signed off" >&2
    exit 1
  fi
done
echo "setup: done"
