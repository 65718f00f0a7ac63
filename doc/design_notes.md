# Design notes

Each entry is a failure met while building the channel, with its cause and the fix that was kept.

## SAR logic through d_cosim

**Every logic output stuck low, then all high at once.** The first cosim wrapper packed the 51 logic outputs into one 51-bit vector. The Verilator shim that ngspice compiles into the library tests each output bit with `1 << i` on an `int`, so bits above 31 are read wrongly and the change detection misfires. The wrapper now drives two 32-bit vectors (`out_hi`, `out_lo`) with spare bits, and the build checks the order in which the shim lists them.

**vlnggen wrote a library named `.so`.** The script takes its output name from the first argument ending in `.v`, so a `.sv` file gives an empty name. The build concatenates the RTL into `build/cosim/cayro_sar_cosim.v` and passes `-sv` to Verilator.

**Verilator stopped on a comment.** A `//` comment whose first word is "Verilator" is read as a `/*verilator ...*/` pragma and fails as an unknown one. The comment was reworded.

## Transimpedance amplifier

**Follower settling too slow with Cc = 6 pF.** The first cut settled in 19 us after the reset switch opened at tt. The 80 kOhm sensor's conductance over the op-amp's GBW adds to Cf, so a slow amplifier stretches the RfCf tail. Cc was cut to 4.7 pF, raising the GBW from 1.2 to 1.9 MHz, which still leaves 80 degrees in the follower state at ff_hot.

**Output noise of 0.53 mV.** The standard-Vt NMOS mirror load dominated with its flicker and thermal noise. The load became an nfet_01v8_lvt of W 12 L 8 in strong inversion (low gm), the tail rose to 8 uA and Cc to 4.7 pF. The noise bench gives 0.364 mV at 125 C at tt.

**Systematic offset.** The mirror load's VGS was matched to the output device's by its width (W 9 to 12 as the tail current changed), leaving about 0.1 mV at VOUT at tt and 3.6 mV at ss_cold.

**Noise run aborted.** The deck's input source had no AC value and a `save` list dropped the noise vectors. The deck now uses its own AC source and saves every vector for `.noise`.

**Loop bench at 4 GB.** The first loop deck held eight copies of the analog path (four cases, each with voltage and current injection), which took 4 GB and 3.5 minutes. The cases now run one after another with `alterparam` and `reset` on one injection pair. The figures are unchanged (85.256 against 85.254 degrees at tt) at 1 GB and 34 s.

## Current DAC and bias

**Slow tail after the boost.** The cascode gates (1.3 pF) were charged by 62 nA. The cascodes became L 0.5 and their bias 0.25 uA.

**Unit drains in triode at ss_cold.** The drains sat at 0.14 V. Lengthening the cascode replica's lower device to L 18 lifted them to about 0.32 V.

**Boost loop near instability.** A large input pair (W 10 L 4) put a pole at ISET near 0.9 MHz. The pair became W 8 L 2.

**ISET 2 to 3.6 mV above VREFA.** The 5-transistor amplifier's mirror diode sat at 0.61 V while the gate line sat at 0.77 V, so the load and input pairs ran at unequal Vds. This made the DAC 0.42 % low and the tt code 10 LSB below ideal. The mirror load became W 1.2 L 16, so that its VGS at half the tail current lies near the gate line, with a switched load three times larger for the boost tail. The offset is now +0.31, +0.52 and -0.45 mV at tt, ss_cold and ff_hot, and the tt code error is 1 LSB.

**Boost broke at ff_hot with only the diode lengthened.** At 4 uA the diode VGS pushed the mirror node against the tail and the lvt pair left saturation. The switched boost half of the load fixed it.

**Start-up reading rang.** Trapezoidal integration made the series current readings alternate every step, so the start-up bench uses `method=gear`.

## CAPDAC and comparator

**Kickback offset.** With a W 2 L 0.35 tail, a code 0.57 mV below the threshold still read high. TOP reaches its capacitors through switches and the 100 Ohm reference sources while INN is a plain capacitor, so a fast common-mode kick turns differential. A weak L 8 tail slows the kick and brings the systematic offset at tt to +0.06 mV.

**Comparator drew 29 uA in power-down at ff_hot.** A latch that never saw a strobe sat at its symmetric point. The SR latch is now cleared while TOPRST is high, and the power-down current fell to 0.6 nA.

**Top-plate reset switches.** lvt reset switches leak about 0.7 nA at ff 125 C, several mV off TOP during a conversion, so both top-plate resets are standard-Vt nfet_01v8.

**Comparator erratic at ff_hot.** With the first comparator, the third conversion of the test-mode run at ff_hot kept bit 4 with TOP 5.9 mV above INN, while the conversion before it decided the same input correctly, so the difference read 269. The small input pair (W 12 L 3) and latch pairs (W 1 L 0.3 to 0.35) also gave an ADC offset of up to 13 LSB in mismatch. The input pair became W 8 L 18 and both latch pairs W 2 L 0.5. The difference is now 256, 257 and 255 at tt, ss_cold and ff_hot, and decisions take 284 ns at ss_cold within the 500 ns strobe. The larger gates load TOP, which lowers the DAC-to-TOP gain from about 0.92 to 0.76.

**Time step and the comparator threshold.** A 10 ns maximum step moved the comparator's threshold by millivolts in an offset bench. The channel benches cap the step at 20 ns (`tran 20n`). Against a 5 ns cap, the codes move by about 1 LSB (ss_cold channel code 76 against 77, with 77.64 from the sampled VOUT), but a 5 ns cap takes 144 s of one core at ss_cold, over the 2-minute bound for one conversion. The 20 ns cap is kept. The remaining nominal ADC offset at ff_hot (about -4.5 LSB) is the same under both caps.

**ADC error that changes with the code (not fixed).** The ADC-alone bench with 33 inputs (`signoff sim signoff/cayro.toml adc --corner tt --samples 0`, schematic) gives an error of up to 8.2 LSB about the mean at tt and 3.3 LSB at ss_cold, and its first input (code 64) converts to 64 and, repeated at the end of the run, to 62. Each strobe of the large dynamic input pair lifts TOP and INN by about 150 mV. The pair's tail floats between strobes and carries part of that charge into the next cycle, so INN stands 6 mV high after the first strobe and drifts back by about 0.6 mV a cycle. The decisions also move with the time step, because the 20 ns cap integrates a kick of that size poorly. On a 13-input copy of the bench with a 5 ns cap the same circuit converts 11 of the 13 inputs correctly, and returning the tail to VSS between strobes removes the drift but not the kick.

A static preamplifier in front of the latch (PMOS lvt pair W 8 L 18, short diode loads with a cross-coupled pair for a gain of about 3.3, a latch pair of W 4 L 2 and an L 2 latch tail returned to VSS between strobes) removed the code-dependent error in the nominal circuit. The adc bench gave 0.07 LSB about the mean at tt (still with an L 8 latch tail) and 0.56 LSB at ss_cold, where every code lay within one quantization step of the mean. The codes no longer moved with the step cap (5 against 20 ns at tt, 20 against 40 ns at ss_cold). It was not kept. In the first two test-mode mismatch samples the code lay 39 and 65 LSB below its sampled VOUT, because the cross-coupled loads (about 1 um2 each) put their threshold mismatch at the input almost one to one. A preamplifier for this comparator needs loads whose gm is small against the pair's, so a pair in weak inversion and long loads, with a bias that does not vary fivefold over the corners as the tail of W 0.42 L 2 did (1.2 to 5.7 uA). Two smaller faults of the first preamplifier are worth knowing. With L 8 loads and a gain of 5.5 its outputs kept the memory of a large trial into the next one, and with a weak latch tail (L 8) the last decision at ss_cold flipped against the one before it.
