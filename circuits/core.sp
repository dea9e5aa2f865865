.subckt core vdd vss rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed

* rf coupling and termination
xcc_p rf_p g_p cap_cmim w=36u l=36u           $ 2 pF, 15 ohm at 5.3 GHz against the 50 ohm termination
xcc_n rf_n g_n cap_cmim w=36u l=36u
xrt_p g_p vg_gm vss rppd w=4u l=0.5u           $ 50 ohm to vg_gm with the heads, termination and gate bias in one
xrt_n g_n vg_gm vss rppd w=4u l=0.5u

* transconductors, sources grounded
xgm_p x_p g_p vss vss sg13_lv_nmos w=96u l=0.13u ng=16   $ 3.2 mA, more gm at the same quad current; 6 um fingers, about 7 ohm of gate poly a side
xgm_n x_n g_n vss vss sg13_lv_nmos w=96u l=0.13u ng=16

* bleed sources
xbl_p x_p vb_bleed vdd vdd sg13_lv_pmos w=84u l=0.3u ng=12   $ 2.0 mA, 62 % of the gm current; 0.3 um keeps node x small
xbl_n x_n vb_bleed vdd vdd sg13_lv_pmos w=84u l=0.3u ng=12

* switching quad
xq1 out_p gate_p x_p vss sg13_lv_nmos w=48u l=0.13u ng=8  $ 1.2 mA pair current; wide for gm against node x, sharp handover at 0.45 V diff peak
xq2 out_n gate_n x_p vss sg13_lv_nmos w=48u l=0.13u ng=8
xq3 out_p gate_n x_n vss sg13_lv_nmos w=48u l=0.13u ng=8
xq4 out_n gate_p x_n vss sg13_lv_nmos w=48u l=0.13u ng=8

* loads
xrl_p vdd out_p vss rppd w=4u l=4.6u            $ 310 ohm, 0.37 V drop at 1.2 mA
xrl_n vdd out_n vss rppd w=4u l=4.6u

.ends core
