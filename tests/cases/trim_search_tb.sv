`timescale 1ns / 1ps

module trim_search_tb;

    parameter int SETTLE_CLOCKS = 5;
    parameter int SAMPLE_CLOCKS = 2;
    parameter int SHARE_CLOCKS = 1;
    parameter int STROBE_CLOCKS = 1;
    parameter int RECOVERY_CLOCKS = 16;

    localparam int DECISION_CLOCKS = 2 * (SETTLE_CLOCKS + 1) + SHARE_CLOCKS + 1 + STROBE_CLOCKS;
    localparam int DECISIONS = 13;
    localparam int SEARCH_LIMIT = DECISIONS * DECISION_CLOCKS + RECOVERY_CLOCKS + 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal_start = 1'b0;
    logic decision = 1'bx;
    logic test_override = 1'bx;
    logic [5:0] test_code = 6'bx;
    logic [1:0] test_hold = 2'bx;

    logic cal_done;
    logic [5:0] trim_code;
    logic lo_enable;
    logic clamp_p;
    logic clamp_n;
    logic swap;
    logic sample_a;
    logic sample_b;
    logic share;
    logic strobe;

    trim_search #(
        .SETTLE_CLOCKS(SETTLE_CLOCKS),
        .SAMPLE_CLOCKS(SAMPLE_CLOCKS),
        .SHARE_CLOCKS(SHARE_CLOCKS),
        .STROBE_CLOCKS(STROBE_CLOCKS),
        .RECOVERY_CLOCKS(RECOVERY_CLOCKS)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .cal_start(cal_start),
        .decision(decision),
        .test_override(test_override),
        .test_code(test_code),
        .test_hold(test_hold),
        .cal_done(cal_done),
        .trim_code(trim_code),
        .lo_enable(lo_enable),
        .clamp_p(clamp_p),
        .clamp_n(clamp_n),
        .swap(swap),
        .sample_a(sample_a),
        .sample_b(sample_b),
        .share(share),
        .strobe(strobe)
    );

    always #2.5 clk = ~clk;

    // analog stand-in, voltages in codes
    real offset_code = 0.0;
    real state_split = 0.0;
    real comparator_offset = 0.0;

    real held_a = 0.0;
    real held_b = 0.0;
    real shared = 0.0;
    logic fresh_a = 1'b0;
    logic fresh_b = 1'b0;
    logic shared_valid = 1'b0;
    logic sharing = 1'b0;

    function automatic real sampler_input(input logic in_state_a);
        real differential;
        differential = $itor(trim_code) - 32.0 + offset_code + (in_state_a ? state_split : -state_split);
        return swap ? -differential : differential;
    endfunction

    // Sampler and share act on the values of the cycle that has just ended, so the model reads
    // the outputs before they update at the same edge.
    always @(posedge clk) begin
        if (sample_a) begin
            held_a = sampler_input(1'b1);
            fresh_a = clamp_p && !clamp_n && !lo_enable;
        end
        if (sample_b) begin
            held_b = sampler_input(1'b0);
            fresh_b = clamp_n && !clamp_p && !lo_enable;
        end
        if (share) begin
            shared = (held_a + held_b) / 2.0;
            shared_valid = fresh_a && fresh_b && !sample_a && !sample_b;
            sharing = 1'b1;
        end else if (sharing) begin
            fresh_a = 1'b0;
            fresh_b = 1'b0;
            sharing = 1'b0;
        end
    end

    // bookkeeping
    int errors = 0;
    int checked_clocks = 0;
    int cases = 0;
    int failing_cases = 0;
    int case_errors = 0;
    int strobe_count = 0;
    int swapped_strobe_count = 0;
    logic [5:0] first_strobe_code;
    logic first_strobe_swap;
    int search_clocks = 0;
    int recovery_clocks = -1;
    logic monitor_enable = 1'b0;

    task automatic report_error(input string message);
        errors++;
        $display("ERROR at %0t: %s", $time, message);
    endtask

    task automatic begin_case();
        case_errors = errors;
    endtask

    task automatic end_case(input string name, input string detail);
        cases++;
        if (errors != case_errors) begin
            failing_cases++;
            $display("FAIL %s %s (%0d errors)", name, detail, errors - case_errors);
        end else begin
            $display("PASS %s %s", name, detail);
        end
    endtask

    always @(posedge strobe) begin
        strobe_count++;
        if (swap) swapped_strobe_count++;
        if (strobe_count == 1) begin
            first_strobe_code = trim_code;
            first_strobe_swap = swap;
        end
    end

    // The latch resolves half a nanosecond after strobe rises and holds after it falls. A strobe
    // without a fresh share gives an unknown decision, which the logic must never meet. The
    // first decision of a search is discarded by the logic, so the stand-in makes it unknown too.
    always @(posedge strobe) begin
        #0.5;
        if (strobe_count == 1)
            decision = 1'bx;
        else
            decision = shared_valid ? shared + comparator_offset > 0.0 : 1'bx;
        shared_valid = 1'b0;
    end

    // sequence rules, checked on every clock
    logic [5:0] was_code;
    logic was_lo_enable;
    logic was_clamp_p;
    logic was_clamp_n;
    logic was_swap;
    logic was_sample_a;
    logic was_sample_b;
    logic was_share;
    logic was_strobe;
    logic was_cal_done;
    logic share_done;
    int stable_clocks;
    int enabled_clocks;

    wire [14:0] outputs = {cal_done, trim_code, lo_enable, clamp_p, clamp_n, swap,
                           sample_a, sample_b, share, strobe};
    wire [9:0] held_state = {trim_code, lo_enable, clamp_p, clamp_n, swap};
    wire [9:0] was_held_state = {was_code, was_lo_enable, was_clamp_p, was_clamp_n, was_swap};

    always @(posedge clk) begin
        if (monitor_enable && rst_n) begin
            checked_clocks++;

            if ($isunknown(outputs)) report_error($sformatf("unknown output %b", outputs));

            if (lo_enable && (clamp_p || clamp_n)) report_error("clamp held with lo_enable high");
            if (clamp_p && clamp_n) report_error("both clamps held");
            if (lo_enable && !was_lo_enable && (was_clamp_p || was_clamp_n))
                report_error("lo_enable rose as a clamp released");
            if (((clamp_p && !was_clamp_p) || (clamp_n && !was_clamp_n)) && was_lo_enable)
                report_error("clamp rose as lo_enable fell");

            if (sample_a && !(clamp_p && !clamp_n)) report_error("sample_a outside state A");
            if (sample_b && !(clamp_n && !clamp_p)) report_error("sample_b outside state B");
            if (sample_a && sample_b) report_error("sample_a and sample_b together");
            if (was_sample_a && !(clamp_p && !clamp_n)) report_error("state A left as sample_a fell");
            if (was_sample_b && !(clamp_n && !clamp_p)) report_error("state B left as sample_b fell");

            stable_clocks = held_state === was_held_state ? stable_clocks + 1 : 1;
            if ((was_sample_a && !sample_a) || (was_sample_b && !sample_b)) begin
                if (stable_clocks - 1 < SETTLE_CLOCKS)
                    report_error($sformatf("sample opened after %0d settled clocks", stable_clocks - 1));
            end

            if (share && (sample_a || sample_b || was_sample_a || was_sample_b))
                report_error("share overlaps a sample");
            if (was_share && !share) share_done = 1'b1;
            if (strobe && !was_strobe) begin
                if (share || was_share || !share_done) report_error("strobe without a finished share");
                share_done = 1'b0;
            end

            if (swap !== was_swap && (share || was_sample_a || was_sample_b || was_share))
                report_error("swap moved while sampling or sharing");

            // clocks that lo_enable has been high, this one included
            enabled_clocks = lo_enable ? enabled_clocks + 1 : 0;
            if (cal_done && enabled_clocks <= RECOVERY_CLOCKS)
                report_error($sformatf("cal_done %0d clocks after lo_enable rose", enabled_clocks - 1));
            if (cal_done && !was_cal_done) recovery_clocks = enabled_clocks - 1;
        end else begin
            stable_clocks = 0;
            share_done = 1'b0;
            enabled_clocks = 0;
        end

        was_code = trim_code;
        was_lo_enable = lo_enable;
        was_clamp_p = clamp_p;
        was_clamp_n = clamp_n;
        was_swap = swap;
        was_sample_a = sample_a;
        was_sample_b = sample_b;
        was_share = share;
        was_strobe = strobe;
        was_cal_done = cal_done;
    end

    task automatic expect_reset_values(input string when);
        if ($isunknown(outputs)) report_error($sformatf("unknown output %b %s", outputs, when));
        if (outputs !== {1'b0, 6'd32, 1'b1, 7'b0})
            report_error($sformatf("outputs %b are not the reset values %s", outputs, when));
    endtask

    task automatic expect_reception(input string when);
        if (!(lo_enable === 1'b1 && clamp_p === 1'b0 && clamp_n === 1'b0 && swap === 1'b0))
            report_error($sformatf("not in reception %s", when));
        if ({sample_a, sample_b, share, strobe} !== 4'b0)
            report_error($sformatf("comparator controls active %s", when));
    endtask

    function automatic int ideal_code(input real offset);
        real code;
        code = $floor(32.0 - offset + 0.5);
        if (code < 0.0) code = 0.0;
        if (code > 63.0) code = 63.0;
        return $rtoi(code);
    endfunction

    // the two passes on the stand-in, where the state split cancels
    function automatic int predicted_code(input real offset, input real comparator);
        int first;
        int second;
        int trial;
        real differential;

        first = 0;
        second = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial = first | (1 << bit_index);
            differential = $itor(trial) - 32.0 + offset;
            if (!(differential + comparator > 0.0)) first = trial;
            trial = second | (1 << bit_index);
            differential = $itor(trial) - 32.0 + offset;
            if (-differential + comparator > 0.0) second = trial;
        end
        return (first + second + 1) >> 1;
    endfunction

    // One search from a rising cal_start, which stays high so that a level cannot restart it.
    // A hold request can be raised part way through, and it must be ignored.
    task automatic run_search(input string name, input real offset, input real split,
                              input real comparator, input logic [1:0] hold_during,
                              input logic overridden, input logic [5:0] override_code);
        int clocks;
        int expected;
        logic dropped;
        logic [5:0] picked;

        begin_case();
        offset_code = offset;
        state_split = split;
        comparator_offset = comparator;
        expected = ideal_code(offset);

        @(negedge clk);
        test_hold = 2'd0;
        test_override = overridden;
        test_code = override_code;
        strobe_count = 0;
        swapped_strobe_count = 0;
        recovery_clocks = -1;
        cal_start = 1'b1;

        clocks = 0;
        dropped = 1'b0;
        while (clocks < SEARCH_LIMIT && !(dropped && cal_done)) begin
            @(posedge clk);
            #0.1;
            clocks++;
            if (!cal_done) dropped = 1'b1;
            if (clocks == 4 && !dropped) report_error("cal_done still high after cal_start");
            if (clocks == 4 && lo_enable) report_error("lo_enable still high after cal_start");
            if (overridden && trim_code !== override_code) report_error("trim_code left test_code");
            if (clocks == 20) test_hold = hold_during;
            if (clocks == 100) test_hold = 2'd0;
        end
        if (!(dropped && cal_done)) report_error($sformatf("no cal_done within %0d clocks", SEARCH_LIMIT));
        search_clocks = clocks;
        picked = trim_code;

        expect_reception("at cal_done");
        if (strobe_count != DECISIONS || swapped_strobe_count != 6)
            report_error($sformatf("%0d decisions, %0d swapped", strobe_count, swapped_strobe_count));
        if (first_strobe_swap !== 1'b0 || (!overridden && first_strobe_code !== 6'd32))
            report_error($sformatf("dummy decision at code %0d, swap %b", first_strobe_code, first_strobe_swap));
        if (!overridden && (picked > expected + 1 || picked + 1 < expected))
            report_error($sformatf("code %0d, expected %0d within 1", picked, expected));
        if (!overridden && picked != predicted_code(offset, comparator))
            report_error($sformatf("code %0d, the two passes give %0d", picked, predicted_code(offset, comparator)));

        repeat (2 * DECISION_CLOCKS) begin
            @(posedge clk);
            #0.1;
            if (!cal_done || strobe) report_error("search restarted while cal_start stayed high");
        end
        if (recovery_clocks != RECOVERY_CLOCKS)
            report_error($sformatf("cal_done %0d clocks after lo_enable rose, not %0d", recovery_clocks, RECOVERY_CLOCKS));
        cal_start = 1'b0;
        test_override = 1'b0;
        @(posedge clk);
        @(posedge clk);
        #0.1;
        if (overridden) begin
            if ($isunknown(trim_code)) report_error("unknown search code after override");
            end_case(name, $sformatf("test_code %0d held through the search, then code %0d, clocks %0d",
                                     override_code, trim_code, clocks));
        end else begin
            end_case(name, $sformatf("offset %0.1f split %0.1f comparator %0.1f code %0d expected %0d clocks %0d",
                                     offset, split, comparator, picked, expected, clocks));
        end
    endtask

    task automatic check_hold(input logic [1:0] hold, input logic calibrated, input logic [5:0] code);
        logic reception;
        logic [3:0] expected;

        // break before make takes two clocks, then cal_done waits out the recovery count
        @(negedge clk);
        test_hold = hold;
        repeat (3 + RECOVERY_CLOCKS) @(posedge clk);
        #0.1;
        reception = hold == 2'd0 || hold == 2'd3;
        expected = {reception, hold == 2'd1, hold == 2'd2, 1'b0};
        if ({lo_enable, clamp_p, clamp_n, swap} !== expected)
            report_error($sformatf("test_hold %0d gives lo_enable, clamps, swap %b", hold, {lo_enable, clamp_p, clamp_n, swap}));
        if ({sample_a, sample_b, share, strobe} !== 4'b0)
            report_error($sformatf("comparator controls active with test_hold %0d", hold));
        if (cal_done !== (calibrated && reception))
            report_error($sformatf("cal_done %b with test_hold %0d", cal_done, hold));
        if (trim_code !== code) report_error($sformatf("trim_code moved to %0d with test_hold %0d", trim_code, hold));
    endtask

    task automatic run_hold_case(input string name, input logic calibrated);
        logic [5:0] code;

        begin_case();
        code = trim_code;
        check_hold(2'd1, calibrated, code);
        check_hold(2'd2, calibrated, code);
        check_hold(2'd1, calibrated, code);
        check_hold(2'd0, calibrated, code);
        check_hold(2'd2, calibrated, code);
        check_hold(2'd3, calibrated, code);
        check_hold(2'd0, calibrated, code);
        end_case(name, $sformatf("code %0d", code));
    endtask

    task automatic run_override_case(input string name);
        logic [5:0] code;

        begin_case();
        code = trim_code;
        @(negedge clk);
        test_override = 1'b1;
        test_code = 6'd17;
        @(posedge clk);
        #0.1;
        if (trim_code !== 6'd17) report_error($sformatf("override gives %0d, not 17", trim_code));
        @(negedge clk);
        test_code = 6'd45;
        @(posedge clk);
        #0.1;
        if (trim_code !== 6'd45) report_error($sformatf("override gives %0d, not 45", trim_code));
        expect_reception("under override");
        @(negedge clk);
        test_override = 1'b0;
        @(posedge clk);
        #0.1;
        if (trim_code !== code) report_error($sformatf("override release gives %0d, not %0d", trim_code, code));
        end_case(name, $sformatf("code %0d", code));
    endtask

    task automatic run_abort_case(input string name);
        begin_case();
        offset_code = 4.3;
        state_split = 6.0;
        comparator_offset = -1.6;

        @(negedge clk);
        test_hold = 2'd0;
        test_override = 1'b0;
        cal_start = 1'b1;
        repeat (60) @(posedge clk);
        #1.3;
        rst_n = 1'b0;
        #0.1;
        expect_reset_values("during reset in a search");
        cal_start = 1'b0;
        repeat (2) @(posedge clk);
        #0.1;
        expect_reset_values("after two clocks of reset");

        @(negedge clk);
        rst_n = 1'b1;
        repeat (2 * DECISIONS * DECISION_CLOCKS) begin
            @(posedge clk);
            #0.1;
            if (cal_done || strobe || trim_code !== 6'd32) report_error("logic active after reset");
            expect_reception("after reset");
        end
        end_case(name, "reset 60 clocks into a search");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with unknown inputs
        begin_case();
        #1.0;
        rst_n = 1'b0;
        #0.1;
        expect_reset_values("right after reset");
        repeat (3) @(posedge clk);
        #0.1;
        expect_reset_values("after three clocks of reset");
        @(negedge clk);
        test_override = 1'b0;
        test_code = 6'd0;
        test_hold = 2'd0;
        @(negedge clk);
        rst_n = 1'b1;
        monitor_enable = 1'b1;
        repeat (5) @(posedge clk);
        #0.1;
        expect_reset_values("after reset release");
        end_case("reset", "unknown inputs held through reset");

        run_hold_case("hold_uncalibrated", 1'b0);
        run_override_case("override_uncalibrated");

        run_search("positive_offset", 5.3, 8.0, 1.2, 2'd0, 1'b0, 6'd0);
        run_search("negative_offset", -7.6, -6.0, -2.3, 2'd0, 1'b0, 6'd0);
        run_search("comparator_positive", 0.2, 3.0, 3.4, 2'd0, 1'b0, 6'd0);
        run_search("comparator_negative", -0.4, -9.0, -3.7, 2'd0, 1'b0, 6'd0);
        run_search("odd_pass_sum", 0.2, -5.0, 0.6, 2'd0, 1'b0, 6'd0);
        run_search("unequal_order_1", 2.6, 4.5, -1.1, 2'd0, 1'b0, 6'd0);
        run_search("unequal_order_2", -1.1, -4.5, 2.6, 2'd0, 1'b0, 6'd0);
        run_search("top_rail", -35.0, 7.0, 1.5, 2'd0, 1'b0, 6'd0);
        run_search("bottom_rail", 40.0, -7.0, 1.5, 2'd0, 1'b0, 6'd0);
        run_search("hold_ignored", 11.4, 5.0, -2.2, 2'd2, 1'b0, 6'd0);

        run_hold_case("hold_calibrated", 1'b1);
        run_override_case("override_calibrated");
        run_search("override_search", 3.0, 2.0, 1.0, 2'd0, 1'b1, 6'd21);

        run_abort_case("reset_in_search");
        run_search("after_abort", -18.7, 10.0, 2.9, 2'd0, 1'b0, 6'd0);

        $display("search clocks %0d", search_clocks);
        $display("trim_search_tb finished: %0d cases, %0d failing, %0d errors, %0d clocks checked",
                 cases, failing_cases, errors, checked_clocks);
        $finish;
    end

endmodule
