taiquad noise: double-sideband noise figure estimate, each device taken where it reaches the baseband
.include macro.inc

.param hold_a=0
.param hold_b=0
.param receive=1
.param fixture=1e12

* rf source, 50 ohm a side, -40 dBm available for the gain run
vrf_p src_rf_p 0 dc 0 ac 1 sin(0 4.472m 5.3g)
vrf_n src_rf_n 0 dc 0 sin(0 -4.472m 5.3g)
rs_rf_p src_rf_p rf_p 50
rs_rf_n src_rf_n rf_n 50

* lo source, 0 dBm available, 50 ohm a side, a 50 MHz beat; still in the .noise runs
vlo_p src_lo_p 0 dc 0 sin(0 0.4472 5.25g)
vlo_n src_lo_n 0 dc 0 sin(0 -0.4472 5.25g)
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* lo controls: reception, the quad balanced while the lo is still, or a held state
vlo_enable lo_enable 0 {receive * vdd}
vclamp_p clamp_p 0 {hold_a * vdd}
vclamp_n clamp_n 0 {hold_b * vdd}

* mid-scale code, comparator idle
vctl_on ctl_hi 0 {vdd}
vctl_off ctl_lo 0 0
xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision taiquad

* node x shorted to ac ground for the rf run, its differential current read as a voltage
rfx_p xdut.xcore.x_p fx_p {fixture} noisy=0
rfx_n xdut.xcore.x_n fx_n {fixture} noisy=0
cfx_p fx_p sx_p 1
cfx_n fx_n sx_n 1
vsx_p sx_p 0 0
vsx_n sx_n 0 0
hx_p ix_p 0 vsx_p 1
hx_n ix_n 0 vsx_n 1

* One quad finger copied at the quad's own voltages, as a meter of its overdrive. The controlled
* sources keep the copy's current and noise out of the macro.
egr gate_copy 0 xdut.gate_p 0 1
esr source_copy 0 xdut.xcore.x_p 0 1
edr drain_copy 0 out_p 0 1
xquad_copy drain_copy gate_copy source_copy 0 sg13_lv_nmos w=6u l=0.13u

* klu breaks .noise, and the held states need itl1=500 to reach a true operating point
.option sparse method=gear reltol=1e-4 itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* quad balanced, the lo still at its crossing
op
let copy_ids = @n.xquad_copy.nsg13_lv_nmos[ids]
let copy_gm = @n.xquad_copy.nsg13_lv_nmos[gm]
echo "copy_ids $&copy_ids" > noise_quad.txt
echo "copy_gm $&copy_gm" >> noise_quad.txt
noise v(out_p,out_n) vrf_p lin 1 5e6 5e6 1
setplot noise1
print all > noise_balanced.txt

* held state a
alterparam receive=0
alterparam hold_a=1
reset
noise v(out_p,out_n) vrf_p lin 1 5e6 5e6 1
setplot noise2
print all > noise_a.txt

* held state b
alterparam hold_a=0
alterparam hold_b=1
reset
noise v(out_p,out_n) vrf_p lin 1 5e6 5e6 1
setplot noise3
print all > noise_b.txt

* rf side at the rf, as current into node x, in reception
alterparam hold_b=0
alterparam receive=1
alterparam fixture=1m
reset
noise v(ix_p,ix_n) vrf_p lin 1 5.3g 5.3g 1
setplot noise4
print all > noise_rf.txt
ac lin 1 5.3g 5.3g
let gm_x = mag(v(ix_p) - v(ix_n)) / mag(v(rf_p) - v(rf_n))
echo "gm_x $&gm_x" >> noise_quad.txt

* reception, one beat period after settling
alterparam fixture=1e12
reset
save v(rf_p) v(rf_n) v(out_p) v(out_n) v(xdut.gate_p) v(xdut.gate_n)
tran 2p 30n 0 6p
let lo_gate = v(xdut.gate_p) - v(xdut.gate_n)
meas tran lo_high max lo_gate from=10n to=30n
meas tran lo_low min lo_gate from=10n to=30n
let lo_gate_v = (lo_high - lo_low) / 2
echo "lo_gate_v $&lo_gate_v" >> noise_quad.txt
wrdata noise_gain.txt v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
.end
