`timescale 1ns / 1ps

// one branch's held-state comparator, voltages in trim steps
module held_comparator (
    input  logic       clk,
    input  logic [5:0] trim_code,
    input  logic       lo_enable,
    input  logic       clamp_p,
    input  logic       clamp_n,
    input  logic       swap,
    input  logic       sample_a,
    input  logic       sample_b,
    input  logic       share,
    input  logic       strobe,
    output logic       decision
);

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

    int strobe_count = 0;
    int swapped_strobe_count = 0;
    logic [5:0] first_strobe_code;
    logic first_strobe_swap;

    initial decision = 1'bx;

    // the swap switches sit ahead of the sampler, so swap inverts what is held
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

    // The latch resolves half a nanosecond after strobe rises. A strobe without a fresh share
    // gives an unknown decision, and so does the first of a search, which the logic discards.
    always @(posedge strobe) begin
        strobe_count++;
        if (swap) swapped_strobe_count++;
        if (strobe_count == 1) begin
            first_strobe_code = trim_code;
            first_strobe_swap = swap;
        end

        #0.5;
        if (strobe_count == 1)
            decision = 1'bx;
        else
            decision = shared_valid ? shared + comparator_offset > 0.0 : 1'bx;
        shared_valid = 1'b0;
    end

endmodule

module taiquad_iq_search_tb;

    parameter int SETTLE_CLOCKS = 5;
    parameter int SAMPLE_CLOCKS = 2;
    parameter int SHARE_CLOCKS = 1;
    parameter int STROBE_CLOCKS = 1;
    parameter int RECOVERY_CLOCKS = 16;

    localparam int DECISION_CLOCKS = 2 * (SETTLE_CLOCKS + 1) + SHARE_CLOCKS + 1 + STROBE_CLOCKS;
    localparam int DECISIONS = 13;
    localparam int START_CLOCKS = 5;
    localparam int SEARCH_CLOCKS = DECISIONS * DECISION_CLOCKS + RECOVERY_CLOCKS + START_CLOCKS;
    localparam int SEARCH_LIMIT = SEARCH_CLOCKS + 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal_start = 1'b0;
    logic test_override_i = 1'bx;
    logic [5:0] test_code_i = 6'bx;
    logic [1:0] test_hold_i = 2'bx;
    logic test_override_q = 1'bx;
    logic [5:0] test_code_q = 6'bx;
    logic [1:0] test_hold_q = 2'bx;

    logic decision_i, decision_q;
    logic cal_done;
    logic [5:0] trim_code_i, trim_code_q;
    logic lo_enable_i, lo_enable_q;
    logic clamp_p_i, clamp_p_q;
    logic clamp_n_i, clamp_n_q;
    logic swap_i, swap_q;
    logic sample_a_i, sample_a_q;
    logic sample_b_i, sample_b_q;
    logic share_i, share_q;
    logic strobe_i, strobe_q;

    taiquad_iq_search #(
        .SETTLE_CLOCKS(SETTLE_CLOCKS),
        .SAMPLE_CLOCKS(SAMPLE_CLOCKS),
        .SHARE_CLOCKS(SHARE_CLOCKS),
        .STROBE_CLOCKS(STROBE_CLOCKS),
        .RECOVERY_CLOCKS(RECOVERY_CLOCKS)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .cal_start(cal_start),
        .decision_i(decision_i),
        .test_override_i(test_override_i),
        .test_code_i(test_code_i),
        .test_hold_i(test_hold_i),
        .decision_q(decision_q),
        .test_override_q(test_override_q),
        .test_code_q(test_code_q),
        .test_hold_q(test_hold_q),
        .cal_done(cal_done),
        .trim_code_i(trim_code_i),
        .lo_enable_i(lo_enable_i),
        .clamp_p_i(clamp_p_i),
        .clamp_n_i(clamp_n_i),
        .swap_i(swap_i),
        .sample_a_i(sample_a_i),
        .sample_b_i(sample_b_i),
        .share_i(share_i),
        .strobe_i(strobe_i),
        .trim_code_q(trim_code_q),
        .lo_enable_q(lo_enable_q),
        .clamp_p_q(clamp_p_q),
        .clamp_n_q(clamp_n_q),
        .swap_q(swap_q),
        .sample_a_q(sample_a_q),
        .sample_b_q(sample_b_q),
        .share_q(share_q),
        .strobe_q(strobe_q)
    );

    held_comparator comparator_i (
        .clk(clk),
        .trim_code(trim_code_i),
        .lo_enable(lo_enable_i),
        .clamp_p(clamp_p_i),
        .clamp_n(clamp_n_i),
        .swap(swap_i),
        .sample_a(sample_a_i),
        .sample_b(sample_b_i),
        .share(share_i),
        .strobe(strobe_i),
        .decision(decision_i)
    );

    held_comparator comparator_q (
        .clk(clk),
        .trim_code(trim_code_q),
        .lo_enable(lo_enable_q),
        .clamp_p(clamp_p_q),
        .clamp_n(clamp_n_q),
        .swap(swap_q),
        .sample_a(sample_a_q),
        .sample_b(sample_b_q),
        .share(share_q),
        .strobe(strobe_q),
        .decision(decision_q)
    );

    always #2.5 clk = ~clk;

    // bookkeeping
    int errors = 0;
    int checked_clocks = 0;
    int cases = 0;
    int failing_cases = 0;
    int case_errors = 0;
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

    // rules of one branch, checked on every clock
    task automatic check_branch_rules(input string branch, input logic lo_enable, input logic clamp_p,
                                      input logic clamp_n, input logic sample_a, input logic sample_b);
        if (lo_enable && (clamp_p || clamp_n)) report_error($sformatf("%s: clamp held with lo_enable high", branch));
        if (clamp_p && clamp_n) report_error($sformatf("%s: both clamps held", branch));
        if (sample_a && !(clamp_p && !clamp_n)) report_error($sformatf("%s: sample_a outside state A", branch));
        if (sample_b && !(clamp_n && !clamp_p)) report_error($sformatf("%s: sample_b outside state B", branch));
    endtask

    wire [28:0] outputs = {cal_done,
                           trim_code_i, lo_enable_i, clamp_p_i, clamp_n_i, swap_i,
                           sample_a_i, sample_b_i, share_i, strobe_i,
                           trim_code_q, lo_enable_q, clamp_p_q, clamp_n_q, swap_q,
                           sample_a_q, sample_b_q, share_q, strobe_q};
    wire [4:0] controls_i = {swap_i, sample_a_i, sample_b_i, share_i, strobe_i};
    wire [4:0] controls_q = {swap_q, sample_a_q, sample_b_q, share_q, strobe_q};

    int enabled_clocks_i;
    int enabled_clocks_q;
    logic was_cal_done;

    // pair rules, checked on every clock
    always @(posedge clk) begin
        if (monitor_enable && rst_n) begin
            checked_clocks++;

            if ($isunknown(outputs)) report_error($sformatf("unknown output %b", outputs));
            check_branch_rules("i", lo_enable_i, clamp_p_i, clamp_n_i, sample_a_i, sample_b_i);
            check_branch_rules("q", lo_enable_q, clamp_p_q, clamp_n_q, sample_a_q, sample_b_q);

            if (controls_i !== controls_q)
                report_error($sformatf("searches out of step, i %b, q %b", controls_i, controls_q));

            if (cal_done !== (dut.search_i.cal_done && dut.search_q.cal_done))
                report_error($sformatf("cal_done %b with branch cal_done i %b, q %b",
                                       cal_done, dut.search_i.cal_done, dut.search_q.cal_done));

            // clocks that each lo_enable has been high, this one included
            enabled_clocks_i = lo_enable_i ? enabled_clocks_i + 1 : 0;
            enabled_clocks_q = lo_enable_q ? enabled_clocks_q + 1 : 0;
            if (cal_done && (enabled_clocks_i <= RECOVERY_CLOCKS || enabled_clocks_q <= RECOVERY_CLOCKS))
                report_error($sformatf("cal_done %0d and %0d clocks after lo_enable rose",
                                       enabled_clocks_i - 1, enabled_clocks_q - 1));
            if (cal_done && !was_cal_done)
                recovery_clocks = (enabled_clocks_i < enabled_clocks_q ? enabled_clocks_i : enabled_clocks_q) - 1;
        end else begin
            enabled_clocks_i = 0;
            enabled_clocks_q = 0;
        end
        was_cal_done = cal_done;
    end

    task automatic expect_reset_values(input string when);
        if ($isunknown(outputs)) report_error($sformatf("unknown output %b %s", outputs, when));
        if (outputs !== {1'b0, 6'd32, 1'b1, 7'b0, 6'd32, 1'b1, 7'b0})
            report_error($sformatf("outputs %b are not the reset values %s", outputs, when));
    endtask

    task automatic expect_reception(input string when);
        if ({lo_enable_i, clamp_p_i, clamp_n_i, swap_i, lo_enable_q, clamp_p_q, clamp_n_q, swap_q} !== 8'b1000_1000)
            report_error($sformatf("not in reception %s", when));
        if ({controls_i, controls_q} !== 10'b0)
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

    task automatic set_analog(input real offset_i, input real split_i, input real comparator_offset_i,
                              input real offset_q, input real split_q, input real comparator_offset_q);
        comparator_i.offset_code = offset_i;
        comparator_i.state_split = split_i;
        comparator_i.comparator_offset = comparator_offset_i;
        comparator_q.offset_code = offset_q;
        comparator_q.state_split = split_q;
        comparator_q.comparator_offset = comparator_offset_q;
    endtask

    task automatic check_branch(input string branch, input int strobes, input int swapped_strobes,
                                input logic [5:0] first_code, input logic first_swap, input logic [5:0] picked,
                                input real offset, input real comparator, input logic overridden);
        int expected;

        expected = ideal_code(offset);
        if (strobes != DECISIONS || swapped_strobes != 6)
            report_error($sformatf("%s: %0d decisions, %0d swapped", branch, strobes, swapped_strobes));
        if (first_swap !== 1'b0 || (!overridden && first_code !== 6'd32))
            report_error($sformatf("%s: dummy decision at code %0d, swap %b", branch, first_code, first_swap));
        if (!overridden && (picked > expected + 1 || picked + 1 < expected))
            report_error($sformatf("%s: code %0d, expected %0d within 1", branch, picked, expected));
        if (!overridden && picked != predicted_code(offset, comparator))
            report_error($sformatf("%s: code %0d, the two passes give %0d", branch, picked,
                                   predicted_code(offset, comparator)));
    endtask

    logic [5:0] picked_i;
    logic [5:0] picked_q;

    // Both searches from one rising cal_start, which stays high so that a level cannot restart
    // them. Hold requests between hold_from and hold_until clocks must be ignored during the
    // search. A request that outlasts the search keeps its branch, and so the pair, from done.
    task automatic run_search(input string name, input logic [1:0] hold_i, input logic [1:0] hold_q,
                              input int hold_from, input int hold_until,
                              input logic overridden_i, input logic [5:0] override_code_i);
        int clocks;
        int limit;
        int done_clock_i;
        int done_clock_q;
        logic dropped;
        logic dropped_i;
        logic dropped_q;
        logic held_past_end;

        begin_case();
        held_past_end = hold_until > SEARCH_CLOCKS && (hold_i != 2'd0 || hold_q != 2'd0);
        limit = held_past_end ? hold_until + RECOVERY_CLOCKS + 20 : SEARCH_LIMIT;

        @(negedge clk);
        test_hold_i = hold_from == 0 ? hold_i : 2'd0;
        test_hold_q = hold_from == 0 ? hold_q : 2'd0;
        test_override_i = overridden_i;
        test_code_i = override_code_i;
        test_override_q = 1'b0;
        comparator_i.strobe_count = 0;
        comparator_i.swapped_strobe_count = 0;
        comparator_q.strobe_count = 0;
        comparator_q.swapped_strobe_count = 0;
        recovery_clocks = -1;
        cal_start = 1'b1;

        clocks = 0;
        done_clock_i = -1;
        done_clock_q = -1;
        dropped = 1'b0;
        dropped_i = 1'b0;
        dropped_q = 1'b0;
        while (clocks < limit && !(dropped && cal_done)) begin
            @(posedge clk);
            #0.1;
            clocks++;
            if (!cal_done) dropped = 1'b1;
            if (!dut.search_i.cal_done) dropped_i = 1'b1;
            if (!dut.search_q.cal_done) dropped_q = 1'b1;
            if (dropped_i && dut.search_i.cal_done && done_clock_i < 0) done_clock_i = clocks;
            if (dropped_q && dut.search_q.cal_done && done_clock_q < 0) done_clock_q = clocks;

            if (clocks == START_CLOCKS) begin
                if (!dropped_i || !dropped_q || !dropped) report_error("cal_done still high after cal_start");
                if (lo_enable_i || lo_enable_q) report_error("lo_enable still high after cal_start");
            end
            if (overridden_i && trim_code_i !== override_code_i) report_error("trim_code_i left test_code_i");

            if (clocks == hold_from) begin
                test_hold_i = hold_i;
                test_hold_q = hold_q;
            end
            if (clocks == hold_until) begin
                test_hold_i = 2'd0;
                test_hold_q = 2'd0;
            end
        end
        if (!(dropped && cal_done)) report_error($sformatf("no cal_done within %0d clocks", limit));
        search_clocks = clocks;
        picked_i = trim_code_i;
        picked_q = trim_code_q;

        // the pair's cal_done rises exactly with the later branch's
        if (done_clock_i < 0 || done_clock_q < 0 || clocks != (done_clock_i > done_clock_q ? done_clock_i : done_clock_q))
            report_error($sformatf("pair done at clock %0d, branches at %0d and %0d", clocks, done_clock_i, done_clock_q));
        if (held_past_end) begin
            if (hold_i != 2'd0 && done_clock_i <= hold_until) report_error("i done while held");
            if (hold_q != 2'd0 && done_clock_q <= hold_until) report_error("q done while held");
            if (hold_i == 2'd0 && done_clock_i > hold_until) report_error("i done late");
            if (hold_q == 2'd0 && done_clock_q > hold_until) report_error("q done late");
        end else if (done_clock_i != done_clock_q) begin
            report_error($sformatf("branches done at clocks %0d and %0d", done_clock_i, done_clock_q));
        end

        expect_reception("at cal_done");
        check_branch("i", comparator_i.strobe_count, comparator_i.swapped_strobe_count,
                     comparator_i.first_strobe_code, comparator_i.first_strobe_swap, picked_i,
                     comparator_i.offset_code, comparator_i.comparator_offset, overridden_i);
        check_branch("q", comparator_q.strobe_count, comparator_q.swapped_strobe_count,
                     comparator_q.first_strobe_code, comparator_q.first_strobe_swap, picked_q,
                     comparator_q.offset_code, comparator_q.comparator_offset, 1'b0);

        repeat (2 * DECISION_CLOCKS) begin
            @(posedge clk);
            #0.1;
            if (!cal_done || strobe_i || strobe_q) report_error("search restarted while cal_start stayed high");
        end
        if (recovery_clocks != RECOVERY_CLOCKS)
            report_error($sformatf("cal_done %0d clocks after the later lo_enable rose, not %0d",
                                   recovery_clocks, RECOVERY_CLOCKS));
        cal_start = 1'b0;
        test_override_i = 1'b0;
        @(posedge clk);
        @(posedge clk);
        #0.1;
        if ($isunknown({trim_code_i, trim_code_q})) report_error("unknown search code");

        end_case(name, $sformatf("i offset %0.1f code %0d expected %0d, q offset %0.1f code %0d expected %0d, done at %0d and %0d, clocks %0d",
                                 comparator_i.offset_code, overridden_i ? override_code_i : picked_i,
                                 ideal_code(comparator_i.offset_code),
                                 comparator_q.offset_code, picked_q, ideal_code(comparator_q.offset_code),
                                 done_clock_i, done_clock_q, clocks));
    endtask

    task automatic plain_search(input string name);
        run_search(name, 2'd0, 2'd0, 0, 0, 1'b0, 6'd0);
    endtask

    task automatic check_hold(input logic [1:0] hold_i, input logic [1:0] hold_q, input logic calibrated,
                              input logic [5:0] code_i, input logic [5:0] code_q);
        logic reception_i;
        logic reception_q;
        logic [3:0] expected_i;
        logic [3:0] expected_q;

        // break before make takes two clocks, then cal_done waits out the recovery count
        @(negedge clk);
        test_hold_i = hold_i;
        test_hold_q = hold_q;
        repeat (3 + RECOVERY_CLOCKS) @(posedge clk);
        #0.1;
        reception_i = hold_i == 2'd0 || hold_i == 2'd3;
        reception_q = hold_q == 2'd0 || hold_q == 2'd3;
        expected_i = {reception_i, hold_i == 2'd1, hold_i == 2'd2, 1'b0};
        expected_q = {reception_q, hold_q == 2'd1, hold_q == 2'd2, 1'b0};
        if ({lo_enable_i, clamp_p_i, clamp_n_i, swap_i} !== expected_i)
            report_error($sformatf("test_hold_i %0d gives lo_enable, clamps, swap %b",
                                   hold_i, {lo_enable_i, clamp_p_i, clamp_n_i, swap_i}));
        if ({lo_enable_q, clamp_p_q, clamp_n_q, swap_q} !== expected_q)
            report_error($sformatf("test_hold_q %0d gives lo_enable, clamps, swap %b",
                                   hold_q, {lo_enable_q, clamp_p_q, clamp_n_q, swap_q}));
        if ({controls_i, controls_q} !== 10'b0)
            report_error($sformatf("comparator controls active with test_hold %0d, %0d", hold_i, hold_q));
        if (cal_done !== (calibrated && reception_i && reception_q))
            report_error($sformatf("cal_done %b with test_hold %0d, %0d", cal_done, hold_i, hold_q));
        if (trim_code_i !== code_i || trim_code_q !== code_q)
            report_error($sformatf("codes moved to %0d, %0d with test_hold %0d, %0d",
                                   trim_code_i, trim_code_q, hold_i, hold_q));
    endtask

    task automatic run_hold_case(input string name, input logic calibrated);
        logic [5:0] code_i;
        logic [5:0] code_q;

        begin_case();
        code_i = trim_code_i;
        code_q = trim_code_q;
        check_hold(2'd1, 2'd0, calibrated, code_i, code_q);
        check_hold(2'd1, 2'd2, calibrated, code_i, code_q);
        check_hold(2'd0, 2'd2, calibrated, code_i, code_q);
        check_hold(2'd2, 2'd1, calibrated, code_i, code_q);
        check_hold(2'd3, 2'd3, calibrated, code_i, code_q);
        check_hold(2'd0, 2'd1, calibrated, code_i, code_q);
        check_hold(2'd0, 2'd0, calibrated, code_i, code_q);
        end_case(name, $sformatf("codes %0d, %0d", code_i, code_q));
    endtask

    task automatic expect_codes(input logic [5:0] code_i, input logic [5:0] code_q, input string when);
        @(posedge clk);
        #0.1;
        if (trim_code_i !== code_i || trim_code_q !== code_q)
            report_error($sformatf("codes %0d, %0d %s, not %0d, %0d", trim_code_i, trim_code_q, when, code_i, code_q));
    endtask

    task automatic run_override_case(input string name);
        logic [5:0] code_i;
        logic [5:0] code_q;

        begin_case();
        code_i = trim_code_i;
        code_q = trim_code_q;
        @(negedge clk);
        test_override_i = 1'b1;
        test_code_i = 6'd17;
        test_code_q = 6'd45;
        expect_codes(6'd17, code_q, "with test_override_i");
        @(negedge clk);
        test_override_q = 1'b1;
        expect_codes(6'd17, 6'd45, "with both overrides");
        expect_reception("under override");
        @(negedge clk);
        test_override_i = 1'b0;
        expect_codes(code_i, 6'd45, "with test_override_q");
        @(negedge clk);
        test_override_q = 1'b0;
        expect_codes(code_i, code_q, "after the overrides");
        end_case(name, $sformatf("codes %0d, %0d", code_i, code_q));
    endtask

    task automatic run_abort_case(input string name);
        begin_case();
        set_analog(4.3, 6.0, -1.6, -12.2, -3.0, 0.8);

        @(negedge clk);
        test_hold_i = 2'd0;
        test_hold_q = 2'd0;
        test_override_i = 1'b0;
        test_override_q = 1'b0;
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
            if (cal_done || strobe_i || strobe_q || trim_code_i !== 6'd32 || trim_code_q !== 6'd32)
                report_error("logic active after reset");
            expect_reception("after reset");
        end
        end_case(name, "reset 60 clocks into both searches");
    endtask

    logic [5:0] earlier_i;
    logic [5:0] earlier_q;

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
        test_override_i = 1'b0;
        test_code_i = 6'd0;
        test_hold_i = 2'd0;
        test_override_q = 1'b0;
        test_code_q = 6'd0;
        test_hold_q = 2'd0;
        @(negedge clk);
        rst_n = 1'b1;
        monitor_enable = 1'b1;
        repeat (5) @(posedge clk);
        #0.1;
        expect_reset_values("after reset release");
        end_case("reset", "unknown inputs held through reset");

        run_hold_case("hold_uncalibrated", 1'b0);
        run_override_case("override_uncalibrated");

        set_analog(5.3, 8.0, 1.2, -7.6, -6.0, -2.3);
        plain_search("different_offsets");
        set_analog(2.6, 4.5, -1.1, 2.6, 4.5, -1.1);
        plain_search("equal_offsets");
        set_analog(-0.4, -9.0, 3.4, -0.4, 3.0, -3.7);
        plain_search("equal_offsets_unequal_comparators");
        set_analog(-35.0, 7.0, 1.5, 40.0, -7.0, 1.5);
        plain_search("opposite_extremes");
        set_analog(40.0, -7.0, -1.5, -35.0, 7.0, -1.5);
        plain_search("opposite_extremes_swapped");
        set_analog(0.2, -5.0, 0.6, -0.8, 5.0, -0.6);
        plain_search("one_code_apart");

        // the same offsets again from a second cal_start, then new ones
        earlier_i = trim_code_i;
        earlier_q = trim_code_q;
        plain_search("second_start_same");
        begin_case();
        if (trim_code_i !== earlier_i || trim_code_q !== earlier_q)
            report_error($sformatf("codes %0d, %0d after the same offsets, first %0d, %0d",
                                   trim_code_i, trim_code_q, earlier_i, earlier_q));
        end_case("second_start_repeats", $sformatf("codes %0d, %0d", trim_code_i, trim_code_q));
        set_analog(-18.7, 10.0, 2.9, 11.4, 5.0, -2.2);
        plain_search("second_start_new");
        begin_case();
        if (trim_code_i === earlier_i || trim_code_q === earlier_q)
            report_error($sformatf("codes %0d, %0d unchanged by new offsets", trim_code_i, trim_code_q));
        end_case("second_start_moves", $sformatf("codes %0d, %0d, first %0d, %0d",
                                                 trim_code_i, trim_code_q, earlier_i, earlier_q));

        set_analog(11.4, 5.0, -2.2, -3.3, 2.0, 0.9);
        run_search("hold_ignored_i", 2'd2, 2'd0, 20, 100, 1'b0, 6'd0);
        set_analog(-6.2, -2.0, 1.1, 6.2, 2.0, -1.1);
        run_search("hold_ignored_q", 2'd0, 2'd1, 20, 100, 1'b0, 6'd0);
        set_analog(7.7, 3.0, 0.4, -2.1, -4.0, 1.9);
        run_search("held_back_q", 2'd0, 2'd2, 0, SEARCH_CLOCKS + 40, 1'b0, 6'd0);
        set_analog(-9.9, 1.0, -0.7, 14.8, -3.0, 2.2);
        run_search("held_back_i", 2'd1, 2'd0, 0, SEARCH_CLOCKS + 40, 1'b0, 6'd0);

        run_hold_case("hold_calibrated", 1'b1);
        run_override_case("override_calibrated");
        set_analog(3.0, 2.0, 1.0, -4.5, 1.0, -1.0);
        run_search("override_i_search", 2'd0, 2'd0, 0, 0, 1'b1, 6'd21);

        run_abort_case("reset_in_search");
        set_analog(-18.7, 10.0, 2.9, 23.1, -10.0, -2.9);
        plain_search("after_abort");

        $display("search clocks %0d", search_clocks);
        $display("taiquad_iq_search_tb finished: %0d cases, %0d failing, %0d errors, %0d clocks checked",
                 cases, failing_cases, errors, checked_clocks);
        $finish;
    end

endmodule
