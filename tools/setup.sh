#!/usr/bin/env bash
# puncap set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# install the system packages that are missing
missing=()
for tool in make patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]} from Debian"
  if [ "$(id -u)" -eq 0 ]; then apt_get="apt-get"; else apt_get="sudo apt-get"; fi
  export DEBIAN_FRONTEND=noninteractive
  $apt_get update -qq
  $apt_get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
fi

# install the python packages that the project imports
echo "setup: python packages from requirements.txt"
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
python3 -m pip install --quiet --root-user-action=ignore -r requirements.txt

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
