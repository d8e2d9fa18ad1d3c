#!/usr/bin/env bash
# The kit's stock OpenROAD flow (ORFS, ihp-sg13g2) on the March C- engine, and its figures.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}
work=${work:-$root/build/flow}
platform=$flow_home/platforms/ihp-sg13g2

fail() { echo "flow: $*" >&2; exit 1; }

[ -f "$flow_home/Makefile" ] || fail "no ORFS Makefile under $flow_home"
command -v openroad >/dev/null || fail "openroad missing"
command -v yosys >/dev/null || fail "yosys missing"
rm -rf "$work" && mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)  # WORK_HOME is read from inside it
cd "$work" || fail "cannot enter $work"
start=$(date +%s)

# the flow, run in the working copy (WORK_HOME), never in FLOW_HOME
orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      BIST_ROOT="$root" WORK_HOME="$work")
res=$work/results/ihp-sg13g2/arow_bist/base
"${orfs[@]}" finish > flow.log 2>&1 || { tail -30 flow.log >&2; fail "ORFS stopped (see $work/flow.log)"; }
# density fill (flow/fill.py) into the final GDS, which the DRC then reads; the unfilled one kept
command -v klayout >/dev/null || fail "klayout missing"
mv "$res/6_final.gds" "$res/6_final_unfilled.gds" || fail "no 6_final.gds"
klayout -zz -r "$root/flow/fill.py" -rd in_gds="$res/6_final_unfilled.gds" \
  -rd out_gds="$res/6_final.gds" > fill.log 2>&1 || { tail -5 fill.log >&2; fail "fill stopped (see $work/fill.log)"; }
sum=$(md5sum < "$res/6_final.gds")
# the drc target streams the GDS again (its merge step depends on a phony target): -o keeps
# the filled one, and the sum shows that the DRC read it
"${orfs[@]}" -o "$res/6_final.gds" drc >> flow.log 2>&1 || { tail -30 flow.log >&2; fail "ORFS drc stopped"; }
[ "$(md5sum < "$res/6_final.gds")" = "$sum" ] || fail "the DRC did not read the filled GDS"
echo "flow_minutes = $(awk -v s=$(( $(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }')"

logs=$work/logs/ihp-sg13g2/arow_bist/base
reps=$work/reports/ihp-sg13g2/arow_bist/base

# routing DRC: the detailed router's last count
drt=$(grep -h "Number of violations" "$logs"/5_2_route.log 2>/dev/null | tail -1 | grep -oE '[0-9]+' | tail -1)
[ -n "$drt" ] || fail "no routing violation count in 5_2_route.log"
# antenna: nets the final check still finds
ant=$(grep -h "ANT-0002" "$logs"/5_2_route.log 2>/dev/null | tail -1 | grep -oE 'Found [0-9]+' | grep -oE '[0-9]+')
[ -n "$ant" ] || fail "no antenna count (ANT-0002) in 5_2_route.log"
# KLayout DRC of the final GDS (the platform's deck)
kdrc=$(cat "$reps/6_drc_count.rpt" 2>/dev/null | tr -d ' \n')
[[ "$kdrc" =~ ^[0-9]+$ ]] || fail "no KLayout DRC count in 6_drc_count.rpt"
echo "route_drc = $drt"
echo "antenna_nets = $ant"
echo "klayout_drc = $kdrc"
echo "violations = $(( drt + ant + kdrc ))"

# slack at each corner, one Liberty loaded at a time
for corner in slow fast; do
  lib=$platform/lib/sg13g2_stdcell_${corner}_$([ $corner = slow ] && echo 1p08V_125C || echo 1p32V_m40C).lib
  STA_ODB=$res/6_final.odb STA_SPEF=$res/6_final.spef STA_SDC=$root/flow/arow_bist.sdc STA_LIB=$lib \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
    || fail "OpenSTA at $corner stopped (see $work/sta_$corner.log)"
  s=$(sed -n 's/^setup_slack_ns = //p' "sta_$corner.log")
  h=$(sed -n 's/^hold_slack_ns = //p' "sta_$corner.log")
  [[ "$s" =~ ^-?[0-9.]+$ && "$h" =~ ^-?[0-9.]+$ ]] || fail "no slack read at $corner"
  echo "setup_slack_${corner}_ns = $s"
  echo "hold_slack_${corner}_ns = $h"
  echo "slack_${corner}_ns = $(awk -v a="$s" -v b="$h" 'BEGIN { printf "%.4f", (a < b ? a : b) }')"
done
