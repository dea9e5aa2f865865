.subckt lo_limiter vdd vss in_p in_n out_p out_n vb_lo vb_tail
.ends lo_limiter
