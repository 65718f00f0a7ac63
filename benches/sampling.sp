Capacitor DAC sampled capacitance

* Load the array with the comparator
x1 vdd 0 track toprst vout refp refn vrefa top
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code
+ code code code code code cayro_capdac
x2 vdd 0 clkc top vrefac toprst out ibp cayro_comparator

* Bias the preamplifier through a kit diode, as the amplifier's W 4 L 2 diode does
xdiode ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iib ibp 0 1u

* Drive supplies and references. The array's VREFA has a source of its own,
* so that its current is the charge through the two top-plate resets.
vdd vdd 0 {vdd}
vrefa vrefa_s 0 0.6
rrefa vrefa_s vrefa 100
vrefac vrefac_s 0 0.6
rrefac vrefac_s vrefac 100
vrefp refp_s 0 0.85
rrefp refp_s refp 100
vrefn refn_s 0 0.35
rrefn refn_s refn 100

* Hold the controls in tracking with code zero
vtrack track_s 0 {vdd}
rtrack track_s track 50
vtoprst toprst_s 0 {vdd}
rtoprst toprst_s toprst 50
vcode code_s 0 0
rcode code_s code 50
vclkc clkc_s 0 0
rclkc clkc_s clkc 50

* Step the amplifier output by 100 mV around VREFA
vvout vout_s 0 pwl(0 0.55 2u 0.55 2.001u 0.65)
rvout vout_s vout 100

.control
set num_threads=1
save v(vout) v(top) v(vrefa) i(vvout) i(vrefa)
echo "sampling: 100 mV step on VOUT, array tracking"
tran 1n 4u

* Measure the charge from VOUT and through the top-plate resets
meas tran v_before find v(vout) at=1.9u
meas tran v_after find v(vout) at=3.9u
meas tran q_vout integ i(vvout) from=1.9u to=3.9u
meas tran q_reset integ i(vrefa) from=1.9u to=3.9u
let c_sampled_ff = -1e15 * q_vout / (v_after - v_before)
let c_reset_ff = 1e15 * q_reset / (v_after - v_before)

* Check that TOP stays within the rails and settles
meas tran top_max_v max v(top)
meas tran top_min_v min v(top)
meas tran top_settled_v find v(top) at=3.9u
let top_error_mv = 1e3 * (top_settled_v - v(vrefa)[length(v(vrefa)) - 1])

print c_sampled_ff c_reset_ff top_max_v top_min_v top_error_mv
.endc
.end
