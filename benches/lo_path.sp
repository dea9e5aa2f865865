taiquad lo_path: the pair's lo path from the pins to the quad gates, swing, quadrature and phase trim
.include lo_path.inc

.control
set num_threads=1

* One lo period in 32 steps, 10 periods to settle and 10 to read. Against 64 steps a period and
* 15 periods of settling this moved the quadrature error by at most 0.11 degree (ff_hot), the mean
* phase step by 1 % and the largest by 0.01 degree at the three corners, for half the cpu.
let period = 1 / flo
let step = period / 32
let settle = 10 * period
let stop = 20 * period
let last = 319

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
