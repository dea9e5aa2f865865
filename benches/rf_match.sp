taiquad_iq rf_match: return loss of the pair's rf feed at 5.3 GHz, and the gm gate drive against a branch core
.include ../circuits/bias.sp
.include ../circuits/core_iq.sp
.include ../circuits/core.sp
.include ../circuits/splitter.sp

.param vlo=0.45

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 50u
xsplit vdd 0 ibias feed_i feed_q splitter
vmeter_i feed_i ibias_i 0
vmeter_q feed_q ibias_q 0
xbias_i vdd 0 ibias_i vg_i vbl_i vq_i vlo_i vt_i vd_i bias
xbias_q vdd 0 ibias_q vg_q vbl_q vq_q vlo_q vt_q vd_q bias

* rf source, 50 ohm a side, and the pair's one termination at the pins
vrf_p src_p 0 dc 0 ac 1
vrf_n src_n 0 dc 0 ac 1 180
rs_p src_p rf_p 50
rs_n src_n rf_n 50
xrt_p rf_p 0 0 rppd w=4u l=0.5u
xrt_n rf_n 0 0 rppd w=4u l=0.5u
cw_rf_p rf_p 0 2.6f       $ two runs of 10 um of topmetal1, 2 um wide, from the pins to the cores
cw_rf_n rf_n 0 2.6f

* lo held at its crest in both branches
eq_i_p lift_i_p 0 vq_i 0 1
eq_i_n lift_i_n 0 vq_i 0 1
vlo_i_p gate_i_p lift_i_p {vlo / 2}
vlo_i_n gate_i_n lift_i_n {-vlo / 2}
eq_q_p lift_q_p 0 vq_q 0 1
eq_q_n lift_q_n 0 vq_q 0 1
vlo_q_p gate_q_p lift_q_p {vlo / 2}
vlo_q_n gate_q_n lift_q_n {-vlo / 2}

xcore_i vdd 0 rf_p rf_n gate_i_p gate_i_n out_i_p out_i_n vg_i vbl_i core_iq
xcore_q vdd 0 rf_p rf_n gate_q_p gate_q_n out_q_p out_q_n vg_q vbl_q core_iq

* branch core alone, its own termination, from a copy of the source
iref_b vdd ibias_b 50u
xbias_b vdd 0 ibias_b vg_b vbl_b vq_b vlo_b vt_b vd_b bias
vrf_b_p src_b_p 0 dc 0 ac 1
vrf_b_n src_b_n 0 dc 0 ac 1 180
rs_b_p src_b_p rf_b_p 50
rs_b_n src_b_n rf_b_n 50
cw_rf_b_p rf_b_p 0 1.3f   $ the branch's own pin wiring
cw_rf_b_n rf_b_n 0 1.3f
eq_b_p lift_b_p 0 vq_b 0 1
eq_b_n lift_b_n 0 vq_b 0 1
vlo_b_p gate_b_p lift_b_p {vlo / 2}
vlo_b_n gate_b_n lift_b_n {-vlo / 2}
xcore_b vdd 0 rf_b_p rf_b_n gate_b_p gate_b_n out_b_p out_b_n vg_b vbl_b core

.control
set num_threads=1

* splitter outputs into the two bias blocks
op
let splitter_i_ua = 1e6 * i(vmeter_i)
let splitter_q_ua = 1e6 * i(vmeter_q)
echo "splitter_i_ua = $&splitter_i_ua"
echo "splitter_q_ua = $&splitter_q_ua"

ac lin 1 5.3g 5.3g

* a 2 V differential source into 100 ohm, so the pins' differential voltage less 1 is the reflection
let reflection = v(rf_p) - v(rf_n) - 1
let return_loss_db = -20 * log10(mag(reflection))
let reflection_b = v(rf_b_p) - v(rf_b_n) - 1
let return_loss_branch_db = -20 * log10(mag(reflection_b))
let gate_i = mag(v(xcore_i.g_p) - v(xcore_i.g_n))
let gate_b = mag(v(xcore_b.g_p) - v(xcore_b.g_n))
let gate_drive_db = 20 * log10(gate_i / gate_b)
echo "return_loss_db = $&return_loss_db"
echo "return_loss_branch_db = $&return_loss_branch_db"
echo "gate_drive_db = $&gate_drive_db"
.endc
.end
