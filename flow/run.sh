#!/bin/sh
# Cayro SAR control through the stock flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
reports=$work/reports/sky130hd/cayro_sar_ctrl/base
results=$work/results/sky130hd/cayro_sar_ctrl/base
logs=$work/logs/sky130hd/cayro_sar_ctrl/base

fail() {
  echo "flow: $1" >&2
  exit 1
}

# Start from an empty work area
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow to the final GDS
echo "flow: RTL to GDS in $work"
if ! make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  fail "the stock flow failed, see $work/flow.log"
fi
test -f "$results/6_final.gds" || fail "no 6_final.gds"

# Count routing violations
# DRC comes from the detailed router's report after its last iteration
# (5_route_drc.rpt, one "violation type" entry each), antennas from the
# check_antennas run that closes the route step (drt_antennas.log, with its
# count in 5_2_route.log). Fill cells and the final report change no wiring.
test -f "$reports/5_route_drc.rpt" || fail "no 5_route_drc.rpt"
test -f "$reports/drt_antennas.log" || fail "no drt_antennas.log"
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations\./\1/p' \
  "$logs/5_2_route.log" | tail -n 1)
test -n "$antenna" || fail "no antenna count in 5_2_route.log"
if [ "$antenna" -eq 0 ] && [ -s "$reports/drt_antennas.log" ]; then
  fail "drt_antennas.log lists nets against a count of 0"
fi
echo "flow: $drc DRC and $antenna antenna violations"

# Time the routed layout at one corner a session
# Each run loads one Liberty view with the flow's extracted parasitics and
# the constraints above, derate included.
time_corner() {
  name=$1
  view=$2
  echo "flow: timing at $name ($view)"
  if ! TIMING_LIBERTY="$liberty/sky130_fd_sc_hd__$view.lib" TIMING_RESULTS="$results" \
      TIMING_SDC="$root/flow/constraint.sdc" TIMING_POWER="$work/power_$name.rpt" \
      openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" \
      > "$work/timing_$name.log" 2>&1; then
    tail -n 20 "$work/timing_$name.log"
    fail "timing at $name failed, see $work/timing_$name.log"
  fi
}

read_slack() {
  setup=$(sed -n 's/^setup_slack_ns = \(-*[0-9.][0-9.]*\)$/\1/p' "$work/timing_$1.log")
  hold=$(sed -n 's/^hold_slack_ns = \(-*[0-9.][0-9.]*\)$/\1/p' "$work/timing_$1.log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in timing_$1.log"
  echo "flow: $1 setup slack $setup ns, hold slack $hold ns" >&2
  awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f\n", (s < h) ? s : h }'
}

time_corner slow ss_n40C_1v60
time_corner fast ff_100C_1v95
time_corner typical tt_025C_1v80
slack_slow=$(read_slack slow)
slack_fast=$(read_slack fast)

# Read the typical power
power=$(awk '$1 == "Total" && NF == 6 { print $5 * 1e6 }' "$work/power_typical.rpt")
[ -n "$power" ] || fail "no total in power_typical.rpt"

echo "violations = $((drc + antenna))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "power_uw = $power"
