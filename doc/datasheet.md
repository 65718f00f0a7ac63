# Cayro chemiresistor readout channel

Cayro reads a 100 kOhm carbon-nanotube chemiresistor for a battery-free gas-sensing tag on SKY130. You bias the sensor at 100 mV against the virtual ground of a 1 MOhm transimpedance amplifier (TIA), cancel its baseline current with the 8-bit ZeroAdj code of a current DAC, and read a 10-bit code from a split-array SAR ADC. The channel sleeps in power-down, and after you release PD it delivers its first code in 51.5 us at every corner. It runs from 1.62 V to 1.98 V over -40 C to 125 C on 1.8 V devices, and draws 20.9 uA while awake at typical.

The gain is ratiometric. The feedback resistor Rf, the DAC's set resistor Rset and the test resistor Rtest are cut from one res_xhigh_po segment, and the DAC's unit current is (VISET - VREFA)/(128 Rset), so one ZeroAdj step moves VOUT by Iu Rf = 7.8125 mV, which is 16 LSB, whatever the sheet resistance. The sensor current is not ratiometric, so its gain follows the sheet resistance (about plus and minus 15 % over the corners).

VOUT = VREFA - (Iin - ZA x 7.8125 nA) x 1 MOhm

code = 512 + 1024 (VOUT - VREFA) / (REFP - REFN)

## Source of the figures

Unless a table says otherwise, every figure in this datasheet comes from one whole `signoff run signoff/cayro.toml` at commit RUN_COMMIT, with the amplifier core simulated from its extracted layout (wiring capacitance) and the bias bank, current DAC, CAPDAC and comparator as schematics with estimated wire loads. The DNL comes from the model, and the logic figures from the RTL and its routed netlist. Noise is a `.noise` estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Mismatch rows use 16 fixed-seed samples at tt.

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
| 49 | D is latched and DONE rises, 51.5 us after release |
| every 32 cycles | the channel tracks again and D is updated at cycles 81, 113 and so on |

Discard the first D update after a change of ZA or TEST, because the change can land late in the tracking window while DONE stays high. Read the second update after the change (64 cycles later), or restart the channel through PD.

## Tester procedure

1. Set TEST high and ZA to 128, release PD and read D when DONE rises.
2. Set ZA to 144 within a few cycles, discard the next update and read the one after it.
3. The difference of the two codes must lie between 248 and 264 (256 plus or minus 8 LSB).

The two codes differ in bit 4 of ZA alone, so the difference is one 125 nA DAC unit against the eight-unit reference and never crosses the DAC's major carry. The absolute codes found in the whole run:

TESTMODE_TABLE

## Specification

Each row is the specification's, with the project's own rows on the ADC at the end. A value is the worst of the row's cases at that corner. The mismatch column gives the least and greatest of 16 fixed-seed samples at tt.

SPEC_TABLE

The logic rows run once, at tt, because no process corner bears on a logic simulation. The flow times its own slow and fast corners.

The drawn amplifier core has a configuration of its own (`signoff run signoff/cayro_tia.toml`). It ends in SIGNOFF PASS with no DRC error, an LVS match and a phase margin of TIA_PM degrees at tt, ss_cold and ff_hot on the extracted netlist (worst of 54 cases each), in the run of TIA_RUN. Its area is 29,618 um2.

## Supply current

The active current is the mean supply current of the analog blocks from the release of PD to the first code. The specification sets it at typical (at most 30 uA). The SAR logic runs as a model in ngspice, so its current is not in these figures; the flow's power report gives it apart.

CURRENT_TABLE

In power-down the analog blocks draw POWERDOWN uA at ff, 1.98 V and 125 C (the powerdown bench, transient average), against at most 0.5 uA.

## Noise

The output noise from 10 Hz to 1 MHz with the 100 kOhm sensor is NOISE_FIGURES mV rms at tt, ss_cold and ff_hot at 125 C, against at most 0.4 mV. It is a `.noise` estimate of the amplifier, DAC and bias with the sensor. The kit's res_xhigh_po body is silent in `.noise`, so the noise bench adds the thermal noise of Rf and Rset from the segment value and the temperature. About 0.69 LSB rms of noise therefore rides on every code. The switched parts (the comparator and the sampling switches) are not in the estimate.

## Model

The channel model (`cayro/model.py`) takes its parameters from block runs that its own bench makes at each corner, and predicts the first code after wake-up for the channel bench's stimulus (80 kOhm after release, ZA 156). The same bench then runs the whole channel on transistors.

MODEL_TABLE

The DNL of the split array comes from the model alone: 10,000 arrays with fixed seeds, each MIM unit off by the kit's matching constant (0.47 % over the square root of its area), with the bridge and LSB-node wiring read from the CAPDAC's netlist.

DNL_TABLE

## Logic

The SAR control is synthesisable SystemVerilog (`rtl/cayro_sar_ctrl.sv`).

LOGIC_TABLE

## Open items

These rows of `signoff/pending` stand as this datasheet is written:

PENDING_LIST

## Plots

The plots are drawn by `tools/plot_datasheet.py` from the run folders of the whole run, and the layout by `tools/plot_layout.py` from the GDS that `make layout` writes.

![Wake-up error at the three corners](wake_corners.png)

![Test-mode codes at the corners and the difference in mismatch](testmode_codes.png)

![ADC alone, transfer and error](adc_transfer.png)

![Worst DNL of each drawn array, model](dnl_spread.png)

![Amplifier core layout](cayro_tia_layout.png)
