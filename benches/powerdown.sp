Cayro channel, power-down current

* PD stays high for the whole run while the clock runs, and the supply current
* is averaged from 10 us to 20 us.
.param t_release=1 t_from=10u t_to=20u
.csparam t_from={t_from}
.csparam t_to={t_to}
.include spice/cayro_sar.spice
.include spice/cayro_channel.spice
.include benches/bench_sources.spice
* The logic library sits in the build; its outputs change 1 ns after an input
.model cayro_sar_logic d_cosim simulation="$ROOT/build/cosim/cayro_sar_cosim.so" delay=1n

rsensor SBIAS SENSE 100k
csensor SBIAS SENSE 10p

* Static inputs through 50 Ohm, ZeroAdj 128
vtest test_source 0 0
rtest test_source TEST 50
vza7 za7_source 0 {vdd}
rza7 za7_source ZA7 50
vza6 za6_source 0 0
rza6 za6_source ZA6 50
vza5 za5_source 0 0
rza5 za5_source ZA5 50
vza4 za4_source 0 0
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

.save v(xdut.vout) i(vsup)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Go straight to gmin stepping for the operating point: at ss, 1.62 V, 125 C, res/cap
* high the plain Newton start took a res_xhigh_po body source to 3e188 V, which
* ngspice reports as an error although gmin stepping then found the same point
option noopiter
tran 20n 20u
wrdata powerdown.txt v(xdut.vout) i(vsup)
echo stimulus t_from $&t_from
echo stimulus t_to $&t_to
.endc
.end
