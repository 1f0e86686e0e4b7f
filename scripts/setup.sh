#!/usr/bin/env bash
# Maytrip set-up
# Sourced by run.sh, test.sh and .ci/run: installs the system packages
# that the project runs and checks the tools and kit that the machine
# provides.

if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then
    export HOME=$(mktemp -d)
fi

# Install system packages
echo "setup: checking system packages"
missing=""
for package in make patch python3 coreutils findutils sed grep git; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "setup: installing$missing"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# Check tools and kit
for tool in ngspice xschem iverilog yosys klayout magic netgen signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed"; exit 1; }
done
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no IHP SG13G2 kit under $PDK_ROOT"; exit 1; }
"${PYTHON_EXE:-false}" -c "import klayout.db" 2>/dev/null || { echo "setup: PYTHON_EXE names no Python with the klayout module"; exit 1; }
echo "setup: done"
