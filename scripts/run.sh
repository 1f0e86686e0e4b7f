#!/usr/bin/env bash
# Maytrip whole circuit at the typical corner
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh

# Build netlists and the sequencer, then run the system bench
make fresh-netlists rtl
signoff sim signoff/maytrip.toml system --corner tt
