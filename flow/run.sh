#!/usr/bin/env bash
# OpenROAD flow of the TUNE register on sky130hd, then its timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools and kit
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit's root}"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# ORFS's helper scripts run python3 from PATH and need PyYAML, which a project venv ahead on
# PATH lacks: put the flow's own Python first.
python_exe=${PYTHON_EXE:-/usr/bin/python3}
export PYTHON_EXE=$python_exe
export PATH="$(dirname "$python_exe"):$PATH"
python3 -c 'import yaml' 2>/dev/null || fail "python3 on PATH ($(command -v python3)) has no yaml module for ORFS"

cores=${NUM_CORES:-2}

# Under the sign-off the flow works inside the bench's own run folder; make flow uses build/flow.
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
  work=$root/build/flow
fi
platform=sky130hd
design=unaband_tune
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Flow
# Every run starts from an empty work folder, so no figure comes from an earlier run.
rm -rf "$work"
mkdir -p "$work/home"

# KLayout keeps its settings under HOME. The flow gets a folder of its own, so that an empty HOME
# works and no user's settings reach the layout.
export HOME=$work/home

start=$(date +%s)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")
if ! "${orfs[@]}" finish drc >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed: $work/flow.log"
fi
echo "flow: finished in $(($(date +%s) - start)) s, log $work/flow.log" >&2

# Timing, one corner a session
# The parasitics are OpenRCX's extraction of the routed layout, 6_final.spef, which the flow's
# final report writes with the platform's one rule set.
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "$results/$file is missing"
done

number='^-?[0-9]+(\.[0-9]+)?$'
worst=""
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/timing_$corner.log
  if ! UNABAND_LIB=$lib UNABAND_ODB=$results/6_final.odb UNABAND_SPEF=$results/6_final.spef \
    UNABAND_SDC=$root/flow/constraint.sdc UNABAND_REPORT=$work/timing_$corner.rpt \
    openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/timing.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at the $corner corner failed: $log"
  fi
  grep -E '^\[ERROR' "$log" >&2 && fail "timing at the $corner corner reported errors: $log"

  for check in setup hold; do
    slack=$(awk -v key="${check}_slack_ns" '$1 == "unaband" && $2 == key { print $3 }' "$log")
    [[ $slack =~ $number ]] || fail "no $check slack at the $corner corner in $log"
    # OpenSTA reports a huge slack where no path is constrained.
    awk -v s="$slack" 'BEGIN { exit !(s > -1e6 && s < 1e6) }' ||
      fail "$check slack at the $corner corner is $slack: no constrained path"
    echo "flow: $corner $check slack $slack ns" >&2
    if [[ -z $worst ]] || awk -v s="$slack" -v w="$worst" 'BEGIN { exit !(s < w) }'; then
      worst=$slack
    fi
  done
done
awk '$1 == "unaband" && ($2 == "cells" || $2 == "die_um") { $1 = "flow:"; print }' \
  "$work/timing_slow.log" >&2

# Violations
# Detailed routing's DRC report lists each violation under a "violation type:" line; its log's
# last count must agree. The antenna check after routing and KLayout's DRC of the GDS add theirs.
route_drc=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
klayout_drc=$reports/6_drc.lyrdb
for file in "$route_drc" "$route_log" "$reports/drt_antennas.log" "$klayout_drc"; do
  [[ -f $file ]] || fail "$file is missing"
done

route=$(grep -c '^ *violation type:' "$route_drc" || true)
route_last=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[[ -n $route_last ]] || fail "no violation count from detailed routing in $route_log"
((route == route_last)) || fail "$route_drc lists $route violations, $route_log counts $route_last"

antenna=$(sed -n 's/.*\[INFO ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$route_log" | tail -n 1)
[[ -n $antenna ]] || fail "no antenna check after routing in $route_log"

grep -q '</report-database>' "$klayout_drc" || fail "$klayout_drc is not a complete report"
grep -Eq '^ *<items>|^ *<items/>' "$klayout_drc" || fail "$klayout_drc has no item list"
drc=$(grep -c '^ *<item>' "$klayout_drc" || true)

echo "flow: violations: routing $route, antenna nets $antenna, KLayout DRC $drc" >&2

echo "slack_ns = $worst"
echo "violations = $((route + antenna + drc))"
