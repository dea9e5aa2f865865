taiquad feedthrough: lo power reaching the rf source in reception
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
.save v(rf_p) v(rf_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 2p 17.5n 0 4p
wrdata feedthrough.txt v(rf_p) v(rf_n)
.endc
.end
