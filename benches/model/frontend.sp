Cayro model, front-end block run

* Three analog paths wake together. Path A has the channel bench's stimulus
* (100 kOhm stepped to 80 kOhm, ZeroAdj 156); path B steps to 90 kOhm, which gives
* the transresistance; path C sets ZeroAdj 148, which gives the unit current.
* RSTSW opens 8.5 us after release, as the logic opens it at cycle 6.
.param t_release=5u t_reset_open=8.5u t_stop={t_release + 45u}
.csparam t_release={t_release}
.csparam t_reset_open={t_reset_open}
.csparam t_stop={t_stop}

.subckt model_path PD RSTSW TRACK LOW STEP
+ ZA7 ZA6 ZA5 ZA4 ZA3 ZA2 ZA1 ZA0 vout params: r_final=80k

* Feed each path from its own supply and references, as the channel bench feeds
* its one path. A VISET source behind 100 Ohm shared by three paths drops 0.3 mV
* and sets the unit current 4e-4 low.
vsup vdd_source 0 {vdd}
rsup vdd_source VDD 1
vvrefa vrefa_source 0 0.6
rvrefa vrefa_source VREFA 100
vrefp refp_source 0 0.85
rrefp refp_source REFP 100
vrefn refn_source 0 0.35
rrefn refn_source REFN 100
vviset viset_source 0 1.1
rviset viset_source VISET 100
vsbias sbias_source 0 0.7
rsbias sbias_source SBIAS 100

* Sensor with its stepped leg
rsensor SBIAS SENSE 100k
csensor SBIAS SENSE 10p
rstep SBIAS step_leg {100k*r_final/(100k - r_final)}
sstep step_leg SENSE STEP 0 sensor_switch

* Front end, with the array tracking VOUT
xbias VDD 0 PD ib_tia ib_vi cayro_bias
xtia VDD 0 PD RSTSW 0 VREFA SBIAS SENSE sum vout vout VISET iset ib_tia cayro_tia
xidac VDD 0 PD RSTSW VREFA iset iset sum ib_vi ZA7 ZA6 ZA5 ZA4 ZA3 ZA2 ZA1 ZA0 cayro_idac
xcapdac VDD 0 TRACK TRACK vout REFP REFN VREFA top
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW cayro_capdac
C_wsum sum 0 20f
C_wvout vout 0 30f
C_wiset iset 0 10f
.ends model_path
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* Controls
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rpd pd_source PD 50
vrstsw rstsw_source 0 pwl(0 {vdd} {t_release + t_reset_open} {vdd} {t_release + t_reset_open + 1n} 0)
rrstsw rstsw_source RSTSW 50
vtrack track_source 0 {vdd}
rtrack track_source TRACK 50
vlow low_source 0 0
rlow low_source LOW 50
vhigh high_source 0 {vdd}
rhigh high_source HIGH 50
vstep step_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} 1)

* ZeroAdj 156 = 1001 1100, 148 = 1001 0100
xpath_a PD RSTSW TRACK LOW step_source
+ HIGH LOW LOW HIGH HIGH HIGH LOW LOW vout_a model_path r_final=80k
xpath_b PD RSTSW TRACK LOW step_source
+ HIGH LOW LOW HIGH HIGH HIGH LOW LOW vout_b model_path r_final=90k
xpath_c PD RSTSW TRACK LOW step_source
+ HIGH LOW LOW HIGH LOW HIGH LOW LOW vout_c model_path r_final=80k

.save v(PD) v(vout_a) v(vout_b) v(vout_c)
* KLU solves these long transients about a quarter faster than the default solver
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n $&t_stop
wrdata frontend.txt v(pd) v(vout_a) v(vout_b) v(vout_c)
echo stimulus t_release $&t_release
echo stimulus t_reset_open $&t_reset_open
echo stimulus r_a 80000
echo stimulus r_b 90000
echo stimulus r_c 80000
echo stimulus za_a 156
echo stimulus za_b 156
echo stimulus za_c 148
.endc
.end
