.subckt phase_bank vdd vss node_p node_n b0 b1 b2 b3 b4 b5

* Each bit switches its capacitor to vss through an nmos. An off switch leaves its drain
* capacitance in series with the bit, so bits 4 and 5 use 0.4 of the first cut's width, which
* gave 9 % more range at tt. Bits 1 to 3 are wider than that, because their narrow switches lost
* the most conductance at ss_cold. vdd is not used.

* bit 0, two minimum capacitors in series
* The switch shorts the lower capacitor, so the step is the pair's series value and the middle
* node has a dc path through the switch.
xc0a_p node_p m0_p cap_cmim w=1.14u l=1.14u
xc0b_p m0_p vss cap_cmim w=1.14u l=1.14u
xs0_p m0_p b0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ 3 kohm against the 14 kohm of the shorted capacitor
xc0a_n node_n m0_n cap_cmim w=1.14u l=1.14u
xc0b_n m0_n vss cap_cmim w=1.14u l=1.14u
xs0_n m0_n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bits 1 to 5
* Bits 1 to 4 sit 5.5 % above binary, so that the step from code 31 to 32 stays near bit 0's
* at ss_cold. At 2.5 % above binary, with narrower switches, it read 0.29 degree there against
* 0.1 for bit 0.
xc1_p node_p d1_p cap_cmim w=1.175u l=1.175u        $ 2.26 fF
xs1_p d1_p b1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xc1_n node_n d1_n cap_cmim w=1.175u l=1.175u
xs1_n d1_n b1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xc2_p node_p d2_p cap_cmim w=1.68u l=1.68u          $ 4.51 fF
xs2_p d2_p b2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xc2_n node_n d2_n cap_cmim w=1.68u l=1.68u
xs2_n d2_n b2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xc3_p node_p d3_p cap_cmim w=2.395u l=2.395u        $ 8.99 fF
xs3_p d3_p b3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xc3_n node_n d3_n cap_cmim w=2.395u l=2.395u
xs3_n d3_n b3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xc4_p node_p d4_p cap_cmim w=3.355u l=3.355u        $ 17.4 fF
xs4_p d4_p b4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xc4_n node_n d4_n cap_cmim w=3.355u l=3.355u
xs4_n d4_n b4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xc5_p node_p d5_p cap_cmim w=4.615u l=4.615u        $ 32.7 fF, binary with bit 0
xs5_p d5_p b5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xc5_n node_n d5_n cap_cmim w=4.615u l=4.615u
xs5_n d5_n b5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* estimated wiring
* The ports are loaded in the top netlist, with the run along the capacitors.
cw_m0_p m0_p vss 0.2f        $ 2 um of metal1
cw_m0_n m0_n vss 0.2f        $ 2 um of metal1
cw_d1_p d1_p vss 0.3f        $ 3 um of metal1 from the bottom plate to the switch
cw_d1_n d1_n vss 0.3f        $ 3 um of metal1 from the bottom plate to the switch
cw_d2_p d2_p vss 0.3f        $ 3 um of metal1 from the bottom plate to the switch
cw_d2_n d2_n vss 0.3f        $ 3 um of metal1 from the bottom plate to the switch
cw_d3_p d3_p vss 0.3f        $ 3 um of metal1 from the bottom plate to the switch
cw_d3_n d3_n vss 0.3f        $ 3 um of metal1 from the bottom plate to the switch
cw_d4_p d4_p vss 0.4f        $ 4 um of metal1 from the bottom plate to the switch
cw_d4_n d4_n vss 0.4f        $ 4 um of metal1 from the bottom plate to the switch
cw_d5_p d5_p vss 0.5f        $ 5 um of metal1 from the bottom plate to the switch
cw_d5_n d5_n vss 0.5f        $ 5 um of metal1 from the bottom plate to the switch

.ends phase_bank
