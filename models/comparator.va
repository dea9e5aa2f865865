`include "constants.vams"
`include "disciplines.vams"

module comparator(vdd, vss, in_p, in_n, swap, sample_a, sample_b, share, strobe, decision);
    inout vdd, vss, in_p, in_n;
    input swap, sample_a, sample_b, share, strobe;
    output decision;
    electrical vdd, vss, in_p, in_n, swap, sample_a, sample_b, share, strobe, decision;

    // each sample pair is one node that carries the differential voltage held on the pair
    electrical hold_a, hold_b, latch;

    // input offset of the strongarm and the differential step a pair takes as its sample opens
    parameter real offset = 0;
    parameter real injection = 0;

    // switches and capacitors
    parameter real c_hold = 0.49p from (0:inf);
    parameter real r_switch = 300 from (0:inf);
    parameter real r_share = 500 from (0:inf);
    parameter real g_off = 1p from (0:inf);

    // The strongarm resolves an input of a few uV, and the latch settles within a tenth of the
    // strobe, so a decision is exact for any input the search meets.
    parameter real resolution = 5u from (0:inf);
    parameter real c_latch = 0.1p from (0:inf);
    parameter real r_strobe = 100 from (0:inf);

    parameter real v_logic = 0.6 from (0:inf);
    parameter real logic_width = 20m from (0:inf);

    real swapped, open_a, open_b, sharing, strobing, input_held, target;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        swapped = level(V(swap, vss), v_logic, logic_width);
        open_a = level(V(sample_a, vss), v_logic, logic_width);
        open_b = level(V(sample_b, vss), v_logic, logic_width);
        sharing = level(V(share, vss), v_logic, logic_width);
        strobing = level(V(strobe, vss), v_logic, logic_width);

        // swap switches in front of both pairs
        input_held = (1 - 2 * swapped) * V(in_p, in_n);

        // A pair follows the input while its sample is high. Its switch charge moves the held
        // voltage by the injection as the sample falls, and the opposite charge at the rising
        // edge is drained through the closed switch. Each pair's charge is one ddt, because
        // OpenVAF dropped the switch charge of pair b when it was a second ddt in a sum.
        I(hold_a, vss) <+ (open_a / r_switch + g_off) * (V(hold_a, vss) - input_held);
        I(hold_a, vss) <+ ddt(c_hold * (V(hold_a, vss) + injection * open_a));
        I(hold_b, vss) <+ (open_b / r_switch + g_off) * (V(hold_b, vss) - input_held);
        I(hold_b, vss) <+ ddt(c_hold * (V(hold_b, vss) + injection * open_b));
        I(hold_a, hold_b) <+ sharing / r_share * V(hold_a, hold_b);

        // the strongarm reads pair a while strobed, the latch holds its decision between strobes
        target = 0.5 * (1 + tanh((V(hold_a, vss) + offset) / resolution));
        I(latch, vss) <+ c_latch * ddt(V(latch, vss)) + (strobing / r_strobe + g_off) * (V(latch, vss) - target);
        V(decision, vss) <+ V(vdd, vss) * V(latch, vss);
    end
endmodule
