taiquad_iq gain_step: output impedance of one branch against the gain trim code
.include ../circuits/bias.sp
.include ../circuits/core_iq.sp
.include ../circuits/gain_bank.sp

.param vlo=0.45

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 50u
xbias vdd 0 ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac bias

* rf pins behind the source and the pair's termination
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
xrt_p rf_p 0 0 rppd w=4u l=0.5u
xrt_n rf_n 0 0 rppd w=4u l=0.5u

* lo held at its crest, one device of each quad pair carrying the pair current
equad_p lift_p 0 vb_quad 0 1
equad_n lift_n 0 vb_quad 0 1
vlo_p gate_p lift_p {vlo / 2}
vlo_n gate_n lift_n {-vlo / 2}

xcore vdd 0 rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed core_iq
xbank vdd 0 bank_p bank_n b0 b1 b2 b3 gain_bank
rlink_p out_p bank_p 1m   $ opened once, for the outputs without the bank
rlink_n out_n bank_n 1m
.include stage.inc
cw_out_p out_p 0 17.1f    $ the branch's output wiring, past the dac and comparator to the pin
cw_out_n out_n 0 17.1f

* trim bits and the differential test current
* The conversion gain follows the differential output impedance, so a test current reads its change.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
itest out_n out_p dc 0 ac 1

.control
set num_threads=1
op
let out_cm_v = (v(out_p) + v(out_n)) / 2
echo "out_cm_v = $&out_cm_v"
let high = v(vdd)
set high = "$&high"

* every code, at 5 and 50 MHz
setplot const
let z5 = vector(16)
let z50 = vector(16)
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level0 = bit0 * $high
  let level1 = bit1 * $high
  let level2 = bit2 * $high
  let level3 = bit3 * $high
  alter vb0 dc = level0
  alter vb1 dc = level1
  alter vb2 dc = level2
  alter vb3 dc = level3
  ac lin 10 5meg 50meg
  let zd = mag(v(out_p) - v(out_n))
  let const.z5[code] = zd[0]
  let const.z50[code] = zd[9]
  let code = code + 1
end
setplot const

* without the bank
alter rlink_p = 1e12
alter rlink_n = 1e12
ac lin 10 5meg 50meg
let zd = mag(v(out_p) - v(out_n))
let loss5 = 20 * log10(const.z5[0] / zd[0])
let loss50 = 20 * log10(const.z50[0] / zd[9])
let gain_loss_code0_db = (abs(loss5) + abs(loss50) + abs(abs(loss5) - abs(loss50))) / 2
echo "gain_loss_code0_db = $&gain_loss_code0_db"
setplot const

* change against code 0 and the largest step between neighbouring codes, the worse frequency of the two
let change5 = 20 * log10(z5 / z5[0])
let change50 = 20 * log10(z50 / z50[0])
let step5 = vector(15)
let step50 = vector(15)
let code = 0
while code < 15
  let step5[code] = abs(change5[code + 1] - change5[code])
  let step50[code] = abs(change50[code + 1] - change50[code])
  let code = code + 1
end
let top5 = vecmax(step5)
let top50 = vecmax(step50)
let gain_lsb_db = (top5 + top50 + abs(top5 - top50)) / 2
let gain_range_db = (abs(change5[15]) + abs(change50[15]) - abs(abs(change5[15]) - abs(change50[15]))) / 2
echo "gain_lsb_db = $&gain_lsb_db"
echo "gain_range_db = $&gain_range_db"
let change = change5[1]
echo "gain_b0_5mhz_db = $&change"
let change = change5[2]
echo "gain_b1_5mhz_db = $&change"
let change = change5[4]
echo "gain_b2_5mhz_db = $&change"
let change = change5[8]
echo "gain_b3_5mhz_db = $&change"
let change = change5[15]
echo "gain_c15_5mhz_db = $&change"
let change = change50[1]
echo "gain_b0_50mhz_db = $&change"
let change = change50[2]
echo "gain_b1_50mhz_db = $&change"
let change = change50[4]
echo "gain_b2_50mhz_db = $&change"
let change = change50[8]
echo "gain_b3_50mhz_db = $&change"
let change = change50[15]
echo "gain_c15_50mhz_db = $&change"
.endc
.end
