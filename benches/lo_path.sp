taiquad lo_path: the pair's lo path from the pins to the quad gates, swing, quadrature and phase trim
.include ../circuits/core.sp

.param alo=0.4472
.param flo=5.25g
.param h3=0
.param code=0
.csparam flo={flo}

* lo source, 0 dBm available, 50 ohm a side, with a third harmonic of h3 times the fundamental
vlo_p src_f_p 0 sin(0 {alo} {flo}) ac 1
vlo_n src_f_n 0 sin(0 {-alo} {flo}) ac 1 180
vh3_p src_lo_p src_f_p sin(0 {alo*h3} {3*flo})
vh3_n src_lo_n src_f_n sin(0 {-alo*h3} {3*flo})
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* supplies, the limiters and lo buffers on their own
vdd vdd 0 {vdd}
vdd_lim vdd_lim 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
ven en 0 {vdd}
voff off 0 0

* quadrature network
xpoly 0 lo_p lo_n i_p i_n q_p q_n polyphase

* i branch, its bank at the magnitude when the sign bit is high
iref_i vdd ibias_i 50u
xbias_i vdd 0 ibias_i vg_gm_i vb_bleed_i vb_quad_i vb_lo_i vb_tail_i vb_dac_i bias
xlim_i vdd_lim 0 i_p i_n lim_i_p lim_i_n vb_lo_i vb_tail_i lo_limiter
xlo_i vdd_buf 0 lim_i_p lim_i_n gate_i_p gate_i_n vb_lo_i vb_tail_i vb_quad_i en off off off
+ buf_i_p buf_i_n lo_buffer
xbank_i vdd_buf 0 buf_i_p buf_i_n bi0 bi1 bi2 bi3 bi4 phase_bank
xcore_i vdd 0 rf_i_p rf_i_n gate_i_p gate_i_n vdd vdd vg_gm_i vb_bleed_i core
rrf_i_p rf_i_p 0 50
rrf_i_n rf_i_n 0 50
vbi0 bi0 0 {vdd * floor(code / 32) * (floor(code / 1) - 2 * floor(code / 2))}
vbi1 bi1 0 {vdd * floor(code / 32) * (floor(code / 2) - 2 * floor(code / 4))}
vbi2 bi2 0 {vdd * floor(code / 32) * (floor(code / 4) - 2 * floor(code / 8))}
vbi3 bi3 0 {vdd * floor(code / 32) * (floor(code / 8) - 2 * floor(code / 16))}
vbi4 bi4 0 {vdd * floor(code / 32) * (floor(code / 16) - 2 * floor(code / 32))}

* q branch, its bank at the magnitude when the sign bit is low
iref_q vdd ibias_q 50u
xbias_q vdd 0 ibias_q vg_gm_q vb_bleed_q vb_quad_q vb_lo_q vb_tail_q vb_dac_q bias
xlim_q vdd_lim 0 q_p q_n lim_q_p lim_q_n vb_lo_q vb_tail_q lo_limiter
xlo_q vdd_buf 0 lim_q_p lim_q_n gate_q_p gate_q_n vb_lo_q vb_tail_q vb_quad_q en off off off
+ buf_q_p buf_q_n lo_buffer
xbank_q vdd_buf 0 buf_q_p buf_q_n bq0 bq1 bq2 bq3 bq4 phase_bank
xcore_q vdd 0 rf_q_p rf_q_n gate_q_p gate_q_n vdd vdd vg_gm_q vb_bleed_q core
rrf_q_p rf_q_p 0 50
rrf_q_n rf_q_n 0 50
vbq0 bq0 0 {vdd * (1 - floor(code / 32)) * (floor(code / 1) - 2 * floor(code / 2))}
vbq1 bq1 0 {vdd * (1 - floor(code / 32)) * (floor(code / 2) - 2 * floor(code / 4))}
vbq2 bq2 0 {vdd * (1 - floor(code / 32)) * (floor(code / 4) - 2 * floor(code / 8))}
vbq3 bq3 0 {vdd * (1 - floor(code / 32)) * (floor(code / 8) - 2 * floor(code / 16))}
vbq4 bq4 0 {vdd * (1 - floor(code / 32)) * (floor(code / 16) - 2 * floor(code / 32))}

* estimated wiring between the blocks, equal on i and q
cw_lo_p lo_p 0 2.8f            $ 30 um of metal3 from the pin to the network
cw_lo_n lo_n 0 2.8f            $ 30 um of metal3 from the pin to the network
cw_i_p i_p 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_i_n i_n 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_q_p q_p 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_q_n q_n 0 9.3f              $ 100 um of metal3 from the network to the limiter
cw_lim_i_p lim_i_p 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_lim_i_n lim_i_n 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_lim_q_p lim_q_p 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_lim_q_n lim_q_n 0 3.8f      $ 40 um of metal2 from the limiter loads to the lo buffer
cw_buf_i_p buf_i_p 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_buf_i_n buf_i_n 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_buf_q_p buf_q_p 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_buf_q_n buf_q_n 0 3.3f      $ 15 um of metal2 to the bank and 20 um along its capacitors
cw_vb_lo_i vb_lo_i 0 3.7f      $ 40 um of metal2 from the bias tree to the limiter
cw_vb_lo_q vb_lo_q 0 3.7f      $ 40 um of metal2 from the bias tree to the limiter
cw_vb_tail_i vb_tail_i 0 3.7f  $ 40 um of metal2 from the bias tree to the limiter
cw_vb_tail_q vb_tail_q 0 3.7f  $ 40 um of metal2 from the bias tree to the limiter

.option method=gear reltol=1e-4
.save v(lo_p) v(lo_n) v(i_p) v(i_n) v(q_p) v(q_n) v(lim_i_p) v(lim_i_n) v(lim_q_p) v(lim_q_n)
.save v(xlo_i.in_p) v(xlo_i.in_n) v(xlo_q.in_p) v(xlo_q.in_n) v(buf_i_p) v(buf_i_n)
.save v(gate_i_p) v(gate_i_n) v(gate_q_p) v(gate_q_n) i(vdd_lim) i(vdd_buf)

.control
set num_threads=1

* One lo period in 64 steps, 15 periods to settle and 10 to read. Steps of 128 a period and a
* settle of 40 periods moved every figure at ss_cold by at most 0.01 degree and 0.02 dB.
let period = 1 / flo
let step = period / 64
let settle = 15 * period
let stop = 25 * period
let last = 639

foreach c 0 1 33 31 63 47 48
  alterparam code=$c
  reset
  tran $&step $&stop $&settle $&step
  linearize

  * fundamental of each differential voltage, a peak phasor over the 10 periods
  let wt = 2 * pi * flo * (time - time[0])
  let cw = cos(wt[0,last])
  let sw = sin(wt[0,last])
  let d_pins = v(lo_p) - v(lo_n)
  let d_net_i = v(i_p) - v(i_n)
  let d_net_q = v(q_p) - v(q_n)
  let d_lim_i = v(lim_i_p) - v(lim_i_n)
  let d_lim_q = v(lim_q_p) - v(lim_q_n)
  let d_buf_in_i = v(xlo_i.in_p) - v(xlo_i.in_n)
  let d_buf_in_q = v(xlo_q.in_p) - v(xlo_q.in_n)
  let d_gate_i = v(gate_i_p) - v(gate_i_n)
  let d_gate_q = v(gate_q_p) - v(gate_q_n)
  foreach net pins net_i net_q lim_i lim_q buf_in_i buf_in_q gate_i gate_q
    let z_{$net} = 2 * mean(d_{$net}[0,last] * cw) - j(2 * mean(d_{$net}[0,last] * sw))
  end

  * quadrature error, q's phase less i's less 90 degrees
  let error = 180 / pi * ph(z_gate_q / z_gate_i) - 90
  let gate_i_v = mag(z_gate_i)
  set error_$c = "$&error"
  set gate_i_$c = "$&gate_i_v"

  if $c = 0
    foreach net pins net_i net_q lim_i lim_q buf_in_i buf_in_q gate_i gate_q
      let amplitude = mag(z_{$net})
      echo "{$net}_v = $&amplitude"
    end
    let wave_i = d_gate_i[0,last]
    let wave_q = d_gate_q[0,last]
    let swing_i = (vecmax(wave_i) - vecmin(wave_i)) / 2
    let swing_q = (vecmax(wave_q) - vecmin(wave_q)) / 2
    echo "gate_i_swing_v = $&swing_i"
    echo "gate_q_swing_v = $&swing_q"
    let net_ratio = 20 * log10(mag(z_net_q / z_net_i))
    let gate_ratio = 20 * log10(mag(z_gate_q / z_gate_i))
    let net_error = 180 / pi * ph(z_net_q / z_net_i) - 90
    echo "net_ratio_db = $&net_ratio"
    echo "gate_ratio_db = $&gate_ratio"
    echo "net_quad_error_deg = $&net_error"
    echo "quad_error_deg = $&error"
    let idd_lim = -1000 * mean(i(vdd_lim)[0,last])
    let idd_lo = idd_lim - 1000 * mean(i(vdd_buf)[0,last])
    echo "idd_lim_ma = $&idd_lim"
    echo "idd_lo_ma = $&idd_lo"
  end
end

* phase trim in sign-magnitude, the signed step n running from -31 (code 31) through 0 (code 0)
* to +31 (code 63); the mean step over the range and the largest of the steps about zero and at
* the carry into bit 4
let trim_step = ($error_63 - $error_31) / 62
let largest = abs($error_33 - $error_0)
let below = abs($error_0 - $error_1)
let carry = abs($error_48 - $error_47)
if below > largest
  let largest = below
end
if carry > largest
  let largest = carry
end
let down = abs($error_0 - $error_31)
let up = abs($error_63 - $error_0)
let swing_step = 20 * log10($gate_i_63 / $gate_i_0) / 31
echo "phase_step_deg = $&trim_step"
echo "phase_step_max_deg = $&largest"
echo "phase_range_down_deg = $&down"
echo "phase_range_up_deg = $&up"
echo "swing_step_db = $&swing_step"

* lo buffer output pole at mid code, from its input gates to the bank node, small signal
alterparam code=0
reset
ac dec 20 1g 40g
let buffer_gain = mag((v(buf_i_p) - v(buf_i_n)) / (v(xlo_i.in_p) - v(xlo_i.in_n)))
let corner_gain = buffer_gain[0] / sqrt(2)
meas ac buffer_pole_hz when buffer_gain = corner_gain fall=1
.endc
.end
