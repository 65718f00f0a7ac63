// Cayro SAR control testbench

`timescale 1ns / 1ps

module cayro_sar_tb;

    localparam real PERIOD = 1000.0;
    localparam real VREFA = 0.6;
    localparam real REFP = 0.85;
    localparam real REFN = 0.35;
    localparam real LSB = (REFP - REFN) / 1024.0;
    localparam real RF = 1.0e6;
    localparam real IU = 7.8125e-9;
    localparam real I_TEST = 1.0e-6;

    // Conversion sequence in cycles from wake-up
    localparam int RELEASE_CYCLE = 6;
    localparam int HOLD_CYCLE = 38;
    localparam int RESULT_CYCLE = 49;
    localparam int REPEAT = 32;
    localparam int SYNC_EDGES = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b1;
    logic        cmp;
    logic        rstsw, track, toprst, cmpclk, done;
    logic [30:0] therm;
    logic [4:0]  lsb;
    logic [9:0]  d;
    real         vout = VREFA;
    logic [63:0] vout_bits;
    int          strobes, stray_strobes;

    always #(PERIOD / 2) clk = ~clk;
    assign vout_bits = $realtobits(vout);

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

    cayro_sar_analog #(.VREFA(VREFA), .REFP(REFP), .REFN(REFN)) analog (
        .vout_bits     (vout_bits),
        .track         (track),
        .toprst        (toprst),
        .cmpclk        (cmpclk),
        .therm         (therm),
        .lsb           (lsb),
        .cmp           (cmp),
        .strobes       (strobes),
        .stray_strobes (stray_strobes)
    );

    // Bench state
    int cycle;
    int case_count = 0;
    int failures = 0;
    int case_errors;
    int case_checks;
    string first_error;
    int bad_decodes = 0;
    int decode_checks = 0;

    // Ideal code of an input, clipped to the range
    function automatic int ideal_code(input real v);
        real position;
        position = (v - REFN) / LSB;
        if (position < 0.0)
            return 0;
        if (position >= 1023.0)
            return 1023;
        return int'($floor(position));
    endfunction

    function automatic real code_centre(input int code);
        return REFN + (real'(code) + 0.5) * LSB;
    endfunction

    function automatic real vout_of(input real i_sensor, input int zero_adj);
        return VREFA - (i_sensor - real'(zero_adj) * IU) * RF;
    endfunction

    function automatic int trial_code();
        return 32 * $countones(therm) + int'(lsb);
    endfunction

    // Strobes in the conversion that ended last
    int strobes_in_last = 0;
    int strobes_at_hold = 0;
    always @(negedge toprst) strobes_at_hold = strobes;
    always @(posedge toprst) strobes_in_last = strobes - strobes_at_hold;

    // Count TOPRST rises that do not come with a falling CLK edge
    realtime clk_fell = -1.0;
    int toprst_rises = 0;
    int stray_toprst_rises = 0;
    always @(negedge clk) clk_fell = $realtime;
    always @(posedge toprst)
        if (rst_n === 1'b1) begin
            toprst_rises++;
            if (clk !== 1'b0 || clk_fell != $realtime)
                stray_toprst_rises++;
        end

    // Check that the MSB half is a thermometer code on every edge
    always @(posedge clk) begin
        #1;
        decode_checks++;
        if (((therm + 31'd1) & therm) !== 31'd0)
            bad_decodes++;
    end

    // Record a check in the running case
    task automatic check(input bit ok, input string what);
        case_checks++;
        if (!ok) begin
            case_errors++;
            if (case_errors == 1)
                first_error = what;
        end
    endtask

    task automatic begin_case(input string name);
        case_errors = 0;
        case_checks = 0;
        first_error = "";
        $display("running %s", name);
    endtask

    task automatic end_case(input string name);
        case_count++;
        if (case_errors == 0) begin
            $display("PASS %s (%0d checks)", name, case_checks);
        end else begin
            failures++;
            $display("FAIL %s (%0d of %0d checks failed, first: %s)",
                     name, case_errors, case_checks, first_error);
        end
    endtask

    // Move to a quarter period after the next rising edge
    task automatic step();
        @(posedge clk);
        #(PERIOD / 4);
        cycle++;
    endtask

    task automatic steps(input int count);
        repeat (count) step();
    endtask

    task automatic run_to(input int target);
        if (target < cycle)
            check(0, $sformatf("cycle %0d already passed at %0d", target, cycle));
        while (cycle < target)
            step();
    endtask

    // Start from reset with PD high, then release PD
    task automatic power_up();
        pd = 1'b1;
        rst_n = 1'b0;
        steps(3);
        rst_n = 1'b1;
        steps(3);
    endtask

    task automatic release_pd();
        pd = 1'b0;
        cycle = -SYNC_EDGES;
    endtask

    // Wake and check the first result lands exactly at its cycle
    task automatic wake_and_convert(input real v, input logic [9:0] d_before, input string label);
        int expected;
        expected = ideal_code(v);
        vout = v;
        release_pd();
        while (cycle < RESULT_CYCLE - 1) begin
            step();
            check(done === 1'b0, $sformatf("%s: DONE high at cycle %0d", label, cycle));
            check(d === d_before, $sformatf("%s: D %0d before the result at cycle %0d", label, d, cycle));
            check(toprst === 1'b0 || trial_code() == 512,
                  $sformatf("%s: trial code %0d while tracking at cycle %0d", label, trial_code(), cycle));
        end
        step();
        check(done === 1'b1, $sformatf("%s: DONE low at cycle %0d", label, cycle));
        check(d === 10'(expected),
              $sformatf("%s: D %0d for %0d (VOUT %.6f V)", label, d, expected, v));
    endtask

    // From a result cycle, convert the next input on the repeat
    task automatic repeat_convert(input real v, input string label);
        int expected;
        logic [9:0] d_before;
        expected = ideal_code(v);
        d_before = d;
        vout = v;
        repeat (REPEAT - 1) begin
            step();
            check(d === d_before, $sformatf("%s: D changed early at cycle %0d", label, cycle));
            check(toprst === 1'b0 || trial_code() == 512,
                  $sformatf("%s: trial code %0d while tracking at cycle %0d", label, trial_code(), cycle));
            check(done === 1'b1, $sformatf("%s: DONE low at cycle %0d", label, cycle));
        end
        step();
        check(d === 10'(expected),
              $sformatf("%s: D %0d for %0d (VOUT %.6f V) at cycle %0d", label, d, expected, v, cycle));
        check(strobes_in_last == 10, $sformatf("%s: %0d strobes", label, strobes_in_last));
    endtask

    // Outputs while the sequencer is held in reset; the drivers hold the first trial
    task automatic check_idle(input string label, input bit cleared);
        check(rstsw === 1'b1, $sformatf("%s: RSTSW low", label));
        check(toprst === 1'b1, $sformatf("%s: TOPRST low", label));
        check(track === 1'b1, $sformatf("%s: TRACK low", label));
        check(cmpclk === 1'b0, $sformatf("%s: CMPCLK high", label));
        check(done === 1'b0, $sformatf("%s: DONE high", label));
        check(therm === 31'h0000_ffff && lsb === 5'd0, $sformatf("%s: trial code %0d", label, trial_code()));
        if (cleared)
            check(d === 10'd0, $sformatf("%s: D %0d not cleared", label, d));
    endtask

    // Cases
    task automatic case_sequence();
        int expected, trial;
        bit hold_now, hold_before;
        begin_case("sequence");
        power_up();
        expected = 681;
        vout = code_centre(expected);
        release_pd();
        while (cycle < RESULT_CYCLE + 2 * REPEAT) begin
            step();
            hold_now = (cycle >= HOLD_CYCLE) && ((cycle - HOLD_CYCLE) % REPEAT <= RESULT_CYCLE - 1 - HOLD_CYCLE);
            hold_before = (cycle - 1 >= HOLD_CYCLE) && ((cycle - 1 - HOLD_CYCLE) % REPEAT <= RESULT_CYCLE - 1 - HOLD_CYCLE);

            // First half of the cycle, CLK high
            check(rstsw === (cycle < RELEASE_CYCLE), $sformatf("RSTSW %b at cycle %0d", rstsw, cycle));
            check(toprst === !(hold_now || hold_before), $sformatf("TOPRST %b early in cycle %0d", toprst, cycle));
            check(track === !hold_before, $sformatf("TRACK %b early in cycle %0d", track, cycle));
            check(cmpclk === 1'b0, $sformatf("CMPCLK high with CLK at cycle %0d", cycle));
            check(done === (cycle >= RESULT_CYCLE), $sformatf("DONE %b at cycle %0d", done, cycle));

            // Trial code of each bit, MSB first
            if (hold_now) begin
                trial = (cycle - HOLD_CYCLE) % REPEAT;
                if (trial <= 1)
                    check(trial_code() == 512, $sformatf("trial %0d at cycle %0d", trial_code(), cycle));
                else
                    check(trial_code() == ((expected >> (11 - trial)) << (11 - trial)) + (1 << (10 - trial)),
                          $sformatf("trial %0d at cycle %0d", trial_code(), cycle));
            end

            if (cycle >= RESULT_CYCLE && (cycle - RESULT_CYCLE) % REPEAT == 0)
                check(d === 10'(expected), $sformatf("D %0d at cycle %0d", d, cycle));

            // Second half, CLK low
            #(PERIOD / 2);
            check(track === !hold_now, $sformatf("TRACK %b late in cycle %0d", track, cycle));
            check(toprst === !hold_now, $sformatf("TOPRST %b late in cycle %0d", toprst, cycle));
            check(cmpclk === (hold_now && (cycle - HOLD_CYCLE) % REPEAT >= 1),
                  $sformatf("CMPCLK %b at cycle %0d", cmpclk, cycle));
        end
        check(strobes_in_last == 10, $sformatf("%0d strobes in the last conversion", strobes_in_last));
        end_case("sequence");
    endtask

    task automatic case_every_code();
        begin_case("every_code");
        power_up();
        wake_and_convert(code_centre(0), 10'd0, "code 0");
        for (int code = 1; code < 1024; code++)
            repeat_convert(code_centre(code), $sformatf("code %0d", code));
        end_case("every_code");
    endtask

    task automatic case_code_edges();
        real margin;
        margin = 0.01 * LSB;
        begin_case("code_edges");
        power_up();
        wake_and_convert(REFN + margin, 10'd0, "edge start");
        for (int code = 1; code < 1024; code++) begin
            repeat_convert(REFN + code * LSB - margin, $sformatf("below edge %0d", code));
            repeat_convert(REFN + code * LSB + margin, $sformatf("above edge %0d", code));
        end
        end_case("code_edges");
    endtask

    task automatic case_range_ends();
        real inputs[8];
        inputs = '{0.0, REFN - 0.1, REFN, REFN + 0.5 * LSB, REFP - 0.5 * LSB, REFP - 0.001 * LSB, REFP, 1.8};
        begin_case("range_ends");
        power_up();
        wake_and_convert(VREFA + 0.3 * LSB, 10'd0, "mid-scale");
        foreach (inputs[index])
            repeat_convert(inputs[index], $sformatf("VOUT %.6f V", inputs[index]));
        repeat_convert(0.0, "full-scale step down");
        repeat_convert(1.8, "full-scale step up");
        end_case("range_ends");
    endtask

    // VOUT moved just before and just after the top plates float
    task automatic case_sample_instant();
        int first, second, third;
        begin_case("sample_instant");
        power_up();
        first = 300;
        second = 700;
        third = 100;
        wake_and_convert(code_centre(first), 10'd0, "first");
        run_to(HOLD_CYCLE + REPEAT - 1);
        #(PERIOD / 2);
        vout = code_centre(second);
        run_to(RESULT_CYCLE + REPEAT);
        check(d === 10'(second), $sformatf("change a half cycle before hold: D %0d for %0d", d, second));
        run_to(HOLD_CYCLE + 2 * REPEAT);
        #(PERIOD / 100);
        vout = code_centre(third);
        run_to(RESULT_CYCLE + 2 * REPEAT);
        check(d === 10'(second), $sformatf("change just after hold: D %0d for %0d", d, second));
        run_to(RESULT_CYCLE + 3 * REPEAT);
        check(d === 10'(third), $sformatf("change just after hold, next update: D %0d for %0d", d, third));
        end_case("sample_instant");
    endtask

    // PD raised at a given cycle of the repeat conversion
    task automatic pd_during(input string name, input int pd_cycle, input bit completes);
        int kept, fresh, after;
        logic [9:0] d_after;
        begin_case(name);
        power_up();
        kept = 421;
        fresh = 598;
        after = 77;
        d_after = completes ? 10'(fresh) : 10'(kept);
        wake_and_convert(code_centre(kept), 10'd0, "before PD");
        vout = code_centre(fresh);
        run_to(pd_cycle + REPEAT);
        pd = 1'b1;

        // Sequencer stops on the third edge, unless the result lands first
        for (int edge_number = 1; edge_number <= 12; edge_number++) begin
            step();
            if (edge_number < SYNC_EDGES) begin
                check(done === 1'b1, $sformatf("DONE low %0d edges after PD", edge_number));
            end else if (edge_number == SYNC_EDGES) begin
                check(done === 1'b0, "DONE high three edges after PD");
                check(toprst === track, "TOPRST apart from TRACK three edges after PD");
                #(PERIOD / 2);
                check(toprst === 1'b1, "TOPRST low half a cycle after the sequencer stops");
                check(track === 1'b1, "TRACK low half a cycle after the sequencer stops");
            end else begin
                check_idle($sformatf("%0d edges after PD", edge_number), 0);
            end
            if (edge_number >= SYNC_EDGES)
                check(d === d_after, $sformatf("D %0d %0d edges after PD", d, edge_number));
        end

        // The next wake converts afresh and holds D until its result
        wake_and_convert(code_centre(after), d_after, "after PD");
        end_case(name);
    endtask

    // PD after DONE keeps the result
    task automatic case_pd_after_done();
        int kept;
        begin_case("pd_after_done");
        power_up();
        kept = 913;
        wake_and_convert(code_centre(kept), 10'd0, "before PD");
        pd = 1'b1;
        step();
        step();
        check(done === 1'b1, "DONE low two edges after PD");
        repeat (100) begin
            step();
            check_idle($sformatf("PD high, cycle %0d", cycle), 0);
            check(d === 10'(kept), $sformatf("D %0d in power-down", d));
        end
        wake_and_convert(code_centre(12), 10'(kept), "after PD");
        end_case("pd_after_done");
    endtask

    // RST_N asserted between edges at a given cycle
    task automatic reset_during(input string name, input int reset_cycle);
        int fresh;
        begin_case(name);
        power_up();
        fresh = 333;
        wake_and_convert(code_centre(512 + 9), 10'd0, "before reset");
        run_to(reset_cycle);
        #(PERIOD * 0.35);
        rst_n = 1'b0;
        #1;
        check_idle("at reset", 1);
        repeat (5) begin
            step();
            check_idle($sformatf("in reset, cycle %0d", cycle), 1);
        end
        rst_n = 1'b1;
        wake_and_convert(code_centre(fresh), 10'd0, "after reset");
        repeat_convert(code_centre(fresh + 1), "after reset, repeat");
        end_case(name);
    endtask

    // RST_N held low while PD is released
    task automatic case_reset_through_wake();
        begin_case("reset_through_wake");
        power_up();
        rst_n = 1'b0;
        step();
        pd = 1'b0;
        repeat (60) begin
            step();
            check_idle($sformatf("reset with PD low, cycle %0d", cycle), 1);
        end
        rst_n = 1'b1;
        wake_and_convert(code_centre(200), 10'd0, "after reset");
        end_case("reset_through_wake");
    endtask

    // Tester procedure: ZA 128, then 144 read on the second update
    task automatic case_tester_procedure();
        int low_code, high_code;
        begin_case("tester_procedure");
        power_up();
        wake_and_convert(vout_of(I_TEST, 128), 10'd0, "ZA 128");
        low_code = d;
        check(low_code == 512, $sformatf("ZA 128 gave %0d", low_code));
        step();
        vout = vout_of(I_TEST, 144);
        run_to(RESULT_CYCLE + REPEAT);
        check(done === 1'b1, "DONE low at the discarded update");
        check(d === 10'd768, $sformatf("repeat after the change: D %0d for 768", d));
        run_to(RESULT_CYCLE + 2 * REPEAT);
        high_code = d;
        check(done === 1'b1, "DONE low at the read update");
        check(high_code == 768, $sformatf("ZA 144 gave %0d", high_code));
        check(high_code - low_code == 256, $sformatf("difference %0d", high_code - low_code));
        $display("  tester procedure codes %0d and %0d, difference %0d", low_code, high_code,
                 high_code - low_code);
        end_case("tester_procedure");
    endtask

    // A ZeroAdj change after the repeat's hold shows only on the second update
    task automatic case_late_zero_adj();
        begin_case("late_zero_adj");
        power_up();
        wake_and_convert(vout_of(I_TEST, 128), 10'd0, "ZA 128");
        run_to(HOLD_CYCLE + REPEAT + 1);
        vout = vout_of(I_TEST, 144);
        run_to(RESULT_CYCLE + REPEAT);
        check(d === 10'd512, $sformatf("first update after a late change: D %0d for 512", d));
        run_to(RESULT_CYCLE + 2 * REPEAT);
        check(d === 10'd768, $sformatf("second update after a late change: D %0d for 768", d));
        end_case("late_zero_adj");
    endtask

    // Every ZeroAdj code with a 1.1 uA sensor current
    task automatic case_zero_adj_sweep();
        begin_case("zero_adj_sweep");
        power_up();
        wake_and_convert(vout_of(1.1e-6, 0), 10'd0, "ZA 0");
        for (int zero_adj = 1; zero_adj < 256; zero_adj++)
            repeat_convert(vout_of(1.1e-6, zero_adj), $sformatf("ZA %0d", zero_adj));
        end_case("zero_adj_sweep");
    endtask

    task automatic case_monitors();
        begin_case("decode_and_strobes");
        check(bad_decodes == 0, $sformatf("%0d edges with a broken thermometer code", bad_decodes));
        check(stray_strobes == 0, $sformatf("%0d strobes while tracking or in top-plate reset", stray_strobes));
        check(stray_toprst_rises == 0,
              $sformatf("%0d of %0d TOPRST rises away from a falling CLK edge", stray_toprst_rises, toprst_rises));
        check(toprst_rises > 0, "no TOPRST rise seen");
        check(decode_checks > 0, "no edges seen");
        end_case("decode_and_strobes");
    endtask

    initial begin
        cycle = 0;
        case_sequence();
        case_every_code();
        case_code_edges();
        case_range_ends();
        case_sample_instant();
        pd_during("pd_in_first_trials", HOLD_CYCLE + 5, 0);
        pd_during("pd_late_abort", RESULT_CYCLE - 3, 0);
        pd_during("pd_at_last_trial", RESULT_CYCLE - 2, 1);
        case_pd_after_done();
        reset_during("reset_in_conversion", HOLD_CYCLE + REPEAT + 6);
        reset_during("reset_in_tracking", RESULT_CYCLE + 11);
        case_reset_through_wake();
        case_tester_procedure();
        case_late_zero_adj();
        case_zero_adj_sweep();
        case_monitors();
        $display("cases = %0d", case_count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
