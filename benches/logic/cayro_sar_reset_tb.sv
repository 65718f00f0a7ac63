// Cayro SAR control reset test

`timescale 1ns / 1ps

module cayro_sar_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int ROUNDS = 12;
    localparam int CYCLES_AFTER_RELEASE = 300;
    localparam int OUTPUT_BITS = 51;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        pd = 1'bx;
    logic        cmp = 1'bx;
    logic        rstsw, track, toprst, cmpclk, done;
    logic [30:0] therm;
    logic [4:0]  lsb;
    logic [9:0]  d;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;

    int seed = 1;
    int samples = 0;
    int unknown_samples = 0;
    int unknown_before_reset;
    int results = 0;

    always #(PERIOD / 2) clk = ~clk;

    cayro_sar_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .cmp    (cmp),
        .rstsw  (rstsw),
        .track  (track),
        .toprst (toprst),
        .cmpclk (cmpclk),
        .therm  (therm),
        .lsb    (lsb),
        .d      (d),
        .done   (done)
    );

    assign outputs = {rstsw, track, toprst, cmpclk, done, therm, lsb, d};

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (value[index] === 1'bx || value[index] === 1'bz)
                count++;
        return count;
    endfunction

    // Sample every output bit, recording the ones that are unknown
    task automatic sample(input string where);
        int count;
        samples++;
        count = unknown_bits(outputs);
        if (count > 0) begin
            if (unknown_samples == 0)
                $display("  first unknown output %b %s", outputs, where);
            unknown_samples++;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    ever_unknown[index] = 1'b1;
        end
    endtask

    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Count completed conversions
    always @(posedge done) results++;

    // Random comparator decisions, changed on each falling edge like the latch
    bit drive_cmp = 0;
    always @(negedge clk)
        if (drive_cmp)
            cmp <= $random(seed);

    // Random PD pulses, mostly low so that conversions complete
    bit drive_pd = 0;
    int pd_left = 0;
    always @(posedge clk)
        if (drive_pd) begin
            if (pd_left > 0) begin
                pd_left--;
            end else begin
                pd <= (pick(0, 5) == 0);
                pd_left = pick(1, 80);
            end
        end

    initial begin
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d from the command line", seed);
        else
            $display("seed %0d", seed);

        for (int round = 1; round <= ROUNDS; round++) begin
            int reset_cycles;

            // Drive every input unknown
            drive_cmp = 0;
            drive_pd = 0;
            pd = 1'bx;
            cmp = 1'bx;
            rst_n = (round == 1) ? 1'bx : 1'b1;
            repeat (pick(2, 20)) @(posedge clk);
            #(pick(1, 999));
            if (round == 1) begin
                unknown_before_reset = unknown_bits(outputs);
                $display("  %0d output bits unknown before the first reset", unknown_before_reset);
            end

            // Assert RST_N at a random phase and check through the reset
            rst_n = 1'b0;
            #1;
            sample($sformatf("at reset, round %0d", round));
            reset_cycles = pick(1, 6);
            repeat (2 * reset_cycles) begin
                #(PERIOD / 2);
                sample($sformatf("in reset, round %0d", round));
            end

            // Release with seeded random inputs, and keep checking
            pd = (round % 3 == 0) ? 1'b1 : 1'b0;
            cmp = $random(seed);
            drive_cmp = 1;
            drive_pd = (round % 2 == 0);
            pd_left = pick(1, 80);
            #(pick(1, 499));
            rst_n = 1'b1;
            repeat (4 * CYCLES_AFTER_RELEASE) begin
                #(PERIOD / 4);
                sample($sformatf("after release, round %0d", round));
            end
            $display("round %0d: reset for %0d cycles, %0d samples and %0d results so far, %0d unknown",
                     round, reset_cycles, samples, results, unknown_samples);
        end

        // Stop without a figure if the outputs were known before any reset, because then the test shows nothing
        if (unknown_before_reset == 0)
            $fatal(1, "outputs known before the first reset");
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
