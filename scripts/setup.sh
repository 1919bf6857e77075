#!/usr/bin/env bash
# Tools and packages for the build and tests
set -euo pipefail

missing=0
for tool in make xschem ngspice signoff python3; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: missing tool: $tool" >&2
    missing=1
  fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: missing kit: sky130A under PDK_ROOT (${PDK_ROOT:-unset})" >&2
  missing=1
fi
[ "$missing" -eq 0 ] || exit 1

if ! python3 -m pytest --version >/dev/null 2>&1; then
  echo "setup: installing pytest"
  python3 -m pip install --quiet --disable-pip-version-check pytest
fi
echo "setup: tools, kit and test packages present"
