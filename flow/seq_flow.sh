#!/usr/bin/env bash
# Maytrip sequencer: stock OpenROAD flow, then timing at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/seqflow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/maytrip_seq/base
reports=$work/reports/ihp-sg13g2/maytrip_seq/base
logs=$work/logs/ihp-sg13g2/maytrip_seq/base

fail() { echo "seqflow: $*" >&2; exit 1; }

for tool in make openroad sta yosys python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -d "$platform" ] || fail "platform folder $platform missing"

# Run the stock flow
rm -rf "$work"
mkdir -p "$work/sta"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" MAYTRIP_ROOT="$root" \
        WORK_HOME="$root/$work" \
        OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
        YOSYS_EXE="$(command -v yosys)" \
        finish) >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "flow failed; log in $work/flow.log"
fi
echo "flow finished in $(( $(date +%s) - start )) s" >"$work/flow_time.txt"

for file in 6_final.odb 6_final.v; do
  [ -s "$results/$file" ] || fail "flow wrote no $file"
done

# The clock gate must come through as the kit's cell
grep -Eq '^\s*sg13g2_lgcp_1\s+eval_gate\b' "$results/6_final.v" \
  || fail "eval_gate is no longer an sg13g2_lgcp_1 in the routed netlist"

# Extract and time, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.11 ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.89 ;;
  esac
  SEQ_ODB=$results/6_final.odb SEQ_RULES=$platform/rcx_patterns.rules \
  SEQ_RC_FACTOR=$rc SEQ_SPEF=$work/sta/$corner.spef \
    openroad -no_init -threads 2 -exit flow/seq_extract.tcl \
    >"$work/sta/${corner}_extract.log" 2>&1 \
    || fail "extraction at $corner failed; log in $work/sta/${corner}_extract.log"
  SEQ_CORNER=$corner SEQ_LIB=$lib SEQ_NETLIST=$results/6_final.v \
  SEQ_SPEF=$work/sta/$corner.spef SEQ_SDC=flow/maytrip_seq.sdc \
    sta -no_init -no_splash -threads 1 -exit flow/seq_sta.tcl \
    >"$work/sta/$corner.log" 2>&1 \
    || fail "timing at $corner failed; log in $work/sta/$corner.log"
done

# Figures: worst over both corners, and the router's count
python3 flow/seq_report.py \
  --sta "$work/sta/slow.log" "$work/sta/fast.log" \
  --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt"
