// Cayro SAR control

module cayro_sar_ctrl #(
    parameter int RELEASE_CYCLE = 6,
    parameter int HOLD_CYCLE = 38,
    parameter int REPEAT_CYCLES = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cmp,
    output logic        rstsw,
    output logic        track,
    output logic        toprst,
    output logic        cmpclk,
    output logic [30:0] therm,
    output logic [4:0]  lsb,
    output logic [9:0]  d,
    output logic        done
);

    localparam int LAST_CYCLE = HOLD_CYCLE + REPEAT_CYCLES - 1;
    localparam int RESULT_CYCLE = HOLD_CYCLE + 11;

    // The array's drivers take the first trial while it tracks, so that none
    // switches at the hold edge and the charge left on TOP is the same after
    // every code
    localparam logic [9:0] FIRST_TRIAL = 10'b10_0000_0000;

    logic       pd_meta, pd_sync;
    logic       running;
    logic [6:0] cycle;
    logic [6:0] cycle_next;
    logic       hold, hold_fall;
    logic       bitphase;
    logic [9:0] code;
    logic [3:0] bit_index;

    // Synchronise PD
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // Count cycles from wake-up, wrapping at the repeat period
    always_comb begin
        if (!running)
            cycle_next = '0;
        else if (cycle == 7'(LAST_CYCLE))
            cycle_next = 7'(HOLD_CYCLE);
        else
            cycle_next = cycle + 7'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycle <= '0;
        end else if (pd_sync) begin
            running <= 1'b0;
            cycle <= '0;
        end else begin
            running <= 1'b1;
            cycle <= cycle_next;
        end
    end

    // Sequence the reset switch, hold and bit trials
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rstsw <= 1'b1;
            hold <= 1'b0;
            bitphase <= 1'b0;
            code <= FIRST_TRIAL;
        end else if (pd_sync) begin
            rstsw <= 1'b1;
            hold <= 1'b0;
            bitphase <= 1'b0;
            code <= FIRST_TRIAL;
        end else begin
            rstsw <= running ? (cycle_next < 7'(RELEASE_CYCLE)) : 1'b1;
            if (running && cycle_next == 7'(HOLD_CYCLE)) begin
                hold <= 1'b1;
            end else if (running && cycle_next > 7'(HOLD_CYCLE) && cycle_next < 7'(RESULT_CYCLE)) begin
                bitphase <= 1'b1;
                if (cycle_next > 7'(HOLD_CYCLE + 1)) begin
                    code[bit_index] <= ~cmp;
                    code[bit_index - 4'd1] <= 1'b1;
                end
            end else if (running && cycle_next == 7'(RESULT_CYCLE)) begin
                hold <= 1'b0;
                bitphase <= 1'b0;
                code <= FIRST_TRIAL;
            end
        end
    end

    // Bit decided at this edge: 9 at the second trial cycle, 0 at the result
    assign bit_index = 4'(7'(RESULT_CYCLE) - cycle_next);

    // Keep the result through power-down; only RST_N clears it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d <= '0;
            done <= 1'b0;
        end else if (pd_sync) begin
            done <= 1'b0;
        end else if (running && cycle_next == 7'(RESULT_CYCLE)) begin
            d <= {code[9:1], ~cmp};
            done <= 1'b1;
        end
    end

    // Leave VOUT half a cycle after the top plates float
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            hold_fall <= 1'b0;
        else
            hold_fall <= hold;
    end

    // Close the top-plate resets with TRACK, half a cycle after the result edge.
    // TOPRST also clears the comparator's output, which bit 0 is read from at
    // that edge.
    assign toprst = ~(hold | hold_fall);
    assign track = ~hold_fall;
    assign cmpclk = bitphase & ~clk;

    // Decode the MSB half to thermometer
    always_comb begin
        for (int unit = 0; unit < 31; unit++)
            therm[unit] = (5'(unit) < code[9:5]);
    end

    assign lsb = code[4:0];

endmodule
