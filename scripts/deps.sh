#!/usr/bin/env bash
# Set-up on a fresh machine: installs what posring's builds, benches and tests call, and checks that the
# design tools are there. Safe to run again.
set -euo pipefail
missing=()
for tool in ngspice verilator iverilog signoff make g++ python3; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  # Debian's packages where the tool has one; signoff is the machine's own sign-off command.
  if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    for tool in "${missing[@]}"; do
      case "$tool" in
        make|g++) apt-get install -y -qq "$tool" ;;
        iverilog) apt-get install -y -qq iverilog ;;
        verilator) apt-get install -y -qq verilator ;;
        ngspice) apt-get install -y -qq ngspice ;;
      esac
    done
  fi
  for tool in "${missing[@]}"; do
    command -v "$tool" >/dev/null 2>&1 || { echo "deps: $tool is missing and could not be installed" >&2; exit 1; }
  done
fi
python3 -c 'import numpy' 2>/dev/null || python3 -m pip install --quiet numpy
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "deps: PDK_ROOT has no sky130A" >&2; exit 1; }
