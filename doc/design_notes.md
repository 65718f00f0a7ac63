# Design notes

Each entry is a failure met while building the channel, with its cause and the fix that was kept.

## SAR logic through d_cosim

**Every logic output stuck low, then all high at once.** The first cosim wrapper packed the 51 logic outputs into one 51-bit vector. The Verilator shim that ngspice compiles into the library tests each output bit with `1 << i` on an `int`, so bits above 31 are read wrongly and the change detection misfires. The wrapper now drives two 32-bit vectors (`out_hi`, `out_lo`) with spare bits, and the build checks the order in which the shim lists them.

**vlnggen wrote a library named `.so`.** The script takes its output name from the first argument ending in `.v`, so a `.sv` file gives an empty name. The build concatenates the RTL into `build/cosim/cayro_sar_cosim.v` and passes `-sv` to Verilator.

**Verilator stopped on a comment.** A `//` comment whose first word is "Verilator" is read as a `/*verilator ...*/` pragma and fails as an unknown one. The comment was reworded.
