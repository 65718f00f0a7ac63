Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was worked as a concrete failing case, and the plan was changed to remove it. The last column names the bench or run that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold with the 80 kOhm sensor and ZA = 144, Iin Rf is 1.44 V against 1.125 V of DAC current, so VOUT falls below REFN and the code clips at 0.
     - serious
     - ZA = 156 in the channel bench, giving ideal codes 448, 64 and 832 at tt, ss_cold and ff_hot.
     - ``channel`` bench at every corner (``function`` row).
   * - 2
     - Output noise reached 460 to 500 uV because 7.8 nA sinks sit in weak inversion and the V-to-I loop copies a 64-unit reference's noise onto 128 output units.
     - serious
     - 125 nA strong-inversion units, a 1 uA reference of eight units, Cf = 1.5 pF.
     - ``noise`` bench, with each poly resistor's thermal noise added and printed.
   * - 3
     - With 31 Cu on the LSB node, an LSB unit weighs 1/31.03 of an MSB unit, so each of the 31 carries steps by 0.03 LSB (-0.97 LSB DNL with perfect capacitors).
     - serious
     - A terminating unit on the LSB node (32 Cu), sampled with the array and held at REFN during conversion.
     - ``model_dnl`` prints the DNL at zero mismatch from the CAPDAC's netlist (``dnl_nominal_lsb``), and the planted fault ``capdac_term_missing`` leaves the unit out. The whole channel converts through the transistor CAPDAC in ``channel`` and ``testmode``.
   * - 4
     - A binary MSB half gave 0.725 LSB of DNL at 12 um2 before the worst over all codes and 4 fF of LSB-node wiring (0.9 LSB).
     - serious
     - Thermometer-coded MSB half, LSB-node wiring under 5 fF.
     - ``dnl`` row from ``model_dnl`` at every corner, 10,000 fixed-seed arrays with the kit's MIM matching and the netlist's LSB-node wiring.
   * - 5
     - At ss_cold the TIA took 16 to 17 us on top of 25 us for the DAC gate line, so wake-up missed 40 us.
     - serious
     - DAC and TIA settle together, Cf = 1.5 pF, a gate line of about 10 pF with a slew boost.
     - ``wake`` bench at every corner (``wake_time`` row).
   * - 6
     - Matching 7.8 nA units needed 356 pF of gate and 40 us of slewing, and a smaller line broke the test-mode window.
     - serious
     - 125 nA units for bits 4 to 7 and the reference, bits 0 to 3 split from one more unit, slew boost during wake.
     - ``testmode`` bench with 16 mismatch samples, ``vi_loop`` and ``wake`` benches.
   * - 7
     - At release the op-amp ran open-loop into the VOUT clamp (about 250 uA) and sagged VREFA by 25 mV.
     - moderate
     - A reset switch across Cf makes the op-amp a unity follower during wake, and only VOUT is clamped in power-down.
     - ``wake`` bench prints the peak VREFA current during wake (``ivrefa_peak_ua``).
   * - 8
     - D could not both be held through power-down and be cleared by PD.
     - moderate
     - RST_N clears D and DONE, and PD resets only the sequencer through a two-flop synchroniser.
     - ``logic_reset`` (Icarus, unknown outputs after RST_N) and the ``logic_bench`` cases that hold D through power-down and assert RST_N during operation. The channel benches run the logic through d_cosim.
   * - 9
     - StrongARM kickback moved only the floating top plate, an offset of about 5.5 LSB that changes with the lvt threshold.
     - moderate
     - The comparator's reference input sits on a matched floating capacitor, reset to VREFA and released with the top plate.
     - Channel validity check (code within 8 LSB of the sampled VOUT) in ``channel`` at every corner.
   * - 10
     - Two wakes per testmode run made 108 conversions, over 40 minutes on 8 cores.
     - serious
     - One wake per testmode run with a repeat conversion, and at most 2 core-minutes for one conversion at ss_cold.
     - CPU time of one ``channel`` run at ss_cold, recorded in the README.
   * - 11
     - With the reset switch closed, the feedback factor is 1 and the sensor's 10 pF joins the output, so an amplifier with 70 degrees as a TIA can have about 16 degrees as a follower, and the wake bench would not show it.
     - serious
     - ``loop.pm_deg`` is the worse of the TIA state (80, 100 and 133 kOhm sensors) and the follower state, with the real reset switch, sensor and CAPDAC load.
     - ``loop`` bench at every corner (``phase_margin`` row).
   * - 12
     - A ZeroAdj change late in tracking gives a half-settled result while DONE stays high, so a tester reading the next update can fail a good part.
     - moderate
     - The first D update after a ZA or TEST change is discarded. The tester waits for the second update (at least 64 cycles) or restarts through PD.
     - ``testmode`` bench changes ZA just after DONE, discards the next update and reads the one after. The ``logic_bench`` case ``late_zero_adj`` changes ZA after the hold edge and checks that only the second update shows it.

Second review
-------------

The first transistor circuit was run at the three corners, at five crossings of the supply, temperature and passive ranges, and in mismatch, and the plan for the drawn amplifier was read against the specification. Each finding below was shown by a run or checked against the netlists and the kit's files.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With the supply ramped from 0 to VDD in 10 us while PD is already low, the bias bank stays at zero current (IB_TIA under 1 pA 30 us later at tt and ss_cold), because its start-up node was precharged only in power-down.
     - serious
     - A start-up that senses the zero-current state whatever PD did before, and whose path is off once the bank runs.
     - ``startup`` bench with the supply-ramp case beside the PD release, ``t_start_us`` the worse of the two (``bias_startup`` row).
   * - 14
     - The V-to-I loop's boost state, active at every wake, had 30 to 37 degrees of phase margin over the corners, and no row read it.
     - serious
     - The boost state is compensated, and ``vi_loop.pm_deg`` is the worse of the normal and boost states.
     - ``vi_loop`` bench at every corner (``vi_phase_margin`` row); the planted fault ``idac_boost_comp_missing``.
   * - 15
     - The ADC's error against its sampled VOUT changed with the code (2.8 LSB rms between codes 512 and 768 over 16 mismatch samples), and one sampled VOUT converted to 448, 450 or 451 after different wake histories.
     - serious
     - The kick of the dynamic input pair on the floating TOP and INN nodes, and the charge its floating tail carried between strobes, were found on an ADC-alone bench. A static preamplifier with resistor loads now isolates both nodes from the latch.
     - ``adc`` bench at every corner (``adc_code_error`` row, still missed at ss_cold and ff_hot and listed in ``signoff/pending``); each testmode code within 8 LSB of its sampled VOUT in 16 mismatch samples (``adc_code_error_mismatch`` row).
   * - 16
     - The test-mode difference in mismatch had a 3.1 LSB standard deviation, so mean plus and minus 3 sigma was 247.4 to 266.1 against 248 to 264.
     - moderate
     - The ADC repair, then larger DAC units, sized before the boost compensation and the reset-switch release cycle.
     - ``testmode`` with 16 mismatch samples, mean and 3 sigma recorded in the README.
   * - 17
     - The leaf schematics were grids of devices joined by net labels, so no reader could follow the circuit.
     - moderate
     - Every leaf cell is redrawn by function, with repeated resistor segments, DAC units, capacitor units and their switches as vector instances.
     - netgen compared each cell's netlist with the netlist of the grid it replaces and reported "Circuits match uniquely" for all five (the amplifier's is recorded in ``doc/design_notes.md``). For the four later cells, the multiset of device parameter sets (W, L, nf, junction areas, MIM sizes, wire loads) was also compared and found equal, and the startup, vi_loop, sampling and wake benches gave the figures of the grids at tt.
   * - 18
     - A tia_loop bench with SBIAS at VREFA + 100 mV and no DAC current pushes up to 1.25 uA into SUM and drives VOUT below ground, and signoff fails a kind-analog row whose bench holds a cell with no layout.
     - serious
     - The drawn cell alone, with SBIAS at VREFA and 25 mV either side, ISET held at VREFA by a bench source and a bench bias current of 0.8, 1.0 and 1.6 uA.
     - ``tia_loop`` bench (``tia_phase_margin`` row of ``signoff/cayro_tia.toml``), which also checks every operating point against the rails.
   * - 19
     - Once extracted, inner nets that the benches probe or preset need not keep their names.
     - serious
     - N1, D1, TAIL, NZ, rf10, rs5, rt1 and TESTR are labelled on metal in the layout.
     - ``loop``, ``vi_loop`` and ``noise`` run on the extracted amplifier in every ``signoff run``.
   * - 20
     - The planted short Cc edited only the schematic, so it would stop acting once the benches simulate the drawn cell.
     - serious
     - The short Cc moved into the layout script, and the circuit fault moved to the V-to-I amplifier, which stays schematic.
     - ``tia_cc_layout_short`` (caught by ``lvs`` in ``signoff/cayro_tia.toml`` and by ``phase_margin`` in ``signoff/cayro.toml``) and ``idac_boost_comp_missing`` (caught by ``vi_phase_margin``).
   * - 21
     - Cc of 48.5 um a side is larger than the kit's MIM generator draws, which clamps it with only a message.
     - moderate
     - Cc is a 2 x 2 array of 24.25 um units, four repeated instances in the schematic.
     - LVS of the drawn cell.
   * - 22
     - With the ADC at 1 LSB per code and the analog path at 2.5 LSB rms, the test-mode band stays too wide even with a perfect mean.
     - moderate
     - Larger DAC units first, then the boost compensation and the reset-switch release cycle, with wake_time kept 4 us under its limit, and the ADC held to 0.5 LSB per code.
     - ``testmode`` 3 sigma, ``vi_loop`` and ``wake`` at every corner.
   * - 23
     - At ss_cold the comparator kept bit 1 of an input at code 100.5 in 2 of 6 conversions, and codes moved with the history, the solver and the step cap.
     - serious
     - The decisions were the simulator's: a latch integrated in steps longer than its regeneration time constant comes out with either sign. The benches that convert hold the step short at every strobe, the latch tail is strong enough to decide in tens of ns, and the output latch is cleared at each strobe until the latch decides. The first trial now sits on the array's drivers through tracking, so no driver switches at the hold edge.
     - ``comparator`` bench (``comparator_decision_time`` and ``comparator_wrong_decisions`` rows), the adc bench's history cases (``adc_history`` row), ``adc_code_error`` at every corner, and the logic bench's check of the trial code while the array tracks.
   * - 24
     - The pending reason of adc_code_error called part of each miss the rounding of midpoint inputs, while the converter truncates and each 1-LSB miss is a transition moved by half an LSB or more.
     - moderate
     - The reason was removed with the miss.
     - ``signoff/pending``.
   * - 25
     - At ff 1.62 V 125 C the test-mode difference over 16 samples spanned 251 to 259, one sample outside the stretch window.
     - moderate
     - The comparator repair of row 23.
     - Not rerun at that crossing with the repaired comparator (``make crossings`` was not run for this landing).
   * - 26
     - In the wake runs at ff_hot the error hovered at 0.1 to 0.3 mV from 15 us to 45 us, so wake_time hung on that tail.
     - moderate
     - The V-to-I amplifier's boost loads are switched at their gates, so no source floats and creeps after the boost.
     - ``wake`` bench tail figure (``wake_tail`` row) at every corner, from a test-mode copy of the path.
   * - 27
     - Extraction puts about 5 % of a MIM's value beside it as plate-edge parasitics, and the bridge's edge joins TOP and the LSB node.
     - serious
     - The model reads every capacitor on TOP and the LSB node from the extraction, adds one between them to the bridge, weighs a bottom-plate net as C_L a + Cb b, adds one to a fixed net to the node's stray, and fails on any other.
     - Known-answer tests in ``tests/test_model.py`` and ``capdac_dnl`` on the extracted array in ``signoff/cayro_capdac.toml``.
   * - 28
     - capdac_term_missing and idac_boost_comp_missing patch schematics, so each stops acting once its cell is drawn.
     - serious
     - capdac_term_missing moved into the CAPDAC's layout script. idac_boost_comp_missing stays on the DAC's schematic while the DAC is not drawn.
     - The ``[[fault]]`` entries of ``signoff/cayro.toml`` and ``signoff/cayro_capdac.toml``.
   * - 29
     - A planted fault in the drawn comparator is needed once it is extracted.
     - moderate
     - The INN capacitor drawn at half its area in the comparator's layout script.
     - ``lvs`` in ``signoff/cayro_comparator.toml``, run by ``make test``, and ``comparator_wrong_decisions`` in the whole run.
   * - 30
     - The drawn comparator's trip point lay -4.06, -2.27 and -6.32 LSB from zero (0.04 to 0.06 LSB on the schematic), it decided in 130 ns at ss_cold and covered 27,053 um2. The preamplifier's gain of 4.1 divided the latch's offsets from mismatch and wiring by only 4, and clock tracks ran beside the latch outputs.
     - serious
     - An NMOS lvt preamplifier with loads to VDD (gain 13.7, 16.0 and 10.5 on the drawn cell) in front of an NMOS StrongARM on a current-limited tail, drawn in 7,700 um2 with the latch, the output buffers and the output latch as two mirrored halves about the clock axis. A wrong decision after a high decision, from the output latch switching beside the latch outputs, was removed by moving the output buffers to the row ends.
     - ``comparator_trip`` (within 1 LSB) and ``comparator_preamp_gain`` (at least 10) in ``signoff/cayro_comparator.toml`` and ``signoff/cayro.toml``; trip point 0.18, 0.15 and 0.29 LSB and decisions in 31.7, 81.3 and 24.9 ns at commit 1a0f0f0, extracted.
   * - 31
     - In mismatch the ADC's offset had a standard deviation of 4.20 LSB, so one of 16 test-mode samples lay 8.11 LSB from its sampled VOUT.
     - serious
     - The new preamplifier's gain, and sizing against the comparator bench in mismatch. Runs with the mismatch switched off device by device show that the preamplifier pair sets the spread (2.44 LSB of about 3.2 on the schematic), not the latch, and the pair's own gate caps the array's attenuation onto TOP, so no size of the lvt pair reaches 2.5 LSB (design notes).
     - ``adc_code_error_mismatch`` and the new ``adc_offset_sigma_mismatch`` (standard deviation of the offset over the 16 test-mode samples, at most 2.5 LSB) in the whole run.
   * - 32
     - The model's VOUT stood 0.49, 0.42 and 0.57 mV below the transistors', so model_agreement sat on its 2 LSB limit at ff_hot.
     - serious
     - Each path of the model's front-end deck has its own VISET, supply, REFP and REFN source. The model's VOUT now agrees with the transistors' to 0.0001 mV at tt and ff_hot (schematic comparator, design notes).
     - ``model_vout_error`` (at most 0.25 mV) from ``model_agree`` at every corner.
   * - 33
     - The logic read bit 0 on the edge that raised TOPRST, which clears the comparator's output latch.
     - moderate
     - TOPRST rises with TRACK, half a cycle after the read. The old RTL fails 4 of the 16 logic bench cases against the new checks.
     - ``logic_bench`` (TOPRST on every half cycle) and the channel's codes.
   * - 34
     - The strobe breakpoints stopped 60 ns after each strobe, short of the drawn comparator's 130 ns decision at ss_cold, and were shown sufficient only at ss_cold against 2 ns.
     - moderate
     - ``cayro/strobes.py`` builds the windows from the RTL's parameters and ``COMPARATOR_DECISION_NS`` (81.3 ns, the drawn cell at ss_cold) and the post-processing fails on a strobe outside a window. The adc bench's history cases were run at every corner against a copy with 0.5 ns steps throughout; the reference stopped on a time-step error after six of the 17 conversions, and those six agree in every code and sampled input (design notes).
     - ``adc``, ``channel`` and ``testmode`` post-processing; tests in ``tests/test_measure.py``.
   * - 35
     - The whole run's simulations took about 186 core-minutes (155.5 in the ``.ci/run`` of b3ab361), and a machine may have two cores.
     - serious
     - The test-mode run changes ZeroAdj after the first hold and reads the next update, which ends the run at 86 us instead of 117 us; the adc and testmode decks cap the step at 200 ns; the strobe windows space their breakpoints 4 ns apart for the first 40 ns and 16 ns after that; the adc and testmode decks give trtol back its default of 7, which the logic's d_cosim lowers to 1 for the whole circuit; both comparator decks release TOPRST 0.2 us after their operating point instead of 1 us and 2 us. The ``.ci/run`` of c8e5681, held to two cores, summed 136.0 core-minutes in 66.2 minutes; on all 8 cores, with eight runs slowing each other, the run of d227c62 summed 155.5.
     - The core-minutes of the final ``.ci/run`` in the README.
   * - 36
     - TOP carried 10 to 15 % more capacitance than INN once the array was extracted, and the comparator benches loaded TOP differently from the channel.
     - moderate
     - Cinn sized from the extracted TOP (888 fF with its plate edge against 933 fF), and the comparator bench and the model's offset deck load TOP as the extracted array does. With the drawn cell INN carries 981 fF and TOP 978 fF.
     - ``comparator_trip`` against the adc bench's offset.
   * - 37
     - The README's plots and several figures came from a run before the boost-load change.
     - minor
     - Every figure and plot of the README and the datasheet from the final ``.ci/run``.
     - README and datasheet.
   * - 38
     - The datasheet gave the active current of ss_lv_cold_rclow as typical, left out SBIAS's 1 uA in power-down, and set no ZA for a 25 % step where Rf is high.
     - moderate
     - README and datasheet corrected.
     - README and datasheet.
