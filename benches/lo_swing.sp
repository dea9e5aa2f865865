taiquad lo_swing: lo swing at the quad gates in reception, 0 dBm lo
.include macro.inc

.param alo=0.4472

* rf source at zero, 50 ohm a side
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50

* lo source, 0 dBm available, 50 ohm a side
vlo_p src_lo_p 0 sin(0 {alo} 5.295g)
vlo_n src_lo_n 0 sin(0 {-alo} 5.295g)
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* reception, mid-scale code, comparator idle
vctl_on ctl_hi 0 {vdd}
vctl_off ctl_lo 0 0
xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ ctl_hi ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision taiquad

.option method=gear reltol=1e-4
.save v(xdut.gate_p) v(xdut.gate_n)

.control
set num_threads=1
tran 2p 15n 0 4p

* the last 5 ns, after the coupling capacitors have settled
let gate_diff = v(xdut.gate_p) - v(xdut.gate_n)
let gate_sum = v(xdut.gate_p) + v(xdut.gate_n)
meas tran diff_max max gate_diff from=10n to=15n
meas tran diff_min min gate_diff from=10n to=15n
meas tran sum_avg avg gate_sum from=10n to=15n
meas tran gate_max max v(xdut.gate_p) from=10n to=15n
meas tran gate_min min v(xdut.gate_p) from=10n to=15n

let lo_peak_v = (diff_max - diff_min) / 2
let lo_cm_v = sum_avg / 2
let gate_max_v = gate_max
let gate_min_v = gate_min
echo "lo_peak_v = $&lo_peak_v"
echo "lo_cm_v = $&lo_cm_v"
echo "gate_max_v = $&gate_max_v"
echo "gate_min_v = $&gate_min_v"
.endc
.end
