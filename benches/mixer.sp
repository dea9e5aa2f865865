taiquad mixer: conversion gain and compression, 5.3 GHz rf against a 5.295 GHz lo
.include macro.inc

.param arf=4.472m
.param alo=0.4472
.param flo=5.295g

* rf source, 50 ohm a side
vrf_p src_rf_p 0 sin(0 {arf} 5.3g)
vrf_n src_rf_n 0 sin(0 {-arf} 5.3g)
rs_rf_p src_rf_p rf_p 50
rs_rf_n src_rf_n rf_n 50

* lo source, 0 dBm available, 50 ohm a side
vlo_p src_lo_p 0 sin(0 {alo} {flo})
vlo_n src_lo_n 0 sin(0 {-alo} {flo})
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* reception, mid-scale code, comparator idle
vctl_on ctl_hi 0 {vdd}
vctl_off ctl_lo 0 0
xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ ctl_hi ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision taiquad

* load replicas at the output levels, as meters of the load current, on a supply of their own so
* that idd stays the macro's; the core is extracted, so its devices cannot be probed by name
vmeter vdd_meter 0 {vdd}
eload_p copy_p 0 out_p 0 1
eload_n copy_n 0 out_n 0 1
xrep_p vdd_meter meter_p 0 rppd w=4u l=4.6u
xrep_n vdd_meter meter_n 0 rppd w=4u l=4.6u
vrep_p meter_p copy_p 0
vrep_n meter_n copy_n 0

* reltol=1e-3 gave the gain and gain change of reltol=1e-4 within 0.003 dB at tt, for 14 % less cpu.
* Steps of at most 4, 6 and 8 ps (47, 31 and 24 a lo period) gave 9.646, 9.633 and 9.609 dB of gain and
* 0.273, 0.272 and 0.267 dB of gain change at tt on the drawn core of revision b774eeb, falling with
* the square of the step, so 6 ps reads about 0.03 dB below a step of zero, for 30 % less cpu than 4 ps.
.option method=gear reltol=1e-3
.save v(rf_p) v(rf_n) v(out_p) v(out_n) i(vdd) v(xdut.xcore.x_p) v(xdut.xcore.x_n) i(vrep_p) i(vrep_n)
.save v(xdut.gate_p) v(xdut.gate_n) @n.xdut.xbias.xgmrep1.nsg13_lv_nmos[vdss]
.save @n.xdut.xdac.xs0.nsg13_lv_pmos[ids] @n.xdut.xdac.xs1.nsg13_lv_pmos[ids] @n.xdut.xdac.xs2.nsg13_lv_pmos[ids]
.save @n.xdut.xdac.xs3.nsg13_lv_pmos[ids] @n.xdut.xdac.xs4.nsg13_lv_pmos[ids] @n.xdut.xdac.xs5.nsg13_lv_pmos[ids]
.save @n.xdut.xdac.xsh.nsg13_lv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

tran 2p 210n 0 6p
let iload = (i(vrep_p) + i(vrep_n)) / 2
meas tran idd_a avg i(vdd) from=10n to=210n
meas tran iload_a avg iload from=10n to=210n
let out_sum = v(out_p) + v(out_n)
meas tran cm_a avg out_sum from=10n to=210n
meas tran x_a avg v(xdut.xcore.x_p) from=10n to=210n
let idd_ma = -1000 * idd_a
let load_ma = 1000 * iload_a
echo "idd_ma = $&idd_ma"
echo "load_ma = $&load_ma"
let out_cm_v = cm_a / 2
let node_x_v = x_a
echo "out_cm_v = $&out_cm_v"
echo "node_x_v = $&node_x_v"

* quad pair current, one load's current plus half the dac's, which enters the outputs
let dac_a = @n.xdut.xdac.xs0.nsg13_lv_pmos[ids] + @n.xdut.xdac.xs1.nsg13_lv_pmos[ids]
let dac_b = @n.xdut.xdac.xs2.nsg13_lv_pmos[ids] + @n.xdut.xdac.xs3.nsg13_lv_pmos[ids]
let dac_c = @n.xdut.xdac.xs4.nsg13_lv_pmos[ids] + @n.xdut.xdac.xs5.nsg13_lv_pmos[ids]
let dac_all = abs(dac_a + dac_b + dac_c + @n.xdut.xdac.xsh.nsg13_lv_pmos[ids])
meas tran dac_a avg dac_all from=10n to=210n
let quad_pair_ma = load_ma + 500 * dac_a
echo "quad_pair_ma = $&quad_pair_ma"

* gm margin over its saturation voltage at node x's lowest point, the saturation voltage read
* from a replica finger of the bias block, which runs at the gm gate voltage and current density
let x_low = min(v(xdut.xcore.x_p), v(xdut.xcore.x_n))
meas tran x_min min x_low from=10n to=210n
meas tran vdsat_a avg @n.xdut.xbias.xgmrep1.nsg13_lv_nmos[vdss] from=10n to=210n
let gm_margin_mv = 1000 * (x_min - vdsat_a)
let node_x_min_v = x_min
echo "node_x_min_v = $&node_x_min_v"
echo "gm_margin_mv = $&gm_margin_mv"

* lo swing at the quad gates, differential peak
let gate_diff = v(xdut.gate_p) - v(xdut.gate_n)
meas tran gate_hi max gate_diff from=10n to=210n
meas tran gate_lo min gate_diff from=10n to=210n
let lo_peak_v = (gate_hi - gate_lo) / 2
echo "lo_peak_v = $&lo_peak_v"
wrdata mixer_m40.txt v(rf_p) v(rf_n) v(out_p) v(out_n)

* The gain change is taken at a 50 MHz beat, a 5.25 GHz lo, where 20 ns hold whole periods of the
* rf, the lo and the beat. The baseband stage is linear, so the ratio of the two levels' gains is
* that of the 5 MHz beat, for 30 ns of run instead of 210 ns.
alterparam flo=5.25g
reset
tran 2p 30n 0 6p
wrdata mixer_c40.txt v(rf_p) v(rf_n) v(out_p) v(out_n)

alterparam arf=89.2m
reset
tran 2p 30n 0 6p
let vds_quad = min(v(out_p), v(out_n)) - max(v(xdut.xcore.x_p), v(xdut.xcore.x_n))
meas tran vds_min_b min vds_quad from=10n to=30n
let quad_vds_min_m14_v = vds_min_b
echo "quad_vds_min_m14_v = $&quad_vds_min_m14_v"
wrdata mixer_c14.txt v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
.end
