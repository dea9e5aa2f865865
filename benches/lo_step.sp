taiquad lo_step: the phase and swing step of the pair's phase trim, for the trim bench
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

foreach c 0 31 63
  alterparam code=$c
  reset
  tran $&step $&stop $&settle $&step
  linearize

  * fundamental of each differential voltage, a peak phasor over the 10 periods
  let wt = 2 * pi * flo * (time - time[0])
  let cw = cos(wt[0,last])
  let sw = sin(wt[0,last])
  let d_gate_i = v(gate_i_p) - v(gate_i_n)
  let d_gate_q = v(gate_q_p) - v(gate_q_n)
  foreach net gate_i gate_q
    let z_{$net} = 2 * mean(d_{$net}[0,last] * cw) - j(2 * mean(d_{$net}[0,last] * sw))
  end

  * quadrature error, q's phase less i's less 90 degrees
  let error = 180 / pi * ph(z_gate_q / z_gate_i) - 90
  let gate_i_v = mag(z_gate_i)
  set error_$c = "$&error"
  set gate_i_$c = "$&gate_i_v"
end

* the mean phase step over the signed range, -31 (code 31) to +31 (code 63), and the swing step
* of the delayed branch
let trim_step = ($error_63 - $error_31) / 62
let swing_step = 20 * log10($gate_i_63 / $gate_i_0) / 31
echo "phase_step_deg = $&trim_step"
echo "swing_step_db = $&swing_step"
.endc
.end
