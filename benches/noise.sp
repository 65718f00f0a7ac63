Cayro TIA output noise

* The figure is a .noise estimate. The kit's res_xhigh_po body is silent in .noise, so the thermal
* noise of Rf and Rset is added by hand from a unit current injected across each resistor.
* The nulling resistor (about 25 kOhm) and the bias cell's resistor are not added, because
* no bench node reaches them. A hand estimate puts each at about 10 uV at VOUT or less, which
* changes the total by under 1 uV when added in power.

.param inject_rf=0 inject_rset=0
.options itl1=500

vdd vdd 0 {vdd}
vss vss 0 0

* references
vvrefa vrefa_dc 0 0.6
rvrefa vrefa_dc vrefa 100
vsbias sbias_dc 0 0.7
rsbias sbias_dc sbias 100
vviset viset_dc 0 1.1
rviset viset_dc viset 100
vrefp refp_dc 0 0.85
rrefp refp_dc refp 100
vrefn refn_dc 0 0.35
rrefn refn_dc refn 100

* logic levels
vpd pd_dc 0 0
rpd pd_dc pd 50
vrstsw rstsw_dc 0 0
rrstsw rstsw_dc rstsw 50
vtest test_dc 0 0
rtest test_dc test 50
vtrack track_dc 0 {vdd}
rtrack track_dc track 50
vtoprst toprst_dc 0 {vdd}
rtoprst toprst_dc toprst 50
vlow low_dc 0 0
rlow low_dc low 50

* sensor, 100 kOhm and 10 pF
rsensor sbias sense 100k
csensor sbias sense 10p

* bias cell and current DAC at ZA = 128, ISENSE joined to ISET
vhigh high_dc 0 {vdd}
rhigh high_dc high 50
xbias vdd vss pd ib ib_vi cayro_bias
xidac vdd vss pd rstsw vrefa iset iset sum ib_vi high low low low low low low low cayro_idac

x1 vdd vss pd rstsw test vrefa sbias sense sum vout vout viset iset ib cayro_tia
xcdac vdd vss track toprst vout refp refn vrefa top
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low cayro_capdac

* unit currents across Rf and Rset
irf_inject sum vout dc 0 ac {inject_rf}
irset_inject viset iset dc 0 ac {inject_rset}

* one 50 kOhm segment as in the cell, to read its value at this corner
vsegment segment 0 1
xsegment segment 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=33.82

* Start the operating point near the channel's own: ISET and SUM at VREFA, VOUT and the
* middle of Rf a little below. With PMOS REFP switches tried in the CAPDAC, ngspice's own
* start settled at ss, 1.62 V, 125 C on a false point, SUM at 46 V, Rf's middle at -1.2 kV
* and VOUT at -0.42 V
.nodeset v(iset)=0.6 v(sum)=0.6 v(vout)=0.5 v(x1.rf10)=0.55

* input for .noise, kept apart from the circuit
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* run temperature as a node voltage
btemp temp_c 0 v=temper

.control
set num_threads=1

* read the segment value and the temperature
op
let r_segment = 1 / (-i(vsegment))
let temp_k = v(temp_c) + 273.15
let four_kt = 4 * 1.380649e-23 * temp_k
let vout_op_v = v(vout)
let op_in_rails = (vecmax(v(vout)) lt v(vdd)) * (v(x1.rf10) gt 0) * (v(x1.rf10) lt v(vdd)) * (v(x1.rs5) gt 0) * (v(x1.rs5) lt v(vdd))
print r_segment temp_k vout_op_v op_in_rails
set op_ok = "$&op_in_rails"
set four_kt = "$&four_kt"
set r_segment = "$&r_segment"

* simulate the noise of every noisy device
noise v(vout) vnoise_input dec 50 10 1meg
setplot noise2
let noise_spice_uv = onoise_total * 1e6
print noise_spice_uv
set noise_spice = "$&noise_spice_uv"

* add Rf: 20 segments between SUM and FB
alterparam inject_rf=1
reset
ac dec 50 10 1meg
let f = real(frequency)
let count = length(f)
let density = mag(v(vout))^2 * $four_kt / (20 * $r_segment)
let slices = (density[1,count-1] + density[0,count-2]) / 2 * (f[1,count-1] - f[0,count-2])
let noise_rf_uv = sqrt(mean(slices) * (count - 1)) * 1e6
print noise_rf_uv
set noise_rf = "$&noise_rf_uv"

* add Rset: 10 segments between VISET and ISET
alterparam inject_rf=0
alterparam inject_rset=1
reset
ac dec 50 10 1meg
let f = real(frequency)
let count = length(f)
let density = mag(v(vout))^2 * $four_kt / (10 * $r_segment)
let slices = (density[1,count-1] + density[0,count-2]) / 2 * (f[1,count-1] - f[0,count-2])
let noise_rset_uv = sqrt(mean(slices) * (count - 1)) * 1e6
print noise_rset_uv
set noise_rset = "$&noise_rset_uv"

* sum in power, and give no figure from an operating point outside the rails
let vout_rms_mv = sqrt($noise_spice^2 + $noise_rf^2 + $noise_rset^2) / 1000
if $op_ok
  print vout_rms_mv
else
  echo the operating point leaves the rails, so the noise has no figure
end
.endc
.end
