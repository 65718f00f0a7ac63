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

## Results

RESULTS_TABLE

## Use

You need the tools of the `chip` machine (ngspice 45, xschem, Verilator, the SKY130 kit in `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Netlists the schematics, builds the logic for d_cosim, and runs the whole channel at typical. It prints the code, its ideal value, the time to a valid code and the supply current. |
| `make test` | Runs the measurement tests (pytest), then `signoff run signoff/cayro.toml` over every corner and mismatch sample, then prints `signoff/pending`. |

`.ci/run` installs what these use (make, numpy, pytest) and runs `make test`.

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
| 0 to 3 | The op-amp runs as a unity follower through the reset switch while the DAC's gate line slews with its boost |
| 4 to 37 | Reset switch open, the TIA settles with the tracking CAPDAC as its load |
| 38 | Top-plate resets open on the rising edge, bottom plates leave VOUT half a cycle later |
| 39 to 48 | One bit a cycle, trial on the rising edge, comparator strobed while CLK is low |
| 49 | D is latched and DONE rises, 51.5 us after release |
| every 32 cycles | The channel tracks again and D is updated at cycles 81, 113 and so on |

The first D update after a change of ZA or TEST must be discarded, because the change can land late in the tracking window while DONE stays high. A tester that changes ZA just after DONE reads the second update after the change (64 cycles later), or restarts the channel through PD.

## Tester procedure

Set TEST high and ZA to 128, release PD and read D when DONE rises (near code 512). Change ZA to 144 within a few cycles, discard the next update and read the one after it (near code 768). The difference must lie within 8 LSB of 256. The absolute codes found are recorded in the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics with symbols: cayro_tia, cayro_idac, cayro_bias, cayro_comparator, cayro_capdac |
| `spice/` | Hand-written levels above the cells: cayro_sar.spice and cayro_channel.spice |
| `rtl/` | SAR control in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each figure group of the specification |
| `cayro/` | Python measurement code that the channel-level benches call after each run |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
| `tools/spice2sch.py` | Imports a sized .subckt into an xschem schematic and symbol. The schematics were first drawn with it and are the source since |
| `doc/` | Design review table and design notes |

## Notes on tools

- The logic runs in ngspice through d_cosim with a Verilator library built by `ngspice vlnggen`. Its shim reads no output bit above 31, so the wrapper packs the outputs into two 32-bit vectors and the build checks their order.
- The kit's res_xhigh_po body is silent in `.noise`, so the noise bench adds each poly resistor's thermal noise itself and prints each term.
