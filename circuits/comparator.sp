.subckt comparator vdd vss in_p in_n swap swap_n sample_a sample_a_n sample_b sample_b_n share share_n strobe decision

* swap switches
xswap_pp_n in_p swap_n sampler_p vss sg13_lv_nmos w=2u l=0.13u
xswap_pp_p in_p swap sampler_p vdd sg13_lv_pmos w=8u l=0.13u
xswap_nn_n in_n swap_n sampler_n vss sg13_lv_nmos w=2u l=0.13u
xswap_nn_p in_n swap sampler_n vdd sg13_lv_pmos w=8u l=0.13u
xswap_pn_n in_p swap sampler_n vss sg13_lv_nmos w=2u l=0.13u
xswap_pn_p in_p swap_n sampler_n vdd sg13_lv_pmos w=8u l=0.13u
xswap_np_n in_n swap sampler_p vss sg13_lv_nmos w=2u l=0.13u
xswap_np_p in_n swap_n sampler_p vdd sg13_lv_pmos w=8u l=0.13u

* pair a
xsample_ap_n sampler_p sample_a hold_ap vss sg13_lv_nmos w=2u l=0.13u
xsample_ap_p sampler_p sample_a_n hold_ap vdd sg13_lv_pmos w=8u l=0.13u
xsample_an_n sampler_n sample_a hold_an vss sg13_lv_nmos w=2u l=0.13u
xsample_an_p sampler_n sample_a_n hold_an vdd sg13_lv_pmos w=8u l=0.13u
xcap_ap hold_ap vss cap_cmim w=18u l=18u
xcap_an hold_an vss cap_cmim w=18u l=18u

* pair b
xsample_bp_n sampler_p sample_b hold_bp vss sg13_lv_nmos w=2u l=0.13u
xsample_bp_p sampler_p sample_b_n hold_bp vdd sg13_lv_pmos w=8u l=0.13u
xsample_bn_n sampler_n sample_b hold_bn vss sg13_lv_nmos w=2u l=0.13u
xsample_bn_p sampler_n sample_b_n hold_bn vdd sg13_lv_pmos w=8u l=0.13u
xcap_bp hold_bp vss cap_cmim w=18u l=18u
xcap_bn hold_bn vss cap_cmim w=18u l=18u

* share switches
xshare_p_n hold_ap share hold_bp vss sg13_lv_nmos w=1u l=0.13u
xshare_p_p hold_ap share_n hold_bp vdd sg13_lv_pmos w=4u l=0.13u
xshare_n_n hold_an share hold_bn vss sg13_lv_nmos w=1u l=0.13u
xshare_n_p hold_an share_n hold_bn vdd sg13_lv_pmos w=4u l=0.13u

* strongarm on pair a
xtail tail strobe vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xinput_p drain_p hold_ap tail vss sg13_lv_nmos w=20u l=0.5u ng=10
xinput_n drain_n hold_an tail vss sg13_lv_nmos w=20u l=0.5u ng=10
xlatch_np out_p out_n drain_p vss sg13_lv_nmos w=4u l=0.26u ng=2
xlatch_nn out_n out_p drain_n vss sg13_lv_nmos w=4u l=0.26u ng=2
xlatch_pp out_p out_n vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
xlatch_pn out_n out_p vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
xprecharge_op out_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_on out_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_dp drain_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_dn drain_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u

* dummy input pair on pair b
xdummy_tail dummy_tail vss vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdummy_p vdd hold_bp dummy_tail vss sg13_lv_nmos w=20u l=0.5u ng=10
xdummy_n vdd hold_bn dummy_tail vss sg13_lv_nmos w=20u l=0.5u ng=10

* output inverters
xinv_set_p set out_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_set_n set out_p vss vss sg13_lv_nmos w=1u l=0.13u
xinv_reset_p reset out_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_reset_n reset out_n vss vss sg13_lv_nmos w=1u l=0.13u

* sr latch
xq_pa q_mid reset vdd vdd sg13_lv_pmos w=2u l=0.13u
xq_pb decision decision_n q_mid vdd sg13_lv_pmos w=2u l=0.13u
xq_na decision reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xq_nb decision decision_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xqn_pa qn_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u
xqn_pb decision_n decision qn_mid vdd sg13_lv_pmos w=2u l=0.13u
xqn_na decision_n set vss vss sg13_lv_nmos w=0.5u l=0.13u
xqn_nb decision_n decision vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
