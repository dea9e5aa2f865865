.subckt phase_bank vdd vss node_p node_n b0 b1 b2 b3 b4

* Each bit switches its capacitor to vss through an nmos. An off switch leaves its drain
* capacitance in series with the bit, so the bank adds little at magnitude zero. Every size is
* 1.7 times in area and width that of the first cut, whose least step of two minimum capacitors
* in series gave 0.1 degree and, over 63 codes of one bank, 3 degrees of range at ff, 85 C.
* vdd is not used.

* bit 0, two capacitors in series
* The switch shorts the lower capacitor, so the step is the pair's series value and the middle
* node has a dc path through the switch.
xc0a_p node_p m0_p cap_cmim w=1.486u l=1.486u
xc0b_p m0_p vss cap_cmim w=1.486u l=1.486u
xs0_p m0_p b0 vss vss sg13_lv_nmos w=0.85u l=0.13u   $ 1.8 kohm against the 8 kohm of the shorted capacitor
xc0a_n node_n m0_n cap_cmim w=1.486u l=1.486u
xc0b_n m0_n vss cap_cmim w=1.486u l=1.486u
xs0_n m0_n b0 vss vss sg13_lv_nmos w=0.85u l=0.13u

* bits 1 to 4
* Bits 1 to 4 sit 5.5 % above binary, so that the carry into bit 4 stays near bit 0's step. At
* 2.5 % above binary, with narrower switches, the first cut's largest carry read 0.29 degree at
* ss_cold against 0.1 for bit 0.
xc1_p node_p d1_p cap_cmim w=1.532u l=1.532u        $ 3.8 fF
xs1_p d1_p b1 vss vss sg13_lv_nmos w=0.68u l=0.13u
xc1_n node_n d1_n cap_cmim w=1.532u l=1.532u
xs1_n d1_n b1 vss vss sg13_lv_nmos w=0.68u l=0.13u
xc2_p node_p d2_p cap_cmim w=2.19u l=2.19u          $ 7.7 fF
xs2_p d2_p b2 vss vss sg13_lv_nmos w=1.19u l=0.13u
xc2_n node_n d2_n cap_cmim w=2.19u l=2.19u
xs2_n d2_n b2 vss vss sg13_lv_nmos w=1.19u l=0.13u
xc3_p node_p d3_p cap_cmim w=3.123u l=3.123u        $ 15.3 fF
xs3_p d3_p b3 vss vss sg13_lv_nmos w=2.04u l=0.13u
xc3_n node_n d3_n cap_cmim w=3.123u l=3.123u
xs3_n d3_n b3 vss vss sg13_lv_nmos w=2.04u l=0.13u
xc4_p node_p d4_p cap_cmim w=4.374u l=4.374u        $ 29.6 fF
xs4_p d4_p b4 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2
xc4_n node_n d4_n cap_cmim w=4.374u l=4.374u
xs4_n d4_n b4 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2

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

.ends phase_bank
