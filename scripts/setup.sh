#!/usr/bin/env bash
# Set up coral-lift on a fresh machine: the project venv (.venv, Python 3.11) and a check
# that the kit and tools are here.  Idempotent.
set -euo pipefail
cd "$(dirname "$0")/.."
py=${PYTHON311:-python3}
if ! "$py" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null; then
  for cand in python3.11 "$(pyenv root 2>/dev/null)"/versions/3.11*/bin/python3; do
    if command -v "$cand" >/dev/null 2>&1; then py=$cand; break; fi
  done
fi
if [ ! -x .venv/bin/python ]; then
  echo "[setup] creating .venv with $("$py" --version)"
  "$py" -m venv .venv
fi
if ! .venv/bin/python -c 'import klayout.db, gdstk, numpy, pytest, xdist, liberty, jinja2, yaml, matplotlib' 2>/dev/null; then
  echo "[setup] installing requirements.txt"
  .venv/bin/pip install -q --upgrade pip
  .venv/bin/pip install -q -r requirements.txt
fi
missing=""
for t in ngspice magic iverilog vvp openroad sta yosys; do
  command -v "$t" >/dev/null 2>&1 || missing="$missing $t"
done
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.tech" ] || missing="$missing ihp-sg13g2-kit(PDK_ROOT)"
[ -n "${PYTHON_EXE:-}" ] || missing="$missing PYTHON_EXE"
[ -d "${FLOW_HOME:-/nonexistent}/platforms/ihp-sg13g2" ] || missing="$missing OpenROAD-flow-scripts(FLOW_HOME)"
if [ -n "$missing" ]; then
  echo "nokit: missing:$missing" >&2
  exit 3
fi
echo "[setup] ok: venv ready, kit at $PDK_ROOT/ihp-sg13g2"
