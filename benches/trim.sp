taiquad trim: held-state search by the logic on one mismatch sample, lo source static
.include macro.inc
.include search_logic.inc

* rf and lo sources idle behind 50 ohm
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

* logic pins, 200 MHz clock
vclk clk 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vstart cal_start 0 pwl(0 0 200n 0 200.05n {vdd})
vover test_override 0 0
vtc0 test_code0 0 0
vtc1 test_code1 0 0
vtc2 test_code2 0 0
vtc3 test_code3 0 0
vtc4 test_code4 0 0
vtc5 test_code5 0 0

* held states at mid-scale before the search, at the picked code after it
vth0 test_hold0 0 pwl(0 0 20n 0 20.05n {vdd} 100n {vdd} 100.05n 0 1200n 0 1200.05n {vdd} 1280n {vdd} 1280.05n 0)
vth1 test_hold1 0 pwl(0 0 100n 0 100.05n {vdd} 180n {vdd} 180.05n 0 1280n 0 1280.05n {vdd} 1360n {vdd} 1360.05n 0)

xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision taiquad

.option method=gear reltol=1e-4
.save v(out_p) v(out_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(strobe)

.control
set num_threads=1
tran 20p 1362n 0 200p

* the search must have ended before the held states
meas tran done_at when v(cal_done)=0.6 rise=1
let search_ns = (done_at - 200e-9) * 1e9
echo "search_ns = $&search_ns"
meas tran level0 find v(code0) at=1190e-9
meas tran level1 find v(code1) at=1190e-9
meas tran level2 find v(code2) at=1190e-9
meas tran level3 find v(code3) at=1190e-9
meas tran level4 find v(code4) at=1190e-9
meas tran level5 find v(code5) at=1190e-9
let picked = (level0 gt 0.6) + 2 * (level1 gt 0.6) + 4 * (level2 gt 0.6) + 8 * (level3 gt 0.6) + 16 * (level4 gt 0.6) + 32 * (level5 gt 0.6)
echo "trim_code = $&picked"

meas tran rap find v(out_p) at=99n
meas tran ran find v(out_n) at=99n
meas tran rbp find v(out_p) at=179n
meas tran rbn find v(out_n) at=179n
meas tran vap find v(out_p) at=1279n
meas tran van find v(out_n) at=1279n
meas tran vbp find v(out_p) at=1359n
meas tran vbn find v(out_n) at=1359n
echo "va_p $&vap" > trim.txt
echo "va_n $&van" >> trim.txt
echo "vb_p $&vbp" >> trim.txt
echo "vb_n $&vbn" >> trim.txt
echo "ra_p $&rap" >> trim.txt
echo "ra_n $&ran" >> trim.txt
echo "rb_p $&rbp" >> trim.txt
echo "rb_n $&rbn" >> trim.txt
.endc
.end
