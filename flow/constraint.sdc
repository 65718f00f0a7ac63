# Cayro SAR control constraints

current_design cayro_sar_ctrl

# Clock
create_clock -name clk -period 1000 [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# CLK, PD and RST_N come from the bench with 1 ns edges, CMP from the
# comparator's output inverter, close to an inv_1.
set_input_transition 1.0 [get_ports {clk pd rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_load 0.03 [get_ports {rstsw track toprst cmpclk therm[*] lsb[*]}]
set_load 0.05 [get_ports {d[*] done}]

# Comparator strobe
# CMPCLK is CLK inverted and gated, forwarded to the comparator, so the
# comparator's decision counts from that pin. The port takes no output delay
# of its own, because it is this clock's source.
create_generated_clock -name cmpclk -source [get_ports clk] -divide_by 1 -invert [get_ports cmpclk]

# Comparator decision
# The SR latch changes only after a strobe, and decides within 400 ns of it.
set_input_delay -clock cmpclk -max 400 [get_ports cmp]
set_input_delay -clock cmpclk -min 0 [get_ports cmp]

# Array controls
# Each output leaves the array half of the half cycle to settle before the
# next strobe (posedge launch) or before the next trial (TRACK, negedge launch).
set array_outputs [get_ports {rstsw toprst therm[*] lsb[*]}]
set_output_delay -clock clk -clock_fall -max 250 $array_outputs
set_output_delay -clock clk -clock_fall -min 0 $array_outputs
set_output_delay -clock clk -max 250 [get_ports track]
set_output_delay -clock clk -min 0 [get_ports track]

# Result
# The tag's logic reads D and DONE on a later rising edge of CLK.
set_output_delay -clock clk -max 500 [get_ports {d[*] done}]
set_output_delay -clock clk -min 0 [get_ports {d[*] done}]

# Asynchronous inputs
# PD enters a two-flop synchroniser. Every register's next state equals its
# reset value while the synchronised PD is high, so RST_N may be released at
# any phase of CLK. Both keep a bound on their wiring and lose the hold check.
set_input_delay -clock clk 0 [get_ports {pd rst_n}]
set_max_delay -ignore_clock_latency -from [get_ports {pd rst_n}] 20
set_false_path -hold -from [get_ports {pd rst_n}]
