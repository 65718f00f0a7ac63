Cayro channel, stepped sensor

* The sensor steps from 100 kOhm to 80 kOhm (+250 nA) at the release of PD.
* ZeroAdj 156 gives ideal codes 448 (tt), 64 (ss_cold) and 832 (ff_hot).
.param t_release=5u za=156 r_sensor=100k r_step=80k t_stop={t_release + 56u}
.csparam t_release={t_release}
.csparam za={za}
.csparam r_step={r_step}
.csparam t_stop={t_stop}
.include spice/cayro_sar.spice
.include spice/cayro_channel.spice
.include benches/bench_sources.spice
.include benches/strobe_steps.spice
* The logic library sits in the build; its outputs change 1 ns after an input
.model cayro_sar_logic d_cosim simulation="$ROOT/build/cosim/cayro_sar_cosim.so" delay=1n

* Sensor: 100 kOhm || 10 pF, with a second leg switched in at release
rsensor SBIAS SENSE {r_sensor}
csensor SBIAS SENSE 10p
rsensor_step SBIAS sensor_step {r_sensor*r_step/(r_sensor - r_step)}
ssensor_step sensor_step SENSE step_control 0 sensor_switch
vstep step_control 0 pwl(0 0 {t_release} 0 {t_release + 1n} 1)
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* Static inputs through 50 Ohm
vtest test_source 0 0
rtest test_source TEST 50
vza7 za7_source 0 {vdd*(floor(za/128) - 2*floor(za/256))}
rza7 za7_source ZA7 50
vza6 za6_source 0 {vdd*(floor(za/64) - 2*floor(za/128))}
rza6 za6_source ZA6 50
vza5 za5_source 0 {vdd*(floor(za/32) - 2*floor(za/64))}
rza5 za5_source ZA5 50
vza4 za4_source 0 {vdd*(floor(za/16) - 2*floor(za/32))}
rza4 za4_source ZA4 50
vza3 za3_source 0 {vdd*(floor(za/8) - 2*floor(za/16))}
rza3 za3_source ZA3 50
vza2 za2_source 0 {vdd*(floor(za/4) - 2*floor(za/8))}
rza2 za2_source ZA2 50
vza1 za1_source 0 {vdd*(floor(za/2) - 2*floor(za/4))}
rza1 za1_source ZA1 50
vza0 za0_source 0 {vdd*(floor(za/1) - 2*floor(za/2))}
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
set wr_singlescale
set wr_vecnames
option numdgt=7
* The strobe breakpoints and the clock edges bound the step; a 200 ns cap gives
* the same code and sampled VOUT as 20 ns at every corner
tran 200n $&t_stop
wrdata channel.txt v(pd) v(xdut.vout) v(xdut.xsar.toprst) v(xdut.xsar.cmpclk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vrefa) v(refp) v(refn) i(vsup)
echo stimulus t_release $&t_release
echo stimulus za $&za
echo stimulus r_sensor_final $&r_step
.endc
.end
