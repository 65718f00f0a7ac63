// Cayro SAR analog side, ideal

module cayro_sar_analog #(
    parameter real VREFA = 0.6,
    parameter real REFP = 0.85,
    parameter real REFN = 0.35
) (
    input  logic [63:0] vout_bits,
    input  logic        track,
    input  logic        toprst,
    input  logic        cmpclk,
    input  logic [30:0] therm,
    input  logic [4:0]  lsb,
    output logic        cmp,
    output int          strobes,
    output int          stray_strobes
);

    // Capacitances in units of Cu
    localparam real C_BRIDGE = 32.0 / 31.0;
    localparam real C_TOP = 31.0 + C_BRIDGE;
    localparam real C_LSBN = 32.0 + C_BRIDGE;

    real v_sampled;

    initial begin
        v_sampled = VREFA;
        strobes = 0;
        stray_strobes = 0;
    end

    // Freeze the top-plate charge when the resets open
    always @(negedge toprst)
        v_sampled = $bitstoreal(vout_bits);

    // Solve the charge on TOP and LSBN for the present bottom plates
    function automatic real v_top();
        real vout, plate, sum_top, sum_lsbn, determinant;
        vout = $bitstoreal(vout_bits);
        if (toprst)
            return VREFA;

        sum_top = 0.0;
        for (int unit = 0; unit < 31; unit++) begin
            plate = track ? vout : (therm[unit] ? REFP : REFN);
            sum_top += plate - v_sampled;
        end

        sum_lsbn = track ? (vout - v_sampled) : (REFN - v_sampled);
        for (int bit_number = 0; bit_number < 5; bit_number++) begin
            plate = track ? vout : (lsb[bit_number] ? REFP : REFN);
            sum_lsbn += real'(1 << bit_number) * (plate - v_sampled);
        end

        determinant = C_TOP * C_LSBN - C_BRIDGE * C_BRIDGE;
        return VREFA + (C_LSBN * sum_top + C_BRIDGE * sum_lsbn) / determinant;
    endfunction

    // Decide on each strobe and hold the result until TOPRST clears it
    always @(posedge cmpclk or posedge toprst) begin
        if (toprst) begin
            cmp <= 1'b0;
        end else begin
            cmp <= (v_top() > VREFA);
            strobes <= strobes + 1;
            if (track)
                stray_strobes <= stray_strobes + 1;
        end
    end

    // Count strobes while the top plates are held in reset
    always @(posedge cmpclk)
        if (toprst)
            stray_strobes <= stray_strobes + 1;

    initial cmp = 1'b0;

endmodule
