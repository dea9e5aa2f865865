.subckt polyphase vss lo_p lo_n i_p i_n q_p q_n

* Mismatch. For equal loads Q/I is exactly j omega R C, and near omega R C = 1 the phase moves by
* half the relative RC error of each arm. The differential output averages the p and n arms, so
* the quadrature error sigma is half the relative sigma of one RC product. At 100 ohm and 300 fF,
* 20 samples of the kit at tt gave 0.32 % sigma on R and 0.07 % on C, 0.095 degree of error. At
* 200 ohm and 150 fF the lo_path bench read 0.105 degree sigma at the network over 12 samples at tt.

* Impedance. At 100 ohm and 300 fF the network and the limiter inputs held the pins to 0.56 V
* differential peak from 0 dBm; at 200 ohm and 150 fF they reach 0.70 V, which lifts the limiter
* input by 0.8 dB and the quad gate swing by 0.25 dB at ff, 85 C.

* Drawing. Every capacitor has its top plate (PLUS) on an output. The shunt capacitors put their
* bottom plate on vss and the series ones on the driven pin, so the bottom-plate parasitic never
* loads an output and the I and Q outputs stay equally loaded.

* i arms, series r and shunt c
xr_ip lo_p i_p vss rppd w=6u l=4.35u          $ 200 ohm with its heads; 6 um wide for mismatch
xr_in lo_n i_n vss rppd w=6u l=4.35u
xc_ip i_p vss cap_cmim w=10u l=10u            $ 151 fF, omega R C = 1 near 5.26 GHz
xc_in i_n vss cap_cmim w=10u l=10u

* q arms, series c and shunt r
xc_qp q_p lo_p cap_cmim w=10u l=10u
xc_qn q_n lo_n cap_cmim w=10u l=10u
xr_qp q_p vss vss rppd w=6u l=4.35u
xr_qn q_n vss vss rppd w=6u l=4.35u

.ends polyphase
