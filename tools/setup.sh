#!/usr/bin/env bash
# Python packages for the measurement code and its tests; the EDA tools must already be on PATH.
set -euo pipefail
cd "$(dirname "$0")/.."

# PYTHON ENVIRONMENT
# The packages go into .venv, because a distribution's own python3 refuses pip install outside a
# virtual environment. A copy of requirements.txt in .venv marks a finished install, so a second
# run does not call pip.
venv=.venv
if [ ! -x "$venv/bin/python3" ]; then
  python3 -m venv "$venv"
fi
if ! cmp -s requirements.txt "$venv/requirements.txt"; then
  "$venv/bin/python3" -m pip install --quiet --disable-pip-version-check -r requirements.txt
  cp requirements.txt "$venv/requirements.txt"
fi

# TOOLS
missing=0
for tool in ngspice xschem magic iverilog vvp signoff make patch; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; missing=1; }
exit $missing
