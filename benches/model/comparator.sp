Cayro model, comparator offset block run

* TOP is a floating node reset to VREFA with the array's own switch size, then
* moved by a step through the array's sampled capacitance (32 units) just before
* one strobe. A bisection on the step finds where the decision turns. The step
* is held under 0.5 ns, so that the latch's regeneration is integrated truly.
.param step=0 t_open=2u t_step=2.5u t_strobe=3u
.csparam half_vdd={vdd/2}

* Supply, references and power-down released from the start
vsup vdd_source 0 {vdd}
rsup vdd_source VDD 1
vvrefa vrefa_source 0 0.6
rvrefa vrefa_source VREFA 100
vpd pd_source 0 0
rpd pd_source PD 50

* Reset pulse, top-plate switch and the array's sampled capacitance
vtoprst toprst_source 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 2n} 0)
rtoprst toprst_source TOPRST 50
xreset TOP TOPRST VREFA 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarray TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=20.36 L=20.36 MF=1 m=1
vdrive drive_source 0 pwl(0 0.6 {t_step} 0.6 {t_step + 100n} {0.6 + step})
rdrive drive_source DRIVE 100
C_wtop TOP 0 10f

* One strobe, as the logic gives it in the low half of the clock
vcmpclk cmpclk_source 0 pwl(0 0 {t_strobe} 0 {t_strobe + 2n} {vdd} {t_strobe + 0.5u} {vdd} {t_strobe + 0.502u} 0)
rcmpclk cmpclk_source CMPCLK 50
C_wcmpclk CMPCLK 0 10f

* Bias from the bias bank through a kit diode standing for the amplifier's W 4 L 2 diode
xbias VDD 0 PD ibp ib_vi cayro_bias
xdiode ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_vi ib_vi ib_vi VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut VDD 0 CMPCLK TOP VREFA TOPRST CMPOUT ibp cayro_comparator
C_wcmpout CMPOUT 0 10f

.control
set num_threads=1
option numdgt=7
let low = -4e-3
let high = 4e-3
let trials = 0
* Bisect the step: a high output means TOP lay above the comparator's own threshold
while trials < 14
  let middle = (low + high) / 2
  alterparam step = $&middle
  reset
  tran 0.1n 3.45u 0 0.5n
  meas tran decision find v(cmpout) at=3.4u
  meas tran difference find v(top) at=2.99u
  meas tran reference find v(xdut.inn) at=2.99u
  if decision > half_vdd
    let high = middle
  else
    let low = middle
  end
  let trials = trials + 1
end
let offset = difference - reference
echo stimulus top_minus_inn $&offset
echo stimulus step_at_turn $&middle
.endc
.end
