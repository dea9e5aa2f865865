.subckt polyphase vss lo_p lo_n i_p i_n q_p q_n
.ends polyphase
