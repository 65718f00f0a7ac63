Cayro ADC alone, stepped input

* The converter repeats every 32 cycles while PD stays low. The input steps
* 16 us before each hold, inside the tracking window, and visits both sides of
* the major carries, the MSB-unit carries (31/32 and so on) and the carries
* inside the LSB half. The inputs come in two halves, chosen by the parameter
* half (1 or 2) that the row sets, so that the runs go side by side; the last
* input of each half repeats its first. Set 3 holds the history cases: four
* inputs 0.2 LSB from the major carry and from MSB-unit carries, each converted
* once after an input far below and once after one far above (inputs 2 and 4,
* 6 and 8, 10 and 12, 14 and 16).
.param t_release=5u t_first_hold={t_release + 40.5u} inputs=17
.param t_stop={t_first_hold + 32u*(inputs - 1) + 12u}
.func t_step(k) {t_first_hold + 32u*k - 16u}
.func level(code) {0.6 + (code + 0.5 - 512)*0.5/1024}
.func pick(one, two, three) {half < 1.5 ? one : (half < 2.5 ? two : three)}
.csparam t_release={t_release}
.csparam inputs={inputs}
.csparam t_stop={t_stop}
.csparam half={half}
.include spice/cayro_sar.spice
.include benches/bench_sources.spice
.include benches/strobe_steps.spice
* The logic library sits in the build; its outputs change 1 ns after an input
.model cayro_sar_logic d_cosim simulation="$ROOT/build/cosim/cayro_sar_cosim.so" delay=1n

* Input, each level at the middle of its code, or 0.2 LSB from a carry in set 3
vinput input_source 0 pwl(
+ 0 {level(pick(64, 32, 20))}
+ {t_step(1)} {level(pick(64, 32, 20))} {t_step(1) + 100n} {level(pick(707, 1019, 511.3))}
+ {t_step(2)} {level(pick(707, 1019, 511.3))} {t_step(2) + 100n} {level(pick(639, 63, 1000))}
+ {t_step(3)} {level(pick(639, 63, 1000))} {t_step(3) + 100n} {level(pick(159, 708, 511.3))}
+ {t_step(4)} {level(pick(159, 708, 511.3))} {t_step(4) + 100n} {level(pick(4, 255, 20))}
+ {t_step(5)} {level(pick(4, 255, 20))} {t_step(5) + 100n} {level(pick(256, 833, 511.7))}
+ {t_step(6)} {level(pick(256, 833, 511.7))} {t_step(6) + 100n} {level(pick(768, 511, 1000))}
+ {t_step(7)} {level(pick(768, 511, 1000))} {t_step(7) + 100n} {level(pick(512, 448, 511.7))}
+ {t_step(8)} {level(pick(512, 448, 511.7))} {t_step(8) + 100n} {level(pick(551, 271, 20))}
+ {t_step(9)} {level(pick(551, 271, 20))} {t_step(9) + 100n} {level(pick(272, 992, 479.3))}
+ {t_step(10)} {level(pick(272, 992, 479.3))} {t_step(10) + 100n} {level(pick(384, 160, 1000))}
+ {t_step(11)} {level(pick(384, 160, 1000))} {t_step(11) + 100n} {level(pick(383, 767, 479.3))}
+ {t_step(12)} {level(pick(383, 767, 479.3))} {t_step(12) + 100n} {level(pick(552, 896, 20))}
+ {t_step(13)} {level(pick(552, 896, 20))} {t_step(13) + 100n} {level(pick(895, 991, 799.7))}
+ {t_step(14)} {level(pick(895, 991, 799.7))} {t_step(14) + 100n} {level(pick(834, 640, 1000))}
+ {t_step(15)} {level(pick(834, 640, 1000))} {t_step(15) + 100n} {level(pick(31, 127, 799.7))}
+ {t_step(16)} {level(pick(31, 127, 799.7))} {t_step(16) + 100n} {level(pick(64, 32, 20))}
+ )
* The resistor stands for the amplifier's closed-loop output impedance
rinput input_source VOUT 1k
C_wvout VOUT 0 30f

* Bias the comparator's preamplifier from the bias bank, through kit diodes standing
* for the amplifier's W 4 L 2 bias diode and the V-to-I amplifier's input
xbias VDD 0 PD ibp ib_vi cayro_bias
xdiode ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_vi ib_vi ib_vi VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut VDD 0 VOUT REFP REFN VREFA ibp CLK RST_N PD RSTSW
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE cayro_sar
C_wrstsw RSTSW 0 30f
cload_d9 D9 0 20f
cload_d8 D8 0 20f
cload_d7 D7 0 20f
cload_d6 D6 0 20f
cload_d5 D5 0 20f
cload_d4 D4 0 20f
cload_d3 D3 0 20f
cload_d2 D2 0 20f
cload_d1 D1 0 20f
cload_d0 D0 0 20f
cload_done DONE 0 20f

.save v(PD) v(VOUT) v(xdut.toprst) v(xdut.cmpclk) v(xdut.top) v(xdut.xcomparator.inn) v(DONE) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(VREFA) v(REFP) v(REFN)
* KLU solves these long transients about a quarter faster than the default solver
.options klu
.control
set num_threads=1
* The logic's d_cosim makes ngspice lower trtol from 7 to 1 for the whole
* circuit. Its default of 7 takes about a fifth less time here; it moves
* 3 of the 153 codes of the corner runs by one LSB (see doc/design_notes.md,
* Run time)
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
* The strobe breakpoints hold the step short where the latch decides, and the
* clock edges bound it elsewhere, so a 200 ns cap gives the same codes and
* sampled inputs as 40 ns while the array only tracks
tran 200n $&t_stop
wrdata adc.txt v(pd) v(vout) v(xdut.toprst) v(xdut.cmpclk) v(xdut.top) v(xdut.xcomparator.inn) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vrefa) v(refp) v(refn)
echo stimulus t_release $&t_release
echo stimulus inputs $&inputs
echo stimulus half $&half
.endc
.end
