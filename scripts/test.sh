#!/usr/bin/env bash
# Maytrip tests and sign-off
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh
start=$(date +%s)

# Build from source and run the project's tests
echo "test: make test"
make test

# Sign off each configuration
status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    echo "test: signoff run $config"
    signoff run "$config" || status=1
done

echo "test: open items in signoff/pending"
cat signoff/pending
echo "test: finished in $(( $(date +%s) - start )) s"
exit $status
