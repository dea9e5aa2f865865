.subckt taiquad_iq vdd vss ibias rf_p rf_n lo_p lo_n outi_p outi_n outq_p outq_n
+ lo_enable_i clamp_p_i clamp_n_i swap_i sample_a_i sample_b_i share_i strobe_i
+ code0_i code1_i code2_i code3_i code4_i code5_i decision_i
+ lo_enable_q clamp_p_q clamp_n_q swap_q sample_a_q sample_b_q share_q strobe_q
+ code0_q code1_q code2_q code3_q code4_q code5_q decision_q
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ phase_trim0 phase_trim1 phase_trim2 phase_trim3 phase_trim4 phase_trim5

* shared feed
xsplit vdd vss ibias ibias_i ibias_q splitter
xpoly vss lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n polyphase
xrt_p rf_p vss vss rppd w=4u l=0.5u           $ 50 ohm a side at the pins, for both cores
xrt_n rf_n vss vss rppd w=4u l=0.5u

* branches
xi vdd vss ibias_i rf_p rf_n lo_i_p lo_i_n outi_p outi_n
+ lo_enable_i clamp_p_i clamp_n_i swap_i sample_a_i sample_b_i share_i strobe_i
+ code0_i code1_i code2_i code3_i code4_i code5_i decision_i
+ phase0_i phase1_i phase2_i phase3_i phase4_i gain0_i gain1_i gain2_i gain3_i iq_branch
xq vdd vss ibias_q rf_p rf_n lo_q_p lo_q_n outq_p outq_n
+ lo_enable_q clamp_p_q clamp_n_q swap_q sample_a_q sample_b_q share_q strobe_q
+ code0_q code1_q code2_q code3_q code4_q code5_q decision_q
+ phase0_q phase1_q phase2_q phase3_q phase4_q gain0_q gain1_q gain2_q gain3_q iq_branch

* phase trim decode, the sign bit delays i when high and q when low
xa_p0 phase0_i phase_trim0 phase_trim5 vdd vss sg13g2_and2_1
xa_p1 phase1_i phase_trim1 phase_trim5 vdd vss sg13g2_and2_1
xa_p2 phase2_i phase_trim2 phase_trim5 vdd vss sg13g2_and2_1
xa_p3 phase3_i phase_trim3 phase_trim5 vdd vss sg13g2_and2_1
xa_p4 phase4_i phase_trim4 phase_trim5 vdd vss sg13g2_and2_1
xn_p0 phase0_q phase_trim5 phase_trim0 vdd vss sg13g2_nor2b_1
xn_p1 phase1_q phase_trim5 phase_trim1 vdd vss sg13g2_nor2b_1
xn_p2 phase2_q phase_trim5 phase_trim2 vdd vss sg13g2_nor2b_1
xn_p3 phase3_q phase_trim5 phase_trim3 vdd vss sg13g2_nor2b_1
xn_p4 phase4_q phase_trim5 phase_trim4 vdd vss sg13g2_nor2b_1

* gain trim decode, the sign bit turns down i when high and q when low
xa_g0 gain0_i gain_trim0 gain_trim4 vdd vss sg13g2_and2_1
xa_g1 gain1_i gain_trim1 gain_trim4 vdd vss sg13g2_and2_1
xa_g2 gain2_i gain_trim2 gain_trim4 vdd vss sg13g2_and2_1
xa_g3 gain3_i gain_trim3 gain_trim4 vdd vss sg13g2_and2_1
xn_g0 gain0_q gain_trim4 gain_trim0 vdd vss sg13g2_nor2b_1
xn_g1 gain1_q gain_trim4 gain_trim1 vdd vss sg13g2_nor2b_1
xn_g2 gain2_q gain_trim4 gain_trim2 vdd vss sg13g2_nor2b_1
xn_g3 gain3_q gain_trim4 gain_trim3 vdd vss sg13g2_nor2b_1

* estimated wiring
* The polyphase outputs run the same length to both limiters.
cw_ibias ibias vss 6.5f               $ 70 um of metal2 from the pin to the splitter
cw_ibias_i ibias_i vss 5.5f           $ 60 um of metal2 from the splitter to the i bias tree
cw_ibias_q ibias_q vss 5.5f           $ 60 um of metal2 from the splitter to the q bias tree
cw_rf_p rf_p vss 2.6f                 $ 20 um of topmetal1, 2 um wide, from the pin to both cores
cw_rf_n rf_n vss 2.6f                 $ 20 um of topmetal1, 2 um wide, from the pin to both cores
cw_lo_p lo_p vss 1.4f                 $ 15 um of metal3 from the pin to the polyphase
cw_lo_n lo_n vss 1.4f                 $ 15 um of metal3 from the pin to the polyphase
cw_lo_i_p lo_i_p vss 4.6f             $ 50 um of metal3 from the polyphase to the i limiter
cw_lo_i_n lo_i_n vss 4.6f             $ 50 um of metal3 from the polyphase to the i limiter
cw_lo_q_p lo_q_p vss 4.6f             $ 50 um of metal3 from the polyphase to the q limiter
cw_lo_q_n lo_q_n vss 4.6f             $ 50 um of metal3 from the polyphase to the q limiter
cw_gain_trim0 gain_trim0 vss 5.5f     $ 60 um of metal3 from the pin to the decode
cw_gain_trim1 gain_trim1 vss 5.5f     $ 60 um of metal3 from the pin to the decode
cw_gain_trim2 gain_trim2 vss 5.5f     $ 60 um of metal3 from the pin to the decode
cw_gain_trim3 gain_trim3 vss 5.5f     $ 60 um of metal3 from the pin to the decode
cw_gain_trim4 gain_trim4 vss 5.5f     $ 60 um of metal3 from the pin to the decode
cw_phase_trim0 phase_trim0 vss 5.5f   $ 60 um of metal3 from the pin to the decode
cw_phase_trim1 phase_trim1 vss 5.5f   $ 60 um of metal3 from the pin to the decode
cw_phase_trim2 phase_trim2 vss 5.5f   $ 60 um of metal3 from the pin to the decode
cw_phase_trim3 phase_trim3 vss 5.5f   $ 60 um of metal3 from the pin to the decode
cw_phase_trim4 phase_trim4 vss 5.5f   $ 60 um of metal3 from the pin to the decode
cw_phase_trim5 phase_trim5 vss 5.5f   $ 60 um of metal3 from the pin to the decode

.ends taiquad_iq
