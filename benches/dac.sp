taiquad dac: trim step through the test pins, each code in held states a and b
.include macro.inc
.include search_logic.inc

* rf and lo sources idle behind 50 ohm
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

* logic pins, 200 MHz sine clock as in the trim bench
vclk clk 0 sin({vdd/2} {vdd/2} 200meg 0 0 178.2)
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vstart cal_start 0 0
vover test_override 0 {vdd}

* codes 0 to 63 count once every 320 ns, one code per clock
vtc0 test_code0 0 pulse(0 {vdd} 106n 50p 50p 4.95n 10n)
vtc1 test_code1 0 pulse(0 {vdd} 111n 50p 50p 9.95n 20n)
vtc2 test_code2 0 pulse(0 {vdd} 121n 50p 50p 19.95n 40n)
vtc3 test_code3 0 pulse(0 {vdd} 141n 50p 50p 39.95n 80n)
vtc4 test_code4 0 pulse(0 {vdd} 181n 50p 50p 79.95n 160n)
vtc5 test_code5 0 pulse(0 {vdd} 261n 50p 50p 159.95n 320n)

* state a for the first count, state b for the third
vth0 test_hold0 0 pwl(0 {vdd} 421n {vdd} 421.05n 0)
vth1 test_hold1 0 pwl(0 0 421n 0 421.05n {vdd})

xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision taiquad

.option method=gear reltol=1e-4
.save v(out_p) v(out_n) v(code0) v(code5)

.control
set num_threads=1
tran 20p 1062n 0 500p
echo "code va_p va_n vb_p vb_n" > dac.txt
let k = 0
while k < 64
  let ta = 105.8e-9 + k * 5e-9
  let tb = ta + 640e-9
  meas tran vap find v(out_p) at=$&ta
  meas tran van find v(out_n) at=$&ta
  meas tran vbp find v(out_p) at=$&tb
  meas tran vbn find v(out_n) at=$&tb
  echo "$&k $&vap $&van $&vbp $&vbn" >> dac.txt
  let k = k + 1
end
.endc
.end
