#!/usr/bin/env bash
# Maytrip whole circuit at the typical corner
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh
start=$(date +%s)

# Own run folder, apart from signoff run's
out=build/run/system

# Build what the system bench simulates
echo "run: netlisting the schematics (make fresh-netlists)"
make fresh-netlists wlboost-loaded
echo "run: compiling the sequencer for d_cosim (make rtl)"
make rtl
echo "run: drawing the detector core into build/gds (make layout)"
make layout
echo "run: drawing the boost stage into build/gds (make layout-wlboost)"
make layout-wlboost

# Whole circuit through the rail profile
echo "run: system bench at tt into $out (about 10 minutes on one core)"
mkdir -p build/run
status=0
signoff sim signoff/maytrip.toml system --corner tt --samples 0 -j 1 --out "$out" \
    2>&1 | tee build/run/system.log || status=1

# Where the run is and its figures
echo "run: run folder $out, bench log under $out/spec/system/tt"
figures=$(grep '^system tt:' build/run/system.log || true)
if [ -n "$figures" ]; then
    echo "run: figures"
    echo "${figures#system tt: }" | sed -e 's/, */\n/g' | sed 's/^/    /'
else
    echo "run: the system bench printed no figures"
    status=1
fi

# Rows that the run judged
if ! grep -q '^row ' build/run/system.log; then
    echo "run: signoff judged no row"
    status=1
elif grep '^row ' build/run/system.log | grep -v '^row [^,]*, met'; then
    echo "run: the rows above are not met"
    status=1
fi
echo "run: finished in $(( $(date +%s) - start )) s"
exit $status
