.subckt splitter vdd vss ibias ibias_i ibias_q
.ends splitter
