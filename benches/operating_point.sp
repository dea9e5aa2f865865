taiquad operating_point: gm, quad and node x with the lo still and running, schematic core
.include macro.inc

.param alo=0.4472

* rf at zero, lo 0 dBm available, 50 ohm a side
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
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
.save v(xdut.gate_p) v(xdut.gate_n) v(xdut.xcore.x_p) v(xdut.xbias.y) v(xdut.vb_quad) v(xdut.vg_gm)
.save @n.xdut.xcore.xq1.nsg13_lv_nmos[ids] @n.xdut.xcore.xq2.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xgm_p.nsg13_lv_nmos[ids] @n.xdut.xlo.xtail.nsg13_lv_nmos[ids]

.control
set num_threads=1

* lo source at its zero crossing, which holds the quad balanced
op
let node_x_still_v = v(xdut.xcore.x_p)
let replica_drain_v = v(xdut.xbias.y)
let gm_vdsat_v = @n.xdut.xcore.xgm_p.nsg13_lv_nmos[vdss]
let quad_pair_still_ma = 1000 * (@n.xdut.xcore.xq1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xq2.nsg13_lv_nmos[ids])
let gm_still_ma = 1000 * @n.xdut.xcore.xgm_p.nsg13_lv_nmos[ids]
echo "node_x_still_v = $&node_x_still_v"
echo "replica_drain_v = $&replica_drain_v"
echo "gm_vdsat_v = $&gm_vdsat_v"
echo "quad_pair_still_ma = $&quad_pair_still_ma"
echo "gm_still_ma = $&gm_still_ma"
set vdsat = "$&gm_vdsat_v"

* lo running, the last 5 ns after the coupling capacitors have settled
tran 2p 15n 0 4p
let gate_diff = v(xdut.gate_p) - v(xdut.gate_n)
let quad_pair = @n.xdut.xcore.xq1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xq2.nsg13_lv_nmos[ids]
meas tran gate_hi max gate_diff from=10n to=15n
meas tran gate_lo min gate_diff from=10n to=15n
meas tran x_avg avg v(xdut.xcore.x_p) from=10n to=15n
meas tran x_min min v(xdut.xcore.x_p) from=10n to=15n
meas tran quad_avg avg quad_pair from=10n to=15n
meas tran gm_avg avg @n.xdut.xcore.xgm_p.nsg13_lv_nmos[ids] from=10n to=15n
meas tran tail_avg avg @n.xdut.xlo.xtail.nsg13_lv_nmos[ids] from=10n to=15n
let lo_peak_v = (gate_hi - gate_lo) / 2
let node_x_running_v = x_avg
let quad_pair_running_ma = 1000 * quad_avg
let gm_running_ma = 1000 * gm_avg
let lo_tail_ma = 1000 * tail_avg
let gm_margin_mv = 1000 * (x_min - $vdsat)
echo "lo_peak_v = $&lo_peak_v"
echo "node_x_running_v = $&node_x_running_v"
echo "quad_pair_running_ma = $&quad_pair_running_ma"
echo "gm_running_ma = $&gm_running_ma"
echo "lo_tail_ma = $&lo_tail_ma"
echo "gm_margin_mv = $&gm_margin_mv"
.endc
.end
