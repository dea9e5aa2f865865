taiquad recovery: lo buffer tail current at cal_done after the search against its steady value
.include macro.inc
.include search_logic.inc

* rf source idle behind 50 ohm
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50

* The lo source starts 8 ns before the search releases the buffer, to keep the static search short.
* The tail is off through the search, so the lo reaches the held states only through the off pair.
vlo_p src_lo_p 0 sin(0 0.4472 5.295g 1010n)
vlo_n src_lo_n 0 sin(0 -0.4472 5.295g 1010n)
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
vth0 test_hold0 0 0
vth1 test_hold1 0 0

xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision taiquad

.option method=gear reltol=1e-3 chgtol=1e-13
.save v(lo_enable) v(cal_done) v(xdut.gate_p) v(xdut.gate_n) @n.xdut.xlo.xtail.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 20p 1161n 0 1n

* the lo must run before the buffer is released
meas tran release_at when v(lo_enable)=0.6 rise=1 td=100n
meas tran done_at when v(cal_done)=0.6 rise=1
if release_at lt 1015e-9
  echo "the search released the buffer at $&release_at s, before the lo had started"
  quit 1
end
let settle_ns = (done_at - release_at) * 1e9
echo "settle_ns = $&settle_ns"

* tail current and quad gate swing over 10 lo periods at cal_done and 60 ns later, 140 ns after the
* release, where the tail current has settled within 0.1 % at every corner
let swing = abs(v(xdut.gate_p) - v(xdut.gate_n))
let window = 10 / 5.295e9
let done_end = done_at + window
let late_at = done_at + 60e-9
let late_end = late_at + window
meas tran tail_done avg @n.xdut.xlo.xtail.nsg13_lv_nmos[ids] from=$&done_at to=$&done_end
meas tran tail_late avg @n.xdut.xlo.xtail.nsg13_lv_nmos[ids] from=$&late_at to=$&late_end
meas tran swing_done avg swing from=$&done_at to=$&done_end
meas tran swing_late avg swing from=$&late_at to=$&late_end

let tail_ma = 1000 * tail_late
let tail_error_pct = 100 * abs(tail_done / tail_late - 1)
let swing_error_pct = 100 * abs(swing_done / swing_late - 1)
echo "tail_ma = $&tail_ma"
echo "tail_error_pct = $&tail_error_pct"
echo "swing_error_pct = $&swing_error_pct"
.endc
.end
