Cayro amplifier core loop gain, drawn cell alone

* The drawn amplifier is the only block of the channel here. Bench parts stand in
* for the rest:
*   IB       a bench current sink, as the bias cell's mirror draws it
*   ISET     a bench source at VREFA, as the current DAC's V-to-I loop holds it
*   SUM      a kit MIM capacitor for the current DAC's switches and wiring (80 fF)
*   VOUT     a kit MIM capacitor for the tracking CAPDAC and wiring (1.74 pF)
* With no DAC current on SUM, SBIAS sits at VREFA and 25 mV either side of it, so
* that VOUT lies at mid-range and near both ends of the ADC range.

.subckt tia_case vdd vss vrefa_dc sbias_dc viset_dc ibias=1u rsens=100k rstsw_on=0
+ vinj=0 iinj=0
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

* stand-ins for the bias cell, current DAC and CAPDAC
iib ib vss dc {ibias}
vset_hold iset vrefa 0
xcsum sum vss sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3 MF=1
xcvout vout vss sky130_fd_pr__cap_mim_m3_1 W=29.5 L=29.5 MF=1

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
vsbias sbias_dc 0 {sbias}
vviset viset_dc 0 1.1

.param ibias=1u rsens=100k rstsw_on=0 sbias=0.6
xv vdd vss vrefa_dc sbias_dc viset_dc tia_case ibias={ibias} rsens={rsens}
+ rstsw_on={rstsw_on} vinj=1
xi vdd vss vrefa_dc sbias_dc viset_dc tia_case ibias={ibias} rsens={rsens}
+ rstsw_on={rstsw_on} iinj=1

* Start every case near mid-range. Without it the extracted cell settles at
* VOUT = -0.08 V in one follower case at ss_cold, a false operating point.
.nodeset v(xv.vout)=0.6 v(xv.sum)=0.6 v(xi.vout)=0.6 v(xi.sum)=0.6

.control
set num_threads=1
save v(vdd) v(xv.vout) v(xv.fb) v(xv.sum) v(xv.ib) v(xv.sense) i(v.xv.vtia_supply) i(v.xi.vz)

set pm_worst = 180
set case_worst = none
set vout_max = 0
set vout_min = 10
set op_bad = 0
set ncases = 0

* every bias current, sensor, SBIAS and state
foreach state 0 1
  foreach ib 0.8u 1u 1.6u
    foreach rs 80k 100k 133.3k
      foreach sb 0.575 0.6 0.625
        alterparam ibias = $ib
        alterparam rsens = $rs
        alterparam rstsw_on = $state
        alterparam sbias = $sb
        reset
        op

        * check the operating point against the rails
        let vo = v(xv.vout)
        let vs = v(xv.sum)
        let rail = v(vdd) + 0.01
        set vout_case = $&vo
        if vo gt $vout_max
          set vout_max = $&vo
        end
        if vo lt $vout_min
          set vout_min = $&vo
        end
        let bad = (vo gt rail) + (vo lt -0.01) + (vs gt rail) + (vs lt -0.01)
        if bad gt 0
          let op_bad = $op_bad + 1
          set op_bad = $&op_bad
        end

        * loop gain by the voltage and current injections
        ac dec 40 10 100meg
        let tv = -v(xv.vout) / v(xv.fb)
        let ir = i(v.xi.vz)
        let ti = ir / (1 - ir)
        let tloop = (tv * ti - 1) / (tv + ti + 2)
        let tloop_db = db(tloop)
        let tloop_deg = cph(tloop) * 180 / pi
        meas ac fc_hz when tloop_db=0 fall=1
        meas ac phase_c find tloop_deg at=fc_hz
        let pm_case = 180 + phase_c
        let ncases = $ncases + 1
        set ncases = $&ncases
        echo "case state=$state ib=$ib rsens=$rs sbias=$sb pm=$&pm_case fc=$&fc_hz vout=$vout_case"
        if pm_case lt $pm_worst
          set pm_worst = $&pm_case
          set case_worst = "state=$state ib=$ib rsens=$rs sbias=$sb"
        end
        destroy all
      end
    end
  end
end

* worst margin over every case
let pm_deg = $pm_worst
let cases_run = $ncases
let op_out_of_rails = $op_bad
let vout_max_v = $vout_max
let vout_min_v = $vout_min
print pm_deg cases_run op_out_of_rails vout_max_v vout_min_v
echo "worst case: $case_worst"
.endc
.end
