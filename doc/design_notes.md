# Design notes

Each entry is a failure met while building the channel, with its cause and the fix that was kept.

## SAR logic through d_cosim

**Every logic output stuck low, then all high at once.** The first cosim wrapper packed the 51 logic outputs into one 51-bit vector. The Verilator shim that ngspice compiles into the library tests each output bit with `1 << i` on an `int`, so bits above 31 are read wrongly and the change detection misfires. The wrapper now drives two 32-bit vectors (`out_hi`, `out_lo`) with spare bits, and the build checks the order in which the shim lists them.

**vlnggen wrote a library named `.so`.** The script takes its output name from the first argument ending in `.v`, so a `.sv` file gives an empty name. The build concatenates the RTL into `build/cosim/cayro_sar_cosim.v` and passes `-sv` to Verilator.

**Verilator stopped on a comment.** A `//` comment whose first word is "Verilator" is read as a `/*verilator ...*/` pragma and fails as an unknown one. The comment was reworded.

**Bit 0 read on the edge that cleared the comparator.** TOPRST rose on the result edge, the rising CLK edge at which the logic latches bit 0 from CMPOUT, and TOPRST clears the comparator's output latch through RSTB. The read held only by the flop's clock-to-output delay and a few gates, which no timing check sees. The logic bench passed because its ideal comparator was cleared after the edge in the same time step. TOPRST now rises with TRACK on the falling edge half a cycle later (`toprst = ~(hold | hold_fall)`), so the decision stands until after D has taken it. The logic bench checks TOPRST on every half cycle, and its decode_and_strobes case counts every rise of TOPRST outside reset that does not come with a falling CLK edge. Run on a copy with the previous RTL, `signoff sim signoff/cayro.toml logic_bench --corner tt` fails 4 of the 16 cases (sequence, pd_in_first_trials, pd_late_abort and decode_and_strobes, where all 3,369 rises came on a rising edge). At commit 77f5b8b the bench gives `failures = 0`, the reset test `unknown_outputs = 0`, and the flow (`signoff sim signoff/cayro.toml flow --corner tt`, routed logic) 0 violations with 0.672 ns of slack at the slow corner and 0.232 ns at the fast one. The channel bench at tt still gives code 449 for an ideal 448 (`signoff sim signoff/cayro.toml channel --corner tt --samples 0`, schematic comparator).

## Transimpedance amplifier

**Follower settling too slow with Cc = 6 pF.** The first cut settled in 19 us after the reset switch opened at tt. The 80 kOhm sensor's conductance over the op-amp's GBW adds to Cf, so a slow amplifier stretches the RfCf tail. Cc was cut to 4.7 pF, raising the GBW from 1.2 to 1.9 MHz, which still leaves 80 degrees in the follower state at ff_hot.

**Output noise of 0.53 mV.** The standard-Vt NMOS mirror load dominated with its flicker and thermal noise. The load became an nfet_01v8_lvt of W 12 L 8 in strong inversion (low gm), the tail rose to 8 uA and Cc to 4.7 pF. The noise bench gives 0.364 mV at 125 C at tt.

**Systematic offset.** The mirror load's VGS was matched to the output device's by its width (W 9 to 12 as the tail current changed), leaving about 0.1 mV at VOUT at tt and 3.6 mV at ss_cold.

**Noise run aborted.** The deck's input source had no AC value and a `save` list dropped the noise vectors. The deck now uses its own AC source and saves every vector for `.noise`.

**Loop bench at 4 GB.** The first loop deck held eight copies of the analog path (four cases, each with voltage and current injection), which took 4 GB and 3.5 minutes. The cases now run one after another with `alterparam` and `reset` on one injection pair. The figures are unchanged (85.256 against 85.254 degrees at tt) at 1 GB and 34 s.

**Redrawn schematic against the one before.** The amplifier schematic was redrawn by function with the resistor segments as vector instances. Its netlist was compared with the netlist of the grid schematic it replaces, after the two intended changes were made to a copy of the old netlist (the C_w wire estimates removed, and Cc entered as four 24.25 um units): `netgen -batch lvs "old.spice cayro_tia" "build/xschem/cayro_tia.spice cayro_tia" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt` reports "Circuits match uniquely".

**Cc shorted to its own top plate in the first layout.** LVS merged NZ into VOUT. The kit's cap_mim_m3_1 generator brings the bottom plate up to a metal4 strip along its right edge even with `bconnect 0`, and the metal4 strap that joins the four top plates crossed that strip. The left column of Cc units is now mirrored so that both columns face each other with their top plates, and the bottom plates are joined through the strips around the top of the array.

**MIM rules around the Cc array.** The units first sat 0.88 um apart, which breaks the 1.2 um spacing between bottom plates and the 1.34 um between a top plate and a foreign metal3. The second try reached the bottom plates with via2 just outside the top plate, which fails too: the generator leaves only 0.2 um of plate beyond the top plate in y, and via2 is not allowed under it. The units are now 1.5 um apart, and every bottom plate (Cf's too) is reached through the generator's metal4 strip.

**Minimum metal1 area on short devices.** The generator's gate contact of an L 0.15 or L 0.35 device is under 0.083 um2 on its own. Every gate contact that carries no via now gets a small metal1 pad.

**Via pads too close on the reset switch.** MRST (L 0.5, two fingers) has a finger pitch of 0.79 um, so its two gate vias on the upper track left a metal3 notch and crowded the FB drain stub. Its gate now leaves through the lower channel, and the channel tracks are as wide as the via pads. A device whose finger pitch is under 0.85 um (L under 0.56 um) takes its gate downward for the same reason.

**FB shorted to the substrate.** Cf's FB drop ran at the same x as the VSS tie of the input pair's guard ring. The guard ring is now tied on its left side.

**Extracted MIM fringe.** Magic reports about 73 fF from FB to SUM and 55 fF per Cc unit from NZ to VOUT as wiring capacitance beside the capacitor devices, about 5 % on top of Cf and Cc. It comes from the extraction of the plates' edges, not from any wire.

**False operating point of the drawn cell at ss_cold.** In the tia_loop bench on the extracted netlist, one of the 54 cases (follower state, 1 uA, 80 kOhm, SBIAS at VREFA) settled at VOUT = -0.08 V, so the loop measures failed and the ss_cold row gave no value. The schematic netlist converged in the same deck. The bench starts each case from `reset` and `op` with no initial guess, and the extracted netlist's element order leads Newton to another solution. The bench now sets `.nodeset` of VOUT and SUM at 0.6 V in both copies of the cell, and every case converges. The worst margin at ss_cold is then 65.5 degrees, against 74.6 degrees for the schematic netlist in the same deck and 71.3 degrees for the extracted netlist with its wiring capacitors removed.

**Schematic fault no longer applied.** The redrawn schematic enters Cc as four units, so the planted fault on the schematic stopped applying. Once every bench simulates the drawn cell, a schematic fault on the amplifier acts on nothing, so the short Cc moved into the layout script (tests/faults/tia_cc_layout_short.patch) and the schematic patch was removed.

## Current DAC and bias

**Slow tail after the boost.** The cascode gates (1.3 pF) were charged by 62 nA. The cascodes became L 0.5 and their bias 0.25 uA.

**Unit drains in triode at ss_cold.** The drains sat at 0.14 V. Lengthening the cascode replica's lower device to L 18 lifted them to about 0.32 V.

**Boost loop near instability.** A large input pair (W 10 L 4) put a pole at ISET near 0.9 MHz. The pair became W 8 L 2.

**ISET 2 to 3.6 mV above VREFA.** The 5-transistor amplifier's mirror diode sat at 0.61 V while the gate line sat at 0.77 V, so the load and input pairs ran at unequal Vds. This made the DAC 0.42 % low and the tt code 10 LSB below ideal. The mirror load became W 1.2 L 16, so that its VGS at half the tail current lies near the gate line, with a switched load three times larger for the boost tail. The offset is now +0.31, +0.52 and -0.45 mV at tt, ss_cold and ff_hot, and the tt code error is 1 LSB.

**Boost broke at ff_hot with only the diode lengthened.** At 4 uA the diode VGS pushed the mirror node against the tail and the lvt pair left saturation. The switched boost half of the load fixed it.

**Bias bank stuck at zero current after a supply ramp.** With VDD ramped from 0 over 10 us while PD was already low, IB_TIA stayed under 1 pA 30 us later at tt and ss_cold. The start-up node X was precharged only in power-down, so only a PD release ever started the core. A stack of three pfet_01v8 (W 0.55 L 20, gates at PD) now pulls X up whenever the core is off, whatever PD did, and XMS3 (widened to W 4) pulls it down once NG is up, so the kick path through XMS1 is off while the core runs. The stack is dark in power-down and costs 0.22 uA at tt (0.12 uA at ss_cold, 0.34 uA at ff_hot) while running. The startup bench runs both cases (`signoff sim signoff/cayro.toml startup --corner CORNER`, schematic) and the bank now starts 0.34, 0.62 and 0.18 us after the end of the ramp at tt, ss_cold and ff_hot.

**Test-mode spread in mismatch.** Over the 16 fixed-seed samples at tt the test-mode difference spanned 250 to 261 LSB, and its analog part (the VOUT difference in LSB) had a standard deviation of 2.5 LSB, against about 2 LSB for a 3-sigma of 6 LSB. Each unit became four series devices of W 1.8 L 20 (144 um2 of gate, 1.78 times the old 81 um2 at the same W/L, because the kit's models end at L 20.2), which raises the gate line to about 19 pF. The analog sigma fell only to 2.2 LSB, so the rest of the spread is not in the units. The V-to-I amplifier's lvt input pair (W 8 L 2, 16 um2) was the next term, since its offset over the 0.5 V across Rset is a gain error of every unit. The pair became W 16 L 4, which the boost compensation below made possible without losing the ISET pole. With both changes the analog part has a mean of 256.4 LSB and a standard deviation of 1.46 LSB, so mean plus and minus 3 sigma is 252.0 to 260.8 LSB (`signoff sim signoff/cayro.toml testmode --corner tt --samples 16`, schematic). The code difference in the same run spans 252 to 267 LSB (mean 257.1, sigma 3.97), because the ADC's error still changes with the code.

**Boost-state margin of 30 to 37 degrees.** In the boost state, which acts at every wake, the V-to-I loop crossed near 0.5 MHz with 30 to 37 degrees of margin, and the vi_loop bench read only the normal state. The second pole is ISET, where Rset (500 kOhm) meets a few hundred fF, and the fourfold boost tail moved the crossing onto it. A switch (XSWB, closed while BST is high) now puts a 250 kOhm res_xhigh_po (XRB) from ISET to VREFA during the boost. That cuts the ISET impedance threefold, so the crossing falls back to about 0.2 MHz and the pole rises threefold. Both ends of XRB sit at VREFA once the loop settles, so it carries no current at the boost release, and its ratio to Rset holds over the resistor corners. The slew rate is set by the tail and is unchanged. vi_loop now prints both states and takes the worse (`signoff sim signoff/cayro.toml vi_loop --corner tt,ss_cold,ff_hot`, schematic): 68.5, 69.3 and 68.0 degrees normal, 71.9, 71.6 and 72.7 degrees boost at tt, ss_cold and ff_hot.

**Wake-up at ss_cold with the larger gate line.** With the reset switch released at cycle 4, the 19 pF line was still slewing when the boost ended at ss_cold, the amplifier output clipped for about 6 us, and wake-up took 37.0 us against the 36 us kept as margin under the 40 us row. The release moved to cycle 6 (RELEASE_CYCLE, with the wake bench's t_reset_open at 8.5 us), and wake-up now takes 22.9, 31.5 and 19.2 us at tt, ss_cold and ff_hot (`signoff sim signoff/cayro.toml wake --corner tt,ss_cold,ff_hot`, schematic). Cycle 5 gave the shortest wake-up (22.4, 28.1 and 18.3 us, the same bench with `--at t_reset_open=7.5u`), but with it the first test-mode conversion at ff_hot read code 504 for a sampled VOUT whose ideal code is 499.2, so the difference fell to 247. The sampled VOUT was the same as with cycles 4 and 6, which read 495. The ADC's error depends on the wake history, and cycle 6 is kept until that is removed.

**Gate line through a body pin in the redrawn bias bank.** The first redraw ran the NG line straight past the output mirrors, across their body pins, so xschem tied NG to VSS and the netlist step stopped with exit code 10. Each mirror gate now takes a short stub from a line drawn clear of the device pins, and every redrawn cell was compared with the netlist of the grid it replaces (`netgen -batch lvs`, "Circuits match uniquely").

**Boost fault no longer applied after the redraw.** tests/faults/idac_boost_comp_missing.patch deleted XSWB and XRB by their lines in the grid schematic. It was rewritten against the redrawn current DAC and removes the same two devices.

**Start-up reading rang.** Trapezoidal integration made the series current readings alternate every step, so the start-up bench uses `method=gear`.

**Slow tail after the boost release.** In the wake runs at ff_hot the output error crossed zero near 15 us and then hovered at 0.1 to 0.3 mV until about 45 us, so wake_time (20.0 us there) hung on whether that tail stayed inside the 0.25 mV band. A copy of the wake deck that saves the inner nodes, run to 150 us after release at the three corners, showed that the bias bank's outputs (NG, IB_TIA, IB_VI) settle to within 7 uV by 20 us, while ISET stays high and creeps back, with the gate line and the cascode bias VC following it at a fifth of its size or less. It stands 0.069, 0.081 and 0.041 mV above its final value at 25 us at tt, ss_cold and ff_hot, and 0.018, 0.020 and 0.004 mV at 50 us. The decay slows as it goes, from a local time constant of 8 to 10 us near 20 us to 15 to 40 us after 50 us. Every unit copies the reference, so the DAC current falls short by the ISET error over Rset in both sensor copies alike, and VOUT carries it. At tt the wake bench's test copy (below) stands 0.19 mV low at 25 us. The currents were read from node voltages, because series ammeters in that deck drifted by up to 0.2 uA while the node voltages around them stood still.

The boost loads XM3B and XM4B caused it. They were switched at their sources, so when BST fell their sources floated while both gates stayed on NM. The sources then crept up (S3B by 2.7 mV/us at 20 us and 1.3 mV/us at 35 us at tt) while the two devices kept conducting a dying subthreshold current. The V-to-I amplifier's mirror followed that current, and the loop put the resulting input offset on ISET. In copies of the deck at tt, deleting XM3B and XM4B left ISET within 5 uV of its final value from 15 us on. Deleting the boost tail XMBT, whose source BSRC floats too but whose current is common mode, or the boost compensation XSWB left the tail about as it was.

The boost loads are now switched at their gates. Their sources sit on VSS, XSGB joins their gates (NMB) to NM while BST is high, and XPGB grounds NMB once the boost ends. A new inverter (XIGP, XIGN) drives XPGB from BST, so XSGB opens before XPGB closes and NM is never pulled to ground through both. Nothing floats after the release, and the loads are off within a gate delay. The figures below come from `signoff sim signoff/cayro.toml wake vi_loop noise startup loop --corner tt,ss_cold,ff_hot --samples 0 -j 2` and `signoff sim signoff/cayro.toml testmode --corner tt --samples 0`, with the extracted amplifier and the other cells as schematics, run on the circuit before and after the change with the same benches.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| `wake.t_settle_us` | 23.65 | 25.21 | 32.76 | 34.01 | 19.57 | 17.64 |
| `wake.tail_mv` | 0.185 | 0.002 | 0.127 | 0.017 | 0.111 | 0.004 |
| `vi_loop.pm_normal_deg` | 67.9 | 69.8 | 68.8 | 70.8 | 67.5 | 69.3 |
| `vi_loop.pm_boost_deg` | 71.7 | 71.7 | 71.4 | 71.4 | 72.5 | 72.5 |
| `noise.vout_rms_mv` (125 C) | 0.334 | 0.334 | 0.327 | 0.327 | 0.343 | 0.343 |
| `startup.t_start_us` | 1.17 | 1.20 | 1.42 | 1.46 | 0.97 | 0.98 |
| `loop.pm_deg` | 84.6 | 84.6 | 87.8 | 87.8 | 79.7 | 79.7 |
| `testmode.code_diff` | 256 | 256 | | | | |
| `testmode.vout_low_mv`, `vout_high_mv` | 600.11, 725.10 | 600.17, 725.11 | | | | |

Wake-up is now set by the amplifier's own settling at every corner. The tail had pulled the up step's error toward zero at tt and ss_cold, so without it wake-up takes 1.6 us and 1.3 us longer there, and the 34.0 us at ss_cold keeps 6.0 us under the 40 us row. At ff_hot it is 1.9 us shorter. The first test-mode conversion, sampled about 40 us after release, now finds VOUT 0.06 mV higher (with the old circuit the wake bench's test copy stood 0.03 mV low at 40 us). In the normal state the V-to-I loop gains about 2 degrees, because NM no longer carries the gates of the idle loads. The added inverter raises the power-down current at ff_hot from 0.0091 to 0.0092 uA (`signoff sim signoff/cayro.toml powerdown --corner ff_hot`). The planted boost fault still removes XSWB and XRB (its hunk moved down by 20 lines) and gives 39.2 to 43.2 degrees in vi_loop. At the five crossings of `benches/crossings.toml` (`signoff sim benches/crossings.toml wake --corner CROSSINGS --samples 0 -j 2`), wake-up takes 17.6 to 33.0 us and `tail_mv` stays under 0.005 mV.

**Wake bench 0.1 mV off at the default tolerance.** The wake deck ran at ngspice's default reltol of 1e-3. The down step's VOUT at ff_hot stood 0.19 mV below its final value at 25 us, against 0.10 mV at reltol 1e-4 and 1e-5, and adding a third copy to the deck moved the down step's t_settle at tt from 23.71 to 25.34 us with no change to any circuit (23.43 us at 1e-5). The deck now sets reltol to 1e-4 and lets steps grow to 100 ns. Against reltol 1e-5 with 20 ns steps, `t_settle_us` then agrees within 0.05 us (each step within 0.14 us) and the tail within 2 % at the three corners, and a corner takes 40 to 46 s of one core, against about 65 s for the old deck with two copies.

**Reading the tail.** The wake bench has a third copy in test mode at ZeroAdj 128, with its own VISET, VREFA and SBIAS sources. Rtest is two segments and Rset ten segments of the same resistor, and SBIAS - VREFA is a fifth of VISET - VREFA, so Rtest draws the DAC current of ZeroAdj 128 at every corner and the copy's VOUT settles within 7 mV of VREFA. What is left on it is the settling of the DAC current. `tail_mv` is the largest distance of that VOUT from its last sample, read from 25 us after release, or from `t_settle_us` where the stepped copies settle later. At ss_cold the gate line is still slewing when RSTSW opens (ISET 70 mV high at 8.5 us), and the amplifier works off the resulting 29 mV dip with its own time constant of about 3.3 us, which leaves 0.26 mV at 25 us. That is main settling, which `t_settle_us` already measures, so it is not read as a tail. The last sample stands for the final value, as in `t_settle_us`, so a tail slower than the run reads low. The old circuit's tail at tt still had a fifth of its 25 us size at 60 us. The project's row `wake_tail` holds `tail_mv` to half the band, 0.125 mV.

## CAPDAC and comparator

**Kickback offset.** With a W 2 L 0.35 tail, a code 0.57 mV below the threshold still read high. TOP reaches its capacitors through switches and the 100 Ohm reference sources while INN is a plain capacitor, so a fast common-mode kick turns differential. A weak L 8 tail slows the kick and brings the systematic offset at tt to +0.06 mV.

**Comparator drew 29 uA in power-down at ff_hot.** A latch that never saw a strobe sat at its symmetric point. The SR latch is now cleared while TOPRST is high, and the power-down current fell to 0.6 nA.

**Top-plate reset switches.** lvt reset switches leak about 0.7 nA at ff 125 C, several mV off TOP during a conversion, so both top-plate resets are standard-Vt nfet_01v8.

**Comparator erratic at ff_hot.** With the first comparator, the third conversion of the test-mode run at ff_hot kept bit 4 with TOP 5.9 mV above INN, while the conversion before it decided the same input correctly, so the difference read 269. The small input pair (W 12 L 3) and latch pairs (W 1 L 0.3 to 0.35) also gave an ADC offset of up to 13 LSB in mismatch. The input pair became W 8 L 18 and both latch pairs W 2 L 0.5. The difference is now 256, 257 and 255 at tt, ss_cold and ff_hot, and decisions take 284 ns at ss_cold within the 500 ns strobe. The larger gates load TOP, which lowers the DAC-to-TOP gain from about 0.92 to 0.76.

**Time step and the comparator threshold.** A 10 ns maximum step moved the comparator's threshold by millivolts in an offset bench. The channel benches cap the step at 20 ns (`tran 20n`). Against a 5 ns cap, the codes move by about 1 LSB (ss_cold channel code 76 against 77, with 77.64 from the sampled VOUT), but a 5 ns cap takes 144 s of one core at ss_cold, over the 2-minute bound for one conversion. The 20 ns cap is kept. The remaining nominal ADC offset at ff_hot (about -4.5 LSB) is the same under both caps.

**ADC error that changes with the code.** The ADC-alone bench with 33 inputs (`signoff sim signoff/cayro.toml adc --corner tt --samples 0`, schematic) gives an error of up to 8.2 LSB about the mean at tt and 3.3 LSB at ss_cold, and its first input (code 64) converts to 64 and, repeated at the end of the run, to 62. Each strobe of the large dynamic input pair lifts TOP and INN by about 150 mV. The pair's tail floats between strobes and carries part of that charge into the next cycle, so INN stands 6 mV high after the first strobe and drifts back by about 0.6 mV a cycle. The decisions also move with the time step, because the 20 ns cap integrates a kick of that size poorly. On a 13-input copy of the bench with a 5 ns cap the same circuit converts 11 of the 13 inputs correctly, and returning the tail to VSS between strobes removes the drift but not the kick.

A static preamplifier in front of the latch (PMOS lvt pair W 8 L 18, short diode loads with a cross-coupled pair for a gain of about 3.3, a latch pair of W 4 L 2 and an L 2 latch tail returned to VSS between strobes) removed the code-dependent error in the nominal circuit. The adc bench gave 0.07 LSB about the mean at tt (still with an L 8 latch tail) and 0.56 LSB at ss_cold, where every code lay within one quantization step of the mean. The codes no longer moved with the step cap (5 against 20 ns at tt, 20 against 40 ns at ss_cold). It was not kept. In the first two test-mode mismatch samples the code lay 39 and 65 LSB below its sampled VOUT, because the cross-coupled loads (about 1 um2 each) put their threshold mismatch at the input almost one to one. A preamplifier for this comparator needs loads whose gm is small against the pair's, so a pair in weak inversion and long loads, with a bias that does not vary fivefold over the corners as the tail of W 0.42 L 2 did (1.2 to 5.7 uA). Two smaller faults of the first preamplifier are worth knowing. With L 8 loads and a gain of 5.5 its outputs kept the memory of a large trial into the next one, and with a weak latch tail (L 8) the last decision at ss_cold flipped against the one before it.

**Preamplifier kept.** The comparator now has a static preamplifier with resistor loads in front of the latch. The W 8 L 18 pair became a W 36 L 4 pair of the same area, on a 2 uA tail that mirrors the amplifier's W 4 L 2 bias diode (the IBP port, on ib_tia in the channel), so its current follows the bias bank and stops in power-down. Each drain sees a 290 kOhm res_xhigh_po load to VSS, and a PMOS latch pair of W 8 L 2 reads the two drains at about 0.25 V. The TOP and INN nodes therefore see a pair whose source and drains hardly move at a strobe. The first cut kept the L 18 pair, which sat in strong inversion at W/L 0.44 and gave a gain of only 1.9 (an operating-point deck of the comparator alone at tt, 1 uA into the diode). In mismatch the offset then spread 8.7 LSB (sigma, 15 of 16 testmode samples) with codes up to 16.5 LSB from the sampled VOUT, because the W 4 L 1 latch pair's offset reached the input almost undivided. The W 36 L 4 pair runs in weak inversion with a gain of 4.1, and the latch pair grew to 16 um2. In `signoff sim signoff/cayro.toml testmode --corner tt --samples 16` (extracted amplifier) the offset sigma is 4.8 LSB, every code lies within 7.84 LSB of its sampled VOUT, and the error at code 768 less the error at code 512 has a standard deviation of 0.45 LSB (at most 0.91 LSB), against 2.8 LSB before. The comparator draws 2 uA more than before.

**Decisions that depended on the time step.** At review the ADC alone kept a wrong bit at ss_cold in 2 of 6 identical conversions, with TOP 561 uV above INN before the strobe, and codes moved with the solver and the step cap. The comparator bench (`benches/comparator.sp`, comparator alone) showed the same: with a 5 ns step cap the trip point of a second strobe moved by up to 5 LSB with the decision before it at ff_hot, and came out differently after a one-device edit of the netlist. With the step held under 1 ns the same circuit gave one trip point within 0.03 LSB at every corner, whatever came before. The latch regenerates with a time constant of a few ns, and an implicit integration step longer than about twice that time constant gives the growing difference the wrong sign, so the decision was the simulator's. Gear integration did not help, and `trtol=1` or `reltol=1e-4` left errors of 0.1 to 0.2 LSB and did not shorten the steps in the adc bench. The benches that convert now include `benches/strobe_steps.spice` (written by `tools/strobe_steps.py`), a source whose breakpoints every 2 ns through the first 60 ns of each bit cycle's strobe hold the step short where the latch decides, and leave it free elsewhere. The comparator bench holds its step under 0.5 ns throughout. With the breakpoints, the adc bench's history cases at ss_cold gave the same 17 codes and sampled inputs under KLU with a 20 ns cap, under KLU with a 40 ns cap and under the default solver with a 20 ns cap (`signoff sim` of `adc` with `--at half=3`, copies of the deck for the other two, schematic comparator and drawn CAPDAC). The adc bench now runs with a 40 ns cap.

**Strobe windows shorter than the comparator's decision.** The breakpoint source held the step short for 60 ns after each strobe's CLK edge, and its script carried its own copies of the strobe count, the repeat period and the first strobe's instant. The drawn comparator decides in up to 130.3 ns (ss_cold, in the table under Comparator layout), so its latch would regenerate past the window on long steps, and a change of the sequence would have moved the strobes off the windows with nothing to report it. The script now places the strobes from the sequence constants of `cayro/design.py`, which a test holds equal to the RTL's parameters, and each window runs from 2 ns before the strobe's CLK edge to 10 ns beyond twice `COMPARATOR_DECISION_NS` after it (272 ns). That constant is the worst `comparator.t_decide_ns` of the comparator in use over the corners. The post-processing of the adc, channel and testmode benches reads CMPCLK and fails when a strobe lies outside every window or has less than twice that decision time of window after it. CMPCLK rises 3.7 ns after the CLK edge, so the 60 ns windows left 56 ns after each strobe and would fail the check. At commit b02f37b the adc bench's history cases at tt (`signoff sim signoff/cayro.toml adc --corner tt --samples 0 --at half=3`, schematic comparator, drawn CAPDAC) pass the check on all 170 strobes with 268.3 ns of window after each, and give the same codes, offset (-0.261 LSB) and error (0.465 LSB) as with the 60 ns windows, with no history pair disagreeing. The channel bench gives code 449 with both. The longer windows are costly, because ngspice restarts with a short step at every breakpoint and so holds the step near 0.3 ns through the whole window. The adc run wrote 147,383 time points against 68,734 and took 790 s against 487 s of wall time, and the channel run 11,417 points against 6,846 and 210 s against 137 s (two runs at a time on a shared machine). With the redrawn comparator the constant is 81.3 ns (the drawn cell at ss_cold), so each window runs to 174 ns, and the breakpoints were spaced 2 ns for the first 40 ns and 8 ns after that, and now 4 ns and 16 ns (see Run time).

**Slow latch and an output latch that could keep a decision.** The weak L 8 latch tail made the latch decide 20 uV at TOP in 187 ns at ss_cold, within the 250 ns left before the logic reads it but with little margin, and the set-reset latch kept its state through any strobe whose outputs did not both cross its threshold. Its NOR inputs also loaded the two latch outputs differently, by the state it held. The tail became W 1 L 0.5, so the same decision takes 42 ns at ss_cold, 10 ns at tt and 5 ns at ff_hot (`signoff sim signoff/cayro.toml comparator --corner tt,ss_cold,ff_hot`, schematic). Each latch output now drives one matched inverter, and a NAND latch behind them is cleared from the start of every strobe until the latch decides (UNDEC, from CLKC ahead of the three-inverter clock buffer, so it lets go before the latch resets). A strobe that never resolves therefore reads low and never repeats the decision before it. The preamplifier keeps the stronger latch's kick off TOP and INN.

**History left on TOP at the hold.** With the comparator repaired, one of the adc bench's history pairs still disagreed at ff_hot (inputs 0.17 LSB below the carry at code 480 read 480 after code 20 and 479 after code 1000). TOP less INN at the first strobe was 40 to 60 uV higher after the high input, with the same VOUT and the same TOP and INN before the hold. The logic loaded the first trial into the array's drivers on the same edge that opened the top-plate resets, so the number of drivers that switched, and their kick onto the bottom plates through the track switches, followed the previous code while TOP was being released. The logic now loads the first trial at the result of each conversion and in reset, so the drivers hold it through tracking and none switches at the hold edge. The two first-strobe differences now agree within 1.2 uV, every history pair agrees at tt and ff_hot, and the nominal ADC offset moved from -0.46 to -0.26 LSB (`signoff sim signoff/cayro.toml adc --corner tt,ff_hot --at half=3`). The logic bench checks the trial code while the array tracks.

**Preamplifier gain of 4 and an offset of 4.2 LSB.** The PMOS lvt pair with resistor loads to VSS gave a gain of 4.1, so the latch's offsets reached the input divided by only 4, and in mismatch the ADC's offset had a standard deviation of 4.2 LSB. The comparator bench run with 16 fixed-seed mismatch samples gave a trip-point standard deviation of 4.4 LSB, so that bench stands in for the test-mode runs while sizing (a scratch configuration with a samples row on `comparator.trip_lsb`, `signoff sim ... comparator --corner tt --samples 16`, schematic). A pair with resistor loads has a gain near the loads' voltage drop over n Ut, so a gain of 10 at ff_hot needs a drop of about 0.5 V, which a PMOS pair with loads to VSS cannot give without starving the PMOS latch pair at ss_cold. The preamplifier became an nfet_01v8_lvt pair (W 48 L 4, sources at about 0.1 V at ss_cold) with 384 kOhm res_xhigh_po loads to VDD and an NMOS tail fed from IBP through a local diode, and the latch became an NMOS-input StrongARM whose outputs fall from VDD. Each latch output drives two matched inverters, so the output latch behind them is unchanged. The preamplifier's gain at the trip point (`preamp_gain`, now printed by the comparator bench) is 14.8, 18.6 and 11.0 at tt, ss_cold and ff_hot on the schematic.

**Latch decisions that the time step decided.** The first NMOS latch had a W 2 L 0.15 tail and W 2 L 0.5 cross-coupled devices and regenerated in well under 1 ns. The comparator bench, with its 0.5 ns step cap, then gave wrong decisions 1.7 mV from balance that a 0.05 ns cap got right, and every mismatch figure of that latch was the simulator's. The tail became a W 32 L 1 current source (about 7 uA, mirrored from the same diode) behind a W 1 L 0.15 switch, and the cross-coupled devices W 1 L 2, so the latch decides in 16.5, 59 and 12.6 ns at tt, ss_cold and ff_hot on the schematic and gives the same decisions with a 2 ns cap as with 0.05 ns at tt and ff_hot (a transient of the comparator alone, 1 LSB either side of balance).

**Offset set by the preamplifier pair.** With the new preamplifier the trip point's standard deviation over 16 samples fell from 4.4 to 3.2 LSB, and larger latch devices (input W 40 L 2, cross-coupled W 20 L 2), larger resets or larger buffers left it at 3.0 to 3.2 LSB. Runs with the mismatch switched off device by device (each instance wrapped in a subcircuit that sets MC_MM_SWITCH to 0) gave 2.44 LSB from the pair alone, 0.53 LSB from the loads alone and 0.76 LSB from every other device. The pair's gate loads TOP, so the array's attenuation onto TOP falls from 0.75 to 0.60, and an LSB at TOP is 0.29 mV. A larger pair gains little: ten times the area (W 480 L 4) dropped the attenuation to 0.15. The pair's term therefore stays near 2.3 LSB for any size of nfet_01v8_lvt, and the standard nfet_01v8, which matches 1.6 times better, leaves no headroom for a tail at ss_cold with 0.6 V inputs. The target of 2.5 LSB is not reached with this preamplifier; the test-mode runs of the whole run give the ADC's figure.

**ADC errors near full scale and at ff_hot, open after three attempts.** With the redrawn comparator the ADC alone was 0.001 LSB about its offset at tt but 0.82 LSB at ss_cold and 0.65 LSB at ff_hot against 0.5 (`.ci/run` of a1e10de, drawn CAPDAC and comparator), and the 0.5 ns reference of the history run gave the same codes. The residue TOP less INN was read at every strobe of every conversion and fitted over the last four trials, which gives the DAC's gain onto TOP and a static offset for each conversion. At ss_cold the static offset of every conversion lay within -0.11 to -0.25 LSB, so the misses were decisions: the last bit of input 991.5 was decided as if TOP stood above INN with TOP 144 uV below it. In the 8 ns after CMPCLK rose, the latch's clock edge pulled TOP down by 6.4 mV and INN by 4.5 mV, so TOP stood 2.0 mV below INN, and 30 to 40 ns later 1.2 mV above it, while the latch was still deciding; in the conversion of input 32.5 both fell by 4.6 mV within about 0.1 mV of each other. Near full scale almost every bottom plate sat on REFP through its NMOS lvt switch (W 0.42 L 0.15, gate at VDD), which conducts 530 kOhm at 0.85 V at ss -40 C (8 kOhm at tt, 4.2 kOhm at ff_hot; 3.5 kOhm on REFN at ss_cold, operating points of the device alone). Behind such switches the bottom plates follow a fast kick, so TOP carried less capacitance against it than INN's MIM does, and the common kick turned differential.

The first attempt made each REFP switch a pfet_01v8_lvt (L 0.35, W 1, 1.2 um for bit 3 and 2.4 um in two fingers for bit 4) in an n-well of its own on VDD, 37 kOhm at ss_cold, 19 kOhm at tt and 14 kOhm at ff_hot. A NAND of TRKB and the bit drove it, from the same four devices as the NOR, so the bit inverters went. In the layout each slice's REFP switch sat right of the NMOS switches with its well tap beside it, VDD reached the switch row on a new track of C1, and the bottom-plate exits kept clear of the switch's rising stubs; the CAPDAC grew from 34,303 to 34,610 um2 and stayed DRC clean with an LVS match (`signoff run signoff/cayro_capdac.toml`, SIGNOFF PASS, capdac_dnl 0.274 LSB). On copies of the schematic decks the change took ss_cold from 1.118 to 0.588 LSB; drawn and extracted, with the comparator unchanged, the adc row gives 0.001 and 0.001 LSB at ss_cold (halves 1 and 2, against 0.001 and 0.824) and 0.589 and 0.589 LSB at ff_hot (against 0.588 and 0.647), with every input above code 990 read right (`signoff sim signoff/cayro.toml adc --corner ss_cold,ff_hot --at half=1,2`). The `.ci/run` of that commit (ad2c3d8, fresh clone, empty HOME) confirmed the adc row, but the ADC's offset at code 512 spread 2.99 LSB over the 16 mismatch samples against the 2.5 LSB row (2.09 before). The switches cannot move a static offset at code 512, but the kit draws each instance's mismatch in turn, so the new and removed devices changed every draw, and 16 samples estimate a standard deviation only to about 18 %. That was not shown by a run, and a met row cannot be traded for a missed one, so the NMOS switches are back and the change waits for a larger set of samples.

**The static error at ff_hot.** At ff_hot the static offset itself follows the code. It ran from +0.11 LSB at codes 4 and 31 to -0.63 LSB at code 991 (0.24 LSB of spread at tt, 0.14 at ss_cold, `.ci/run` of a1e10de). Copies of a five-input run on the schematic cells (codes 4, 64, 159, 639 and 707) gave 0.78 LSB of spread unchanged, 0.16 LSB at ff 27 C, 0.69 LSB with the three top-plate resets at L 4 (so their leakage is not the cause), 0.59 LSB with INN tied to VREFA through 1 Ohm, and 0.19 LSB with the comparator fed from an ideal unity buffer of TOP. The comparator's W 48 L 4 lvt pair, about 1.6 pF of gate oxide on a node of about 1 pF, therefore sets most of it. The first trials swing TOP up to 80 mV off INN across that gate; how this leaves a code-dependent error only when hot is not yet understood.

Three attempts were made, the first two on copies of the schematic decks that `signoff sim signoff/cayro.toml adc --corner ss_cold --at half=2 --schematic` and `--corner ff_hot --at half=1 --schematic` write (1.118 and 0.648 LSB as designed), run with ngspice and signoff's `.spiceinit`:

1. The PMOS REFP switches above: 0.707 LSB at ff_hot on the schematic, and 0.589 LSB drawn, where the codes read the same as before; not kept, for the offset row.
2. A cascode pair (nfet_01v8_lvt W 8 L 0.5 on an ideal 1.0 V bias) between the preamplifier pair and its loads, to keep the latch's kick off the pair's drains, alone and with the PMOS switches: 0.942 LSB at ff_hot both ways, where two conversions' static offsets stood at +0.69 to +0.71 and -0.49 LSB.
3. A smaller input pair, with the PMOS switches. On the schematic, ff_hot gives 0.006 LSB with every smaller pair tried (W 12, 16, 20 and 24 at L 4, W 24 at L 2.67, W 32 and 40 at L 2). At ss_cold W 12 and 16 at L 4, W 24 at L 2.67 and W 32 to 56 at L 2 give 0.001 LSB, while W 20 and 24 at L 4 and W 64 at L 2 leave one or two codes low; with the NMOS switches, W 12 and 16 at L 4 still gave 0.706 and 0.530 LSB at ss_cold. Drawn and extracted, W 40 L 2 and W 56 L 2 (5 and 7 um fingers in the same common-centroid rows) still give 0.589 and 0.647 LSB and 0.589 and 0.589 LSB at ff_hot, and the ADC's offset in the 16 mismatch samples spreads 2.59 and 3.02 LSB against the 2.5 LSB row (2.09 with W 48 L 4), with decisions at ss_cold in 92.6 and 88.6 ns against 81.3.

The pair stays W 48 L 4 and the REFP switches NMOS, and the row stands in `signoff/pending` with its best kept figure, 0.82 LSB at ss_cold. The runs point to a comparator that loads TOP with far less gate than this pair and takes its offset from elsewhere, for example a small pair with an offset calibration.

**Strobe windows against a 0.5 ns reference.** The adc bench's history cases (`--at half=3`) were run at tt, ss_cold and ff_hot on a copy whose transient holds the step at 0.5 ns throughout (`tran 0.5n ... 0 0.5n`), with the comparator's schematic, which regenerates faster than the drawn cell and so asks more of the time step. The runs exceed signoff's time-out, so they were run with ngspice directly on the decks that `signoff sim` had written, with signoff's `.spiceinit`. Each stopped at 242 us with "Timestep too small" on the PD source's branch, after six of the 17 conversions (inputs 1 to 6, which hold the first history pair). In those six conversions every code and every sampled input (to 1 uV) is the same as in the normal deck with the 200 ns cap, both with breakpoints every 2 ns for 60 ns and 6 ns after it and with 2 ns for 40 ns and 8 ns after it, at all three corners. The reference also reads 999 for the input at 1000.5 at ss_cold, so that miss of the adc row is the circuit's, not the time step's. Conversions 7 to 17 have no reference.

## CAPDAC layout

**Last run's view drawn over.** The second run of the layout script loaded the `cayro_capdac.mag` that the first had written and placed every device again on top of it, so Magic's DRC found thousands of errors. The script now deletes its own view before it loads the cell, and `make layout` removes the cell's `.mag` and `.gds` before the run rather than the whole folder, so that the two drawn cells can be built one after the other.

**TOP beside the binary units.** The first TOP bar ran above the whole core and passed 0.9 um above the top row of binary units. The extraction put 0.69 fF between TOP and BL[4] and 0.28 fF on BL[3] and BL[2]. A binary net's share on TOP is weighed by C_L rather than by Cb, 32 times its share on LSBN, so 0.69 fF made bit 4 about 0.8 LSB heavy. TOP now leaves the thermometer half on the far side and runs round the top of the ring, and the binary units are mirrored so that their bottom-plate strips face away from the thermometer half. The largest binary share on TOP is now 0.04 fF.

**Unequal plate edges.** In the first extraction the capacitance between TOP and a thermometer unit's bottom plate ran from 1.44 to 2.04 fF, a spread of 2 % of a unit, up to 0.7 LSB of DNL. The units of the bottom row had no TOP strip below them, the top row had the TOP bar close above, the last column had a dummy instead of the next column's top plates beside its bottom-plate strip, and the two units next to the bridge saw its TOP plate and the strap to it. The TOP strips now reach below the bottom row, the bar lies one row above the top row over VSS plates with TOP metal where top plates would be, a column of the same stands right of the last column, and the bridge sits outside the ring. The spread is 1.71 to 1.77 fF, and the nominal DNL of the extracted array is -0.05 LSB at tt with the bridge at W 3.55 um.

**Via4 on a MIM top plate.** The first LSB-node bar on metal5 took its via4s on the units' top-plate contacts, which Magic refuses over the MIM contact cuts. Each via4 now sits on the column strip between two rows.

**VSS into the corner dummy.** A metal3 track that ran along under the corner dummy's plate broke the 1.34 um spacing between a MIM top plate and other metal3. VSS now enters the plate from the side, as the ring's straps do.

**LSB-node wiring of 9.2 fF.** The LSB node holds 9.2 fF to fixed nets against the planned 5 fF. With a metal4 bar along the gap below the core it held 10.3 fF to VSS. A metal5 bar over the units, gaps of 1.2 um instead of 1.5 um and the bar over the third row brought that to 9.0 fF. Extractions of the script with one part left out put 3.5 fF on the column strips, 3 fF on the metal5 bar and 2.3 fF on the way out to the bridge and its reset. Each link between units crosses a 1.2 um gap over the substrate, so 31 links cost several fF whichever metal joins them. The bridge is sized on the extraction, so the stray costs no nominal DNL, and it moves the carries by about 0.04 LSB at the capacitor corners. Getting under 5 fF needs fewer links over the substrate, for example larger binary groups or a shield under the gaps, and is left open.

**ADC error read at the hold edge.** With the drawn CAPDAC the adc bench's first half at tt gave an error of 1.69 LSB about its mean against 0.09 LSB with the schematic, with the same 17 codes. The post-processing read the sampled VOUT at the instant TOPRST crosses half the supply, where the resets' own charge kicks VOUT by up to 1 mV through the tracking switches for a few ns. The kick is gone 10 ns later, long before the bottom plates leave VOUT, so the array converts the settled value. `cayro/post.py` now reads VOUT 20 ns before the edge. The same runs then give 0.005 LSB with the schematic and 0.036 LSB with the drawn cell. The RST track of the resets was also moved beyond Magic's 8 um coupling halo from the fan-in tracks, although the extraction showed no coupling between them.

**Sampling bench probed a renumbered device.** `benches/sampling.sp` measured the charge through the TOP reset from the current of `@m.x1.xmrtop`, which the extraction renumbers, so the run gave no value. The array's VREFA now has its own source in the bench, and `c_reset_ff` is the charge through both top-plate resets.

## Comparator layout

**INN coupled to INP.** In the first extraction the INP and INN tracks lay side by side in both channels along the whole pair, and 10.7 fF joined the two inputs. PTAIL now runs between them.

**Trip point beyond the search range.** With the first track order the drawn comparator's trip point lay beyond the bench's 32 LSB search bound at tt and ff_hot and at 12.5 LSB at ss_cold. Each corner then missed one of the two decisions next to the trip point, so `t_decide_ns` read 500 ns. LVS matched, so the cause lay in the wiring. The extraction put CKB 7.3 fF on OUTP against 1.1 fF on OUTM and CLKC 7.5 fF on OUTM alone, because both clocks ran on tracks next to the latch outputs. TAIL had 4.9 fF on XP against 1.3 fF on XN, because the latch pair's strips put TAIL next to XP's drain twice. The fixes, in the order tried, and the trip point at tt after each:

| Change | `trip_lsb` at tt |
|---|---|
| First track order | beyond 32 |
| OUTP and OUTM next to tracks that do not reach their span, CKB's column moved away from theirs | 21.7 |
| Latch pair strips mirrored, INP and INN with mirrored neighbours | 9.9 |
| Matched nets on tracks of equal length | 3.46 |
| Empty slots beside XP, XN, OUTP and OUTM, and the latch well's VDD tap column moved away from XN | 0.88 |

The run with 0.88 LSB at tt still gave 5.4 LSB at ff_hot and missed the decision above the trip point there. XN was then 0.7 fF heavier than XP (16.9 against 16.2 fF) and OUTP 1.4 fF heavier than OUTM. The OUTM and XP tracks were lengthened by 13 um and 5.5 um, which evens out both totals. The trip point moved to -4.06, -2.27 and -6.32 LSB at tt, ss_cold and ff_hot, and every decision is right. The offset moves by several LSB for each fF of difference between the latch's two sides, and equal totals do not give a zero offset, because the couplings lie to nets that move differently. A lower offset needs a latch whose outputs see the same wiring by construction, for example two mirrored halves with their own tracks, and is left open.

**Preamplifier outputs coupled to the opposite inputs.** In the first mirrored drawing about 10 fF joined each preamplifier output to the opposite input (PXP to INN, PXN to INP), a positive feedback around the preamplifier. A VSS track between the inputs and PXP and PXN in both channels removed it.

**Wrong decision after a high decision.** With the latch drawn as two mirrored halves, the trip point lay within 0.35 LSB at every corner, but the decision 20 uV below the trip point, made right after a full-scale high decision, was wrong at every corner (at tt, `right_below` 0 with TOP 18.9 uV above INN). The schematic got it right. At the start of every strobe UNDEC clears the output latch, so after a high decision QB rises and Q and OUT fall just as the latch starts to regenerate. After a low decision nothing switches, so only that case failed. OUTM and OUTP ran along the logic channel to buffers near the axis, under the gates of the NAND latch, UNDEC and the output driver, and coupled to them unequally:

| Coupling (aF) | OUT | QB | Q | UNDEC | RSTB | RST | TOPRST |
|---|---|---|---|---|---|---|---|
| OUTP, before | 338 | 352 | 167 | 121 | 124 | 56 | 60 |
| OUTM, before | 241 | 234 | 165 | 48 | 177 | 262 | 125 |
| OUTP, after | 0 | 0 | 0 | 0 | 0 | 87 | 72 |
| OUTM, after | 0 | 0 | 0 | 0 | 0 | 87 | 72 |

About 35 aC of differential charge landed on the latch outputs (about 23 fF each) during regeneration, which moved the latch's threshold by about 0.3 mV at its input, or about 20 uV at TOP. The first output buffers now sit at the ends of the logic rows, under the columns that bring OUTM and OUTP down from the latch row, and the NAND latch, the reset buffers and the output driver lie between them. OUTM and OUTP pass no switching gate on the way, and the decision below the trip point is right at every corner (TOP 14.6 uV above INN at tt).

**Fault that left Cinn floating.** The first fault patch changed only the capacitor's size, but the script reached the bottom plate at a fixed offset from the centre, so the smaller capacitor would also have lost its VSS connection. The script now computes the bottom-plate drop from the capacitor's side, so that the patch halves the capacitor and changes nothing else.

## Model

**Noise deck at 27 C.** Run through the model's header at tt and 27 C, the noise deck found a false operating point (VOUT at -0.25 V, `op_in_rails = 0`) and printed 0.014 mV. The row itself runs at 125 C, where the operating point is sound. The model now runs the deck at 125 C with a copy of the corner's header, fails when `op_in_rails` is not 1, and states its noise term as the 125 C `.noise` estimate.

**Model VOUT 0.49 mV low.** The front-end deck fed its three paths from one VISET source behind 100 Ohm. Each path draws 1.0 uA from VISET, so the shared source dropped 0.3 mV where the channel bench drops 0.1 mV, and the unit current fitted from the three paths came out 4e-4 low (7.8371 against 7.8402 nA at tt). At ZeroAdj 156 that put the model's VOUT at the hold 0.49 mV below the transistors' (568.774 against 569.259 mV at tt). Every path now has its own supply, VREFA, REFP, REFN, VISET and SBIAS sources behind the channel bench's resistors. The other sources carry too little current to matter when shared. A copy of the new deck that saves the source currents shows, at tt, 19 uA a path from the supply (38 uV more across its 1 Ohm when shared) and under 1 nA from REFP and REFN while the array tracks. The agreement bench now prints the model's VOUT less the transistors' (`vout_difference_mv`) and its magnitude (`vout_error_mv`), and fails when either VOUT is missing.

**Comparator deck lighter on TOP than the array.** The comparator-offset deck loaded TOP with one 20.36 um MIM and 10 fF, 851 fF at nominal capacitance. The MIM alone is 1.4 % above 32 units, but the extracted CAPDAC (`signoff extract signoff/cayro_capdac.toml cayro_capdac`) loads TOP with about 936 fF by hand at nominal capacitance: 31 units, the bridge in series with the LSB side, 1.72 fF of plate-edge wiring beside each unit and 50 fF to VSS. The deck now holds those parts as the extraction gives them. The comparator's offset at TOP moved from -0.0008 to -0.0020 mV at tt.

The agreement figures before and after both changes come from `signoff sim signoff/cayro.toml model_agree --corner CORNER --samples 0` with the comparator, current DAC and bias on their schematics and the amplifier and CAPDAC extracted. The difference before the change is taken from the two printed VOUTs, because the bench did not print it yet.

| Figure | tt before | tt after | ff_hot after |
|---|---|---|---|
| transresistance_mohm | 0.99575 | 0.99575 | 0.85282 |
| unit_current_na | 7.8371 | 7.8402 | 9.1733 |
| vout_offset_mv | -3.924 | -3.924 | -4.970 |
| time_constant_us | 2.342 | 2.342 | 1.527 |
| comparator_offset_mv | -0.0008 | -0.0020 | -0.0048 |
| noise_125c_lsb | 0.684 | 0.684 | 0.703 |
| vout_model_mv | 568.774 | 569.259 | 749.413 |
| vout_transistor_mv | 569.259 | 569.259 | 749.413 |
| vout_difference_mv | -0.485 | -0.0001 | -0.0001 |
| code_model | 448 | 449 | 817 |
| code_transistor | 449 | 449 | 818 |
| code_error_lsb | 1 | 0 | 1 |

The 1 LSB left at ff_hot is not in VOUT. The sampled VOUT lies within 0.01 LSB of the transition from 817 to 818 (`code_of_vout_model` 818.00), where the model converts as an ideal converter would and the transistors read one code higher.

## Operating points

**An operating point that overflowed.** At ss, 1.62 V, 125 C, res/cap high the powerdown bench gave no figure (`make crossings` at dc4552f): ngspice's plain Newton start for the operating point took the body source of one of the drawn comparator's res_xhigh_po loads to 3e188 V and printed an error, although its gmin stepping then found the operating point and the transient ran to the end. The bench now starts the operating point with gmin stepping (`option noopiter`). At that crossing it gives 0.0085 uA with no error, the figure that the earlier run's waveform gives (`signoff sim benches/crossings.toml powerdown --corner ss_lv_hot_rchigh`), and 0.0133 uA at ff_hot as in the last `.ci/run` (0.0021 and 0.0018 uA at tt and ss_cold) (`signoff sim signoff/cayro.toml powerdown`, extracted amplifier, CAPDAC and comparator).

**A false operating point in the loop bench.** At the same crossing the loop bench found no crossover in its 80 kOhm case: its operating point had ISET at 46 V, 4 mA flowing out of VISET and VOUT at the rail, a point that ngspice's plain Newton start converged to. The bench now gives ISET and SUM a start at VREFA (`.nodeset`, 0.6 V), and from there the case settles with VOUT at 0.162 V and SUM at VREFA, with a phase margin of 115.8 degrees, and the bench's worst figure at that crossing is 86.4 degrees (`signoff sim benches/crossings.toml loop --corner ss_lv_hot_rchigh`). At tt, ss_cold and ff_hot the start moves no phase margin by more than 0.08 degrees (the follower's at ff_hot, 78.96 to 79.04) (`signoff sim signoff/cayro.toml loop --corner tt,ss_cold,ff_hot`, extracted amplifier).

**A false operating point in the noise bench.** With the PMOS REFP switches of the first attempt in the CAPDAC the noise bench's operating point at ss_cold (at 125 C) and at the two ss crossings came out with SUM at 46 V, the middle of Rf at -1.2 kV and VOUT at -0.42 V, and the bench still printed a noise figure of 0.024 mV from it, below the row's limit (`signoff sim signoff/cayro.toml noise` and `make crossings` at d608744). The bench starts the operating point with ISET and SUM at VREFA, VOUT at 0.5 V and the middle of Rf at 0.55 V (`.nodeset`), and gives VOUT 0.448 V and 0.3269 mV at ss_cold, 0.3341 mV at tt and 0.3432 mV at ff_hot, as before the change. Source stepping found the same point. The noise and loop benches now print no figure when an operating point leaves the rails, so such a point fails its row instead of passing it.

## Run time

**ADC bench over the CPU bound.** The 32-input adc bench took 881 s of one core at ss_cold (`signoff sim signoff/cayro.toml adc --corner ss_cold --samples 0 -j 1`, user time), against 10 minutes, and in the whole run it started last and ran 14 minutes, so the run took 28 minutes on 8 cores. The bench now runs its inputs as two halves of 17 (each repeating its first input at the end), chosen by the parameter `half` that the row's `at` sets, so the two run side by side. At ss_cold the halves took 461 s and 436 s of wall time with two runs on the machine (`signoff sim signoff/cayro.toml adc --corner ss_cold --samples 0 -j 2`).

**Whole run over 30 minutes on a loaded host.** A second `.ci/run` of the same design took 34.3 minutes against 24.9 minutes for the first, because every run was 1.3 to 1.5 times slower (a testmode run took 350 to 430 s against 260 s). The channel, testmode, adc, wake and model front-end decks now use the KLU solver. Run alone, a testmode run at tt fell from 270 s to 201 s and the second ss_cold adc half from 506 s to 391 s, with the same codes and sampled voltages to the printed digits in those two runs. In the whole run (`.ci/run` at 3fc97e2) the nominal test-mode codes moved at the other corners, to 522 and 776 at ss_cold (520 and 777 before) and 499 and 755 at ff_hot (498 and 753), and the adc bench's error at ff_hot rose from 0.98 to 1.04 LSB. The ADC's decisions next to MSB-unit carries are that marginal at those corners, as the open adc_code_error row says. The noise and loop decks keep the default solver, because KLU breaks `.noise`. That `.ci/run` took 23.8 minutes.

**Whole run at 186 core-minutes.** The run's simulations took about 186 core-minutes, most of it in the 19 testmode runs and the 9 adc runs, and the strobe windows sized for the drawn comparator made every converting run longer still. A window of 174 ns with a breakpoint every 2 ns took the adc bench's first half at tt from 5.6 minutes of one core without windows to 10.2 minutes (`signoff sim signoff/cayro.toml adc --corner tt --samples 0 --at half=1 -j 1`, user time, drawn comparator, with other runs on the machine). Four changes, none of which moves a figure, bring it back:

- The test-mode run changes ZeroAdj at cycle 40, after the first conversion's hold, instead of at cycle 51, and reads the next update rather than the second, so it stops at 86 us instead of 117 us. With the change at cycle 40 the next update and the one after it gave the same codes at tt, ss_cold and ff_hot and VOUT within 0.013 mV. With the change at cycle 51 the next update was 0.35 mV short at ss_cold and read 776 against 777, so that order is not used (`signoff sim signoff/cayro.toml testmode --corner tt,ss_cold,ff_hot --samples 0` on copies run to 117 us, schematic comparator).
- The adc, testmode and channel decks cap the step at 200 ns instead of 40 ns or 20 ns. The strobe breakpoints and the clock edges bound the step where it matters, and every code, sampled VOUT and current was the same to the printed digits (adc first half at tt; testmode and channel at all three corners). The adc run fell from 8.1 to 7.0 minutes.
- The strobe windows keep a breakpoint every 2 ns for the first 40 ns after the CLK edge, where the latch decides at tt and ff_hot, and every 8 ns for the rest, which only ss_cold needs and where the latch's time constant is near 10 ns. With 60 ns and 6 ns the adc run took 7.6 minutes against 10.2 with 2 ns throughout, with the same codes.

The `.ci/run` of a1e10de, alone on the machine, took 27.2 minutes on 8 cores and its simulations 145 core-minutes, summed over the simulation folders (adc 62, testmode 38, model_agree 14). A `.ci/run` of the same circuit at 021da88, with other simulations on the machine, gave the same figures but summed 192 core-minutes, so the figure must be taken on an idle machine.

**Whole run at 155.5 core-minutes.** The `.ci/run` of b3ab361 summed 155.5 core-minutes over its simulation folders against the budget of 150 (adc 67.5 in 9 runs, testmode 40.7 in 19). A profile of a 4-input copy of the adc deck at tt (ngspice `rusage all`, drawn CAPDAC and comparator, one run alone) put about 70 % of the time in device loading, about 85 % of the time points in the ten bit cycles of each conversion and about 32 % in the strobe windows: without them the copy took 116 s against 171 s, but the comparator then decided wrongly at ff_hot, so the windows stay. Two changes bring the run under the budget:

- The strobe windows take a breakpoint every 4 ns for their first 40 ns and every 16 ns after that, instead of 2 ns and 8 ns. After each breakpoint ngspice restarts at a tenth of the gap to the next one, so each costs a few time points. In a copy of the comparator bench with these windows in place of its 0.5 ns step cap every decision was right at tt, ss_cold and ff_hot, with the trip point within 0.03 LSB of the 0.5 ns reference (0.02 LSB with 2 ns and 8 ns). The 17 testmode runs at tt (nominal and 16 mismatch samples) and the channel at tt gave the same codes and sampled voltages to the printed digits as the `.ci/run` of b3ab361 (`signoff sim signoff/cayro.toml testmode --corner tt --samples 16` and `signoff sim signoff/cayro.toml channel --corner tt`), and those runs took 1.7 to 1.8 core-minutes each, seven at a time, against 1.8 to 2.5 in the run of b3ab361. On the adc deck alone it saved about 4 %.
- The adc deck sets `xtrtol=7`. The logic's d_cosim makes ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), and the option gives it back its default. On the 4-input copy the run took 136 s against 169 s, and 120 s with the new spacing too. It moves the ADC's marginal decisions: with both changes 3 of the 153 codes of the three corner runs moved by one LSB in scratch runs (ff_hot half 1 input 4, ff_hot half 2 input 16, ss_cold half 2 input 13), the error at ff_hot went from 0.588 to 0.647 LSB (half 1) and from 0.647 to 0.706 LSB (half 2) and at ss_cold from 0.823 to 0.765 LSB, all under the open adc_code_error row. The testmode and channel decks keep trtol at 1: with it one testmode run of 19 moved a code (tt sample 15, low code 494 to 495), and their rows are met. Device bypass (`bypass=1`) moved codes by 5 LSB and gear integration took longer (175 s), so neither is used.

The `.ci/run` of d99439b, which has both changes, passed (rc 0) in 29.4 minutes on 8 cores. Every printed figure other than the adc bench's was the same as in the run of b3ab361, and the adc bench moved the same three codes as the scratch runs (errors 0.002, 0.766 and 0.707 LSB at tt, ss_cold and ff_hot, against 0.001, 0.824 and 0.647). Its simulation folders summed 167.4 core-minutes (adc 63.1, testmode 47.3, model_agree 19.1, faults 10.7), more than before, because the machine ran slower: model_agree, whose decks did not change, took 19.1 core-minutes against 14.2, and the adc runs at tt took 6.6 core-minutes each against 3.8 to 4.0 earlier the same day with two runs on the machine (`signoff sim signoff/cayro.toml adc --corner tt -j 2`). A second `.ci/run` of d99439b held to two cores (`taskset -c 0,1`), as on a two-core machine, passed (rc 0) in 82.4 minutes, within CI's 120, and its simulation folders summed 158.7 core-minutes (adc 52.2, testmode 44.8, model_agree 18.6, faults 13.9). By that measure the budget of 150 was still missed, so the testmode deck, the second largest, took `set xtrtol=7` too. Its 17 runs at tt went from 42.9 to 32.3 core-minutes (`signoff sim signoff/cayro.toml testmode --corner tt --samples 16 -j 4` on d99439b and on a copy with the change, run side by side). It moved an offset by 0.01 LSB in 13 of those 17 runs, one code (sample 15, low code 494 to 495, its difference 255 to 254) and the offset spread from 2.089 to 2.028 LSB; at ss_cold one offset moved by 0.01 LSB and VOUT by 3 uV, and ff_hot was the same to the printed digits. Every testmode row stays met. The channel deck keeps trtol at 1, since its runs cost little and its code is the one the model's agreement is judged on.

Two more decks spent time on nothing. Both comparator decks start each of their 15 to 17 runs from the operating point with TOPRST high and the latch reset, and then held that state for 1 us (the comparator bench) or 2 us (the model's offset deck) at the 0.5 ns step cap before TOPRST fell. Both now let TOPRST fall 0.2 us in and keep every later interval as it was. The comparator bench gave every printed figure the same at tt, ss_cold and ff_hot (`signoff sim signoff/cayro.toml comparator --corner tt,ss_cold,ff_hot`), and a run at tt fell from 95 s to 74 s, two runs on the machine. The model's agreement bench gave every figure the same at the three corners but the comparator offset at ff_hot, 0.0463 to 0.0467 mV, one step of its bisection (0.49 uV), and its comparator deck fell from 129 s to 57 to 65 s (`signoff sim signoff/cayro.toml model_agree --corner tt,ss_cold,ff_hot`). A 200 ns or 100 ns step cap on the model's front-end deck, which takes a quarter of that bench, was tried and not kept: the settled VOUT then wandered by 60 to 70 uV in its last microsecond against 7 uV with the 20 ns cap, and the model's VOUT error at ff_hot rose from 0.0002 to 0.0137 mV.

The `.ci/run` of c8e5681, which has every change above, passed (rc 0) on a fresh clone with an empty HOME, held to two cores, in 66.2 minutes. Its simulation folders summed 136.0 core-minutes (adc 52.7, testmode 27.3, model_agree 13.5, faults 9.9, the logic flow 11.3, the rest 21.3), within the budget of 150. Against the run of d99439b every figure of the datasheet's table of rows, of the adc bench and of the model's bench was the same but those that the two changes since moved: the test-mode mismatch figures moved as the scratch runs above had shown (offset spread 2.028 LSB, mismatch code error 0.18 to 4.4 LSB, the differences still 250 to 258), and the model's comparator offset at ff_hot read 0.0467 mV. The machine's speed still moves the sum: a `.ci/run` of d294648 held to two cores, cut off by a machine shutdown before it ended, had taken 2.5 to 2.7 core-minutes for each testmode run, against 1.44 on average in this run with the same deck. Eight runs at once slow each other too: a `.ci/run` of d227c62 (the same decks, with the records of this run) on all 8 cores of the same machine passed (rc 0) in 26.8 minutes and summed 155.5 core-minutes, with each adc run about 17 % and each testmode run about 32 % longer than in the two-core run.

**The budget on a slower machine.** The `.ci/run` of 5c84d74, which changes documents only and keeps every deck of c8e5681, passed (rc 0) on a fresh clone with an empty HOME on 8 cores in about 40 minutes, with the same verdicts, but its simulation folders summed 256.7 core-minutes (adc 116.7, testmode 52.6, model_agree 20.9). `signoff sim signoff/cayro.toml adc --corner tt` alone on the idle machine afterwards took 13.1 minutes and 38.5 minutes of user time for its three runs, about 12.8 core-minutes a run against 5.9 in the two-core run of c8e5681: the machine ran about twice as slow with the same deck. On a two-core machine of that speed the run would likely pass CI's 120 minutes. Not fixed: no bench has been made cheaper since; the budget stands in signoff/pending as run_core_minutes.

**A history pair at one crossing.** `make crossings` at c8e5681 gave adc_history 1 at ff_lv_hot_rclow (0 at 42a600b): the input at 800.2 read 800 after an input far below and 801 after one far above. At that crossing the ADC's static error is about 0.8 LSB near that code, so the 800/801 edge lies at the input and the decision is marginal. Copies of that run, with ngspice on the deck that `signoff sim` had written, read 801 both times with trtol 1 and the breakpoints 4/16 ns apart, and with trtol 1 and 2/8 ns; with trtol 7 and 2/8 ns they read 800 and 801 as the run did. So the adc deck's trtol of 7 decides that one marginal decision, not the strobe spacing. The adc deck keeps trtol 7, since trtol 1 costs the adc runs about a quarter more time (136 s against 169 s on the 4-input copy above), some 10 to 13 core-minutes of the run's budget, and the pair stands in `signoff/pending` as a crossing item beside the adc_code_error misses that the same static error causes there. The rows at tt, ss_cold and ff_hot, which CI runs, are unchanged. The same run gave wake_tail a figure at every crossing (at most 0.0022 mV).
