`timescale 1ns / 1ps

module trim_search #(
    parameter int SETTLE_CLOCKS = 5,
    parameter int SAMPLE_CLOCKS = 2,
    parameter int SHARE_CLOCKS = 1,
    parameter int STROBE_CLOCKS = 1,
    parameter int RECOVERY_CLOCKS = 16  // 80 ns, twice the lo buffer tail's recovery to 1 % at ss_cold
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       decision,
    input  logic       test_override,
    input  logic [5:0] test_code,
    input  logic [1:0] test_hold,
    output logic       cal_done,
    output logic [5:0] trim_code,
    output logic       lo_enable,
    output logic       clamp_p,
    output logic       clamp_n,
    output logic       swap,
    output logic       sample_a,
    output logic       sample_b,
    output logic       share,
    output logic       strobe
);

    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam int LONGEST = SETTLE_CLOCKS > SHARE_CLOCKS ? SETTLE_CLOCKS : SHARE_CLOCKS;
    localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_COUNT = SETTLE_CLOCKS;
    localparam logic [COUNT_WIDTH-1:0] SAMPLE_COUNT = SAMPLE_CLOCKS;
    localparam logic [COUNT_WIDTH-1:0] SHARE_COUNT = SHARE_CLOCKS;
    localparam logic [COUNT_WIDTH-1:0] STROBE_COUNT = STROBE_CLOCKS - 1;
    localparam int RECOVERY_WIDTH = RECOVERY_CLOCKS > 0 ? $clog2(RECOVERY_CLOCKS + 1) : 1;
    localparam logic [RECOVERY_WIDTH-1:0] RECOVERY_COUNT = RECOVERY_CLOCKS;

    typedef enum logic [2:0] {
        IDLE,
        OPEN,
        HOLD_A,
        HOLD_B,
        SHARING,
        STROBING,
        RELEASE
    } phase_t;

    phase_t phase, phase_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic dummy, dummy_next;
    logic second_pass, second_pass_next;
    logic [5:0] trial_bit, trial_bit_next;
    logic [5:0] search_code, search_code_next;
    logic [5:0] first_code, first_code_next;
    logic calibrated, calibrated_next;
    logic [RECOVERY_WIDTH-1:0] recovery;

    logic [2:0] start_sync;
    logic start_request;

    logic code_high;
    logic [5:0] decided_code;
    logic [6:0] code_sum;
    logic [5:0] final_code;
    logic last_bit;

    logic want_reception, want_a, want_b;
    logic lo_enable_next, clamp_p_next, clamp_n_next;

    // cal_start is asynchronous: two flops, then an edge register
    assign start_request = start_sync[1] & ~start_sync[2];

    // with swap high the comparator inputs are exchanged
    assign code_high = decision ^ second_pass;
    assign decided_code = code_high ? search_code & ~trial_bit : search_code;
    assign code_sum = {1'b0, first_code} + {1'b0, decided_code} + 7'd1;
    assign final_code = code_sum[6:1];
    assign last_bit = trial_bit[0];

    // sequencer
    always_comb begin
        phase_next = phase;
        count_next = count;
        dummy_next = dummy;
        second_pass_next = second_pass;
        trial_bit_next = trial_bit;
        search_code_next = search_code;
        first_code_next = first_code;
        calibrated_next = calibrated;

        case (phase)
            IDLE: begin
                if (start_request) begin
                    phase_next = OPEN;
                    dummy_next = 1'b1;
                    second_pass_next = 1'b0;
                    trial_bit_next = MID_SCALE;
                    search_code_next = MID_SCALE;
                    calibrated_next = 1'b0;
                end
            end

            OPEN: begin
                phase_next = HOLD_A;
                count_next = SETTLE_COUNT;
            end

            HOLD_A: begin
                if (count == 0) begin
                    phase_next = HOLD_B;
                    count_next = SETTLE_COUNT;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            HOLD_B: begin
                if (count == 0) begin
                    phase_next = SHARING;
                    count_next = SHARE_COUNT;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            SHARING: begin
                if (count == 0) begin
                    phase_next = STROBING;
                    count_next = STROBE_COUNT;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            STROBING: begin
                if (count != 0) begin
                    count_next = count - 1'b1;
                end else if (dummy) begin
                    // The hold capacitors start from the operating point, which skews the
                    // comparator's first decision, so that one is thrown away.
                    phase_next = HOLD_A;
                    count_next = SETTLE_COUNT;
                    dummy_next = 1'b0;
                end else if (!last_bit) begin
                    phase_next = HOLD_A;
                    count_next = SETTLE_COUNT;
                    trial_bit_next = trial_bit >> 1;
                    search_code_next = decided_code | (trial_bit >> 1);
                end else if (!second_pass) begin
                    phase_next = HOLD_A;
                    count_next = SETTLE_COUNT;
                    second_pass_next = 1'b1;
                    trial_bit_next = MID_SCALE;
                    search_code_next = MID_SCALE;
                    first_code_next = decided_code;
                end else begin
                    phase_next = RELEASE;
                    second_pass_next = 1'b0;
                    search_code_next = final_code;
                end
            end

            RELEASE: begin
                phase_next = IDLE;
                calibrated_next = 1'b1;
            end

            default: begin
                phase_next = IDLE;
            end
        endcase
    end

    // held state wanted by the next phase
    always_comb begin
        want_reception = 1'b0;
        want_a = 1'b0;
        want_b = 1'b0;

        case (phase_next)
            IDLE: begin
                want_reception = test_hold == 2'd0 || test_hold == 2'd3;
                want_a = test_hold == 2'd1;
                want_b = test_hold == 2'd2;
            end
            HOLD_A: want_a = 1'b1;
            HOLD_B, SHARING, STROBING: want_b = 1'b1;
            default: ;
        endcase
    end

    // The tail and the clamps break before make: a clamp rises only a clock after the tail is
    // off, and the tail only a clock after both clamps are off, to avoid fighting the LO buffer.
    assign lo_enable_next = want_reception & ~clamp_p & ~clamp_n;
    assign clamp_p_next = want_a & ~lo_enable;
    assign clamp_n_next = want_b & ~lo_enable;

    // The lo buffer's tail is back to its steady current only some clocks after lo_enable rises,
    // so cal_done waits for the recovery count to run out whenever the tail has been off.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recovery <= RECOVERY_COUNT;
        end else if (!lo_enable_next) begin
            recovery <= RECOVERY_COUNT;
        end else if (recovery != 0) begin
            recovery <= recovery - 1'b1;
        end
    end

    // state and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
            phase <= IDLE;
            count <= '0;
            dummy <= 1'b0;
            second_pass <= 1'b0;
            trial_bit <= MID_SCALE;
            search_code <= MID_SCALE;
            first_code <= MID_SCALE;
            calibrated <= 1'b0;

            cal_done <= 1'b0;
            trim_code <= MID_SCALE;
            lo_enable <= 1'b1;
            clamp_p <= 1'b0;
            clamp_n <= 1'b0;
            swap <= 1'b0;
            sample_a <= 1'b0;
            sample_b <= 1'b0;
            share <= 1'b0;
            strobe <= 1'b0;
        end else begin
            start_sync <= {start_sync[1:0], cal_start};
            phase <= phase_next;
            count <= count_next;
            dummy <= dummy_next;
            second_pass <= second_pass_next;
            trial_bit <= trial_bit_next;
            search_code <= search_code_next;
            first_code <= first_code_next;
            calibrated <= calibrated_next;

            cal_done <= calibrated_next & lo_enable_next & (recovery == 0);
            trim_code <= test_override ? test_code : search_code_next;
            lo_enable <= lo_enable_next;
            clamp_p <= clamp_p_next;
            clamp_n <= clamp_n_next;
            swap <= second_pass_next;
            sample_a <= phase_next == HOLD_A && count_next != 0 && count_next <= SAMPLE_COUNT;
            sample_b <= phase_next == HOLD_B && count_next != 0 && count_next <= SAMPLE_COUNT;
            share <= phase_next == SHARING && count_next != 0;
            strobe <= phase_next == STROBING;
        end
    end

endmodule
