.subckt core_iq vdd vss rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed
.ends core_iq
