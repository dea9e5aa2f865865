.subckt lo_buffer vdd vss lo_p lo_n gate_p gate_n vb_lo vb_tail vb_quad en en_n clamp_p clamp_n buf_p buf_n

* input coupling and bias
xci_p lo_p in_p cap_cmim w=20u l=20u          $ 0.6 pF, ten times the pair's gate capacitance
xci_n lo_n in_n cap_cmim w=20u l=20u
xri_p in_p vb_lo vss rppd w=0.5u l=9u          $ 5 kohm, high against the 50 ohm source
xri_n in_n vb_lo vss rppd w=0.5u l=9u

* cml pair and loads
xpair_p buf_n in_p tail vss sg13_lv_nmos w=48u l=0.13u ng=12   $ switches fully at the 0.45 V input peak
xpair_n buf_p in_n tail vss sg13_lv_nmos w=48u l=0.13u ng=12
xrl_p vdd buf_p vss rppd w=4u l=1.8u           $ 130 ohm, 0.45 V diff peak with 3.5 mA
xrl_n vdd buf_n vss rppd w=4u l=1.8u

* tail with enable
* The first cut's 2 um nmos pass gate sat near threshold at ss_cold and left the tail at 76 % of its
* current 200 ns after a held state. A wide transmission gate brings it within 1 % in 40 ns.
xtail tail tail_g vss vss sg13_lv_nmos w=140u l=0.5u ng=28   $ 70 times the tail diode of the bias block
xen_pass_n tail_g en vb_tail vss sg13_lv_nmos w=20u l=0.13u  $ recharges the tail gate from vss after a held state
xen_pass_p tail_g en_n vb_tail vdd sg13_lv_pmos w=40u l=0.13u $ pmos half, conducts best where the nmos has least gate drive
xen_off tail_g en_n vss vss sg13_lv_nmos w=2u l=0.13u        $ tail gate at vss in a held state, tail at 2 uA or less
xc_tail vb_tail vss cap_cmim w=20u l=20u                     $ 0.6 pF, a local ac ground for the tail gate whatever the bias block's own capacitor

* output coupling to the quad gates
xco_p buf_p gate_p cap_cmim w=20u l=20u        $ 0.6 pF against about 0.12 pF of quad gates
xco_n buf_n gate_n cap_cmim w=20u l=20u
xrq_p gate_p hold_p vss rppd w=0.5u l=5.6u     $ 3 kohm, recovery tau about 2.4 ns
xrq_n gate_n hold_n vss rppd w=0.5u l=5.6u

* hold clamps
* the clamp pulls the far end of the gate bias resistor, so no current fights vb_quad in a held state
xcl_p hold_p clamp_p vss vss sg13_lv_nmos w=2u l=0.13u
xcr_p hold_p clamp_p vb_quad vdd sg13_lv_pmos w=4u l=0.13u
xcl_n hold_n clamp_n vss vss sg13_lv_nmos w=2u l=0.13u
xcr_n hold_n clamp_n vb_quad vdd sg13_lv_pmos w=4u l=0.13u

* estimated wiring
* The ports are loaded in the top netlist, except the gate lines, whose load here covers their
* run to the quad as well. buf and gate keep the 15 and 10 fF of the first cut, above the wire
* estimates given beside them.
cw_in_p in_p vss 2.3f        $ 25 um of metal2
cw_in_n in_n vss 2.3f        $ 25 um of metal2
cw_buf_p buf_p vss 15f       $ 35 um of metal2, 1 um wide, 3.9 fF
cw_buf_n buf_n vss 15f       $ 35 um of metal2, 1 um wide, 3.9 fF
cw_tail tail vss 5.2f        $ 40 um of metal2, 2 um wide, along the tail and pair sources
cw_tail_g tail_g vss 3.7f    $ 40 um of metal2
cw_gate_p gate_p vss 10f     $ 10 um of metal3 here and 60 um of metal4 to the quad, 6.5 fF
cw_gate_n gate_n vss 10f     $ 10 um of metal3 here and 60 um of metal4 to the quad, 6.5 fF
cw_hold_p hold_p vss 0.95f   $ 10 um of metal2
cw_hold_n hold_n vss 0.95f   $ 10 um of metal2

.ends lo_buffer
