#!/usr/bin/env bash
set -euo pipefail
export TMPDIR=/tmp

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS AND KIT
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the stock flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib ]] || fail "PDK_ROOT holds no sky130_fd_sc_hd Liberty"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# WORK AREA
work=$(realpath -m "${FLOW_WORK:-build/flow}")
design=topqcal_logic
platform=sky130hd
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base

# Stale results would let a failed step pass on an older layout, so every run starts empty.
rm -rf "$results" "$logs" "$reports" "$work/objects/$platform/$design/base"
mkdir -p "$work"

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
  TOPQCAL_ROOT="$root" NUM_CORES="${FLOW_CORES:-2}")

# SYNTHESIS TO DETAILED ROUTE
"${flow[@]}" finish >"$work/flow.log" 2>&1 || fail "the stock flow stopped, see $work/flow.log"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

corner_liberty() {
  "${flow[@]}" -s "print-$1" | sed -n "s/^$1: *//p"
}
slow_lib=$(corner_liberty SLOW_LIB_FILES)
fast_lib=$(corner_liberty FAST_LIB_FILES)
[[ -f $slow_lib && -f $fast_lib ]] || fail "the slow and fast Liberty of the configuration are missing"

number='^-?[0-9]+(\.[0-9]+)?$'
count='^[0-9]+$'

# Pick one "flow_result NAME VALUE" line out of a report log
pick() {
  local value
  value=$(awk -v name="$2" '$1 == "flow_result" && $2 == name { print $3 }' "$1")
  [[ $(wc -l <<<"$value") == 1 && $value =~ $number ]] || fail "no $2 figure in $1"
  echo "$value"
}

report() {
  local step=$1 liberty=${2:-} log=$work/report_$1.log
  FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc REPORT_STEP=$step REPORT_LIBERTY=$liberty \
    openroad -exit -no_init -threads 2 "$root/flow/report.tcl" >"$log" 2>&1 ||
    fail "the $step report failed, see $log"
  echo "$log"
}

# ROUTE CHECKS
route_metrics=$logs/5_2_route.json
[[ -s $route_metrics && -f $reports/5_route_drc.rpt ]] || fail "the detailed route left no metrics or DRC report"
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$route_metrics") || fail "no DRC count in $route_metrics"
[[ $drc =~ $count ]] || fail "DRC count '$drc' is not a count"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[[ $listed == "$drc" ]] || fail "the DRC report lists $listed violations against $drc in the metrics"

route_log=$(report route)
antennas=$(pick "$route_log" antennas)
[[ $antennas =~ $count ]] || fail "antenna count '$antennas' is not a count"
echo "routing: $drc DRC violations after detailed route, $antennas antenna violations from check_antennas"
echo "violations = $((drc + antennas))"

# TIMING PER CORNER
for corner in slow fast; do
  liberty=${corner}_lib
  log=$(report "$corner" "${!liberty}")
  setup=$(pick "$log" setup)
  hold=$(pick "$log" hold)
  worst=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')
  echo "$corner corner: $(basename "${!liberty}") with 5% derate, worst setup $setup ns, worst hold $hold ns"
  echo "slack_${corner}_ns = $worst"
done

# SIZE
cells=$(pick "$route_log" logic_cells)
taps=$(pick "$route_log" tap_cells)
core=$(pick "$route_log" core_area_um2)
echo "size: $cells cells besides $taps tap cells and the fillers, core of $core um^2"
