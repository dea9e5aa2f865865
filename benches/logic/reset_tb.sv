`timescale 1ns / 1ps

module reset_tb;

    localparam int ROUNDS = 4;
    localparam int RESET_CLOCKS = 6;
    localparam int RUN_CLOCKS = 40;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic cal_start = 1'bx;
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

    // every port to the bench's signal of the same name
    trim_search dut (.*);

    always #2.5 clk = ~clk;

    wire [14:0] outputs = {cal_done, trim_code, lo_enable, clamp_p, clamp_n, swap,
                           sample_a, sample_b, share, strobe};

    integer seed = 20261224;
    logic [14:0] unknown = '0;
    int looks = 0;

    // an unknown input one time in three
    function automatic logic input_bit(input logic defined);
        int draw;
        draw = $random(seed);
        if (!defined && draw % 3 == 0) return 1'bx;
        return draw[4];
    endfunction

    task automatic drive_inputs(input logic defined);
        cal_start = input_bit(defined);
        decision = input_bit(defined);
        test_override = input_bit(defined);
        for (int bit_index = 0; bit_index < 6; bit_index++) test_code[bit_index] = input_bit(defined);
        for (int bit_index = 0; bit_index < 2; bit_index++) test_hold[bit_index] = input_bit(defined);
    endtask

    task automatic look(input string when);
        logic [14:0] seen;
        for (int bit_index = 0; bit_index < 15; bit_index++)
            seen[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
        looks++;
        if (seen != 0) $display("unknown outputs %b %s at %0t", outputs, when, $time);
        unknown |= seen;
    endtask

    initial begin
        for (int round = 0; round < ROUNDS; round++) begin
            // reset with unknown and random inputs, the first time from an unknown rst_n
            #1.0;
            rst_n = 1'b0;
            #0.1;
            look("as reset is asserted");
            repeat (RESET_CLOCKS) begin
                @(negedge clk);
                drive_inputs(1'b0);
                @(posedge clk);
                #0.1;
                look("in reset");
            end

            // release with defined inputs, changed every clock
            @(negedge clk);
            drive_inputs(1'b1);
            @(negedge clk);
            rst_n = 1'b1;
            repeat (RUN_CLOCKS) begin
                @(posedge clk);
                #0.1;
                look("after reset");
                @(negedge clk);
                drive_inputs(1'b1);
            end
        end

        $display("checked %0d times", looks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
