.subckt phase_bank vdd vss node_p node_n b0 b1 b2 b3 b4 b5
.ends phase_bank
