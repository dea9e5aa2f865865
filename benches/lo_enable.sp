taiquad lo_enable: lo buffer tail current at the end of the recovery count after a held state, lo still
.include macro.inc

* rf and lo sources idle behind 50 ohm
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

* held state a as the logic drives it, break before make a clock apart
* The tail gate reaches vss within 2 ns of lo_enable falling, so 50 ns of held state starts the
* release from where a search leaves it.
vlo_en lo_enable 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 75n 0 75.05n {vdd})
vclamp_p clamp_p 0 pwl(0 0 25n 0 25.05n {vdd} 70n {vdd} 70.05n 0)
vclamp_n clamp_n 0 0

* comparator idle, mid-scale code
vctl_on ctl_hi 0 {vdd}
vctl_off ctl_lo 0 0
xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision taiquad

.option method=gear reltol=1e-4
.save v(lo_enable) v(xdut.xlo.tail_g) @n.xdut.xlo.xtail.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 20p 475n 0 1n

meas tran release_at when v(lo_enable)=0.6 rise=1
if release_at lt 74e-9 or release_at gt 76e-9
  echo "lo_enable rose at $&release_at s, not at 75 ns"
  quit 1
end

* held tail gate, then the tail current 80 ns after the release (the logic's recovery count,
* when cal_done rises) against its value 400 ns after it
meas tran held_gate_v find v(xdut.xlo.tail_g) at=74n
meas tran tail_done find @n.xdut.xlo.xtail.nsg13_lv_nmos[ids] at=155n
meas tran tail_late find @n.xdut.xlo.xtail.nsg13_lv_nmos[ids] at=475n
let tail_ma = 1000 * tail_late
let tail_error_pct = 100 * abs(tail_done / tail_late - 1)
echo "tail_ma = $&tail_ma"
echo "tail_error_pct = $&tail_error_pct"
.endc
.end
