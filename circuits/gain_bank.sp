.subckt gain_bank vdd vss out_p out_n b0 b1 b2 b3
.ends gain_bank
