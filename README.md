# Cayro

Cayro is a duty-cycled chemiresistor readout channel for a battery-free gas-sensing tag on SKY130. It holds a 100 kOhm carbon-nanotube sensor at 100 mV against the virtual ground of a 1 MOhm transimpedance amplifier, cancels the sensor's baseline current with an 8-bit current DAC, and converts the amplifier output with a 10-bit split-array SAR ADC. The channel sleeps in power-down and delivers a code about 51 us after PD is released. It runs from 1.62 V to 1.98 V over -40 C to 125 C on 1.8 V devices.

```
 SBIAS ---+---------------+
          |               |
   sensor 100k || 10p   Rtest 100k             +-- reset switch --+
          |               |                    +------- Cf -------+
 SENSE ---+--[TEST low]---+--[TEST high]--+    +------- Rf -------+
                                          |    |                  |
                                          +----+-- SUM (-) op-amp +-- VOUT --> CAPDAC --> comparator
                                          |           (+) VREFA                 ^              |
                     IDAC sinks ZA x 7.8125 nA                                  |   SAR logic <-+
                     (unused units to DUMP = VREFA)                             +-- T, L, TRACK, TOPRST
 VISET -- Rset 500k -- ISET: eight 125 nA reference units held at VREFA          D[9:0], DONE
```

The gain is ratiometric. Rf, Rset and Rtest are cut from one 50 kOhm res_xhigh_po segment, and the DAC's unit current is (VISET - VREFA)/(128 Rset), so one ZeroAdj step moves VOUT by 7.8125 mV (16 LSB) whatever the sheet resistance. The conversion is

VOUT = VREFA - (Iin - ZA x 7.8125 nA) x 1 MOhm, and code = 512 + 1024 (VOUT - VREFA)/(REFP - REFN).

The sensor current's gain follows the sheet resistance, so a 25 % step from the cancelled baseline can leave the 250 mV span; the opening section of the [datasheet](doc/datasheet.md) says where to set ZA to read it.

## Results

Every figure below comes from the whole `signoff run signoff/cayro.toml` that `.ci/run` made on a fresh clone of commit c8e5681 with an empty HOME, held to two cores. Its figures are those of the runs of b3ab361 and a1e10de to the rounding shown, the circuit being the same, except the ADC alone's and the test mode's in mismatch, whose decks now run with ngspice's default trtol, and the model's comparator offset at ff_hot (see the paragraph on run time below). In that run the amplifier (cayro_tia), the CAPDAC and the comparator are simulated from their extracted layouts, with wiring capacitance, and the bias bank and the current DAC are schematics with estimated wire loads, so signoff labels the transistor rows "met on the schematic". Noise is a `.noise` estimate at 125 C at each process corner. Mismatch rows use 16 fixed-seed samples at tt. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same figures as a user guide.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Stepped-sensor code error, whole channel (`function_typ`) | at most 12 LSB | 1 (code 449 for 448) | | | met |
| PD release to a valid code, whole channel (`function`) | at most 60 us | 51.5 | 51.5 | 51.5 | met |
| Active supply current (`active_current`) | at most 30 uA | 23.97 | | | met |
| Wake-up to 0.25 mV, 250 nA step (`wake_time`) | at most 40 us | 25.2 | 34.0 | 17.6 | met |
| Wake-up, stretch | at most 20 us | 25.2 | 34.0 | 17.6 | missed (stretch) |
| Test-mode code difference (`test_code_diff`) | 248 to 264 LSB | 256 | 255 | 257 | met, also in the 252 to 260 stretch window |
| Test-mode difference in mismatch | 248 to 264 LSB | 250 to 258 | | | met; one sample outside the stretch window |
| TIA phase margin, worst of TIA and follower states (`phase_margin`) | at least 55 deg | 83.9 | 87.1 | 79.0 | met |
| V-to-I loop phase margin, worse of normal and boost states (`vi_phase_margin`) | at least 55 deg | 69.8 | 70.8 | 69.3 | met |
| Bias start-up to 1 %, worse of PD release and supply ramp (`bias_startup`) | at most 5 us | 1.20 | 1.46 | 0.98 | met |
| Output noise at 125 C, 10 Hz to 1 MHz (`noise`) | at most 0.4 mV | 0.334 | 0.327 | 0.343 | met |
| Power-down supply current at 125 C, ff (`powerdown_current`) | at most 0.5 uA | | | 0.0133 | met |
| Sampled capacitance (`sampled_cap`) | at least 276 fF | 2130 | 2419 | 1892 | met |
| DNL in mismatch, 10,000 arrays, model on the extracted array (`dnl`) | at most 0.8 LSB | 0.232 | 0.254 | 0.272 | met |
| Model's first code against the whole channel (`model_agreement`) | at most 2 LSB | 0 | 0 | 0 | met |
| Logic bench failures, 16 cases (`logic_bench`) | 0 | 0 | | | met |
| Logic outputs unknown after reset (`logic_reset`) | 0 | 0 | | | met |
| Logic routed by the stock flow, DRC and antenna violations (`flow_violations`) | 0 | 0 | | | met, see [Logic flow](#logic-flow) |
| Logic slack at the slow and fast Liberty corners, 5 % derate (`flow_slack_slow`, `flow_slack_fast`) | at least 0 ns | 0.672 (slow), 0.232 (fast) | | | met |
| ADC alone, worst error about its offset, two runs of 17 inputs (`adc_code_error`, own row) | at most 0.5 LSB | 0.002 | 0.766 | 0.707 | missed at ss_cold and ff_hot, in `signoff/pending` |
| ADC alone, history pairs whose codes differ, 4 pairs (`adc_history`, own row) | 0 | 0 | 0 | 0 | met |
| Comparator alone, decision 20 uV from its trip point (`comparator_decision_time`, own row) | at most 250 ns | 31.7 | 81.3 | 24.9 | met |
| Comparator alone, wrong or unresolved decisions (`comparator_wrong_decisions`, own row) | 0 | 0 | 0 | 0 | met |
| Comparator alone, trip point (`comparator_trip`, own row) | -1 to 1 LSB | 0.18 | 0.15 | 0.29 | met |
| Comparator alone, preamplifier gain at the trip point (`comparator_preamp_gain`, own row) | at least 10 | 13.7 | 16.0 | 10.5 | met |
| Test-mode codes against their sampled VOUT in mismatch (`adc_code_error_mismatch`, own row) | at most 8 LSB | 0.18 to 4.4 | | | met |
| ADC offset at code 512 in mismatch, standard deviation (`adc_offset_sigma_mismatch`, own row) | at most 2.5 LSB | 2.03 | | | met |
| Model's VOUT against the transistors' (`model_vout_error`, own row) | at most 0.25 mV | 0.0001 | 0.0026 | 0.0002 | met |
| Wake-up tail after 25 us (`wake_tail`, own row) | at most 0.125 mV | 0.0028 | 0.0165 | 0.0033 | met |

The drawn cells' own configurations, run by the same `.ci/run`, end in SIGNOFF PASS, each with no DRC error and an LVS match: `signoff/cayro_tia.toml` (`tia_phase_margin` 78.6, 65.5 and 63.3 deg at tt, ss_cold and ff_hot on the extracted amplifier), `signoff/cayro_capdac.toml` (`capdac_dnl` 0.232, 0.254 and 0.272 LSB on the extracted array) and `signoff/cayro_comparator.toml` (trip point 0.18, 0.15 and 0.29 LSB, preamplifier gain 13.7, 16.0 and 10.5, decisions in 31.7, 81.3 and 24.9 ns and no wrong decision on the extracted comparator). The three drawn cells cover 29,618 um2 (amplifier), 34,303 um2 (CAPDAC) and 7,700 um2 (comparator), 71,621 um2 in all.

The sub-figures behind the rows, from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| V-to-I margin, normal state and boost state (deg) | 69.8, 71.7 | 70.8, 71.4 | 69.3, 72.5 |
| Bias start-up after PD release and after a 10 us supply ramp with PD low (us) | 1.20, 0.34 | 1.46, 0.62 | 0.98, 0.18 |
| Channel, 80 kOhm sensor, ZA 156 (code, and the ideal code of the sampled VOUT) | 449 (449.2) | 79 (79.5) | 818 (818.2) |
| Test mode, ZA 128 then 144 (codes) | 512, 768 | 522, 777 | 498, 755 |
| ADC alone, offset in each half (LSB) | -0.495, -0.495 | -0.498, -0.733 | 0.144, 0.203 |
| Model, first code and the code of its VOUT | 449 (449.0), transistors 449 | 79 (79.4), transistors 79 | 818 (818.0), transistors 818 |
| Model, comparator offset of the drawn cell (mV) | 0.045 | 0.048 | 0.047 |

Over the 16 mismatch samples the test-mode difference spans 250 to 258 LSB, and the ADC's offset at code 512 has a standard deviation of 2.09 LSB (4.20 LSB with the comparator it replaces). Every test-mode code lies within 4.4 LSB of its sampled VOUT. The ADC alone misses its own 0.5 LSB row at ss_cold and ff_hot. At ss_cold the inputs above code 990 read one code low: the latch's clock-edge kick turns differential where the bottom plates sit on REFP behind NMOS switches of 530 kOhm. At ff_hot the static error on TOP follows the code by 0.74 LSB, which the comparator's large input pair on TOP sets. A 0.5 ns-step copy of the history run gives the same codes, so the misses are the circuit's. Three attempts on the schematic (PMOS REFP switches, a cascoded preamplifier, both) gave 0.59 to 0.94 LSB, and the row stays in `signoff/pending` (see the design notes).

Five planted faults are run as `[[fault]]` entries, and each is caught:

| Fault (`tests/faults/`) | Slip | Caught by |
|---|---|---|
| `tia_cc_layout_short.patch` | the Cc units drawn a decade short in the layout script | `phase_margin`, 3.7 to 15.3 deg, and LVS in `signoff/cayro_tia.toml` |
| `idac_boost_comp_missing.patch` | the boost compensation left out of the current DAC's schematic | `vi_phase_margin`, 39.2 to 43.2 deg |
| `capdac_term_missing.patch` | the CAPDAC's terminating unit left out of its layout script | `dnl`, 1.13 to 1.22 LSB, and `capdac_dnl` and LVS in `signoff/cayro_capdac.toml` |
| `sar_repeat_period_long.patch` | the repeat period of the SAR control one cycle long | `logic_bench`, 11 of 16 cases fail |
| `comparator_inn_cap_short.patch` | Cinn drawn at half its area in the comparator's layout script | `comparator_wrong_decisions`, one wrong decision at ff_hot, and LVS in `signoff/cayro_comparator.toml` |

The whole `.ci/run` of c8e5681, held to two cores (`taskset -c 0,1`) as on a two-core machine, took 66.2 minutes, within CI's 120. Summed over every simulation folder of its four signoff runs, faults included (the last file written less the first), the simulations took 136.0 core-minutes, within the budget of 150: 52.7 in the 9 adc runs, 27.3 in the 19 testmode runs, 13.5 in model_agree, 9.9 in the fault runs, 21.3 in the other benches and 11.3 in the logic flow, which places and routes rather than simulates and is counted all the same. The same measure gave 155.5 for the run of b3ab361 and 158.7 for the two-core run of d99439b. Three changes since b3ab361 account for it: strobe windows with breakpoints 4 ns and 16 ns apart, ngspice's default trtol of 7 in the adc and testmode decks, and the comparator decks' reset shortened to 0.2 us (design notes, Run time). The figure also moves with the machine: the 9 adc runs, whose deck is the same as at d99439b, took 52.2 and 63.1 core-minutes in the two runs of that commit against 52.7 here, and a run of d294648 that a machine shutdown cut off had taken 2.5 to 2.7 core-minutes for each testmode run that this run did in 1.44 on average, so a slower machine than this one could sum more than 150. A `.ci/run` of d227c62 (the same decks and circuit, with these records) on all 8 cores of the same machine passed (rc 0) in 26.8 minutes and summed 155.5 core-minutes (adc 61.7, testmode 36.1, model_agree 16.5, faults 9.9, the flow 7.5): with eight runs at once each adc run took about 17 % and each testmode run about 32 % longer than with two, so the measure is over 150 on eight busy cores, and the budget is met as measured on the two cores it is set for. The `.ci/run` of 5c84d74, with the same decks, summed 256.7 core-minutes on 8 cores on a machine that ran an adc bench about twice as slowly, so the budget is open again in signoff/pending (design notes, Run time). The figures at the five crossings of supply, temperature and passive corners are in [doc/crossings.md](doc/crossings.md).

![Whole channel at three corners](doc/channel_corners.png)

![Wake-up error against the 0.25 mV band](doc/wake_corners.png)

The plots are drawn by `tools/plot_results.py` from the run folders of the `.ci/run` of c8e5681 (extracted amplifier, CAPDAC and comparator).

## Use

You need ngspice 45 with XSPICE, xschem, Verilator, Icarus Verilog, Magic, Netgen, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys, GNU make, Python 3 with its venv module, the SKY130 PDK in `$PDK_ROOT`, and `signoff`, the sign-off command that the project relies on. The Makefile makes its own Python environment in `build/venv` from `requirements.txt` (numpy, pytest and matplotlib, pinned), and runs the benches' scripts from it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Netlists the schematics, builds the logic for d_cosim, draws the amplifier and CAPDAC layouts, and runs the whole channel at typical. It prints the code, its ideal value, the time to a valid code and the supply current. |
| `make test` | Runs the measurement tests (pytest), then `signoff run signoff/cayro.toml` over every corner and mismatch sample, `signoff run signoff/cayro_tia.toml` on the drawn amplifier, `signoff run signoff/cayro_capdac.toml` on the drawn CAPDAC and `signoff run signoff/cayro_comparator.toml` on the drawn comparator, then prints `signoff/pending`. |
| `make logic` | Runs the SAR logic bench and the reset test in Icarus (see Logic). |
| `make flow` | Synthesises, places, routes and times the SAR logic in the stock OpenROAD flow (`flow/run.sh`) and prints its violations, slack and power. The work area is `build/flow`. |
| `make crossings` | Runs each block's shortest bench at the five crossings of supply, temperature and passive corners (`benches/crossings.toml`) and writes `doc/crossings.md`. It is not part of CI. |
| `make plots` | Draws the README's result plots from the folders of a whole `signoff run signoff/cayro.toml` (`RUN=build/signoff/cayro/spec`) and a PNG of each drawn cell's layout. |

`.ci/run` installs what these use (make, and python3-venv where the system's Python lacks it) and runs `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VREFA | analog in | amplifier reference, 0.6 V |
| REFP, REFN | analog in | ADC reference, VREFA + 250 mV and VREFA - 250 mV |
| VISET | analog in | DAC set voltage, VREFA + 500 mV |
| SBIAS | analog in | sensor and test-resistor bias, VREFA + 100 mV |
| SENSE | analog in | sensor pad |
| CLK | in | 1 MHz clock |
| RST_N | in | power-on reset, clears D and DONE |
| PD | in | high for power-down, resets the sequencer only |
| TEST | in | high swaps the sensor for Rtest |
| ZA[7:0] | in | ZeroAdj, 7.8125 nA per step |
| D[9:0] | out | last complete result, kept through power-down |
| DONE | out | low from the release of PD until the first result |

## Conversion sequence

Cycle 0 is the first rising CLK edge after the two-flop synchroniser has seen PD fall, about 2.5 us after release.

| Cycles | Action |
|---|---|
| PD high | Op-amp and bias off, reset switch across Cf closed, VOUT clamped to VREFA, CAPDAC tracking, sequencer in reset |
| 0 to 5 | The op-amp runs as a unity follower through the reset switch while the DAC's gate line slews with its boost |
| 6 to 37 | Reset switch open, the TIA settles with the tracking CAPDAC as its load |
| 38 | Top-plate resets open on the rising edge, bottom plates leave VOUT half a cycle later |
| 39 to 48 | One bit a cycle, trial on the rising edge, comparator strobed while CLK is low |
| 49 | D is latched and DONE rises, 51.5 us after release. Top-plate resets close and bottom plates return to VOUT half a cycle later |
| every 32 cycles | The channel tracks again and D is updated at cycles 81, 113 and so on |

A change of ZA or TEST between cycle 39 and cycle 48 of a conversion (after its hold and before its result) leaves that conversion alone, because the bottom plates have already left VOUT, and is settled by the next hold 30 cycles later. The D update at the end of the conversion in flight keeps the old setting, and the one 32 cycles later is valid for the new one. A change at any other time can land late in a tracking window while DONE stays high, so the first D update that follows it must be discarded. Read the second update, or restart the channel through PD.

## Tester procedure

Set TEST high and ZA to 128 and release PD. Change ZA to 144 between 42 us and 51 us after the release (cycles 39 to 48, after the first conversion's hold and before DONE rises). Read D when DONE rises (near code 512) and read the next update 32 us later (near code 768). The difference must lie within 8 LSB of 256. The absolute codes found are recorded in the datasheet.

## Model

`cayro/model.py` is the channel's behavioural model. The amplifier and DAC are seen at VOUT as

VOUT = VREFA + V0 - Rt (Is - ZA Iu),

settling from the follower level with one time constant after the reset switch opens (cycle 6) until the hold edge (cycle 38). The split array gives the trial level of each code from its capacitors. With C_L the total on LSBN (the LSB groups, the terminating unit, the bridge Cb and its wiring), a bottom-plate net with capacitance a on TOP and b on LSBN weighs C_L a + Cb b, so the level of code c is the weight of the nets switched to REFP over the weight of every net that samples VOUT, the terminating unit's included, of REFP - REFN above REFN. The conversion is a successive approximation against those levels, with the comparator's offset divided by the array's attenuation onto TOP. Output noise is the `.noise` estimate of the noise bench.

Its parameters come from runs that the model's own benches make at the corner they are given, through the corner's header and the cells' netlist (`cayro/model_bench.py`):

| Parameter | Block run |
|---|---|
| Rt, Iu, V0 | `benches/model/frontend.sp`: three analog paths (bias, TIA, DAC, tracking CAPDAC) woken together, each with its own supply, VISET, REFP and REFN sources, at 80 kOhm and ZA 156, 90 kOhm and ZA 156, 80 kOhm and ZA 148; the three settled VOUTs solve the equation above |
| Settling time constant | the same run, a fit of log abs(VOUT - final) on the first path's tail |
| Comparator offset | `benches/model/comparator.sp`: the comparator (the extracted cell in the whole run) with a floating TOP reset by the array's switch size and loaded as the extracted CAPDAC loads it (31 unit MIMs, the bridge, their plate edges and 50 fF of wiring), moved through the array before one strobe, bisected 14 times |
| Noise | `benches/noise.sp` at 125 C, the temperature of the noise row |
| Unit capacitors, bridge, wiring, mismatch | the CAPDAC's MIM and wiring capacitors read from the netlist, with the kit's area capacitance, edge bias and MIM matching constant read from the corner's parameter files. In an extraction a wiring capacitor between TOP and LSBN adds to the bridge (its plate edges come out that way, about 5 % of its value), one from either node to a bottom-plate net adds to that net's a or b, one to a net that holds still while converting (VSS, VDD, VREFA, REFP, REFN, VOUT, the TRACK and TOPRST lines and their buffered copies) adds to the node's stray, and any other fails the reading |

`model_dnl` draws 10,000 arrays (fixed seed) with each MIM instance off by its own Gaussian, and prints the worst |DNL| over all codes that 99.87 % of them stay within (`dnl_3sigma_lsb`) and the DNL of the nominal array (`dnl_nominal_lsb`). `model_agree` predicts the first code after wake-up for the channel bench's stimulus (80 kOhm after release, ZA 156), then simulates the whole channel on transistors with the same deck, and prints the difference (`code_error_lsb`). `tests/test_model.py` checks the model against known answers: an ideal array has no DNL, a missing terminating unit gives -0.97 LSB and a bridge of one unit +0.94 LSB, a known gain and offset give a known code, and a missing or garbled kit file or netlist fails. A hand-written extraction of two MSB units, two LSB units and a bridge with its edge wiring (`tests/cases/capdac_2x2.spice`) gives the weights worked out by hand, and one whose TOP couples to a thermometer input fails.

## Logic

The SAR control (`rtl/cayro_sar_ctrl.sv`) has two Icarus benches of its own, run by signoff as command benches at tt alone, because no process corner bears on a logic simulation. `make logic` runs both and leaves the runs in `build/logic`. To run one of them, give its name:

```
signoff sim signoff/cayro.toml logic_bench --corner tt --out DIR
signoff sim signoff/cayro.toml logic_reset --corner tt --out DIR
```

Each calls `benches/logic/run.sh bench` or `benches/logic/run.sh reset`, which compiles the RTL afresh with `iverilog -g2012` in the run folder, prints the simulation's log and exits non-zero when compilation or simulation fails or the figure is missing.

The logic bench (`benches/logic/cayro_sar_tb.sv`) runs the RTL against an ideal analog side written as equations in `benches/logic/cayro_sar_analog.sv`. The top plates float when TOPRST falls, and VOUT at that instant is the sampled input. The TOP voltage follows from the charge on TOP (31 thermometer units and the 32/31 Cu bridge) and on LSBN (units of 16, 8, 4, 2 and 1 Cu and the terminating unit held at REFN). The comparator decides `TOP > VREFA` on each rising CMPCLK and is cleared while TOPRST is high, and the control takes each bit as the inverted decision. TOPRST rises with TRACK, half a cycle after the result edge at which bit 0 is read, so the clear never races that read. The bench sets VOUT directly or from VREFA - (Iin - ZA x 7.8125 nA) x 1 MOhm, with VREFA at 0.6 V and REFP and REFN at 0.85 V and 0.35 V. Every wait is a bounded count of clock cycles, so a result that never lands fails its case. Each case prints PASS or FAIL with its first failed check, and the bench ends with the number of cases and `failures = N`.

| Case | What it checks |
|---|---|
| sequence | RSTSW, TOPRST, TRACK, CMPCLK and DONE on each half cycle of a wake and two repeats (TOPRST low through the first half of the result cycle and high with TRACK in the second), the trial code of every bit, and 10 strobes a conversion |
| every_code | all 1024 codes at their centres, one on each repeat, D unchanged between updates |
| code_edges | inputs 0.01 LSB below and above each of the 1023 code edges |
| range_ends | 0 V, REFN - 0.1 V, REFN, REFP and 1.8 V, half an LSB inside each end, and full-scale steps |
| sample_instant | VOUT moved half a cycle before the hold edge is converted, and moved just after it waits for the next update |
| pd_in_first_trials, pd_late_abort, pd_at_last_trial | PD raised at cycles 43, 46 and 47 of a repeat conversion. DONE falls on the third edge after PD, TOPRST moves with TRACK and both are high half a cycle later, D keeps the last complete result (the one landing at cycle 49 when PD rose at 47), the outputs idle in power-down, and the next wake converts afresh |
| pd_after_done | PD raised just after DONE keeps D through 100 cycles of power-down |
| reset_in_conversion, reset_in_tracking | RST_N asserted between edges clears D and DONE at once, and the channel restarts on release |
| reset_through_wake | RST_N held low while PD is released keeps the sequencer idle |
| tester_procedure | test mode with 1 uA through Rtest, ZA 128 read at DONE, ZA 144 set a cycle later and read on the repeat 32 cycles later and again on the second update, 512 and 768, 256 apart |
| late_zero_adj | a ZA change after the repeat's hold edge shows only on the second update, so a change late in the tracking window must be discarded once |
| zero_adj_sweep | every ZA code with 1.1 uA of sensor current, clipping at both ends |
| decode_and_strobes | the MSB half a thermometer code on every edge, no strobe while tracking or with the top plates in reset, and every rise of TOPRST outside reset on a falling CLK edge |

The reset test (`benches/logic/cayro_sar_reset_tb.sv`) runs 12 rounds from seed 1. Each round drives PD and CMP unknown (RST_N too in the first round, which must leave every output unknown or the test stops without a figure), asserts RST_N at a random phase and checks every output bit on each half cycle through the reset. It then releases RST_N with known inputs, PD held low, held high or pulsed at random and the comparator deciding at random, and checks every output bit each quarter cycle for 300 cycles. It prints `unknown_outputs`, the number of output bits that were ever unknown after a reset.

| Figure (`make logic`, tt) | Limit | Result |
|---|---|---|
| `logic_bench.failures`, 16 cases | 0 | 0 |
| `logic_reset.unknown_outputs`, 51 output bits, 14,482 samples | 0 | 0 |

The logic fault `tests/faults/sar_repeat_period_long.patch` counts the repeat period one cycle too far, so the channel repeats every 33 cycles. On a patched copy `signoff sim signoff/cayro.toml logic_bench --corner tt` gives `failures = 11` of 16 cases, sequence, every_code, code_edges and tester_procedure among them (the repeat 32 cycles after the ZeroAdj change still reads 512). The first wake still converts correctly, so the cases that read only first results (the two power-down aborts, pd_after_done, reset_through_wake) pass.

## Logic flow

The SAR control (`rtl/cayro_sar_ctrl.sv`) is synthesised, placed, routed and timed by the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on the sky130hd library. `flow/run.sh` runs the flow unchanged with its own design configuration (`flow/config.mk`) and constraints (`flow/constraint.sdc`), reads the flow's reports, and then times the routed layout with OpenSTA (`flow/timing.tcl`). Under signoff the whole work area lies in the run folder (`$SIGNOFF_DIR`), and under `make flow` in `build/flow`. The `flow` bench of `signoff/cayro.toml` runs the script once, at tt, because the flow sets its own corners.

Synthesis uses the typical view. The flow repairs design rules, setup and hold at a slow and a fast corner together, with 0.1 ns of setup and hold margin:

| Corner | Liberty view | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | repair, `slack_slow_ns` |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | repair, `slack_fast_ns` |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | synthesis, `power_uw` |

The slow view is the ss_cold corner of the channel. The fast view is ff at 100 C rather than at -40 C, because it is the faster of the two at light loads (an inv_1 rises in 14.0 ps against 15.2 ps at the smallest slew and load of its table), and the library has no view at 125 C. The constraints derate every cell and net delay by 5 %, early and late.

The constraints follow how the analog blocks drive and read the logic:

| Port | Constraint | Reason |
|---|---|---|
| clk | 1000 ns clock, 1 ns input transition | the bench's 1 MHz clock |
| cmpclk | generated clock on the port, CLK inverted | the comparator strobe, gated by BITPHASE |
| cmp | input delay of 0 to 400 ns after the rising edge of cmpclk, driven by an inv_1 | the comparator's SR latch changes only after a strobe, and must decide within 400 ns |
| rstsw, toprst, therm, lsb | output delay of 0 to 250 ns before the falling edge of clk | the array settles in the other half of the half cycle before the strobe |
| track | output delay of 0 to 250 ns before the rising edge of clk | launched on the falling edge, it must settle before the first trial |
| d, done | output delay of 0 to 500 ns before the rising edge of clk | read by the tag's logic on a later rising edge |
| pd, rst_n | 20 ns maximum delay, no hold check | Both are asynchronous. PD enters a two-flop synchroniser, and every register keeps its reset value while the synchronised PD is high, so RST_N may be released at any phase of CLK |

Outputs are loaded with 30 fF, and D and DONE with 50 fF.

After the flow the script prints four figures:

| Figure | What it is |
|---|---|
| `violations` | Detailed-route DRC violations after the router's last iteration (`5_route_drc.rpt`) plus the antenna violations that the route step's final `check_antennas` finds (`drt_antennas.log`). No later step changes the wiring |
| `slack_slow_ns` | Worst of setup and hold slack, derate included, in one OpenSTA session with only the slow view loaded, on the final routed design with the flow's extracted parasitics (`6_final.odb`, `6_final.spef`) |
| `slack_fast_ns` | The same with only the fast view loaded |
| `power_uw` | Total power at the typical view, from `report_power` on the same design with OpenSTA's default switching activity |

The script exits non-zero when the flow fails, a report is missing or a figure cannot be read.

OpenSTA infers no clock-gating check on the nor2b gate that forms CMPCLK, because its enable input is inverted. The timing script therefore finds the gate by walking back from the port and adds a hold-type data check, so that BITPHASE may change only after CLK has risen at the gate. Without it, a late clock at the gate would let a short pulse through to the comparator when the trials start.

The figures below come from `signoff sim signoff/cayro.toml flow --corner tt` at commit 3573f6c (routed layout of the logic, not a SPICE figure). The run took 2 min 27 s of wall time on two cores, and `make flow` gives the same figures.

| Figure | Value |
|---|---|
| `violations` | 0 (0 DRC, 0 antenna) |
| `slack_slow_ns` | 0.667 ns, the hold slack from pd_meta to pd_sync. The worst setup slack is 18.36 ns, on the 20 ns bound of PD and RST_N |
| `slack_fast_ns` | 0.229 ns, the same hold path. The worst setup slack is 19.59 ns |
| Strobe gate check, slow and fast | 0.90 ns and 0.31 ns |
| `power_uw` | 3.59 uW at 1.8 V, about 2 uA, stated apart from the analog supply current |
| Cells, after the flow | 360 without fill, 2,878 um2, 35 registers |
| Die | 81.2 um by 81.2 um, 35 % utilisation at the floorplan |

At the slow corner the clocked paths keep at least 95 ns of setup slack. The least of them is the cmp path, 95.6 ns after the comparator's 400 ns.

## Amplifier layout

The amplifier core is drawn by `layout/cayro_tia.tcl`, a Magic script that places the kit's device generators and wires them with explicit metal. `make layout` runs it in batch and writes `build/layout/cayro_tia.mag` and `build/layout/cayro_tia.gds`. The painting helpers that every cell's script uses (boxes, bars, vias, taps, rings, routing tracks and placed devices with their terminals) live in `layout/draw.tcl`, which each script sources from its own folder, so a change to it redraws every cell.

![cayro_tia layout](doc/cayro_tia_layout.png)

The devices sit in one row along the bottom. From the left they are the PD, TEST and reset logic (p-devices in one well, n-devices beside them), the sensor, test and reset switches, the input pair, the mirror load, the bias mirror with the tail and output sources, and the output sink with the power-down pull-down, the VOUT clamp and the nulling resistor. The input pair is split into 7.5 um fingers, common centroid over two rows (ABBA over BAAB) with a dummy at each row end, in a well of its own on TAIL inside a substrate guard ring. The mirror load is interdigitated ABBA with end dummies. Above the row, the 32 resistor segments of Rf, Rset and Rtest lie in one row with two dummies at each end, in the order F F S F F S F F S F F S F F S T and its mirror image, with Cf and the 2 x 2 array of Cc units beside them.

Every net runs on a metal3 track in one of two channels, above and below the device row, and each terminal reaches its track on a metal2 stub. Short devices take their gates to the lower channel, where PD, TEST and RSTSW run at the far edge from SUM. Every port is labelled on metal at the cell edge (SUM at the bottom under the input pair, VOUT on the right, the others on the left), and N1, D1, TAIL, NZ, TESTR, rf10, rs5 and rt1 are labelled inside.

| Check (`signoff run signoff/cayro_tia.toml --only drc,lvs,pex`) | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS against `build/xschem/cayro_tia.spice` | match |
| Area (`cayro_tia.area_um2`) | 29,618 um2 |
| Extracted wiring capacitance (`cayro_tia.wiring_fF`) | 1,223 fF |

The wiring figure includes about 290 fF that Magic reports across the MIM capacitors' plate edges (FB to SUM and NZ to VOUT), beside the capacitor devices themselves.

The phase margin of the drawn cell in the tia_loop bench (`signoff sim signoff/cayro_tia.toml tia_loop --corner CORNER -j 2`, extracted netlist, worst of 54 cases) is 78.6 degrees at tt, 65.5 degrees at ss_cold and 63.3 degrees at ff_hot, against at least 55.

Before the amplifier got its layout key in `signoff/cayro.toml`, the channel benches that probe its inner nets were run on the drawn cell from a copy of that configuration (`signoff sim COPY BENCH --corner tt -j 2 --samples 0`, with the current DAC before its boost compensation):

| Bench figure at tt | Schematic, no wire estimates | Drawn cell |
|---|---|---|
| `loop.pm_deg` | 85.6 deg | 84.6 deg |
| `noise.vout_rms_mv` (125 C) | 0.348 mV | 0.341 mV |
| `vi_loop.pm_deg` | 63.5 deg | 62.5 deg |
| `vi_loop.pm_boost_deg` | 32.7 deg | 30.7 deg |

The layout fault `tests/faults/tia_cc_layout_short.patch` draws each Cc unit 2.425 um by 24.25 um. `make layout` still builds, DRC still passes, and LVS fails on the capacitor's size (235.71 um2 in the layout against 2352.2 um2 in the schematic, the four units merged). `signoff extract` then writes no netlist, but `signoff sim` still extracts the faulty cell, and tia_loop gives 6.8 degrees at tt.

## CAPDAC layout

The capacitor DAC is drawn by `layout/cayro_capdac.tcl` in the same way as the amplifier, and `make layout` writes `build/layout/cayro_capdac.mag` and `build/layout/cayro_capdac.gds` beside it.

![cayro_capdac layout](doc/cayro_capdac_layout.png)

The 64 unit capacitors (cap_mim_m3_1, 3.45 um square) sit in four rows of sixteen inside a ring of dummy units, whose plates are shorted and tied to VSS. The dummies are not in the schematic, and LVS drops them as shorted devices. The right half holds the 31 thermometer units. Their order is chosen so that every unit's neighbours, diagonal ones included, belong to codes at least three steps away, and each partial sum of units stays near the centre of the half. The left half holds the binary groups (16, 8, 4, 2 and 1 units) and the terminating unit, mirrored so that their bottom-plate strips face away from the thermometer half. The bridge (W 3.55 um, L 3.45 um) and the two top-plate resets sit just left of the ring.

TOP is one metal4 net. A strip over each thermometer column joins its top plates and a bar one row above the top row joins the strips. From there TOP leaves on the right and runs round the top of the ring and down its left side to the bridge and its reset, so it never passes the binary half. Every bottom plate leaves on a metal2 track of its own, beside its thermometer column and away from TOP, or under the LSB node's strip in the binary half. Below the array the tracks fan in on metal3 to a row of 37 slices, one a bottom-plate net in the order of the array's columns. A thermometer or binary slice holds the net's three switches and their drivers (an inverter and two NOR gates) in three device rows with their own track channels. The terminating unit's slice holds its two switches, and the TRACK and TOPRST buffers sit at the left end of the row. So that the last thermometer column and the top row see the same neighbours as the other units, a column of TOP metal over VSS plates stands right of the thermometer half and a row of it under the bar.

| Check (`signoff run signoff/cayro_capdac.toml` at commit 3bfc2b6) | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS against `build/xschem/cayro_capdac.spice` | match |
| Area (`cayro_capdac.area_um2`) | 34,303 um2 |
| Extracted wiring capacitance (`cayro_capdac.wiring_fF`) | 2,464 fF |
| LSB node to fixed nets (`model_dnl.lsb_stray_ff`) | 9.24 fF |
| Model DNL of the extracted array, nominal and 3 sigma (`capdac_dnl`), tt | -0.052 and 0.232 LSB |
| The same at ss_cold | 0.078 and 0.254 LSB |
| The same at ff_hot | -0.066 and 0.272 LSB |

Magic puts about 1.7 fF of plate-edge capacitance beside each thermometer unit, between TOP and its bottom plate, which the model adds to the unit. The units of the top row get 0.05 fF more than the others (1.76 against 1.71 fF), which is 0.05 LSB of DNL. The LSB node holds 9.2 fF to fixed nets (9.0 fF to VSS and the substrate, 0.2 fF to VREFA), 2.1 fF to TOP that adds to the bridge, and about 1.8 fF beside each of its 32 units. Its wiring is over the planned 5 fF. Extractions of the script with one part left out put about 3.5 fF on the eight column strips, which cross 24 gaps of 1.2 um between units, 3 fF on the metal5 bar that joins the columns and 2.3 fF on the way out to the bridge and its reset. The bridge is sized on the extraction, so the nominal carries are right, and the stray, which does not follow the capacitor corner, moves the carries by about 0.04 LSB at the capacitor corners.

The model reads the extracted array through the configuration's `model_dnl` bench, a command bench on the drawn cell alone. The locked row `capdac_dnl` holds its DNL to 0.8 LSB. The layout fault `tests/faults/capdac_term_missing.patch` leaves the terminating unit out of the layout script. It is caught in `signoff/cayro_capdac.toml` by `capdac_dnl` (1.13 to 1.22 LSB over the corners) and by LVS (37 capacitors in the layout against 38), and in `signoff/cayro.toml` by `dnl` (1.17 LSB at tt, `signoff sim signoff/cayro.toml model_dnl --corner tt --samples 0` on a patched copy, where the nominal array gives -0.97 LSB).

Before the CAPDAC got its layout key in `signoff/cayro.toml`, these benches were run at tt with the schematic (without wire estimates) and with the drawn cell (`signoff sim signoff/cayro.toml BENCH --corner tt --samples 0 -j 1`, the adc bench with `--at half=1`, the schematic without the key or, for sampling, with `--schematic`). Both adc runs are read with the sampled VOUT taken 20 ns before the hold edge (see the design notes):

| Bench figure at tt | Schematic, no wire estimates | Drawn cell |
|---|---|---|
| `sampling.c_sampled_ff` | 1,689 fF | 2,130 fF |
| `sampling.c_reset_ff` | 1,631 fF | 1,743 fF |
| `model_dnl.dnl_3sigma_lsb` | 0.276 LSB | 0.232 LSB |
| `model_dnl.dnl_nominal_lsb` | 0.050 LSB | -0.052 LSB |
| `loop.pm_deg` | 84.7 deg | 83.9 deg |
| `adc.offset_lsb`, first half | -0.49 LSB | -0.50 LSB |
| `adc.error_lsb`, first half | 0.005 LSB | 0.036 LSB |

The 17 codes of the adc run are the same in both. The sampled capacitance grows by about 440 fF, the capacitance of the bottom-plate tracks and the VOUT line to nets that hold still, which the amplifier now drives while tracking, and the amplifier loses 0.8 degrees of phase margin at tt. The wake bench, which sees the same load, was not rerun. The sampling bench reads the charge through the top-plate resets at the array's own VREFA source (`c_reset_ff`), because the extraction renumbers the reset switch that it used to probe.

## Comparator layout

The comparator is drawn by `layout/cayro_comparator.tcl` in the same way as the amplifier and the CAPDAC, and `make layout` writes `build/layout/cayro_comparator.mag` and `build/layout/cayro_comparator.gds`.

![cayro_comparator layout](doc/cayro_comparator_layout.png)

The plot is drawn from the GDS of commit 1a0f0f0 by `$PYTHON_EXE tools/plot_layout.py build/layout/cayro_comparator.gds doc/cayro_comparator_layout.png`.

The cell is built around one vertical axis. The preamplifier pair sits in the middle inside a substrate guard ring, split into 6 um fingers (two a position, eight a device), common centroid over two rows (ABBA over BAAB) with a dummy at each row end. Its two channels of metal3 tracks, above and below the pair, are the same when turned through half a turn with INP and INN, and PXP and PXN, swapped, and a VSS track lies between the inputs and the preamplifier outputs in each. Above the pair, RLP and RLN are each eight series segments of 32.5 um (260 um in all), interdigitated in one row in the order P N N P P N N P P N N P P N N P, with a dummy segment at each end tied to VSS. Cinn (20.93 um square, top plate on INN) sits left of the loads, above the bias devices and the INN reset switch, beside the pair and not over it.

Below the pair, the latch row and the two logic rows (n-devices over p-devices) are drawn as two mirrored halves. The XP side (Mlp, Mcnp, Mcpp, the XP and OUTM resets, and the OUTM buffer chain) is left of the axis and the XN side right of it. Each matched pair of nets shares one track, the left net left of the axis and the right net right of it, so both see the same neighbours. The tail switch and the tail current source are each split into two halves about the axis, and CK, CK1, TAIL, TSRC, UNDEC and RSTB run on tracks centred on it. OUTM and OUTP cross the axis once, one on metal2 and one on metal4, to reach the other side's cross-coupled gates. In the logic rows the clock buffer and the UNDEC gate sit on the axis, and the first output buffers sit at the row ends, where OUTM and OUTP drop straight onto them from the latch row. The NAND latch, the reset buffers and the output driver lie between them, so OUTM and OUTP pass none of the gates that switch at the start of a strobe. The logic lies at the bottom, far from INP and INN. The analog ports (VDD, VSS, INP, VREFA and IBP) are labelled at the left edge and CLKC, TOPRST and OUT at the right edge. INN, PXP, PXN, XP, XN, OUTP, OUTM, TAIL, NTAIL, NB and CK are labelled inside.

| Check (`signoff run signoff/cayro_comparator.toml`, extracted layout) | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS against `build/xschem/cayro_comparator.spice` | match |
| Area (`cayro_comparator.area_um2`) | 7,700 um2 |
| Extracted wiring capacitance (`cayro_comparator.wiring_fF`) | 563 fF |

The matched pairs below are summed from `build/extracted/cayro_comparator.spice`, which `signoff extract signoff/cayro_comparator.toml cayro_comparator` writes. Each figure is the net's total wiring capacitance and its coupling to each clock net, in fF. INN is given less the 39.2 fF of plate edge that Magic puts beside Cinn (taken from an extraction of Cinn and its two drops alone).

| Net | Total | CK | CK1 | CLKC | TAIL | UNDEC |
|---|---|---|---|---|---|---|
| PXP | 49.80 | 0.078 | 0 | 0 | 1.165 | 0 |
| PXN | 49.72 | 0.078 | 0 | 0 | 1.165 | 0 |
| XP | 6.87 | 0.069 | 0 | 0 | 1.026 | 0 |
| XN | 6.87 | 0.069 | 0 | 0 | 1.026 | 0 |
| OUTP | 21.12 | 0.242 | 0 | 0.098 | 0.041 | 0 |
| OUTM | 21.16 | 0.242 | 0 | 0.098 | 0.046 | 0 |
| OPI | 6.19 | 0.003 | 0 | 0.147 | 0 | 0.030 |
| OMI | 6.20 | 0.003 | 0 | 0.147 | 0 | 0 |
| INP | 44.73 | 0 | 0 | 0 | 0 | 0 |
| INN, less the plate edge | 54.0 | 0 | 0 | 0 | 0 | 0 |

INN carries about 9 fF more wiring than INP, mostly the reset switch and the metal4 drop from Cinn.

The output latch and driver switch at the start of every strobe, while the latch regenerates, so the latch nets must couple to them equally or not at all. The table gives the coupling, in aF and from the same extraction (commit 1a0f0f0), of each latch net to every net of the logic that switches. Couplings not listed (QN1, QBN1 to QBN3, UN1, UN2 and CK1) are zero for all six nets.

| Net | OUT | Q | QB | UNDEC | RSTB | RST | CK | CLKC | TOPRST | OUTPB | OUTMB | TAIL |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OUTP | 0 | 0 | 0 | 0 | 0 | 87 | 242 | 98 | 72 | 7 | 1 | 41 |
| OUTM | 0 | 0 | 0 | 0 | 0 | 87 | 242 | 98 | 72 | 1 | 7 | 46 |
| XP | 0 | 0 | 0 | 0 | 0 | 0 | 69 | 0 | 0 | 0 | 0 | 1,026 |
| XN | 0 | 0 | 0 | 0 | 0 | 0 | 69 | 0 | 0 | 0 | 0 | 1,026 |
| OPI | 12 | 0 | 2 | 30 | 0 | 136 | 3 | 147 | 125 | 0 | 656 | 0 |
| OMI | 14 | 0 | 37 | 0 | 12 | 136 | 3 | 147 | 125 | 656 | 0 | 0 |

OPI and OMI are not mirrored, because the output driver fills the slot beside the OMI buffer and the slot beside the OPI buffer is empty. A kick on them reaches the latch only through the buffer's gate-drain overlap.

The drawn cell is judged in the comparator bench, which holds the comparator alone with a bench bias diode and a kit MIM for the array on TOP. The figures below come from `signoff run signoff/cayro_comparator.toml -j 2` at commit 1a0f0f0, which simulates the extracted layout at each corner:

| Corner | `trip_lsb` | `preamp_gain` | `t_decide_ns` | `right_above` | `right_below` | `top_less_inn_above_uv` | `top_less_inn_below_uv` | `wrong_decisions` |
|---|---|---|---|---|---|---|---|---|
| tt | 0.182 | 13.67 | 31.71 | 1 | 1 | 41.24 | 14.57 | 0 |
| ss_cold | 0.154 | 15.99 | 81.32 | 1 | 1 | 40.42 | 14.21 | 0 |
| ff_hot | 0.287 | 10.54 | 24.90 | 1 | 1 | 59.90 | 32.27 | 0 |

The trip point lies within 0.29 LSB of zero at every corner, against -0.15, -0.01 and -0.31 LSB for the schematic, and both decisions next to it are right, so the run ends in SIGNOFF PASS. The decision below the trip point comes right after a full-scale high decision, which is the case that the output latch's coupling to OUTP and OUTM once got wrong (see the design notes, Comparator layout).

INN carries 888 fF of MIM, 39.2 fF of plate edge and 54.0 fF of wiring (981 fF), and TOP carries 933 fF from the extracted CAPDAC and 44.7 fF of INP wiring inside the comparator (978 fF), so the two inputs differ by 0.3 %. Cinn was sized from the CAPDAC's extraction before the comparator was drawn, as 888 fF whose 5 % plate edge makes up the rest.

The drawn comparator is in the channel: `signoff/cayro.toml` gives it its layout key, so every channel bench simulates its extraction, and `make test` runs `signoff/cayro_comparator.toml`.

The layout fault `tests/faults/comparator_inn_cap_short.patch` draws Cinn 14.80 um a side, half its area. `make layout` still builds and DRC still passes, but LVS fails on the capacitor's size, so `signoff run signoff/cayro_comparator.toml` catches it. In `signoff/cayro.toml` the unequal kick on TOP and INN moves the trip point to 0.43, 0.21 and 0.72 LSB and makes one wrong decision at ff_hot (`signoff sim signoff/cayro.toml comparator --corner tt,ss_cold,ff_hot --samples 0` on a patched copy at commit 213b231), so `comparator_wrong_decisions` catches it there.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics with symbols: cayro_tia, cayro_idac, cayro_bias, cayro_comparator, cayro_capdac |
| `spice/` | Hand-written levels above the cells: cayro_sar.spice and cayro_channel.spice |
| `rtl/` | SAR control in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each figure group of the specification, and in `benches/logic` the Icarus benches of the SAR control |
| `cayro/` | Python measurement code that the channel-level benches call after each run, and the channel model with its benches |
| `tests/` | pytest tests of the measurement code and the model, and the planted faults in `tests/faults` |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
| `layout/` | Magic scripts that draw the amplifier core, the CAPDAC and the comparator, and `draw.tcl`, the painting helpers they share |
| `flow/` | Design configuration, constraints and run script of the SAR logic in the stock OpenROAD flow |
| `tools/plot_layout.py` | Draws `doc/cayro_tia_layout.png`, `doc/cayro_capdac_layout.png` and `doc/cayro_comparator_layout.png` from the GDS (`$PYTHON_EXE tools/plot_layout.py build/layout/cayro_tia.gds doc/cayro_tia_layout.png`) |
| `tools/plot_results.py`, `tools/plot_datasheet.py` | Draw the README's and the datasheet's plots from the run folders of a whole signoff run and print the datasheet's current table (`make plots` runs them in the project's environment) |
| `tools/strobe_steps.py` | Writes `benches/strobe_steps.spice`, the breakpoints that hold the time step short at each strobe, from the sequence and the comparator's decision time in `cayro/design.py` (`python3 tools/strobe_steps.py`). A test in `tests/test_measure.py` fails when the committed file differs from its output or `cayro/design.py` differs from the RTL's parameters, so rerun it after changing either |
| `tools/datasheet_table.py` | Prints the datasheet's table of specification rows from a whole run's `values.csv` |
| `doc/` | Datasheet, design review table and design notes |

## Notes on tools

- The logic runs in ngspice through d_cosim with a Verilator library built by `ngspice vlnggen`. Its shim reads no output bit above 31, so the wrapper packs the outputs into two 32-bit vectors and the build checks their order.
- The kit's res_xhigh_po body is silent in `.noise`, so the noise bench adds the thermal noise of Rf and Rset itself and prints each term (`noise_rf_uv`, `noise_rset_uv`, `noise_spice_uv`). The TIA's nulling resistor and the bias cell's resistor are not reached by the bench. A hand estimate, not a simulation, puts each below about 10 uV at VOUT.
