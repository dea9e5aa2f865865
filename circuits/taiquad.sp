.subckt taiquad vdd vss ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision

* analog blocks
xbias vdd vss ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac bias
xlo vdd vss lo_p lo_n gate_p gate_n vb_lo vb_tail vb_quad en en_n hold_a hold_b lo_buffer
xcore vdd vss rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed core
xdac vdd vss out_p out_n vb_dac d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 trim_dac
xcmp vdd vss out_p out_n swap_t swap_c sample_a_t sample_a_c sample_b_t sample_b_c
+ share_t share_c strobe_t decision_raw comparator

* lo buffer controls
xb_en en lo_enable vdd vss sg13g2_buf_1
xi_en en_n lo_enable vdd vss sg13g2_inv_1
xb_ha hold_a clamp_p vdd vss sg13g2_buf_1
xb_hb hold_b clamp_n vdd vss sg13g2_buf_1

* dac bits
xb_d0 d0 code0 vdd vss sg13g2_buf_1
xi_d0 dn0 code0 vdd vss sg13g2_inv_1
xb_d1 d1 code1 vdd vss sg13g2_buf_1
xi_d1 dn1 code1 vdd vss sg13g2_inv_1
xb_d2 d2 code2 vdd vss sg13g2_buf_1
xi_d2 dn2 code2 vdd vss sg13g2_inv_1
xb_d3 d3 code3 vdd vss sg13g2_buf_1
xi_d3 dn3 code3 vdd vss sg13g2_inv_1
xb_d4 d4 code4 vdd vss sg13g2_buf_1
xi_d4 dn4 code4 vdd vss sg13g2_inv_1
xb_d5 d5 code5 vdd vss sg13g2_buf_1
xi_d5 dn5 code5 vdd vss sg13g2_inv_1

* comparator controls, strong cells for the 16 um switch gates
xb_sw swap_t swap vdd vss sg13g2_buf_4
xi_sw swap_c swap vdd vss sg13g2_inv_4
xb_sa sample_a_t sample_a vdd vss sg13g2_buf_4
xi_sa sample_a_c sample_a vdd vss sg13g2_inv_4
xb_sb sample_b_t sample_b vdd vss sg13g2_buf_4
xi_sb sample_b_c sample_b vdd vss sg13g2_inv_4
xb_sh share_t share vdd vss sg13g2_buf_1
xi_sh share_c share vdd vss sg13g2_inv_1
xb_st strobe_t strobe vdd vss sg13g2_buf_4
xb_dec decision decision_raw vdd vss sg13g2_buf_1

.ends taiquad
