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

* One voltage and one current injection copy; the cases run one after the other
* so that only two copies of the channel's analog blocks are in memory
.param rsens=100k rstsw_on=0
xv vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens={rsens} rstsw_on={rstsw_on} vinj=1
xi vdd vss vrefa_dc sbias_dc viset_dc loop_case rsens={rsens} rstsw_on={rstsw_on} iinj=1

* Start the operating point with ISET and SUM at VREFA. At ss, 1.62 V, 125 C, res/cap
* high the 80 kOhm case's plain Newton start settled on a false point, ISET at 46 V,
* 4 mA out of VISET and VOUT at the rail; from this start it finds VOUT at 0.16 V
.nodeset v(xv.iset)=0.6 v(xi.iset)=0.6 v(xv.sum)=0.6 v(xi.sum)=0.6

.control
set num_threads=1

* keep the probed nodes only
save v(vdd) i(v.xv.vtia_supply) i(v.xi.vz)
foreach node vout sum fb ib iset sense x1.n1 x1.d1 x1.tail x1.nz x1.rf10 x1.rs5 x1.testr
  save v(xv.{$node})
end

set pm_worst = 180
set vmax = 0
set vmin = 0

* tia 80k
alterparam rsens=80k
alterparam rstsw_on=0
reset
op
let vmax = $vmax
let vmin = $vmin
foreach node vout sum fb ib iset sense x1.n1 x1.d1 x1.tail x1.nz x1.rf10 x1.rs5 x1.testr
  let v_node = v(xv.{$node})
  if v_node gt vmax
    let vmax = v_node
  end
  if v_node lt vmin
    let vmin = v_node
  end
end
set vmax = $&vmax
set vmin = $&vmin
let vdd_now = v(vdd)
set vdd_op = $&vdd_now
let idd_now = i(v.xv.vtia_supply) * 1e6
set idd_op = $&idd_now
let vout_tia_80k_op_v = v(xv.vout)
print vout_tia_80k_op_v
ac dec 40 10 100meg
let tv = -v(xv.vout) / v(xv.fb)
let ir = i(v.xi.vz)
let ti = ir / (1 - ir)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = cph(tloop) * 180 / pi
meas ac fc_tia_80k_hz when tloop_db=0 fall=1
meas ac phase_tia_80k find tloop_deg at=fc_tia_80k_hz
let pm_tia_80k_deg = 180 + phase_tia_80k
let dc_gain_tia_80k_db = tloop_db[0]
print pm_tia_80k_deg fc_tia_80k_hz dc_gain_tia_80k_db
if pm_tia_80k_deg lt $pm_worst
  set pm_worst = $&pm_tia_80k_deg
end

* tia 100k
alterparam rsens=100k
alterparam rstsw_on=0
reset
op
let vmax = $vmax
let vmin = $vmin
foreach node vout sum fb ib iset sense x1.n1 x1.d1 x1.tail x1.nz x1.rf10 x1.rs5 x1.testr
  let v_node = v(xv.{$node})
  if v_node gt vmax
    let vmax = v_node
  end
  if v_node lt vmin
    let vmin = v_node
  end
end
set vmax = $&vmax
set vmin = $&vmin
let vdd_now = v(vdd)
set vdd_op = $&vdd_now
let idd_now = i(v.xv.vtia_supply) * 1e6
set idd_op = $&idd_now
let vout_tia_100k_op_v = v(xv.vout)
print vout_tia_100k_op_v
ac dec 40 10 100meg
let tv = -v(xv.vout) / v(xv.fb)
let ir = i(v.xi.vz)
let ti = ir / (1 - ir)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = cph(tloop) * 180 / pi
meas ac fc_tia_100k_hz when tloop_db=0 fall=1
meas ac phase_tia_100k find tloop_deg at=fc_tia_100k_hz
let pm_tia_100k_deg = 180 + phase_tia_100k
let dc_gain_tia_100k_db = tloop_db[0]
print pm_tia_100k_deg fc_tia_100k_hz dc_gain_tia_100k_db
if pm_tia_100k_deg lt $pm_worst
  set pm_worst = $&pm_tia_100k_deg
end

* tia 133k
alterparam rsens=133.3k
alterparam rstsw_on=0
reset
op
let vmax = $vmax
let vmin = $vmin
foreach node vout sum fb ib iset sense x1.n1 x1.d1 x1.tail x1.nz x1.rf10 x1.rs5 x1.testr
  let v_node = v(xv.{$node})
  if v_node gt vmax
    let vmax = v_node
  end
  if v_node lt vmin
    let vmin = v_node
  end
end
set vmax = $&vmax
set vmin = $&vmin
let vdd_now = v(vdd)
set vdd_op = $&vdd_now
let idd_now = i(v.xv.vtia_supply) * 1e6
set idd_op = $&idd_now
let vout_tia_133k_op_v = v(xv.vout)
print vout_tia_133k_op_v
ac dec 40 10 100meg
let tv = -v(xv.vout) / v(xv.fb)
let ir = i(v.xi.vz)
let ti = ir / (1 - ir)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = cph(tloop) * 180 / pi
meas ac fc_tia_133k_hz when tloop_db=0 fall=1
meas ac phase_tia_133k find tloop_deg at=fc_tia_133k_hz
let pm_tia_133k_deg = 180 + phase_tia_133k
let dc_gain_tia_133k_db = tloop_db[0]
print pm_tia_133k_deg fc_tia_133k_hz dc_gain_tia_133k_db
if pm_tia_133k_deg lt $pm_worst
  set pm_worst = $&pm_tia_133k_deg
end

* follower
alterparam rsens=100k
alterparam rstsw_on=1
reset
op
let vmax = $vmax
let vmin = $vmin
foreach node vout sum fb ib iset sense x1.n1 x1.d1 x1.tail x1.nz x1.rf10 x1.rs5 x1.testr
  let v_node = v(xv.{$node})
  if v_node gt vmax
    let vmax = v_node
  end
  if v_node lt vmin
    let vmin = v_node
  end
end
set vmax = $&vmax
set vmin = $&vmin
let vdd_now = v(vdd)
set vdd_op = $&vdd_now
let idd_now = i(v.xv.vtia_supply) * 1e6
set idd_op = $&idd_now
let vout_follower_op_v = v(xv.vout)
print vout_follower_op_v
ac dec 40 10 100meg
let tv = -v(xv.vout) / v(xv.fb)
let ir = i(v.xi.vz)
let ti = ir / (1 - ir)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = cph(tloop) * 180 / pi
meas ac fc_follower_hz when tloop_db=0 fall=1
meas ac phase_follower find tloop_deg at=fc_follower_hz
let pm_follower_deg = 180 + phase_follower
let dc_gain_follower_db = tloop_db[0]
print pm_follower_deg fc_follower_hz dc_gain_follower_db
if pm_follower_deg lt $pm_worst
  set pm_worst = $&pm_follower_deg
end

* check every operating point against the rails
let op_vmax_v = $vmax
let op_vmin_v = $vmin
let op_in_rails = (op_vmax_v lt $vdd_op + 0.01) * (op_vmin_v gt -0.01)
let idd_tia_ua = $idd_op
print op_vmax_v op_vmin_v op_in_rails idd_tia_ua

* worst margin of the four cases, and no figure from an operating point outside the rails
let pm_deg = $pm_worst
if op_in_rails
  print pm_deg
else
  echo an operating point leaves the rails, so the phase margin has no figure
end
.endc
.end
