#!/usr/bin/env bash
# Maytrip tests and sign-off
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh
start=$(date +%s)

# Build from source
echo "test: building netlists, sequencer, device tables and the drawn core"
make fresh-netlists wlboost-loaded rtl devices layout layout-wlboost layout-rules

# Project tests and each sign-off configuration, side by side
# Each writes its own log, printed below in this order; the sign-off of
# signoff/maytrip.toml, the longest, streams its output here as well.
logs=build/test-logs
rm -rf "$logs"
mkdir -p "$logs"
declare -A job
echo "test: make test, in the background (log $logs/make-test.log)"
make test >"$logs/make-test.log" 2>&1 &
job[make-test]=$!
configs=()
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    configs+=("$config")
done
for config in "${configs[@]}"; do
    name=$(basename "$config" .toml)
    [ "$name" = maytrip ] && continue
    echo "test: signoff run $config, in the background (log $logs/$name.log)"
    signoff run "$config" >"$logs/$name.log" 2>&1 &
    job[$name]=$!
done
status=0
echo "test: signoff run signoff/maytrip.toml"
signoff run signoff/maytrip.toml 2>&1 | tee "$logs/maytrip.log" || status=1

# Wait for the rest and print their logs
for name in make-test "${!job[@]}"; do
    [ -n "${job[$name]:-}" ] || continue
    code=0
    wait "${job[$name]}" || code=$?
    unset "job[$name]"
    echo "test: log of $name (exit $code)"
    cat "$logs/$name.log"
    [ "$code" -eq 0 ] || status=1
done

echo "test: open items in signoff/pending"
cat signoff/pending
echo "test: finished in $(( $(date +%s) - start )) s"
exit $status
