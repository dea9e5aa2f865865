taiquad search: the whole search from reset, the held states, then reception with the lo running and the lo tail's recovery
.include macro.inc
.include search_logic.inc

* rf source idle behind 50 ohm
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50

* lo source, 0 dBm available, 50 ohm a side
* The lo starts 13 ns before the held states end and the buffer is released into reception. The
* search and the held states run with the lo source still, as in the trim bench. With the tail off
* and the gates clamped, a lo running through the whole search picked the same codes on samples 1
* and 2 at tt, within 0.07 mV. A lo running from the search's end through the held states moved the
* held-state offset by 0.06 and 0.01 mV on the same samples and left the running offset within
* 2 uV, at twice the cpu time.
vlo_p src_lo_p 0 sin(0 0.4472 5.295g 1237n)
vlo_n src_lo_n 0 sin(0 -0.4472 5.295g 1237n)
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

* logic pins, 200 MHz sine clock as in the trim bench
vclk clk 0 sin({vdd/2} {vdd/2} 200meg 0 0 178.2)
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vstart cal_start 0 pwl(0 0 20n 0 20.05n {vdd})
vover test_override 0 0
vtc0 test_code0 0 0
vtc1 test_code1 0 0
vtc2 test_code2 0 0
vtc3 test_code3 0 0
vtc4 test_code4 0 0
vtc5 test_code5 0 0

* held states at the picked code right after the search, a, then b and a read as in the trim
* bench, then reception; the trim bench reads the offset at mid-scale, so this one starts at once
vth0 test_hold0 0 pwl(0 0 1030n 0 1030.05n {vdd} 1090n {vdd} 1090.05n 0 1170n 0 1170.05n {vdd} 1250n {vdd} 1250.05n 0)
vth1 test_hold1 0 pwl(0 0 1090n 0 1090.05n {vdd} 1170n {vdd} 1170.05n 0)

xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision taiquad

* the held-state levels are dc and settle as in the trim bench, so the tolerances are the same
.option method=gear reltol=1e-3 chgtol=1e-13
.save v(out_p) v(out_n) v(lo_enable) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ @n.xdut.xlo.xtail.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 20p 1402n 0 1n

* the search must have ended, lo_enable back high, before the held states
meas tran release_at when v(lo_enable)=0.6 rise=1 td=100n
let search_ns = (release_at - 20e-9) * 1e9
echo "search_ns = $&search_ns"
meas tran level0 find v(code0) at=1029e-9
meas tran level1 find v(code1) at=1029e-9
meas tran level2 find v(code2) at=1029e-9
meas tran level3 find v(code3) at=1029e-9
meas tran level4 find v(code4) at=1029e-9
meas tran level5 find v(code5) at=1029e-9
let picked = (level0 gt 0.6) + 2 * (level1 gt 0.6) + 4 * (level2 gt 0.6) + 8 * (level3 gt 0.6) + 16 * (level4 gt 0.6) + 32 * (level5 gt 0.6)
echo "trim_code = $&picked"

meas tran vap find v(out_p) at=1249n
meas tran van find v(out_n) at=1249n
meas tran vbp find v(out_p) at=1169n
meas tran vbn find v(out_n) at=1169n
if release_at gt 1025e-9
  echo "the search ended at $&release_at s, too late for the held states"
  quit 1
end
meas tran reception_at when v(lo_enable)=0.6 rise=1 td=1175n
if reception_at lt 1238e-9
  echo "the buffer was released into reception at $&reception_at s, before the lo had started"
  quit 1
end
echo "va_p $&vap" > search.txt
echo "va_n $&van" >> search.txt
echo "vb_p $&vbp" >> search.txt
echo "vb_n $&vbn" >> search.txt

* reception again, 200 lo periods from cal_done, once the lo buffer has recovered
meas tran done_at when v(cal_done)=0.6 rise=1
let running_end = done_at + 200 / 5.295e9
let out_diff = v(out_p) - v(out_n)
meas tran running_v avg out_diff from=$&done_at to=$&running_end
let running_offset_mv = 1000 * running_v
echo "running_offset_mv = $&running_offset_mv"

* lo tail current over 10 lo periods at cal_done and 60 ns later
let window = 10 / 5.295e9
let done_end = done_at + window
let late_at = done_at + 60e-9
let late_end = late_at + window
if late_end gt 1402e-9
  echo "cal_done rose at $&done_at s, too late for the tail current 60 ns later"
  quit 1
end
meas tran tail_done avg @n.xdut.xlo.xtail.nsg13_lv_nmos[ids] from=$&done_at to=$&done_end
meas tran tail_late avg @n.xdut.xlo.xtail.nsg13_lv_nmos[ids] from=$&late_at to=$&late_end
let tail_ma = 1000 * tail_late
let tail_error_pct = 100 * abs(tail_done / tail_late - 1)
echo "tail_ma = $&tail_ma"
echo "tail_error_pct = $&tail_error_pct"
.endc
.end
