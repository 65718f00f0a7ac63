Cayro TIA loop gain

* one loop case with its own reference and logic source impedances
.subckt loop_case vdd vss vrefa_dc sbias_dc viset_dc rsens=100k rstsw_on=0 vinj=0 iinj=0
rvrefa vrefa_dc vrefa 100
rsbias sbias_dc sbias 100
rviset viset_dc viset 100
vpd pd_dc vss 0
rpd pd_dc pd 50
vrstsw rstsw_dc vss {rstsw_on*vdd}
rrstsw rstsw_dc rstsw 50
vtest test_dc vss 0
rtest test_dc test 50

* sensor
rsensor sbias sense {rsens}
csensor sbias sense 10p

* bias cell and current DAC at ZA = 128, ISENSE joined to ISET
vhigh high_dc vss {vdd}
rhigh high_dc high 50
xbias vdd vss pd ib ib_vi cayro_bias
xidac vdd vss pd rstsw vrefa iset iset sum ib_vi high low low low low low low low cayro_idac

* tracking CAPDAC on VOUT, every code bit low
vtrack track_dc vss {vdd}
rtrack track_dc track 50
vtoprst toprst_dc vss {vdd}
rtoprst toprst_dc toprst 50
vlow low_dc vss 0
rlow low_dc low 50
vrefp refp_dc vss 0.85
rrefp refp_dc refp 100
vrefn refn_dc vss 0.35
rrefn refn_dc refn 100
xcdac vdd vss track toprst vout refp refn vrefa top
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low cayro_capdac

vtia_supply vdd vdd_tia 0
x1 vdd_tia vss pd rstsw test vrefa sbias sense sum vout fb viset iset ib cayro_tia

* break the loop between VOUT and FB
vz fb vout dc 0 ac {vinj}
iz vss fb dc 0 ac {iinj}
.ends

* supply and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefa vrefa_dc 0 0.6
vsbias sbias_dc 0 0.7
vviset viset_dc 0 1.1

* voltage and current injection copy of each case
xv_tia_80k vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=80k vinj=1
xi_tia_80k vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=80k iinj=1
xv_tia_100k vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=100k vinj=1
xi_tia_100k vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=100k iinj=1
xv_tia_133k vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=133.3k vinj=1
xi_tia_133k vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=133.3k iinj=1
xv_follower vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=100k rstsw_on=1 vinj=1
xi_follower vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens=100k rstsw_on=1 iinj=1

.control
set num_threads=1

* keep the probed nodes only
save v(vdd) i(v.xv_tia_100k.vtia_supply)
foreach case tia_80k tia_100k tia_133k follower
  save i(v.xi_{$case}.vz)
  foreach node vout sum fb ib iset sense x1.n1 x1.d1 x1.tail x1.nz x1.rf10 x1.rs5 x1.testr
    save v(xv_{$case}.{$node})
  end
end

* check the operating point against the rails
op
let vmax = 0
let vmin = 0
foreach case tia_80k tia_100k tia_133k follower
  foreach node vout sum fb ib iset sense x1.n1 x1.d1 x1.tail x1.nz x1.rf10 x1.rs5 x1.testr
    let v_node = v(xv_{$case}.{$node})
    if v_node gt vmax
      let vmax = v_node
    end
    if v_node lt vmin
      let vmin = v_node
    end
  end
end
let op_vmax_v = vmax
let op_vmin_v = vmin
let op_in_rails = (vmax lt v(vdd) + 0.01) * (vmin gt -0.01)
let vout_op_v = v(xv_tia_100k.vout)
let vout_follower_op_v = v(xv_follower.vout)
let idd_tia_ua = i(v.xv_tia_100k.vtia_supply) * 1e6
print op_vmax_v op_vmin_v op_in_rails vout_op_v vout_follower_op_v idd_tia_ua

* sweep the loop gain
ac dec 40 10 100meg
let pm_deg = 180
foreach case tia_80k tia_100k tia_133k follower
  let tv = -v(xv_{$case}.vout) / v(xv_{$case}.fb)
  let ir = i(v.xi_{$case}.vz)
  let ti = ir / (1 - ir)
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  let tloop_db = db(tloop)
  let tloop_deg = cph(tloop) * 180 / pi
  meas ac fc_{$case}_hz when tloop_db=0 fall=1
  meas ac phase_{$case} find tloop_deg at=fc_{$case}_hz
  let pm_{$case}_deg = 180 + phase_{$case}
  let dc_gain_{$case}_db = tloop_db[0]
  print pm_{$case}_deg fc_{$case}_hz dc_gain_{$case}_db
  let pm_case = pm_{$case}_deg
  if pm_case lt pm_deg
    let pm_deg = pm_case
  end
end
print pm_deg
.endc
.end
