#!/usr/bin/env bash
# Installs the system packages that the Makefile needs, then runs make with the given targets.
set -euo pipefail
cd "$(dirname "$0")"

missing=()
command -v make >/dev/null || missing+=(make)
command -v patch >/dev/null || missing+=(patch)
command -v git >/dev/null || missing+=(git)
/usr/bin/python3 -c 'import ensurepip, venv' 2>/dev/null || missing+=(python3-venv)
if [ ${#missing[@]} -gt 0 ]; then
  if [ "$(id -u)" != 0 ] || ! command -v apt-get >/dev/null; then
    echo "make.sh: install ${missing[*]} first (needs root and apt-get)" >&2
    exit 1
  fi
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
fi

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=${PDK:-sky130A}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
exec make "$@"
