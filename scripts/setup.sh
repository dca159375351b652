#!/usr/bin/env bash
# Idempotent set-up on a fresh machine: apt packages for missing tools, then the venv.
# Called by every make target that needs tools; does nothing when all is in place.
set -euo pipefail
cd "$(dirname "$0")/.."

need_apt=()
command -v ngspice >/dev/null || need_apt+=(ngspice)
command -v netgen >/dev/null || need_apt+=(netgen-lvs)
command -v klayout >/dev/null || need_apt+=(klayout)
command -v git >/dev/null || need_apt+=(git)
command -v make >/dev/null || need_apt+=(make)
py=""
for c in python3.11 python3; do
  if command -v "$c" >/dev/null && "$c" -c 'import sys; sys.exit(0 if sys.version_info >= (3, 10) else 1)' 2>/dev/null; then py=$c; break; fi
done
[ -n "$py" ] || need_apt+=(python3 python3-venv)
if [ -n "$py" ] && ! "$py" -c 'import venv, ensurepip' 2>/dev/null; then need_apt+=(python3-venv); fi
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "setup: installing apt packages: ${need_apt[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${need_apt[@]}"
  [ -n "$py" ] || py=python3
fi
# Magic has no Debian 13 package: it must be on PATH (the chip machine image ships it).
command -v magic >/dev/null || { echo "setup: magic (8.3) is not on PATH and has no Debian package; install it from source" >&2; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "${PDK_ROOT}/${PDK:-sky130A}/libs.tech" ]; then
  echo "nokit: kit '${PDK:-sky130A}' not found under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1
fi

stamp=.venv/.installed
if [ ! -f "$stamp" ] || ! cmp -s requirements.txt "$stamp"; then
  echo "setup: building .venv with $py"
  [ -x .venv/bin/python ] || "$py" -m venv .venv
  .venv/bin/python -m pip install -q --upgrade pip
  .venv/bin/python -m pip install -q -r requirements.txt
  cp requirements.txt "$stamp"
fi
