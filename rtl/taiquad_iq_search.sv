`timescale 1ns / 1ps

module taiquad_iq_search #(
    parameter int SETTLE_CLOCKS = 5,
    parameter int SAMPLE_CLOCKS = 2,
    parameter int SHARE_CLOCKS = 1,
    parameter int STROBE_CLOCKS = 1,
    parameter int RECOVERY_CLOCKS = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       decision_i,
    input  logic       test_override_i,
    input  logic [5:0] test_code_i,
    input  logic [1:0] test_hold_i,
    input  logic       decision_q,
    input  logic       test_override_q,
    input  logic [5:0] test_code_q,
    input  logic [1:0] test_hold_q,
    output logic       cal_done,
    output logic [5:0] trim_code_i,
    output logic       lo_enable_i,
    output logic       clamp_p_i,
    output logic       clamp_n_i,
    output logic       swap_i,
    output logic       sample_a_i,
    output logic       sample_b_i,
    output logic       share_i,
    output logic       strobe_i,
    output logic [5:0] trim_code_q,
    output logic       lo_enable_q,
    output logic       clamp_p_q,
    output logic       clamp_n_q,
    output logic       swap_q,
    output logic       sample_a_q,
    output logic       sample_b_q,
    output logic       share_q,
    output logic       strobe_q
);

    logic [1:0] start_sync;
    logic start;
    logic cal_done_i, cal_done_q;

    // Two synchronizers fed straight from the pin could resolve a cal_start edge a clock apart
    // and run the branches out of step. cal_start is therefore synchronized once here, so both
    // searches start on the same clock and strobe together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], cal_start};
        end
    end

    assign start = start_sync[1];

    // branch searches
    trim_search #(
        .SETTLE_CLOCKS(SETTLE_CLOCKS),
        .SAMPLE_CLOCKS(SAMPLE_CLOCKS),
        .SHARE_CLOCKS(SHARE_CLOCKS),
        .STROBE_CLOCKS(STROBE_CLOCKS),
        .RECOVERY_CLOCKS(RECOVERY_CLOCKS)
    ) search_i (
        .clk(clk),
        .rst_n(rst_n),
        .cal_start(start),
        .decision(decision_i),
        .test_override(test_override_i),
        .test_code(test_code_i),
        .test_hold(test_hold_i),
        .cal_done(cal_done_i),
        .trim_code(trim_code_i),
        .lo_enable(lo_enable_i),
        .clamp_p(clamp_p_i),
        .clamp_n(clamp_n_i),
        .swap(swap_i),
        .sample_a(sample_a_i),
        .sample_b(sample_b_i),
        .share(share_i),
        .strobe(strobe_i)
    );

    trim_search #(
        .SETTLE_CLOCKS(SETTLE_CLOCKS),
        .SAMPLE_CLOCKS(SAMPLE_CLOCKS),
        .SHARE_CLOCKS(SHARE_CLOCKS),
        .STROBE_CLOCKS(STROBE_CLOCKS),
        .RECOVERY_CLOCKS(RECOVERY_CLOCKS)
    ) search_q (
        .clk(clk),
        .rst_n(rst_n),
        .cal_start(start),
        .decision(decision_q),
        .test_override(test_override_q),
        .test_code(test_code_q),
        .test_hold(test_hold_q),
        .cal_done(cal_done_q),
        .trim_code(trim_code_q),
        .lo_enable(lo_enable_q),
        .clamp_p(clamp_p_q),
        .clamp_n(clamp_n_q),
        .swap(swap_q),
        .sample_a(sample_a_q),
        .sample_b(sample_b_q),
        .share(share_q),
        .strobe(strobe_q)
    );

    // The gate is left unregistered so that cal_done falls in the same clock as a branch's
    // lo_enable under test_hold. Both inputs are flops that fall together on cal_start, and only a
    // test_hold change on one branch in the clock that ends the other's recovery can glitch it.
    assign cal_done = cal_done_i & cal_done_q;

endmodule
