`include "constants.vams"
`include "disciplines.vams"

module taiquad(vdd, vss, rf_p, rf_n, lo_p, lo_n, out_p, out_n, lo_enable, clamp_p, clamp_n,
               code0, code1, code2, code3, code4, code5);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, out_p, out_n;
    input lo_enable, clamp_p, clamp_n, code0, code1, code2, code3, code4, code5;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, out_p, out_n;
    electrical lo_enable, clamp_p, clamp_n, code0, code1, code2, code3, code4, code5;

    // rf port, each pin to vss
    parameter real g_in = 20m from [0:inf);
    parameter real c_in = 0.2p from [0:inf);

    // transconductor into node x, differential, and its large-signal limit
    parameter real gm = 20m from (0:inf);
    parameter real i_limit = 2m from (0:inf);

    // quad: conversion over an ideal commutator and the lo voltage of its handover
    parameter real switch_gain = 1.0 from (0:inf);
    parameter real lo_handover = 10m from (0:inf);

    // loads and the dc current of each output
    parameter real r_load = 310 from (0:inf);
    parameter real c_out = 0.2p from [0:inf);
    parameter real i_out = 1.2m;

    // held-state offset current at mid-scale, its part that changes sign between states, and the
    // trim step, each differential; out_p - out_n falls by r_load for each of them
    parameter real i_offset = 0;
    parameter real i_steer = 0;
    parameter real i_step = -3u;

    // rest of the supply current, logic threshold
    parameter real i_supply = 10m from [0:inf);
    parameter real v_logic = 0.6 from (0:inf);
    parameter real logic_width = 20m from (0:inf);

    real enable, held, commutation, i_rf, i_signal, code, i_diff;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        // rf port
        I(rf_p, vss) <+ g_in * V(rf_p, vss) + c_in * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ g_in * V(rf_n, vss) + c_in * ddt(V(rf_n, vss));

        // the lo buffer runs when enabled; a clamp holds state a (clamp_p) or b (clamp_n)
        enable = level(V(lo_enable, vss), v_logic, logic_width);
        held = level(V(clamp_p, vss), v_logic, logic_width) - level(V(clamp_n, vss), v_logic, logic_width);
        commutation = enable * tanh(V(lo_p, lo_n) / lo_handover) + (1 - enable) * held;

        // gm current, limited by the current the quad can carry
        i_rf = gm * V(rf_p, rf_n);
        i_signal = i_limit * tanh(i_rf / i_limit);

        // dac code
        code = level(V(code0, vss), v_logic, logic_width)
             + 2 * level(V(code1, vss), v_logic, logic_width)
             + 4 * level(V(code2, vss), v_logic, logic_width)
             + 8 * level(V(code3, vss), v_logic, logic_width)
             + 16 * level(V(code4, vss), v_logic, logic_width)
             + 32 * level(V(code5, vss), v_logic, logic_width);

        // differential current into the loads, out_p falls as it rises
        i_diff = switch_gain * i_signal * commutation + i_offset + i_steer * commutation + i_step * (code - 32);

        I(vdd, out_p) <+ V(vdd, out_p) / r_load;
        I(vdd, out_n) <+ V(vdd, out_n) / r_load;
        I(out_p, vss) <+ i_out + 0.5 * i_diff + c_out * ddt(V(out_p, vss));
        I(out_n, vss) <+ i_out - 0.5 * i_diff + c_out * ddt(V(out_n, vss));
        I(vdd, vss) <+ i_supply;
    end
endmodule
