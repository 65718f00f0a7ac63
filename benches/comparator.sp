Cayro comparator alone, decisions next to its trip point

* The comparator is the only block of the channel here. Bench parts stand in
* for the rest:
*   IBP   a kit W 4 L 2 diode, as the amplifier's bias diode, on a 0.9 uA sink,
*         the lowest current the bias bank gives over the corners
*   TOP   a kit MIM of 32 unit areas (the array on TOP), its bottom plate on a
*         bench source BOT that moves as the sum of the array's bottom plates
*         moves, and the CAPDAC's top-plate reset switch to VREFA. The extracted
*         array adds 53.5 fF of plate edges between TOP and the bottom plates and
*         50.3 fF of wiring from TOP to VSS, which the bench adds too
* The bench holds the timing of the logic: TOPRST falls on a rising CLK edge,
* each trial lands on a rising edge and the strobe CLKC is high while CLK is
* low. BOT is given in LSB of the ADC's input (0.5 V over 1024).
*
* A search of single strobes from the cleared latch finds the trip point. Then
* two runs decide 20 uV at TOP above and below it (under 0.1 LSB of TOP's
* swing), each right after a decision at half the reference span on the other
* side, the largest step that the search makes between two trials. The step is
* held under 0.5 ns, because a latch integrated in steps longer than its
* regeneration time constant can come out with the wrong sign.
.param lsb={0.5/1024} first=0 trial=0
* Each run starts from the operating point with TOPRST high and the latch reset,
* which a longer hold would only repeat, so TOPRST falls 0.2 us in
.param t_hold=0.2u t_first=0.7u t_trial=1.7u t_stop=2.8u
.csparam t_first={t_first}
.csparam t_trial={t_trial}
.csparam t_stop={t_stop}
.csparam vdd={vdd}
.csparam lsb={lsb}
.csparam t_sense={t_first + 0.49u}

* supply and references
vsup vdd_source 0 {vdd}
rsup vdd_source VDD 1
vvrefa vrefa_source 0 0.6
rvrefa vrefa_source VREFA 100

* bias
iibp IBP 0 0.9u
xdiode IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* array on TOP and its reset switch
vbot bot_source 0 pwl(0 0.6 {t_first} 0.6 {t_first + 2n} {0.6 + first*lsb}
+ {t_trial} {0.6 + first*lsb} {t_trial + 2n} {0.6 + trial*lsb})
rbot bot_source BOT 200
xctop TOP BOT sky130_fd_pr__cap_mim_m3_1 W=19.52 L=19.52 MF=1
c_edge TOP BOT 53.5f
c_stray TOP 0 50.3f
vtoprst toprst_source 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 2n} 0)
rtoprst toprst_source TOPRST 50
xrtop TOP TOPRST VREFA 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
+ ps=1.42

* strobes in the low half of each cycle after the hold
vclkc clkc_source 0 pwl(0 0 {t_first + 0.5u} 0 {t_first + 0.5u + 2n} {vdd}
+ {t_trial} {vdd} {t_trial + 2n} 0 {t_trial + 0.5u} 0 {t_trial + 0.5u + 2n} {vdd}
+ {t_trial + 1u} {vdd} {t_trial + 1u + 2n} 0)
rclkc clkc_source CLKC 50

xdut VDD 0 CLKC TOP VREFA TOPRST OUT IBP cayro_comparator
cout OUT 0 10f

.save v(OUT) v(CLKC) v(TOP) v(xdut.inn) v(BOT) v(xdut.outp) v(xdut.outm) v(xdut.pxp) v(xdut.pxn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Find the array's attenuation onto TOP from one full-scale trial
alterparam first = 256
alterparam trial = 256
reset
tran 0.1n $&t_trial 0 0.5n
meas tran top_held find v(top) at=$&t_first
meas tran top_trial find v(top) at=$&t_sense
let attenuation = (top_trial - top_held)/(256*$&lsb)
set attenuation = $&attenuation
echo attenuation = $attenuation
let delta = 20e-6/($attenuation*$&lsb)
set delta = $&delta

* Search the trip point by halving, from single strobes after the reset. The
* bounds are kept as variables, since each run starts a plot of its own.
set low = -32
set high = 32
repeat 14
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam first = $middle
  alterparam trial = $middle
  reset
  tran 0.1n $&t_trial 0 0.5n
  meas tran decided find v(out) at=$&t_trial
  if decided > $&vdd/2
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high)/2
set trip = $&trip
echo trip_lsb = $trip

* Decide 20 uV at TOP on each side after a full decision on the other
let above = $trip + $delta
set above = $&above
let below = $trip - $delta
set below = $&below
alterparam first = -256
alterparam trial = $above
reset
tran 0.1n $&t_stop 0 0.5n
wrdata comparator_above.txt v(out) v(clkc) v(top) v(xdut.inn) v(bot) v(xdut.outp) v(xdut.outm) v(xdut.pxp) v(xdut.pxn)
alterparam first = 256
alterparam trial = $below
reset
tran 0.1n $&t_stop 0 0.5n
wrdata comparator_below.txt v(out) v(clkc) v(top) v(xdut.inn) v(bot) v(xdut.outp) v(xdut.outm) v(xdut.pxp) v(xdut.pxn)
echo stimulus t_first $&t_first
echo stimulus t_trial $&t_trial
echo stimulus t_stop $&t_stop
.endc
.end
