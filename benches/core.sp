taiquad core: conversion gain of the core alone, 5.3 GHz rf against a 5.25 GHz lo
.include ../circuits/bias.sp

.param arf=4.472m
.param alo=0.25

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 50u
xbias vdd 0 ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac bias

* rf source, 50 ohm a side
vrf_p src_rf_p 0 sin(0 {arf} 5.3g) ac 0
vrf_n src_rf_n 0 sin(0 {-arf} 5.3g) ac 0 180
rs_rf_p src_rf_p rf_p 50
rs_rf_n src_rf_n rf_n 50

* lo from 50 ohm a side, ac-coupled onto the quad gates, biased from vb_quad
vlo_p src_lo_p 0 sin(0 {alo} 5.25g)
vlo_n src_lo_n 0 sin(0 {-alo} 5.25g)
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50
xclo_p lo_p gate_p cap_cmim w=25.8u l=25.8u
xclo_n lo_n gate_n cap_cmim w=25.8u l=25.8u
xrlo_p vb_quad gate_p 0 rppd w=0.5u l=10u
xrlo_n vb_quad gate_n 0 rppd w=0.5u l=10u

xcore vdd 0 rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed core

* baseband stage
xcl_p out_p 0 cap_cmim w=25.8u l=25.8u
xcl_n out_n 0 cap_cmim w=25.8u l=25.8u
xrbb out_p out_n 0 rppd w=0.5u l=19.2u

* load replicas at the output levels; their mean current is the quad pair current
eload_p copy_p 0 out_p 0 1
eload_n copy_n 0 out_n 0 1
xrep_p vdd meter_p 0 rppd w=4u l=4.6u
xrep_n vdd meter_n 0 rppd w=4u l=4.6u
vrep_p meter_p copy_p 0
vrep_n meter_n copy_n 0

* node x admittance probe, zero in dc and transient
* ngspice joins xcore.x_p to the core's inner node by its flattened name.
iprobe 0 xcore.x_p dc 0 ac 0

.option method=gear reltol=1e-4
.save v(rf_p) v(rf_n) v(out_p) v(out_n) v(gate_p) v(gate_n) v(xcore.x_p) i(vrep_p) i(vrep_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
set arf_m14 = 89.2e-3

* node x admittance at twice the lo and at the rf
alter iprobe acmag=1
ac lin 1 10.5g 10.5g
let c_x_ff = 1e15 * imag(1 / v(xcore.x_p)) / (2 * pi * 10.5e9)
echo "c_x_ff = $&c_x_ff"
set c_x_ff = "$&c_x_ff"
ac lin 1 5.3g 5.3g
let y_rf = mag(1 / v(xcore.x_p))
set y_rf = "$&y_rf"

* gm current into node x per volt of rf
alter iprobe acmag=0
alter vrf_p acmag=1
alter vrf_n acmag=1
ac lin 1 5.3g 5.3g
let rf_peak_m14_ma = 1000 * mag(v(xcore.x_p)) * $y_rf * $arf_m14
echo "rf_peak_m14_ma = $&rf_peak_m14_ma"
set rf_peak_m14_ma = "$&rf_peak_m14_ma"
alter vrf_p acmag=0
alter vrf_n acmag=0

tran 2p 30.5n 0 4p
let lo_diff = v(gate_p) - v(gate_n)
meas tran lo_high max lo_diff from=10n to=30n
meas tran lo_low min lo_diff from=10n to=30n
let lo_gate_v = (lo_high - lo_low) / 2
echo "lo_gate_v = $&lo_gate_v"
let i_pair = (i(vrep_p) + i(vrep_n)) / 2
meas tran pair_a avg i_pair from=10n to=30n
let quad_pair_ma = 1000 * pair_a
echo "quad_pair_ma = $&quad_pair_ma"
let slope = deriv(v(xcore.x_p))
meas tran slope_high max slope from=10n to=30n
meas tran slope_low min slope from=10n to=30n
let slope_max = max(abs(slope_high), abs(slope_low))
let cx_dvdt_ma = 1e-12 * $c_x_ff * slope_max
echo "cx_dvdt_ma = $&cx_dvdt_ma"
let s2_margin_ma = quad_pair_ma - 1.1 * ($rf_peak_m14_ma + cx_dvdt_ma)
echo "s2_margin_ma = $&s2_margin_ma"
wrdata core.txt v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
.end
