Cayro IDAC voltage-to-current loop gain

* one loop case, broken between ISET and ISENSE
.subckt vi_case vdd vss vrefa_dc sbias_dc viset_dc rstsw_on=0
rvrefa vrefa_dc vrefa 100
rsbias sbias_dc sbias 100
rviset viset_dc viset 100
vpd pd_dc vss 0
rpd pd_dc pd 50
vrstsw rstsw_dc vss {rstsw_on*vdd}
rrstsw rstsw_dc rstsw 50
vtest test_dc vss 0
rtest test_dc test 50

* ZA = 128
vhigh high_dc vss {vdd}
rhigh high_dc high 50
vlow low_dc vss 0
rlow low_dc low 50

* sensor and amplifier output load
rsensor sbias sense 100k
csensor sbias sense 10p
xcload vout vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

xbias vdd vss pd ib_tia ib_vi cayro_bias
xtia vdd vss pd rstsw test vrefa sbias sense sum vout vout viset iset ib_tia cayro_tia
xidac vdd vss pd rstsw vrefa iset isense sum ib_vi high low low low low low low low cayro_idac

* series injection at the amplifier gate
vinj isense iset dc 0 ac 1
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vrefa vrefa_dc 0 0.6
vsbias sbias_dc 0 0.7
vviset viset_dc 0 1.1

xnormal vdd vss vrefa_dc sbias_dc viset_dc vi_case rstsw_on=0
xboost vdd vss vrefa_dc sbias_dc viset_dc vi_case rstsw_on=1

* start the open test resistor near SBIAS to avoid a runaway first iteration
.nodeset v(xnormal.xtia.testr)=0.7 v(xnormal.xtia.rt1)=0.7 v(xboost.xtia.testr)=0.7 v(xboost.xtia.rt1)=0.7

.control
set num_threads=1
save all

* check the operating point against the rails
echo "vi_loop: operating point"
op
let vmax = 0
let vmin = 0
foreach case normal boost
  foreach node iset sum vout ib_tia ib_vi xidac.gl xidac.vc xidac.tail xidac.dr
    let v_node = v(x{$case}.{$node})
    if v_node gt vmax
      let vmax = v_node
    end
    if v_node lt vmin
      let vmin = v_node
    end
  end
end
let rails_ok = (vmax le vdd + 0.05) & (vmin ge -0.05)
let iset_mv = 1000*v(xnormal.iset)
let gl_v = v(xnormal.xidac.gl)
print vmax vmin rails_ok iset_mv gl_v

* loop gain, normal and boosted
echo "vi_loop: ac sweep"
ac dec 40 10 100meg
let tn = -v(xnormal.iset)/v(xnormal.isense)
let tb = -v(xboost.iset)/v(xboost.isense)
let tn_db = db(tn)
let tb_db = db(tb)
let tn_ph = 180*cph(tn)/pi
let tb_ph = 180*cph(tb)/pi
meas ac a0_db find tn_db at=10
meas ac fc_hz when tn_db=0 fall=1
meas ac ph_n find tn_ph when tn_db=0 fall=1
meas ac fc_boost_hz when tb_db=0 fall=1
meas ac ph_b find tb_ph when tb_db=0 fall=1
let pm_normal_deg = 180 + ph_n
let pm_boost_deg = 180 + ph_b

* the boost state acts at every wake, so the worse state counts
let pm_deg = pm_normal_deg
if pm_boost_deg lt pm_deg
  let pm_deg = pm_boost_deg
end
print a0_db fc_hz pm_normal_deg fc_boost_hz pm_boost_deg pm_deg
.endc
.end
