.subckt iq_branch vdd vss ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision
+ phase0 phase1 phase2 phase3 phase4 gain0 gain1 gain2 gain3

* analog blocks
xbias vdd vss ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac bias
xlim vdd vss lo_p lo_n lim_p lim_n vb_lo vb_tail lo_limiter
xlo vdd vss lim_p lim_n gate_p gate_n vb_lo vb_tail vb_quad en en_n hold_a hold_b buf_p buf_n lo_buffer
xphase vdd vss buf_p buf_n ph0 ph1 ph2 ph3 ph4 phase_bank
xcore vdd vss rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed core_iq
xgain vdd vss out_p out_n gn0 gn1 gn2 gn3 gain_bank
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

* trim bank bits
xb_ph0 ph0 phase0 vdd vss sg13g2_buf_1
xb_ph1 ph1 phase1 vdd vss sg13g2_buf_1
xb_ph2 ph2 phase2 vdd vss sg13g2_buf_1
xb_ph3 ph3 phase3 vdd vss sg13g2_buf_1
xb_ph4 ph4 phase4 vdd vss sg13g2_buf_1
xb_gn0 gn0 gain0 vdd vss sg13g2_buf_1
xb_gn1 gn1 gain1 vdd vss sg13g2_buf_1
xb_gn2 gn2 gain2 vdd vss sg13g2_buf_1
xb_gn3 gn3 gain3 vdd vss sg13g2_buf_1

* estimated wiring
* Every net that leaves a block is loaded here once, its branches inside the blocks included.
* The gate lines are loaded in the lo buffer, the core's own nets in core_iq, and the limiter
* inputs and rf lines in the pair top.
cw_ibias ibias vss 6.5f               $ 70 um of metal2, 10 um from the splitter and 60 um in the bias tree
cw_vg_gm vg_gm vss 20.4f              $ 150 um of metal2, 1 um wide, in the bias tree and 45 um of metal4 to the core
cw_vb_bleed vb_bleed vss 8.8f         $ 60 um of metal2 in the bias tree and 35 um of metal4 to the core
cw_vb_quad vb_quad vss 19.5f          $ 80 um of metal2 in the bias tree, 100 um of metal4 over the core, 30 um of metal2 in the lo buffer
cw_vb_tail vb_tail vss 15.3f          $ 40 um of metal2 in the bias tree, 100 um of metal4 over the core, 25 um of metal2 in the lo buffer
cw_vb_lo vb_lo vss 14.4f              $ 30 um of metal2 in the bias tree, 100 um of metal4 over the core, 25 um of metal2 in the lo buffer
cw_vb_dac vb_dac vss 16.4f            $ 20 um of metal2 in the bias tree, 30 um of metal3 to the dac, 170 um of metal1 along its eight source rows
cw_out_p out_p vss 17.1f              $ 135 um of metal3 from the core past the dac and comparator to the pin, 30 um of metal2 in the dac, 20 um in the comparator
cw_out_n out_n vss 17.1f              $ 135 um of metal3 from the core past the dac and comparator to the pin, 30 um of metal2 in the dac, 20 um in the comparator
cw_lo_enable lo_enable vss 8.3f       $ 90 um of metal3 from the pin to the cells beside the lo buffer
cw_clamp_p clamp_p vss 8.3f           $ 90 um of metal3 from the pin to the cells beside the lo buffer
cw_clamp_n clamp_n vss 8.3f           $ 90 um of metal3 from the pin to the cells beside the lo buffer
cw_en en vss 3.3f                     $ 35 um of metal2, 20 um from the cell and 15 um in the lo buffer
cw_en_n en_n vss 4.2f                 $ 45 um of metal2, 20 um from the cell and 25 um in the lo buffer
cw_hold_a hold_a vss 2.8f             $ 30 um of metal2, 20 um from the cell and 10 um in the lo buffer
cw_hold_b hold_b vss 2.8f             $ 30 um of metal2, 20 um from the cell and 10 um in the lo buffer
cw_code0 code0 vss 5.5f               $ 60 um of metal3 from the pin to the cells beside the dac
cw_code1 code1 vss 5.5f               $ 60 um of metal3 from the pin to the cells beside the dac
cw_code2 code2 vss 5.5f               $ 60 um of metal3 from the pin to the cells beside the dac
cw_code3 code3 vss 5.5f               $ 60 um of metal3 from the pin to the cells beside the dac
cw_code4 code4 vss 5.5f               $ 60 um of metal3 from the pin to the cells beside the dac
cw_code5 code5 vss 5.5f               $ 60 um of metal3 from the pin to the cells beside the dac
cw_d0 d0 vss 2.3f                     $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_dn0 dn0 vss 2.3f                   $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_d1 d1 vss 2.3f                     $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_dn1 dn1 vss 2.3f                   $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_d2 d2 vss 2.3f                     $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_dn2 dn2 vss 2.3f                   $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_d3 d3 vss 2.3f                     $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_dn3 dn3 vss 2.3f                   $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_d4 d4 vss 2.3f                     $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_dn4 dn4 vss 2.3f                   $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_d5 d5 vss 2.3f                     $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_dn5 dn5 vss 2.3f                   $ 25 um of metal2, 20 um from the cell and 5 um in the dac
cw_swap_t swap_t vss 6.1f             $ 65 um of metal2, 25 um from the cell and 40 um along the comparator's eight swap gates
cw_swap_c swap_c vss 6.1f             $ 65 um of metal2, 25 um from the cell and 40 um along the comparator's eight swap gates
cw_sample_a_t sample_a_t vss 4.7f     $ 50 um of metal2, 25 um from the cell and 25 um in the comparator
cw_sample_a_c sample_a_c vss 4.7f     $ 50 um of metal2, 25 um from the cell and 25 um in the comparator
cw_sample_b_t sample_b_t vss 4.7f     $ 50 um of metal2, 25 um from the cell and 25 um in the comparator
cw_sample_b_c sample_b_c vss 4.7f     $ 50 um of metal2, 25 um from the cell and 25 um in the comparator
cw_share_t share_t vss 4.2f           $ 45 um of metal2, 25 um from the cell and 20 um in the comparator
cw_share_c share_c vss 4.2f           $ 45 um of metal2, 25 um from the cell and 20 um in the comparator
cw_strobe_t strobe_t vss 5.1f         $ 55 um of metal2, 25 um from the cell and 30 um in the comparator
cw_decision_raw decision_raw vss 2.1f $ 10 um of metal1 in the comparator and 15 um of metal2 to the cell
cw_swap swap vss 2.8f                 $ 30 um of metal2 from the pin to the cell beside the comparator
cw_sample_a sample_a vss 2.8f         $ 30 um of metal2 from the pin to the cell beside the comparator
cw_sample_b sample_b vss 2.8f         $ 30 um of metal2 from the pin to the cell beside the comparator
cw_share share vss 2.8f               $ 30 um of metal2 from the pin to the cell beside the comparator
cw_strobe strobe vss 2.8f             $ 30 um of metal2 from the pin to the cell beside the comparator
cw_decision decision vss 2.8f         $ 30 um of metal2 from the pin to the cell beside the comparator
cw_lim_p lim_p vss 2.8f              $ 30 um of metal2 from the limiter to the lo buffer's input capacitor
cw_lim_n lim_n vss 2.8f              $ 30 um of metal2 from the limiter to the lo buffer's input capacitor
cw_phase0 phase0 vss 5.5f            $ 60 um of metal3 from the pair's decode to the cells beside the lo buffer
cw_phase1 phase1 vss 5.5f            $ 60 um of metal3 from the pair's decode to the cells beside the lo buffer
cw_phase2 phase2 vss 5.5f            $ 60 um of metal3 from the pair's decode to the cells beside the lo buffer
cw_phase3 phase3 vss 5.5f            $ 60 um of metal3 from the pair's decode to the cells beside the lo buffer
cw_phase4 phase4 vss 5.5f            $ 60 um of metal3 from the pair's decode to the cells beside the lo buffer
cw_ph0 ph0 vss 2.3f                $ 25 um of metal2, 20 um from the cell and 5 um in the phase bank
cw_ph1 ph1 vss 2.3f                $ 25 um of metal2, 20 um from the cell and 5 um in the phase bank
cw_ph2 ph2 vss 2.3f                $ 25 um of metal2, 20 um from the cell and 5 um in the phase bank
cw_ph3 ph3 vss 2.3f                $ 25 um of metal2, 20 um from the cell and 5 um in the phase bank
cw_ph4 ph4 vss 2.3f                $ 25 um of metal2, 20 um from the cell and 5 um in the phase bank
cw_gain0 gain0 vss 5.5f             $ 60 um of metal3 from the pair's decode to the cells beside the gain bank
cw_gain1 gain1 vss 5.5f             $ 60 um of metal3 from the pair's decode to the cells beside the gain bank
cw_gain2 gain2 vss 5.5f             $ 60 um of metal3 from the pair's decode to the cells beside the gain bank
cw_gain3 gain3 vss 5.5f             $ 60 um of metal3 from the pair's decode to the cells beside the gain bank
cw_gn0 gn0 vss 2.3f                 $ 25 um of metal2, 20 um from the cell and 5 um in the gain bank
cw_gn1 gn1 vss 2.3f                 $ 25 um of metal2, 20 um from the cell and 5 um in the gain bank
cw_gn2 gn2 vss 2.3f                 $ 25 um of metal2, 20 um from the cell and 5 um in the gain bank
cw_gn3 gn3 vss 2.3f                 $ 25 um of metal2, 20 um from the cell and 5 um in the gain bank

.ends iq_branch
