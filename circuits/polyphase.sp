.subckt polyphase vss lo_p lo_n i_p i_n q_p q_n

* Mismatch. For equal loads Q/I is exactly j omega R C, and near omega R C = 1 the phase moves by
* half the relative RC error of one arm. The differential output averages the p and n arms, so
* the quadrature error sigma is half the relative sigma of one arm's RC in radians. The kit draws
* 0.32 % sigma on this 12 um2 resistor and 0.07 % on the capacitor, 0.33 % on RC, which gives
* 0.095 degree against the 0.3 degree budget.

* Drawing. Every capacitor has its top plate (PLUS) on an output. The shunt capacitors put their
* bottom plate on vss and the series ones on the driven pin, so the bottom-plate parasitic never
* loads an output and the I and Q outputs stay equally loaded.

* i arms, series r and shunt c
xr_ip lo_p i_p vss rppd w=6u l=2.05u          $ 100 ohm with its heads; 6 um wide for mismatch
xr_in lo_n i_n vss rppd w=6u l=2.05u
xc_ip i_p vss cap_cmim w=14.13u l=14.13u      $ 302 fF, omega R C = 1 at 5.26 GHz
xc_in i_n vss cap_cmim w=14.13u l=14.13u

* q arms, series c and shunt r
xc_qp q_p lo_p cap_cmim w=14.13u l=14.13u
xc_qn q_n lo_n cap_cmim w=14.13u l=14.13u
xr_qp q_p vss vss rppd w=6u l=2.05u
xr_qn q_n vss vss rppd w=6u l=2.05u

.ends polyphase
