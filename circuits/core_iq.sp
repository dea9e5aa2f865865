.subckt core_iq vdd vss rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed

* rf coupling and gate bias
* The pair's one termination sits at the pins, so each gate takes its bias through a resistor
* far above its own reactance, about 130 ohm at 5.3 GHz, and loses little of the drive to it.
xcc_p rf_p g_p cap_cmim w=36u l=36u           $ 2 pF, 15 ohm at 5.3 GHz
xcc_n rf_n g_n cap_cmim w=36u l=36u
xrg_p g_p vg_gm vss rppd w=0.5u l=9.5u          $ 5 kohm, 11 ns with the coupling capacitor
xrg_n g_n vg_gm vss rppd w=0.5u l=9.5u

* transconductors, sources grounded
xgm_p x_p g_p vss vss sg13_lv_nmos w=96u l=0.13u ng=16   $ 3.2 mA, as in the branch core
xgm_n x_n g_n vss vss sg13_lv_nmos w=96u l=0.13u ng=16

* bleed sources
xbl_p x_p vb_bleed vdd vdd sg13_lv_pmos w=84u l=0.3u ng=12   $ 2.0 mA, as in the branch core
xbl_n x_n vb_bleed vdd vdd sg13_lv_pmos w=84u l=0.3u ng=12

* switching quad
xq1 out_p gate_p x_p vss sg13_lv_nmos w=48u l=0.13u ng=8  $ 1.2 mA pair current, as in the branch core
xq2 out_n gate_n x_p vss sg13_lv_nmos w=48u l=0.13u ng=8
xq3 out_p gate_n x_n vss sg13_lv_nmos w=48u l=0.13u ng=8
xq4 out_n gate_p x_n vss sg13_lv_nmos w=48u l=0.13u ng=8

* loads
xrl_p vdd out_p vss rppd w=4u l=4.6u            $ 310 ohm, as in the branch core
xrl_n vdd out_n vss rppd w=4u l=4.6u

* estimated wiring
* Taken net by net from Magic's extraction of the drawn branch core, so this schematic loads like it.
* Couplings under 0.3 fF and those to vg_gm are folded into the nets' own caps to ground.
* The multi-finger devices here still carry about 9 fF less at node x and 6 fF less at each
* output than the extraction's separate fingers, at all three corners.
cw_g_p g_p vss 22.95f             $ capacitor bottom plate in metal5, gate column and gm gate bus
cw_g_n g_n vss 21.03f             $ capacitor bottom plate in metal5, gate column and gm gate bus
cw_g_pn g_p g_n 9.08f             $ the two gm gate buses side by side below the gm row
cw_g_rf_p g_p rf_p 2.35f          $ gate column against the capacitor's topmetal1 plate
cw_g_rf_n g_n rf_n 2.36f          $ gate column against the capacitor's topmetal1 plate
cw_g_x_p g_p x_p 0.72f            $ gate fingers against the node x straps
cw_g_x_n g_n x_n 0.67f            $ gate fingers against the node x straps
cw_rf_p rf_p vss 4.11f            $ capacitor top plate and its label strap
cw_rf_n rf_n vss 4.10f            $ capacitor top plate and its label strap
cw_rf_pn rf_p rf_n 1.87f          $ the two top plates edge to edge
cw_x_p x_p vss 16.26f             $ metal3 columns from the gm row to the bleed row, metal2 straps
cw_x_n x_n vss 14.89f             $ metal3 columns from the gm row to the bleed row, metal2 straps
cw_x_p_vdd x_p vdd 8.55f          $ bleed drain straps beside the vdd straps and columns
cw_x_n_vdd x_n vdd 9.08f          $ bleed drain straps beside the vdd straps and columns
cw_x_pn x_p x_n 1.96f             $ neighbouring node x columns and straps
cw_x_p_bleed x_p vb_bleed 1.33f   $ bleed drain straps under the bleed gate bus
cw_x_n_bleed x_n vb_bleed 2.40f   $ bleed drain straps under the bleed gate bus
cw_out_p out_p vss 3.02f          $ metal3 column from the quad to the load head
cw_out_n out_n vss 3.02f          $ metal3 column from the quad to the load head
cw_out_p_vdd out_p vdd 1.19f      $ load head beside the vdd rail
cw_out_n_vdd out_n vdd 1.35f      $ load head beside the vdd rail
cw_out_pn out_p out_n 5.43f       $ the two quad drain straps side by side in every row
cw_out_p_x_p out_p x_p 6.72f      $ quad drain straps over node x straps and columns
cw_out_p_x_n out_p x_n 8.19f      $ quad drain straps over node x straps and columns
cw_out_n_x_p out_n x_p 7.85f      $ quad drain straps over node x straps and columns
cw_out_n_x_n out_n x_n 6.72f      $ quad drain straps over node x straps and columns
cw_gate_p gate_p vss 5.14f        $ metal3 lo column and quad gate buses
cw_gate_n gate_n vss 4.45f        $ metal3 lo column and quad gate buses
cw_gate_pn gate_p gate_n 4.55f    $ the two quad gate buses side by side
cw_gate_p_out_p gate_p out_p 0.60f  $ quad gate bus against the drain straps
cw_gate_p_out_n gate_p out_n 2.58f  $ quad gate bus against the drain straps
cw_gate_n_out_p gate_n out_p 2.60f  $ quad gate bus against the drain straps
cw_gate_n_out_n gate_n out_n 0.65f  $ quad gate bus against the drain straps
cw_gate_p_x_p gate_p x_p 0.46f    $ lo column across the node x straps
cw_gate_p_x_n gate_p x_n 0.64f    $ lo column across the node x straps
cw_gate_n_x_p gate_n x_p 0.80f    $ lo column across the node x straps
cw_gate_n_x_n gate_n x_n 0.67f    $ lo column across the node x straps
cw_vg_gm vg_gm vss 4.72f          $ bias strap between the two gate resistors
cw_vb_bleed vb_bleed vdd 11.41f   $ bleed gate bus over the bleed row

.ends core_iq
