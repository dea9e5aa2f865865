* the pair's lo path from the pins to the quad gates, with the phase banks at the code param
.include ../circuits/core.sp

.param alo=0.4472
.param flo=5.25g
.param h3=0
.param code=0
.csparam flo={flo}

* lo source, 0 dBm available, 50 ohm a side, with a third harmonic of h3 times the fundamental
vlo_p src_f_p 0 sin(0 {alo} {flo}) ac 1
vlo_n src_f_n 0 sin(0 {-alo} {flo}) ac 1 180
vh3_p src_lo_p src_f_p sin(0 {alo*h3} {3*flo})
vh3_n src_lo_n src_f_n sin(0 {-alo*h3} {3*flo})
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* supplies, the limiters and lo buffers on their own
vdd vdd 0 {vdd}
vdd_lim vdd_lim 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
ven en 0 {vdd}
voff off 0 0

* quadrature network
xpoly 0 lo_p lo_n i_p i_n q_p q_n polyphase

* i branch, its bank at the magnitude when the sign bit is high
iref_i vdd ibias_i 50u
xbias_i vdd 0 ibias_i vg_gm_i vb_bleed_i vb_quad_i vb_lo_i vb_tail_i vb_dac_i bias
xlim_i vdd_lim 0 i_p i_n lim_i_p lim_i_n vb_lo_i vb_tail_i lo_limiter
xlo_i vdd_buf 0 lim_i_p lim_i_n gate_i_p gate_i_n vb_lo_i vb_tail_i vb_quad_i en off off off
+ buf_i_p buf_i_n lo_buffer
xbank_i vdd_buf 0 buf_i_p buf_i_n bi0 bi1 bi2 bi3 bi4 phase_bank
xcore_i vdd 0 rf_i_p rf_i_n gate_i_p gate_i_n vdd vdd vg_gm_i vb_bleed_i core
rrf_i_p rf_i_p 0 50
rrf_i_n rf_i_n 0 50
vbi0 bi0 0 {vdd * floor(code / 32) * (floor(code / 1) - 2 * floor(code / 2))}
vbi1 bi1 0 {vdd * floor(code / 32) * (floor(code / 2) - 2 * floor(code / 4))}
vbi2 bi2 0 {vdd * floor(code / 32) * (floor(code / 4) - 2 * floor(code / 8))}
vbi3 bi3 0 {vdd * floor(code / 32) * (floor(code / 8) - 2 * floor(code / 16))}
vbi4 bi4 0 {vdd * floor(code / 32) * (floor(code / 16) - 2 * floor(code / 32))}

* q branch, its bank at the magnitude when the sign bit is low
iref_q vdd ibias_q 50u
xbias_q vdd 0 ibias_q vg_gm_q vb_bleed_q vb_quad_q vb_lo_q vb_tail_q vb_dac_q bias
xlim_q vdd_lim 0 q_p q_n lim_q_p lim_q_n vb_lo_q vb_tail_q lo_limiter
xlo_q vdd_buf 0 lim_q_p lim_q_n gate_q_p gate_q_n vb_lo_q vb_tail_q vb_quad_q en off off off
+ buf_q_p buf_q_n lo_buffer
xbank_q vdd_buf 0 buf_q_p buf_q_n bq0 bq1 bq2 bq3 bq4 phase_bank
xcore_q vdd 0 rf_q_p rf_q_n gate_q_p gate_q_n vdd vdd vg_gm_q vb_bleed_q core
rrf_q_p rf_q_p 0 50
rrf_q_n rf_q_n 0 50
vbq0 bq0 0 {vdd * (1 - floor(code / 32)) * (floor(code / 1) - 2 * floor(code / 2))}
vbq1 bq1 0 {vdd * (1 - floor(code / 32)) * (floor(code / 2) - 2 * floor(code / 4))}
vbq2 bq2 0 {vdd * (1 - floor(code / 32)) * (floor(code / 4) - 2 * floor(code / 8))}
vbq3 bq3 0 {vdd * (1 - floor(code / 32)) * (floor(code / 8) - 2 * floor(code / 16))}
vbq4 bq4 0 {vdd * (1 - floor(code / 32)) * (floor(code / 16) - 2 * floor(code / 32))}

* estimated wiring between the blocks, equal on i and q
cw_lo_p lo_p 0 2.8f            $ 30 um of metal3 from the pin to the network
cw_lo_n lo_n 0 2.8f            $ 30 um of metal3 from the pin to the network
cw_i_p i_p 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_i_n i_n 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_q_p q_p 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_q_n q_n 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_lim_i_p lim_i_p 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_lim_i_n lim_i_n 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_lim_q_p lim_q_p 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_lim_q_n lim_q_n 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_buf_i_p buf_i_p 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_buf_i_n buf_i_n 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_buf_q_p buf_q_p 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_buf_q_n buf_q_n 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_vb_lo_i vb_lo_i 0 3.7f      $ 40 um of metal2 from the bias tree to the limiter
cw_vb_lo_q vb_lo_q 0 3.7f      $ 40 um of metal2 from the bias tree to the limiter
cw_vb_tail_i vb_tail_i 0 3.7f  $ 40 um of metal2 from the bias tree to the limiter
cw_vb_tail_q vb_tail_q 0 3.7f  $ 40 um of metal2 from the bias tree to the limiter

.option method=gear reltol=1e-4
.save v(lo_p) v(lo_n) v(i_p) v(i_n) v(q_p) v(q_n) v(lim_i_p) v(lim_i_n) v(lim_q_p) v(lim_q_n)
.save v(xlo_i.in_p) v(xlo_i.in_n) v(xlo_q.in_p) v(xlo_q.in_n) v(buf_i_p) v(buf_i_n)
.save v(gate_i_p) v(gate_i_n) v(gate_q_p) v(gate_q_n) i(vdd_lim) i(vdd_buf)
