* baseband stage: the next stage's input, 1 pF on each output and 10 kohm across them
xcl_p out_p 0 cap_cmim w=25.8u l=25.8u
xcl_n out_n 0 cap_cmim w=25.8u l=25.8u
xrbb out_p out_n 0 rppd w=0.5u l=19.2u
