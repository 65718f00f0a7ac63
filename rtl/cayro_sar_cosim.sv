// Cayro SAR control, d_cosim wrapper

// Pack the ports into 32-bit vectors, because vlnggen reorders separate ports
// by width and its shim reads no bit above 31.
module cayro_sar_cosim (
    input  logic [3:0]  in,
    output logic [31:0] out_hi,
    output logic [31:0] out_lo
);

    logic        rstsw, track, toprst, cmpclk, done;
    logic [30:0] therm;
    logic [4:0]  lsb;
    logic [9:0]  d;

    cayro_sar_ctrl control (
        .clk    (in[3]),
        .rst_n  (in[2]),
        .pd     (in[1]),
        .cmp    (in[0]),
        .rstsw  (rstsw),
        .track  (track),
        .toprst (toprst),
        .cmpclk (cmpclk),
        .therm  (therm),
        .lsb    (lsb),
        .d      (d),
        .done   (done)
    );

    assign out_hi = {rstsw, track, toprst, cmpclk, done, d, lsb, 12'd0};
    assign out_lo = {1'b0, therm};

endmodule
