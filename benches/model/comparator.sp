Cayro model, comparator offset block run

* TOP is a floating node reset to VREFA with the array's own switch size, then
* moved by a step on every bottom plate just before one strobe. A bisection on
* the step finds where the decision turns. The step is held under 0.5 ns, so
* that the latch's regeneration is integrated truly.
* The run starts from the operating point with TOPRST high and power-down
* released, which a longer reset would only repeat, so TOPRST falls 0.2 us in
.param step=0 t_open=0.2u t_step=0.7u t_strobe=1.2u
.csparam half_vdd={vdd/2}
.csparam t_held={t_strobe - 10n}
.csparam t_read={t_strobe + 0.4u}
.csparam t_end={t_strobe + 0.45u}

* Supply, references and power-down released from the start
vsup vdd_source 0 {vdd}
rsup vdd_source VDD 1
vvrefa vrefa_source 0 0.6
rvrefa vrefa_source VREFA 100
vpd pd_source 0 0
rpd pd_source PD 50

* Reset pulse and top-plate switch
vtoprst toprst_source 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 2n} 0)
rtoprst toprst_source TOPRST 50
xreset TOP TOPRST VREFA 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdrive drive_source 0 pwl(0 0.6 {t_step} 0.6 {t_step + 100n} {0.6 + step})
rdrive drive_source DRIVE 100

* Load TOP as the extracted CAPDAC loads it, because the latch's kickback and
* the switch's charge settle on TOP's whole capacitance. The extraction puts
* 1.72 fF of plate-edge wiring beside each MSB unit (1.76 fF beside each LSB
* unit) and 50 fF from TOP to VSS.
xmsb0 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb1 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb2 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb3 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb4 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb5 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb6 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb7 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb8 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb9 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb10 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb11 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb12 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb13 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb14 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb15 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb16 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb17 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb18 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb19 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb20 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb21 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb22 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb23 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb24 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb25 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb26 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb27 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb28 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb29 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xmsb30 TOP DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
C_wmsb TOP DRIVE 53.5f
xbridge LSBN TOP sky130_fd_pr__cap_mim_m3_1 W=3.55 L=3.45
C_wbridge TOP LSBN 2.12f
C_wtop TOP 0 50.3f
C_wtop_vrefa TOP VREFA 0.41f

* LSB groups and the terminating unit behind the bridge
xlsb0 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb1 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb2 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb3 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb4 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb5 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb6 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb7 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb8 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb9 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb10 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb11 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb12 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb13 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb14 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb15 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb16 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb17 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb18 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb19 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb20 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb21 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb22 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb23 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb24 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb25 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb26 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb27 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb28 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb29 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb30 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
xlsb31 LSBN DRIVE sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45
C_wlsb LSBN DRIVE 58.2f
C_wlsbn LSBN 0 9.0f
C_wlsbn_vrefa LSBN VREFA 0.19f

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
  tran 0.1n $&t_end 0 0.5n
  meas tran decision find v(cmpout) at=$&t_read
  meas tran difference find v(top) at=$&t_held
  meas tran reference find v(xdut.inn) at=$&t_held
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
