taiquad iq: the pair's gain and quadrature error and image rejection, two tones about a 5.25 GHz lo
.include pair.inc

.param arf=4.472m
.param alo=0.4472
.param alo3=0
.param gain_code=0
.param phase_code=0

* two rf tones, the lo plus 50 MHz and the lo minus 100 MHz, each -40 dBm available, 50 ohm a side
vrfa_p src_a_p 0 sin(0 {arf} 5.3g)
vrfb_p src_rf_p src_a_p sin(0 {arf} 5.15g)
vrfa_n src_a_n 0 sin(0 {-arf} 5.3g)
vrfb_n src_rf_n src_a_n sin(0 {-arf} 5.15g)
rs_rf_p src_rf_p rf_p 50
rs_rf_n src_rf_n rf_n 50

* lo source, 0 dBm available, 50 ohm a side, with a third harmonic for the distortion case
vloa_p src_l_p 0 sin(0 {alo} 5.25g)
vlob_p src_lo_p src_l_p sin(0 {alo3} 15.75g)
vloa_n src_l_n 0 sin(0 {-alo} 5.25g)
vlob_n src_lo_n src_l_n sin(0 {-alo3} 15.75g)
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* trim codes in sign-magnitude, the gain sign in bit 4 and the phase sign in bit 5
vgain0 gain_trim0 0 {vdd * (floor(gain_code / 1) - 2 * floor(gain_code / 2))}
vgain1 gain_trim1 0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vgain2 gain_trim2 0 {vdd * (floor(gain_code / 4) - 2 * floor(gain_code / 8))}
vgain3 gain_trim3 0 {vdd * (floor(gain_code / 8) - 2 * floor(gain_code / 16))}
vgain4 gain_trim4 0 {vdd * (floor(gain_code / 16) - 2 * floor(gain_code / 32))}
vphase0 phase_trim0 0 {vdd * (floor(phase_code / 1) - 2 * floor(phase_code / 2))}
vphase1 phase_trim1 0 {vdd * (floor(phase_code / 2) - 2 * floor(phase_code / 4))}
vphase2 phase_trim2 0 {vdd * (floor(phase_code / 4) - 2 * floor(phase_code / 8))}
vphase3 phase_trim3 0 {vdd * (floor(phase_code / 8) - 2 * floor(phase_code / 16))}
vphase4 phase_trim4 0 {vdd * (floor(phase_code / 16) - 2 * floor(phase_code / 32))}
vphase5 phase_trim5 0 {vdd * (floor(phase_code / 32) - 2 * floor(phase_code / 64))}

* reception, offset trim at mid-scale, comparators idle
vctl_on ctl_hi 0 {vdd}
vctl_off ctl_lo 0 0
xdut vdd 0 ibias rf_p rf_n lo_p lo_n outi_p outi_n outq_p outq_n
+ ctl_hi ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision_i
+ ctl_hi ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision_q
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ phase_trim0 phase_trim1 phase_trim2 phase_trim3 phase_trim4 phase_trim5
+ taiquad_iq

* the branch macro beside the pair on a supply of its own, fed alike, for its gain
.include macro_beside.inc

* Steps of at most 3, 4, 6, 8 and 10 ps read the output quadrature error as -0.550, -0.552,
* -0.584, -0.667 and -0.828 degree and the gain error as -0.246, -0.240, -0.224, -0.201 and
* -0.173 dB on a first cut of the lo path, so 6 ps leaves 0.035 degree and 0.02 dB against 3 ps
* for 0.8 of the cpu of 4 ps.
* The figures are read over 10 to 30 ns. Read over 10 to 30, 20 to 40 and 30 to 50 ns of 50 ns
* runs at the three corners and one sample, the gain error moved by at most 0.015 dB and the phase
* error by 0.06 degree, with no trend from the first window to the last.
.option method=gear reltol=1e-3
.save v(rf_p) v(rf_n) v(src_rf_p) v(src_rf_n) v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd)
.save v(lo_p) v(lo_n) v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
.save v(xdut.xi.lim_p) v(xdut.xi.lim_n) v(xdut.xq.lim_p) v(xdut.xq.lim_n)
.save v(xdut.xi.xlo.in_p) v(xdut.xi.xlo.in_n) v(xdut.xq.xlo.in_p) v(xdut.xq.xlo.in_n)
.save v(xdut.xi.gate_p) v(xdut.xi.gate_n) v(xdut.xq.gate_p) v(xdut.xq.gate_n)
.save v(rfb_p) v(rfb_n) v(srcb_rf_p) v(srcb_rf_n) v(outb_p) v(outb_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

tran 2p 30n 0 6p
meas tran idd_a avg i(vdd) from=10n to=30n
let idd_ma = -1000 * idd_a
echo "idd_ma = $&idd_ma"
wrdata iq.txt v(rf_p) v(rf_n) v(src_rf_p) v(src_rf_n) v(outi_p) v(outi_n) v(outq_p) v(outq_n)
+ v(lo_p) v(lo_n) v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
+ v(xdut.xi.lim_p) v(xdut.xi.lim_n) v(xdut.xq.lim_p) v(xdut.xq.lim_n)
+ v(xdut.xi.xlo.in_p) v(xdut.xi.xlo.in_n) v(xdut.xq.xlo.in_p) v(xdut.xq.xlo.in_n)
+ v(xdut.xi.gate_p) v(xdut.xi.gate_n) v(xdut.xq.gate_p) v(xdut.xq.gate_n)
+ v(rfb_p) v(rfb_n) v(srcb_rf_p) v(srcb_rf_n) v(outb_p) v(outb_n)
.endc
.end
