Cayro wake-up

* Three copies of the analog path wake together, one with the sensor stepped up to
* 80 kOhm (+250 nA), one down to 133.3 kOhm (-250 nA) at the release of PD, and
* one in test mode. RSTSW opens 8.5 us after release, as the logic opens it at
* cycle 6.
* In test mode Rtest draws exactly the DAC current of ZeroAdj 128 at every corner,
* so VOUT hardly moves and only the slow settling of the DAC current is left.
.param t_release=5u t_reset_open=8.5u t_stop={t_release + 60u}
.csparam t_release={t_release}
.csparam t_reset_open={t_reset_open}
.csparam t_stop={t_stop}

.subckt wake_path VDD PD RSTSW TRACK TEST VREFA REFP REFN VISET SBIAS SENSE CTRL_LOW CTRL_HIGH vout
xbias VDD 0 PD ib_tia ib_vi cayro_bias
xtia VDD 0 PD RSTSW TEST VREFA SBIAS SENSE sum vout vout VISET iset ib_tia cayro_tia
xidac VDD 0 PD RSTSW VREFA iset iset sum ib_vi CTRL_HIGH CTRL_LOW CTRL_LOW CTRL_LOW
+ CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW cayro_idac
xcapdac VDD 0 TRACK TRACK vout REFP REFN VREFA top
+ CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW cayro_capdac
C_wsum sum 0 20f
C_wvout vout 0 30f
C_wiset iset 0 10f
.ends wake_path

* Supply and bench references, one set for each copy
vsup vdd_source 0 {vdd}
rsup vdd_source VDD 1
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rpd pd_source PD 50
vrstsw rstsw_source 0 pwl(0 {vdd} {t_release + t_reset_open} {vdd} {t_release + t_reset_open + 1n} 0)
rrstsw rstsw_source RSTSW 50
vtrack track_source 0 {vdd}
rtrack track_source TRACK 50
vlow low_source 0 0
rlow low_source CTRL_LOW 50
vhigh high_source 0 {vdd}
rhigh high_source CTRL_HIGH 50
vrefp refp_source 0 0.85
rrefp refp_source REFP 100
vrefn refn_source 0 0.35
rrefn refn_source REFN 100
vviset viset_source 0 1.1
rviset viset_source VISET 100
* The test copy has its own VISET, so that its reference current leaves the others' alone
vviset_test viset_test_source 0 1.1
rviset_test viset_test_source VISET_TEST 100
vvrefa_up vrefa_up_source 0 0.6
rvrefa_up vrefa_up_source VREFA_UP 100
vvrefa_down vrefa_down_source 0 0.6
rvrefa_down vrefa_down_source VREFA_DOWN 100
vvrefa_test vrefa_test_source 0 0.6
rvrefa_test vrefa_test_source VREFA_TEST 100
vsbias_up sbias_up_source 0 0.7
rsbias_up sbias_up_source SBIAS_UP 100
vsbias_down sbias_down_source 0 0.7
rsbias_down sbias_down_source SBIAS_DOWN 100
vsbias_test sbias_test_source 0 0.7
rsbias_test sbias_test_source SBIAS_TEST 100

* Sensors, stepped at release
vstep step_control 0 pwl(0 0 {t_release} 0 {t_release + 1n} 1)
vstep_n step_control_n 0 pwl(0 1 {t_release} 1 {t_release + 1n} 0)
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
rsensor_up SBIAS_UP SENSE_UP 100k
csensor_up SBIAS_UP SENSE_UP 10p
rstep_up SBIAS_UP step_up 400k
sstep_up step_up SENSE_UP step_control 0 sensor_switch
rsensor_down SBIAS_DOWN sensor_down 100k
csensor_down SBIAS_DOWN SENSE_DOWN 10p
rstep_down sensor_down SENSE_DOWN 33.333k
sstep_down sensor_down SENSE_DOWN step_control_n 0 sensor_switch
* The test copy keeps its sensor at 100 kOhm on the open SENSE switch
rsensor_test SBIAS_TEST SENSE_TEST 100k
csensor_test SBIAS_TEST SENSE_TEST 10p

xdut_up VDD PD RSTSW TRACK CTRL_LOW VREFA_UP REFP REFN VISET SBIAS_UP SENSE_UP CTRL_LOW CTRL_HIGH vout_up wake_path
xdut_down VDD PD RSTSW TRACK CTRL_LOW VREFA_DOWN REFP REFN VISET SBIAS_DOWN SENSE_DOWN CTRL_LOW CTRL_HIGH vout_down wake_path
xdut_test VDD PD RSTSW TRACK CTRL_HIGH VREFA_TEST REFP REFN VISET_TEST SBIAS_TEST SENSE_TEST CTRL_LOW CTRL_HIGH vout_test wake_path

.save v(PD) v(vout_up) v(vout_down) v(vout_test) i(vvrefa_up) i(vvrefa_down)
* KLU solves these long transients about a quarter faster than the default solver.
* At the default reltol of 1e-3, VOUT came out up to 0.1 mV off near 25 us, so the
* deck tightens it; steps of up to 100 ns then give the 20 ns result.
.options klu reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n $&t_stop 0 100n
wrdata wake.txt v(pd) v(vout_up) v(vout_down) v(vout_test) i(vvrefa_up) i(vvrefa_down)
echo stimulus t_release $&t_release
echo stimulus t_reset_open $&t_reset_open
.endc
.end
