Cayro channel, test mode

* TEST swaps the sensor for Rtest. ZeroAdj is 128 for the first result, then 144
* from cycle 40, after the first conversion's hold and before its DONE. The
* amplifier then has 30 cycles to settle before the next hold, so the next
* update is read, as in the tester procedure.
.param t_release=5u t_change={t_release + 42.5u} t_stop={t_release + 86u}
.csparam t_release={t_release}
.csparam t_change={t_change}
.csparam t_stop={t_stop}
.include spice/cayro_sar.spice
.include spice/cayro_channel.spice
.include benches/bench_sources.spice
.include benches/strobe_steps.spice
* The logic library sits in the build; its outputs change 1 ns after an input
.model cayro_sar_logic d_cosim simulation="$ROOT/build/cosim/cayro_sar_cosim.so" delay=1n

* Sensor stays connected to SENSE, which the TEST switch leaves open
rsensor SBIAS SENSE 100k
csensor SBIAS SENSE 10p

* Test mode, ZeroAdj 128 then 144
vtest test_source 0 {vdd}
rtest test_source TEST 50
vza7 za7_source 0 {vdd}
rza7 za7_source ZA7 50
vza6 za6_source 0 0
rza6 za6_source ZA6 50
vza5 za5_source 0 0
rza5 za5_source ZA5 50
vza4 za4_source 0 pwl(0 0 {t_change} 0 {t_change + 1n} {vdd})
rza4 za4_source ZA4 50
vza3 za3_source 0 0
rza3 za3_source ZA3 50
vza2 za2_source 0 0
rza2 za2_source ZA2 50
vza1 za1_source 0 0
rza1 za1_source ZA1 50
vza0 za0_source 0 0
rza0 za0_source ZA0 50

xdut VDD 0 VREFA REFP REFN VISET SBIAS SENSE CLK RST_N PD TEST
+ ZA7 ZA6 ZA5 ZA4 ZA3 ZA2 ZA1 ZA0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE cayro_channel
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

.save v(PD) v(xdut.vout) v(xdut.xsar.toprst) v(xdut.xsar.cmpclk) v(DONE) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(VREFA) v(REFP) v(REFN) i(vsup)
* KLU solves these long transients about a quarter faster than the default solver
.options klu
.control
set num_threads=1
* The logic's d_cosim makes ngspice lower trtol from 7 to 1 for the whole
* circuit. Its default of 7 takes about a quarter less time here; it moves
* offsets by 0.01 LSB and one code of the 16 mismatch samples by one LSB
* (see doc/design_notes.md, Run time)
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
* The strobe breakpoints and the clock edges bound the step; a 200 ns cap gives
* the same codes and sampled VOUT as 20 ns at every corner
tran 200n $&t_stop
wrdata testmode.txt v(pd) v(xdut.vout) v(xdut.xsar.toprst) v(xdut.xsar.cmpclk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vrefa) v(refp) v(refn) i(vsup)
echo stimulus t_release $&t_release
echo stimulus t_change $&t_change
.endc
.end
