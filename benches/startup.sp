Cayro bias start-up

* gear keeps the series current readings free of trapezoidal ringing
.option method=gear

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* references and logic
vvrefa vrefa_dc 0 0.6
rvrefa vrefa_dc vrefa 100
vsbias sbias_dc 0 0.7
rsbias sbias_dc sbias 100
vviset viset_dc 0 1.1
rviset viset_dc viset 100
vpd pd_dc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rpd pd_dc pd 50
* RSTSW stays high (wake-up follower state) so its falling edge, which kicks
* IB_TIA by about 1 % for a nanosecond, does not count as bias settling
vrstsw rstsw_dc 0 {vdd}
rrstsw rstsw_dc rstsw 50
vtest test_dc 0 0
rtest test_dc test 50
vhigh high_dc 0 {vdd}
rhigh high_dc high 50
vlow low_dc 0 0
rlow low_dc low 50

* sensor and amplifier output load
rsensor sbias sense 100k
csensor sbias sense 10p
xcload vout vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* bias bank on its own supply, output currents read in series
xbias vddb vss pd ib_tia ib_vi cayro_bias
vmtia ib_tia ib_tia_load 0
vmvi ib_vi ib_vi_load 0
xtia vdd vss pd rstsw test vrefa sbias sense sum vout vout viset iset ib_tia_load cayro_tia
xidac vdd vss pd rstsw vrefa iset iset sum ib_vi_load high low low low low low low low cayro_idac

.control
set num_threads=1
save v(vdd) v(ib_tia) v(ib_vi) v(iset) v(sum) v(vout) v(xbias.ng) v(xbias.pg) v(xbias.nr) i(vmtia) i(vmvi) i(vddb)
echo "startup: transient"
tran 10n 20u

* currents at the end of the run
meas tran ib_tia_a find i(vmtia) at=19.9u
meas tran ib_vi_a find i(vmvi) at=19.9u
meas tran ibias_a avg i(vddb) from=18u to=20u
meas tran ipd_a avg i(vddb) from=3u to=4.9u
let ib_tia_ua = -1e6*ib_tia_a
let ib_vi_ua = -1e6*ib_vi_a
let ibias_ua = -1e6*ibias_a
let ipd_bias_na = -1e9*ipd_a

* last time IB_TIA is outside 1 % of its final value
let err = abs(i(vmtia)/ib_tia_a - 1)
let t_last = 0
meas tran t_last when err=0.01 cross=last
let t_start_us = 1e6*(t_last - 5u)

* rails
meas tran vmax_tia max v(ib_tia)
meas tran vmax_iset max v(iset)
meas tran vmin_ng min v(xbias.ng)
meas tran vmax_pg max v(xbias.pg)
let vmax = vmax_tia
if vmax_iset gt vmax
  let vmax = vmax_iset
end
if vmax_pg gt vmax
  let vmax = vmax_pg
end
meas tran vsup find v(vdd) at=19.9u
let rails_ok = (vmax le vsup + 0.2) & (vmin_ng ge -0.2)
print t_start_us ib_tia_ua ib_vi_ua ibias_ua ipd_bias_na rails_ok
.endc
.end
