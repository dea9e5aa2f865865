.subckt polyphase vss lo_p lo_n i_p i_n q_p q_n

* Mismatch. For equal loads Q/I is exactly j omega R C, and near omega R C = 1 the phase moves by
* half the relative RC error of each arm. The differential output averages the p and n arms, so
* the quadrature error sigma is half the relative sigma of one RC product. The kit gives rppd
* 1.5 %/sqrt(W L) on sheet resistance and 0.01 um on each of W and L, and cap_cmim 1 %/sqrt(area),
* with lengths in um. Here that is 0.43, 0.12 and 0.20 % on R and 0.07 % on C, 0.49 % on RC, so
* 0.14 degree sigma, under half the 0.3 degree budget, for a resistor of 12 um2.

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
