# Cayro chemiresistor readout channel

Cayro reads a 100 kOhm carbon-nanotube chemiresistor for a battery-free gas-sensing tag on SKY130. You bias the sensor at 100 mV against the virtual ground of a 1 MOhm transimpedance amplifier (TIA), cancel its baseline current with the 8-bit ZeroAdj code of a current DAC, and read a 10-bit code from a split-array SAR ADC. The channel sleeps in power-down, and after you release PD it delivers its first code in 51.5 us at every corner. It runs from 1.62 V to 1.98 V over -40 C to 125 C on 1.8 V devices, and draws 23.97 uA while awake at typical.

The gain is ratiometric. The feedback resistor Rf, the DAC's set resistor Rset and the test resistor Rtest are cut from one res_xhigh_po segment, and the DAC's unit current is (VISET - VREFA)/(128 Rset), so one ZeroAdj step moves VOUT by Iu Rf = 7.8125 mV, which is 16 LSB, whatever the sheet resistance. The sensor current is not ratiometric, so its gain follows the sheet resistance (about plus and minus 15 % over the corners). The span about the cancelled baseline is therefore 250 mV over Rt either way, about 220 nA at ss_cold (Rt in the Model section), so a 25 % step from the cancelled baseline reaches the ends of the span at typical and leaves it where Rf is high. To read a step of known direction at every corner, set ZA 16 steps (125 mV) beyond the cancelled code, above it for a falling resistance and below it for a rising one. A 25 % step in either direction from one setting does not fit at ss_cold.

VOUT = VREFA - (Iin - ZA x 7.8125 nA) x 1 MOhm

code = 512 + 1024 (VOUT - VREFA) / (REFP - REFN)

## Source of the figures

Unless a table says otherwise, every figure in this datasheet comes from the whole `signoff run signoff/cayro.toml` that `.ci/run` made on a fresh clone of commit c8e5681, with the amplifier core, the CAPDAC and the comparator simulated from their extracted layouts (wiring capacitance) and the bias bank and current DAC as schematics with estimated wire loads. The DNL comes from the model, and the logic figures from the RTL and its routed netlist. Noise is a `.noise` estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Mismatch rows use 16 fixed-seed samples at tt.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | |
| VREFA | analog in | 0.6 V | amplifier reference |
| REFP, REFN | analog in | VREFA + 250 mV, VREFA - 250 mV | ADC reference |
| VISET | analog in | VREFA + 500 mV | DAC set voltage |
| SBIAS | analog in | VREFA + 100 mV | sensor and test-resistor bias |
| SENSE | analog in | | sensor pad, the sensor between SBIAS and SENSE |
| CLK | in | 1 MHz | conversion clock |
| RST_N | in | | power-on reset, low clears D and DONE |
| PD | in | | high for power-down, resets the sequencer only |
| TEST | in | | high swaps the sensor for the on-chip Rtest (100 kOhm) |
| ZA[7:0] | in | | ZeroAdj, 7.8125 nA a step |
| D[9:0] | out | | last complete code, kept through power-down |
| DONE | out | | low from the release of PD until the first code |

## Conversion sequence

Cycle 0 is the first rising CLK edge after the two-flop synchroniser has seen PD fall, about 2.5 us after release.

| Cycles | Action |
|---|---|
| PD high | amplifier and bias off, reset switch across Cf closed, VOUT clamped to VREFA, CAPDAC tracking, sequencer in reset |
| 0 to 5 | the amplifier runs as a unity follower through the reset switch while the DAC's gate line slews with its boost |
| 6 to 37 | reset switch open, the TIA settles with the tracking CAPDAC as its load |
| 38 | top-plate resets open on the rising edge, bottom plates leave VOUT half a cycle later |
| 39 to 48 | one bit a cycle, trial on the rising edge, comparator strobed while CLK is low |
| 49 | D is latched and DONE rises, 51.5 us after release. The top-plate resets close and the bottom plates return to VOUT half a cycle later |
| every 32 cycles | the channel tracks again and D is updated at cycles 81, 113 and so on |

Change ZA or TEST between cycle 39 and cycle 48 of a conversion (after its hold and before its result) where you can. The bottom plates have already left VOUT, so the conversion in flight keeps the old setting, and the amplifier settles for 30 cycles before the next hold, so the D update 32 cycles later is valid for the new setting. Discard the first D update after a change made at any other time, because the change can land late in a tracking window while DONE stays high. Read the second update, or restart the channel through PD.

PD passes through the same two-flop synchroniser when it rises, so the sequencer stops on the second rising CLK edge after PD goes high. A conversion whose result is due within those two cycles completes: D takes the new result and DONE pulses high for one cycle while PD is already high, then falls. A conversion in flight further from its result is abandoned, and D keeps the last complete result.

The sensor current must be steady through the tracking window. VOUT follows a change of the sensor current with the amplifier's closed-loop settling, whose time constant after the reset switch opens is 2.34 us at tt, 3.38 us at ss_cold and 1.53 us at ff_hot in the model (`model_agree`, `.ci/run` of c8e5681). At those time constants a full-range step (250 mV at VOUT) settles to half an LSB in 6.9 time constants, so a change later than cycle 21 at tt, 14 at ss_cold and 27 at ff_hot is not settled at the hold (cycle 38). A sensor step is slower than that release: a 25 % step at cycle 30 of tracking at tt converted to 469 against 449 when settled (VOUT 10 mV short at the hold, a channel run at the third design review). Treat the code of a conversion during which the sensor moved as unusable, as after a change of ZA or TEST.

## Tester procedure

1. Set TEST high and ZA to 128 and release PD.
2. Set ZA to 144 between 42 us and 51 us after the release (cycles 39 to 48), after the first conversion's hold and before DONE rises.
3. Read D when DONE rises, and read the next update 32 us later.
4. The difference of the two codes must lie between 248 and 264 (256 plus or minus 8 LSB).

The two codes differ in bit 4 of ZA alone, so the difference is one 125 nA DAC unit against the eight-unit reference and never crosses the DAC's major carry. The absolute codes found in the whole run:

| Corner | Code at ZA 128 | Code at ZA 144 | Difference |
|---|---|---|---|
| tt | 512 | 768 | 256 |
| ss_cold | 522 | 777 | 255 |
| ff_hot | 498 | 755 | 257 |

Over 16 fixed-seed mismatch samples at tt the difference lies between 250 and 258. The absolute codes move with the ADC's offset, whose standard deviation over the same samples is 2.03 LSB, while the difference cancels it.

## Specification

Each row is the specification's, with the project's own rows on the ADC at the end. A value is the worst of the row's cases at that corner. The mismatch column gives the least and greatest of 16 fixed-seed samples at tt.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Mismatch | From | Status |
|---|---|---|---|---|---|---|---|---|
| function_typ | at most 12 | LSB | 1 |  |  |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| function | at most 60 | us | 51.5 | 51.5 | 51.5 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| wake_time | at most 40 | us | 25.2 | 34.01 | 17.64 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| wake_time_stretch | at most 20 | us | 25.2 | 34.01 | 17.64 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | missed (stretch) |
| test_code_diff | 248 to 264 | LSB | 256 | 255 | 257 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| test_code_diff_mismatch | 248 to 264 | LSB |  |  |  | 250 to 258 (16 samples) | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| test_code_diff_stretch | 252 to 260 | LSB | 256 | 255 | 257 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met (stretch) |
| test_code_diff_mismatch_stretch | 252 to 260 | LSB |  |  |  | 250 to 258 (16 samples) | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | missed (stretch) |
| phase_margin | at least 55 | deg | 83.87 | 87.06 | 79.04 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| vi_phase_margin | at least 55 | deg | 69.78 | 70.76 | 69.25 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| bias_startup | at most 5 | us | 1.199 | 1.457 | 0.9812 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| noise | at most 0.4 | mV | 0.3341 | 0.3269 | 0.3431 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| active_current | at most 30 | uA | 23.97 |  |  |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| powerdown_current | at most 0.5 | uA |  |  | 0.0133 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| sampled_cap | at least 276 | fF | 2130 | 2419 | 1892 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| dnl | at most 0.8 | LSB | 0.2322 | 0.2538 | 0.272 |  | model, CAPDAC netlist | met |
| model_agreement | at most 2 | LSB | 0 | 0 | 0 |  | model against the channel | met |
| logic_bench | at most 0 |  | 0 |  |  |  | RTL | met |
| logic_reset | at most 0 |  | 0 |  |  |  | RTL | met |
| flow_violations | at most 0 |  | 0 |  |  |  | routed logic | met |
| flow_slack_slow | at least 0 | ns | 0.6719 |  |  |  | routed logic | met |
| flow_slack_fast | at least 0 | ns | 0.2316 |  |  |  | routed logic | met |
| adc_code_error | at most 0.5 | LSB | 0.002 / 0.002 | 0.001 / 0.766 | 0.648 / 0.707 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | missed |
| adc_history | at most 0 | pairs | 0 | 0 | 0 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| comparator_decision_time | at most 250 | ns | 31.71 | 81.3 | 24.89 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| comparator_trip | -1 to 1 | LSB | 0.1816 | 0.1543 | 0.2871 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| comparator_preamp_gain | at least 10 |  | 13.66 | 15.98 | 10.53 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| comparator_wrong_decisions | at most 0 |  | 0 | 0 | 0 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| adc_code_error_mismatch | at most 8 | LSB |  |  |  | 0.18 to 4.4 (16 samples) | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| model_vout_error | at most 0.25 | mV | 0.0001 | 0.0026 | 0.0002 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| adc_offset_sigma_mismatch | at most 2.5 | LSB |  |  |  | sigma 2.028 (16 samples) | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |
| wake_tail | at most 0.125 | mV | 0.0028 | 0.0165 | 0.0033 |  | extracted amplifier, CAPDAC and comparator, schematic DAC and bias | met |

The adc bench runs its inputs in two halves of 17, side by side, and its row gives both halves' errors (half 1 / half 2). The ADC alone misses its 0.5 LSB row at ss_cold, where inputs above code 990 read one code low because the comparator's clock-edge kick turns differential when the bottom plates sit on REFP behind weak NMOS switches, and at ff_hot, where the static error on TOP follows the code by 0.74 LSB, set by the comparator's large input pair on TOP (`.ci/run` of a1e10de, extracted). The row is listed in `signoff/pending`, with three attempts recorded in the design notes. The adc deck runs with ngspice's default trtol of 7 where the logic's d_cosim would lower it to 1, which moved three codes of its corner runs by one LSB against the run of b3ab361 and the error from 0.824 to 0.766 LSB at ss_cold and from 0.647 to 0.707 LSB at ff_hot (design notes, Run time).

The logic rows run once, at tt, because no process corner bears on a logic simulation. The flow times its own slow and fast corners.

Each drawn cell has a configuration of its own, and each ends in SIGNOFF PASS in the same `.ci/run` with no DRC error and an LVS match: the amplifier core (`signoff/cayro_tia.toml`, 29,618 um2), the CAPDAC (`signoff/cayro_capdac.toml`, 34,303 um2) and the comparator (`signoff/cayro_comparator.toml`, 7,700 um2, trip point 0.18, 0.15 and 0.29 LSB and preamplifier gain 13.7, 16.0 and 10.5 at tt, ss_cold and ff_hot).

## Supply current

The active current is the mean supply current of the analog blocks from the release of PD to the first code. The specification sets it at typical (at most 30 uA). The SAR logic runs as a model in ngspice, so its current is not in these figures; the flow's power report gives it apart.

| Corner | Process, supply, temperature, passives | Active current (uA) |
|---|---|---|
| tt | tt, 1.8 V, 27 C | 23.9 |
| ss_cold | ss, 1.62 V, -40 C, res/cap high | 15.2 |
| ff_hot | ff, 1.98 V, 125 C, res/cap low | 39.1 |
| ff_lv_hot_rclow | ff, 1.62 V, 125 C, res/cap low | 36.7 |
| ss_lv_cold_rclow | ss, 1.62 V, -40 C, res/cap low | 20.9 |
| ff_hv_hot_rchigh | ff, 1.98 V, 125 C, res/cap high | 28.9 |
| ss_lv_hot_rchigh | ss, 1.62 V, 125 C, res/cap high | 26.6 |
| ff_hv_cold_rclow | ff, 1.98 V, -40 C, res/cap low | 23.6 |

The three corners come from the testmode bench of the `.ci/run` of c8e5681, and the five crossings from its runs in `make crossings` at the same commit, both with the amplifier, CAPDAC and comparator extracted. The comparator's NMOS preamplifier and its latch tail add about 3 uA to the active current at tt. The other rows at the crossings are in [crossings.md](crossings.md). `tools/plot_datasheet.py` averages the supply current of each run from the release of PD to its first code. The current rises with temperature and at the low resistor corner, and is highest at 125 C with low resistors (37 to 39 uA). The 30 uA limit applies at typical only.

In power-down the analog blocks draw 0.0133 uA at ff, 1.98 V and 125 C (the powerdown bench, transient average), against at most 0.5 uA. This is the supply current. In power-down the sensor, or Rtest when TEST is high, stays connected to SUM, which the reset switch and the clamp hold at VREFA, so SBIAS keeps driving about 1 uA (100 mV across 100 kOhm) through it into VREFA. Switch SBIAS off with PD where that current counts.

## Noise

The output noise from 10 Hz to 1 MHz with the 100 kOhm sensor is 0.334, 0.327 and 0.343 mV rms at tt, ss_cold and ff_hot at 125 C, against at most 0.4 mV. It is a `.noise` estimate of the amplifier, DAC and bias with the sensor. The kit's res_xhigh_po body is silent in `.noise`, so the noise bench adds the thermal noise of Rf and Rset from the segment value and the temperature. The model states it as 0.67 to 0.70 LSB rms at VOUT. The switched parts (the comparator and the sampling switches) are not in the estimate.

## Model

The channel model (`cayro/model.py`) takes its parameters from block runs that its own bench makes at each corner, and predicts the first code after wake-up for the channel bench's stimulus (80 kOhm after release, ZA 156). The same bench then runs the whole channel on transistors.

| Parameter or figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Transresistance Rt (MOhm) | 0.996 | 1.138 | 0.853 |
| Unit current Iu (nA) | 7.840 | 6.841 | 9.173 |
| VOUT offset V0 (mV) | -3.92 | -3.28 | -4.97 |
| Settling time constant after the reset switch opens (us) | 2.34 | 3.38 | 1.53 |
| Comparator offset at TOP, drawn cell (mV) | 0.045 | 0.048 | 0.047 |
| Output noise at 125 C, `.noise` estimate (LSB rms) | 0.68 | 0.67 | 0.70 |
| VOUT at the hold edge, model (mV) | 569.259 | 388.766 | 749.413 |
| VOUT sampled in the channel, transistors (mV) | 569.259 | 388.763 | 749.413 |
| First code, model | 449 | 79 | 818 |
| First code, transistors | 449 | 79 | 818 |
| `model_agreement` (LSB, at most 2) | 0 | 0 | 0 |

The transresistance follows the sheet resistance and the unit current follows it inversely, so Rt Iu stays within 0.4 % of 7.8125 mV over the corners. Each path of the model's front-end run has its own VISET, supply and reference sources, and the model's VOUT lies within 0.003 mV of the sampled one at every corner (`model_vout_error`, at most 0.25 mV).

The DNL of the split array comes from the model alone: 10,000 arrays with fixed seeds, each MIM unit off by the kit's matching constant (0.47 % over the square root of its area), with the bridge and LSB-node wiring read from the CAPDAC's netlist.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Unit capacitor (fF) | 25.92 | 30.45 | 21.87 |
| Unit sigma (%) | 0.131 | 0.127 | 0.134 |
| Bridge in units, with its wiring on the LSB node (3 fF) | 1.036 | 1.035 | 1.037 |
| DNL of the nominal array (LSB) | -0.004 | 0.007 | -0.012 |
| Median of the worst DNL of each array (LSB) | 0.114 | 0.112 | 0.119 |
| `dnl_3sigma_lsb`, 99.87 % of the arrays (LSB, at most 0.8) | 0.233 | 0.231 | 0.243 |

The bridge is drawn 3.58 um by 3.45 um against the units' 3.45 um square, so that the LSB half still weighs one unit with the 3 fF of estimated wiring on the LSB node.

## Logic

The SAR control is synthesisable SystemVerilog (`rtl/cayro_sar_ctrl.sv`).

| Figure | Limit | Result | Run |
|---|---|---|---|
| `logic_bench.failures`, 16 self-checking cases in Icarus | 0 | 0 | whole run |
| `logic_reset.unknown_outputs`, 51 output bits over 14,482 samples after RST_N | 0 | 0 | whole run |
| `flow.violations`, routing DRC and antenna after the stock OpenROAD flow on sky130hd | 0 | 0 | whole run |
| `flow.slack_slow_ns`, ss, -40 C, 1.60 V Liberty, 5 % derate | at least 0 | 0.672 ns (hold, PD synchroniser) | whole run |
| `flow.slack_fast_ns`, ff, 100 C, 1.95 V Liberty, 5 % derate | at least 0 | 0.232 ns (hold, PD synchroniser) | whole run |
| `flow.power_uw`, typical Liberty, default activity | | 3.62 uW | whole run |

The logic bench runs the RTL against the CAPDAC and comparator written as equations. Its cases cover every code at its centre, inputs 0.01 LSB either side of every code edge, both ends of the range, the sampling instant, repeat conversions, PD raised during a conversion, RST_N during operation and through a wake, every ZeroAdj code, and the tester procedure with a ZeroAdj change. The logic draws about 2 uA at 1.8 V from its own supply, which the analog currents above leave out.

## Open items

These rows of `signoff/pending` stand as this datasheet is written:

- `cayro:spec:adc_code_error`: the ADC alone is 0.002 LSB about its offset at tt but 0.77 LSB at ss_cold and 0.71 LSB at ff_hot against 0.5, with the comparator of this design; three attempts on the schematic gave 0.59 to 0.94 LSB (design notes).
- `stretch_wake_time`: wake-up is 34.0 us at ss_cold against the 20 us stretch goal; the stretch row gates nothing.
- `stretch_test_code_diff_mismatch`: one of the 16 test-mode samples gives 250 LSB against the 252 to 260 stretch window; the stretch row gates nothing.
- `crossings_adc_code_error`: at four of the five crossings in [crossings.md](crossings.md) the ADC alone misses 0.5 LSB (0.825 to 1.472 LSB), for the same causes.
- `crossings_adc_history`: at ff, 1.62 V, 125 C, res/cap low one history pair reads 800 and 801 for an input 0.2 LSB above that carry, where the ADC's static error puts the code edge at the input; with the adc deck's trtol at 1 it reads 801 both times.
- `second_range`: the specification's later work, a second transimpedance range, is not built yet.
- `cayro_idac_drawn`, `cayro_bias_drawn`: the current DAC and the bias bank have no layout yet and are simulated as schematics with estimated wire loads.

## Plots

The plots are drawn by `tools/plot_datasheet.py` from the run folders of the `.ci/run` of c8e5681 and of `make crossings` at the same commit, and the layout by `tools/plot_layout.py` from the GDS that `make layout` writes.

![Wake-up error at the three corners](wake_corners.png)

![Test-mode codes at the corners and the difference in mismatch](testmode_codes.png)

![ADC alone, transfer and error](adc_transfer.png)

![Worst DNL of each drawn array, model](dnl_spread.png)

![Amplifier core layout](cayro_tia_layout.png)
