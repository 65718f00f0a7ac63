Cayro bias start-up

* gear keeps the series current readings free of trapezoidal ringing
.option method=gear

* one start-up case, with its own supply and PD waveform
.subckt st_case vdd pd_dc vss
vddb vdd vddb 0
vvrefa vrefa_dc vss 0.6
rvrefa vrefa_dc vrefa 100
vsbias sbias_dc vss 0.7
rsbias sbias_dc sbias 100
vviset viset_dc vss 1.1
rviset viset_dc viset 100
rpd pd_dc pd 50

* RSTSW stays high (wake-up follower state) so its falling edge, which kicks
* IB_TIA by about 1 % for a nanosecond, does not count as bias settling
rrstsw vdd rstsw 50
vtest test_dc vss 0
rtest test_dc test 50
rhigh vdd high 50
vlow low_dc vss 0
rlow low_dc low 50

* sensor and amplifier output load
rsensor sbias sense 100k
csensor sbias sense 10p
xcload vout vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* bias bank on its own supply reading, output currents read in series
xbias vddb vss pd ib_tia ib_vi cayro_bias
vmtia ib_tia ib_tia_load 0
vmvi ib_vi ib_vi_load 0
xtia vdd vss pd rstsw test vrefa sbias sense sum vout vout viset iset ib_tia_load cayro_tia
xidac vdd vss pd rstsw vrefa iset iset sum ib_vi_load high low low low low low low low cayro_idac
.ends

vss vss 0 0

* PD released at 5 us with the supply up
vdd_rel vdd_rel 0 {vdd}
vpd_rel pd_rel 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
xrelease vdd_rel pd_rel vss st_case

* supply ramped from 0 over 10 us with PD low throughout
vdd_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vpd_ramp pd_ramp 0 0
xramp vdd_ramp pd_ramp vss st_case

.control
set num_threads=1
save v(vdd_rel) v(vdd_ramp) v(xrelease.ib_tia) v(xrelease.iset) v(xrelease.xbias.ng) v(xrelease.xbias.pg) v(xrelease.xbias.x)
save v(xramp.ib_tia) v(xramp.iset) v(xramp.xbias.ng) v(xramp.xbias.pg) v(xramp.xbias.x)
save i(v.xrelease.vmtia) i(v.xrelease.vmvi) i(v.xrelease.vddb) i(v.xramp.vmtia) i(v.xramp.vddb)
echo "startup: transient, PD release and supply ramp"
tran 10n 40u

* currents at the end of the run
meas tran ib_tia_a find i(v.xrelease.vmtia) at=39.9u
meas tran ib_vi_a find i(v.xrelease.vmvi) at=39.9u
meas tran ibias_a avg i(v.xrelease.vddb) from=38u to=40u
meas tran ipd_a avg i(v.xrelease.vddb) from=3u to=4.9u
meas tran ib_tia_ramp_a find i(v.xramp.vmtia) at=39.9u
meas tran ibias_ramp_a avg i(v.xramp.vddb) from=38u to=40u
let ib_tia_ua = -1e6*ib_tia_a
let ib_vi_ua = -1e6*ib_vi_a
let ibias_ua = 1e6*ibias_a
let ipd_bias_na = 1e9*ipd_a
let ib_tia_ramp_ua = -1e6*ib_tia_ramp_a
let ibias_ramp_ua = 1e6*ibias_ramp_a

* last time IB_TIA is outside 1 % of its final value, from PD release
let err_rel = abs(i(v.xrelease.vmtia)/ib_tia_a - 1)
let t_last_rel = 0
meas tran t_last_rel when err_rel=0.01 cross=last
let t_start_release_us = 1e6*(t_last_rel - 5u)

* the same from the end of the supply ramp; the error is forced to zero at the
* very end, so a bank that never starts reads about 30 us instead of no value
let err_ramp = abs(i(v.xramp.vmtia)/ib_tia_a - 1)*(time lt 39.95u)
meas tran t_last_ramp when err_ramp=0.01 cross=last
let t_start_ramp_us = 1e6*(t_last_ramp - 10u)

let t_start_us = t_start_release_us
if t_start_ramp_us gt t_start_us
  let t_start_us = t_start_ramp_us
end

* rails
meas tran vmax_tia max v(xrelease.ib_tia)
meas tran vmax_iset max v(xrelease.iset)
meas tran vmin_ng min v(xrelease.xbias.ng)
meas tran vmax_pg max v(xrelease.xbias.pg)
meas tran vmin_ng_ramp min v(xramp.xbias.ng)
meas tran vmax_pg_ramp max v(xramp.xbias.pg)
let vmax = vmax_tia
if vmax_iset gt vmax
  let vmax = vmax_iset
end
if vmax_pg gt vmax
  let vmax = vmax_pg
end
if vmax_pg_ramp gt vmax
  let vmax = vmax_pg_ramp
end
let vmin = vmin_ng
if vmin_ng_ramp lt vmin
  let vmin = vmin_ng_ramp
end
meas tran vsup find v(vdd_rel) at=39.9u
let rails_ok = (vmax le vsup + 0.2) & (vmin ge -0.2)
print t_start_release_us t_start_ramp_us t_start_us ib_tia_ua ib_tia_ramp_ua ib_vi_ua ibias_ua ibias_ramp_ua ipd_bias_na rails_ok
.endc
.end
