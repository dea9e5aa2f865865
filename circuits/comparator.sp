.subckt comparator vdd vss in_p in_n swap swap_n sample_a sample_a_n sample_b sample_b_n share share_n strobe decision

* swap switches
xswap_pp_n in_p swap_n sampler_p vss sg13_lv_nmos w=2u l=0.13u ; helps the pmos at the fast corner and low common mode
xswap_pp_p in_p swap sampler_p vdd sg13_lv_pmos w=16u l=0.13u ; carries the 0.75 to 0.9 V common mode, about 0.3 kohm
xswap_nn_n in_n swap_n sampler_n vss sg13_lv_nmos w=2u l=0.13u ; as swap_pp_n
xswap_nn_p in_n swap sampler_n vdd sg13_lv_pmos w=16u l=0.13u ; as swap_pp_p
xswap_pn_n in_p swap sampler_n vss sg13_lv_nmos w=2u l=0.13u ; as swap_pp_n
xswap_pn_p in_p swap_n sampler_n vdd sg13_lv_pmos w=16u l=0.13u ; as swap_pp_p
xswap_np_n in_n swap sampler_p vss sg13_lv_nmos w=2u l=0.13u ; as swap_pp_n
xswap_np_p in_n swap_n sampler_p vdd sg13_lv_pmos w=16u l=0.13u ; as swap_pp_p

* pair a
xsample_ap_n sampler_p sample_a hold_ap vss sg13_lv_nmos w=2u l=0.13u ; as swap_pp_n
xsample_ap_p sampler_p sample_a_n hold_ap vdd sg13_lv_pmos w=16u l=0.13u ; settles the hold cap within one 5 ns clock at ss
xsample_an_n sampler_n sample_a hold_an vss sg13_lv_nmos w=2u l=0.13u ; as sample_ap_n
xsample_an_p sampler_n sample_a_n hold_an vdd sg13_lv_pmos w=16u l=0.13u ; as sample_ap_p
xcap_ap hold_ap vss cap_cmim w=18u l=18u ; 0.49 pF, kT/C 92 uV a side
xcap_an hold_an vss cap_cmim w=18u l=18u ; as cap_ap

* pair b
xsample_bp_n sampler_p sample_b hold_bp vss sg13_lv_nmos w=2u l=0.13u ; as sample_ap_n
xsample_bp_p sampler_p sample_b_n hold_bp vdd sg13_lv_pmos w=16u l=0.13u ; as sample_ap_p
xsample_bn_n sampler_n sample_b hold_bn vss sg13_lv_nmos w=2u l=0.13u ; as sample_ap_n
xsample_bn_p sampler_n sample_b_n hold_bn vdd sg13_lv_pmos w=16u l=0.13u ; as sample_ap_p
xcap_bp hold_bp vss cap_cmim w=18u l=18u ; as cap_ap
xcap_bn hold_bn vss cap_cmim w=18u l=18u ; as cap_ap

* share switches
xshare_p_n hold_ap share hold_bp vss sg13_lv_nmos w=1u l=0.13u ; equal caps settle in under 1 ns, so small for low injection
xshare_p_p hold_ap share_n hold_bp vdd sg13_lv_pmos w=4u l=0.13u ; as share_p_n
xshare_n_n hold_an share hold_bn vss sg13_lv_nmos w=1u l=0.13u ; as share_p_n
xshare_n_p hold_an share_n hold_bn vdd sg13_lv_pmos w=4u l=0.13u ; as share_p_n

* strongarm on pair a
xtail tail strobe vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; weak enough for a high gm/Id input pair, fast enough for 0.9 ns at ss
xinput_p drain_p hold_ap tail vss sg13_lv_nmos w=60u l=0.5u ng=30 ; 30 um2 for 1.0 mV sigma of pair offset
xinput_n drain_n hold_an tail vss sg13_lv_nmos w=60u l=0.5u ng=30 ; as input_p
xlatch_np out_p out_n drain_p vss sg13_lv_nmos w=16u l=0.26u ng=8 ; 4.2 um2, its offset divided by the integration gain
xlatch_nn out_n out_p drain_n vss sg13_lv_nmos w=16u l=0.26u ng=8 ; as latch_np
xlatch_pp out_p out_n vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 ; 2.1 um2, regenerates to the rail
xlatch_pn out_n out_p vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 ; as latch_pp
xprecharge_op out_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ; resets in well under a clock
xprecharge_on out_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ; as precharge_op
xprecharge_dp drain_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ; as precharge_op
xprecharge_dn drain_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ; as precharge_op

* The dummy pair gives pair b the same gate load as the strongarm gives pair a, so the
* share is an equal average even when the two held states differ by tens of mV.
xdummy_tail dummy_tail vss vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; copy of tail, always off
xdummy_p vdd hold_bp dummy_tail vss sg13_lv_nmos w=60u l=0.5u ng=30 ; copy of input_p
xdummy_n vdd hold_bn dummy_tail vss sg13_lv_nmos w=60u l=0.5u ng=30 ; copy of input_n

* The strongarm outputs drive only these inverters, so their load does not depend on the
* stored decision. A gate of the latch on an output gives a memory-dependent offset.
xinv_set_p set out_p vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; low threshold, the common droop of both outputs sets neither
xinv_set_n set out_p vss vss sg13_lv_nmos w=1.2u l=0.13u ; as inv_set_p
xinv_reset_p reset out_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; as inv_set_p
xinv_reset_n reset out_n vss vss sg13_lv_nmos w=1.2u l=0.13u ; as inv_set_p

* sr latch
xnor_decision_p1 decision_stack reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; series pair drives a sg13g2_buf_1 input
xnor_decision_p2 decision decision_n decision_stack vdd sg13_lv_pmos w=1.5u l=0.13u ; as nor_decision_p1
xnor_decision_n1 decision reset vss vss sg13_lv_nmos w=0.6u l=0.13u ; light load on set and reset
xnor_decision_n2 decision decision_n vss vss sg13_lv_nmos w=0.6u l=0.13u ; as nor_decision_n1
xnor_complement_p1 complement_stack set vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; as nor_decision_p1
xnor_complement_p2 decision_n decision complement_stack vdd sg13_lv_pmos w=1.5u l=0.13u ; as nor_decision_p1
xnor_complement_n1 decision_n set vss vss sg13_lv_nmos w=0.6u l=0.13u ; as nor_decision_n1
xnor_complement_n2 decision_n decision vss vss sg13_lv_nmos w=0.6u l=0.13u ; as nor_decision_n1

* estimated wiring
* The ports are loaded in the top netlist, where their wires leave the block.
cw_sampler_p sampler_p vss 2.8f                 ; 30 um of metal2
cw_sampler_n sampler_n vss 2.8f                 ; 30 um of metal2
cw_hold_ap hold_ap vss 3.7f                     ; 40 um of metal2, along the input gates
cw_hold_an hold_an vss 3.7f                     ; 40 um of metal2, along the input gates
cw_hold_bp hold_bp vss 3.7f                     ; 40 um of metal2, along the dummy gates
cw_hold_bn hold_bn vss 3.7f                     ; 40 um of metal2, along the dummy gates
cw_tail tail vss 6.5f                           ; 70 um of metal2, sources of both 33 um input rows
cw_dummy_tail dummy_tail vss 6.5f               ; 70 um of metal2, as tail
cw_drain_p drain_p vss 4.2f                     ; 45 um of metal2, one input row and the latch
cw_drain_n drain_n vss 4.2f                     ; 45 um of metal2, one input row and the latch
cw_out_p out_p vss 1.9f                         ; 20 um of metal2
cw_out_n out_n vss 1.9f                         ; 20 um of metal2
cw_set set vss 0.7f                             ; 10 um of metal1
cw_reset reset vss 0.7f                         ; 10 um of metal1
cw_decision_stack decision_stack vss 0.15f      ; 2 um of metal1
cw_complement_stack complement_stack vss 0.15f  ; 2 um of metal1
cw_decision_n decision_n vss 0.7f               ; 10 um of metal1

.ends comparator
