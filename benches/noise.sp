taiquad noise: double-sideband noise figure estimate at 5 MHz, lo frozen in each state
.include macro.inc

.param hold_a=1
.param hold_b=0
.param receive=0

* rf source, 50 ohm a side, -40 dBm available for the gain run
* the source resistors are noiseless because the post adds the source noise from the gain
vrf_p src_rf_p 0 dc 0 ac 1 sin(0 4.472m 5.3g)
vrf_n src_rf_n 0 dc 0 sin(0 -4.472m 5.3g)
rs_rf_p src_rf_p rf_p 50 noisy=0
rs_rf_n src_rf_n rf_n 50 noisy=0

* lo source, 0 dBm available, 50 ohm a side, a 50 MHz beat
vlo_p src_lo_p 0 dc 0 sin(0 0.4472 5.25g)
vlo_n src_lo_n 0 dc 0 sin(0 -0.4472 5.25g)
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* lo controls, held state a by default
vlo_enable lo_enable 0 {receive * vdd}
vclamp_p clamp_p 0 {hold_a * vdd}
vclamp_n clamp_n 0 {hold_b * vdd}

* mid-scale code, comparator idle
vctl_on ctl_hi 0 {vdd}
vctl_off ctl_lo 0 0
xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision taiquad

* klu breaks .noise, and the held states need itl1=500 to reach a true operating point
.option sparse method=gear reltol=1e-4 itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* held state a
noise v(out_p,out_n) vrf_p lin 1 5e6 5e6 1
setplot noise1
print all > noise_a.txt
let r_source = @rs_rf_p[resistance] + @rs_rf_n[resistance]
let r_termination = @n.xdut.xcore.xrt_p.nr1[r_dc] + @n.xdut.xcore.xrt_n.nr1[r_dc]
echo "r_source $&r_source" > noise_ports.txt
echo "r_termination $&r_termination" >> noise_ports.txt

* held state b
alterparam hold_a=0
alterparam hold_b=1
reset
noise v(out_p,out_n) vrf_p lin 1 5e6 5e6 1
setplot noise2
print all > noise_b.txt

* reception, one beat period after settling
alterparam hold_b=0
alterparam receive=1
reset
save v(rf_p) v(rf_n) v(out_p) v(out_n)
tran 2p 30n 0 4p
wrdata noise_gain.txt v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
.end
