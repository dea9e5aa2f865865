taiquad trim: held-state search by the logic on one mismatch sample, lo source static
.include macro.inc
.include search_logic.inc

* rf and lo sources idle behind 50 ohm
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

* logic pins, 200 MHz clock
* The clock reaches only the logic, through its bridge, which switches at vdd/2 on the sine's
* 0.75 V/ns slope, rising at 2.525 ns as a pulse would. A sine sets no breakpoints, where a pulse's
* corners forced short steps in the whole macro at every edge, a quarter of the run's time.
vclk clk 0 sin({vdd/2} {vdd/2} 200meg 0 0 178.2)
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vstart cal_start 0 pwl(0 0 250n 0 250.05n {vdd})
vover test_override 0 0
vtc0 test_code0 0 0
vtc1 test_code1 0 0
vtc2 test_code2 0 0
vtc3 test_code3 0 0
vtc4 test_code4 0 0
vtc5 test_code5 0 0

* held states at mid-scale before the search, at the picked code after it: a, then b and a read
* After a change of held state the output levels settle over about 100 ns, by up to 85 uV at 80 ns in
* the samples checked, mostly by a common fraction of each level. Each state is read 80 ns after a
* change from the other one, so most of that cancels in their average, to within 7 uV.
vth0 test_hold0 0 pwl(0 0 20n 0 20.05n {vdd} 80n {vdd} 80.05n 0 160n 0 160.05n {vdd} 240n {vdd} 240.05n 0
+ 1260n 0 1260.05n {vdd} 1320n {vdd} 1320.05n 0 1400n 0 1400.05n {vdd} 1480n {vdd} 1480.05n 0)
vth1 test_hold1 0 pwl(0 0 80n 0 80.05n {vdd} 160n {vdd} 160.05n 0 1320n 0 1320.05n {vdd} 1400n {vdd} 1400.05n 0)

xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision taiquad

* The held-state levels are dc, so steps grow to 1 ns where the circuit is static. The looser
* tolerances left the picked code and the held levels within a few uV of a run at reltol=1e-4.
.option method=gear reltol=1e-3 chgtol=1e-13
.save v(out_p) v(out_n) v(lo_enable) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
set num_threads=1
tran 20p 1481n 0 1n

* the search must have ended, lo_enable back high, before the held states
meas tran release_at when v(lo_enable)=0.6 rise=1 td=350n
let search_ns = (release_at - 250e-9) * 1e9
echo "search_ns = $&search_ns"
meas tran level0 find v(code0) at=1259e-9
meas tran level1 find v(code1) at=1259e-9
meas tran level2 find v(code2) at=1259e-9
meas tran level3 find v(code3) at=1259e-9
meas tran level4 find v(code4) at=1259e-9
meas tran level5 find v(code5) at=1259e-9
let picked = (level0 gt 0.6) + 2 * (level1 gt 0.6) + 4 * (level2 gt 0.6) + 8 * (level3 gt 0.6) + 16 * (level4 gt 0.6) + 32 * (level5 gt 0.6)
echo "trim_code = $&picked"

meas tran rap find v(out_p) at=239n
meas tran ran find v(out_n) at=239n
meas tran rbp find v(out_p) at=159n
meas tran rbn find v(out_n) at=159n
meas tran vap find v(out_p) at=1479n
meas tran van find v(out_n) at=1479n
meas tran vbp find v(out_p) at=1399n
meas tran vbn find v(out_n) at=1399n
if release_at gt 1255e-9
  echo "the search ended at $&release_at s, too late for the held states"
  quit 1
end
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
