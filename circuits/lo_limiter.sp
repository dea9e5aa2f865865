.subckt lo_limiter vdd vss in_p in_n out_p out_n vb_lo vb_tail

* input coupling and bias
xci_p in_p g_p cap_cmim w=20u l=20u           $ 0.6 pF, passes 90 % of the network output to the gate
xci_n in_n g_n cap_cmim w=20u l=20u
xrb_p g_p vb_lo vss rppd w=0.5u l=9u           $ 5 kohm, light against the network's 70 ohm
xrb_n g_n vb_lo vss rppd w=0.5u l=9u

* cml pair and loads
* The lo buffer's input capacitance holds the gain near 2 at 5.25 GHz whatever the load, so the
* stage limits softly. Wider pairs and larger loads gave no more swing at the quad gates at ff,
* 85 C, 1.08 V.
xpair_p out_n g_p tail vss sg13_lv_nmos w=32u l=0.13u ng=8   $ 48 um gave the same swing with more load on the network
xpair_n out_p g_n tail vss sg13_lv_nmos w=32u l=0.13u ng=8
xrl_p vdd out_p vss rppd w=4u l=5.5u           $ 375 ohm, the most swing at ff, 85 C, 1.08 V
xrl_n vdd out_n vss rppd w=4u l=5.5u

* tail
xtail tail vb_tail vss vss sg13_lv_nmos w=104u l=0.5u ng=26   $ 52 units of the bias block's tail diode, 2.6 mA at tt
xc_tail vb_tail vss cap_cmim w=20u l=20u       $ 0.6 pF, local ac ground for the tail gate

* estimated wiring
* The ports are loaded in the top netlist, where their wires leave the block.
cw_g_p g_p vss 1.4f          $ 15 um of metal2
cw_g_n g_n vss 1.4f          $ 15 um of metal2
cw_tail tail vss 3.7f        $ 40 um of metal2 along the pair sources and the tail

.ends lo_limiter
