#!/usr/bin/env bash
# Cayro SAR logic benches in Icarus
set -euo pipefail

usage="usage: benches/logic/run.sh bench|reset"
case "${1:-}" in
  bench) top=cayro_sar_tb; sources=(benches/logic/cayro_sar_analog.sv benches/logic/cayro_sar_tb.sv); figure=failures ;;
  reset) top=cayro_sar_reset_tb; sources=(benches/logic/cayro_sar_reset_tb.sv); figure=unknown_outputs ;;
  *) echo "$usage" >&2; exit 2 ;;
esac

# Build in the run folder, never in the tree
root="$(pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
mkdir -p "$work"

# Compile the RTL and the bench afresh
echo "Compiling $top in $work"
rm -f "$work/$top.vvp"
iverilog -g2012 -s "$top" -o "$work/$top.vvp" \
  "$root/rtl/cayro_sar_ctrl.sv" "${sources[@]/#/$root/}" 2> "$work/$top.compile.log" || {
  cat "$work/$top.compile.log" >&2
  echo "compilation of $top failed" >&2
  exit 1
}

# Simulate, then insist on the figure
echo "Simulating $top"
cd "$work"
status=0
vvp -n "$top.vvp" > "$top.log" 2>&1 || status=$?
cat "$top.log"
if [ "$status" -ne 0 ]; then
  echo "simulation of $top exited with $status" >&2
  exit 1
fi
if ! grep -Eq "^$figure = [0-9]+$" "$top.log"; then
  echo "simulation of $top printed no $figure figure" >&2
  exit 1
fi
