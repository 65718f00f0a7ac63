# SAR control timing on the routed layout

proc fail { message } {
  puts stderr "timing: $message"
  exit 1
}

# Load the routed design at one corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Find the gate that forms CMPCLK
# Walk back from the port through the output buffers to the first cell with
# two inputs, one of them carrying CLK.
set pin [get_pins -of_objects [get_nets cmpclk] -filter "direction==output"]
for {set depth 0} {$depth < 8} {incr depth} {
  set gate [get_cells -of_objects $pin]
  set inputs [get_pins -of_objects $gate -filter "direction==input"]
  if {[llength $inputs] > 1} break
  set pin [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction==output"]
}
set clock_pins {}
set enable_pins {}
foreach input $inputs {
  if {[get_property $input clocks] ne ""} {
    lappend clock_pins $input
  } else {
    lappend enable_pins $input
  }
}
if {[llength $inputs] != 2 || [llength $clock_pins] != 1} {
  fail "no two-input gate with one clock input drives cmpclk"
}
puts "timing: cmpclk gate [get_full_name $gate] ([get_property $gate ref_name])"

# Check the strobe gate's enable
# OpenSTA infers no gating check on a gate with an inverted input (nor2b), so
# a data check asks that BITPHASE change only after CLK has risen at the gate.
# A data check is zero-cycle, so the multicycle moves its hold reference to the
# edge that launches the enable.
set_data_check -rise_from $clock_pins -to $enable_pins -hold 0
set_multicycle_path -setup 2 -to $enable_pins

# Report paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -to $enable_pins -format full_clock_expanded

# Print the figures
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  fail "no constrained path"
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
if {[info exists ::env(TIMING_POWER)]} {
  report_power > $::env(TIMING_POWER)
}
