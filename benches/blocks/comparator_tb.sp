comparator block bench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../circuits/comparator.sp

.param supply=1.2 common=0.8
.temp 27
.option seed=1
.option method=gear reltol=1e-4

* The hold nodes float between samples, so the operating point needs rshunt, and the
* latch is started at zero because its operating point is metastable.
.option rshunt=1e11
.ic v(decision)=0 v(xcomparator.decision_n)={supply}

* supplies
vsupply vdd 0 {supply}
vcells vdd_cells 0 {supply}

* mixer output, 300 ohm into 1 pF a side
* Each 50 ns frame holds state A for 20 ns and state B for 30 ns. The pattern is added to
* the bisected trip point, so the deck runs with mos_tt_mismatch as well.
vcommon common 0 {common}
vcenter center 0 0
vpattern pattern 0 pwl(0 5m 20n 5m 21n -4m 50n -4m 51n -5m 70n -5m 71n 4m 100n 4m
+ 101n 0.3m 150n 0.3m 151n -0.3m 200n -0.3m 201n 20m 220n 20m 221n -19.4m 250n -19.4m
+ 251n -20m 270n -20m 271n 19.4m 300n 19.4m)
ewave wave center pattern 0 1
esource_p source_p common wave 0 0.5
esource_n source_n common wave 0 -0.5
xsource_p source_p out_p 0 rppd w=2u l=2.05u
xsource_n source_n out_n 0 rppd w=2u l=2.05u
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u

* control at 200 MHz
* The samples open half a clock before the state changes, as the mixer output would
* otherwise start moving inside the cells' delay.
vswap swap_in 0 0
vsample_a sample_a_in 0 pulse(0 {supply} 12.5n 80p 80p 4.92n 50n)
vsample_b sample_b_in 0 pulse(0 {supply} 32.5n 80p 80p 4.92n 50n)
vshare share_in 0 pulse(0 {supply} 40n 80p 80p 4.92n 50n)
vstrobe strobe_in 0 pulse(0 {supply} 45n 80p 80p 4.92n 50n)
xbuf_swap swap swap_in vdd_cells 0 sg13g2_buf_4
xinv_swap swap_n swap_in vdd_cells 0 sg13g2_inv_4
xbuf_sample_a sample_a sample_a_in vdd_cells 0 sg13g2_buf_1
xinv_sample_a sample_a_n sample_a_in vdd_cells 0 sg13g2_inv_4
xbuf_sample_b sample_b sample_b_in vdd_cells 0 sg13g2_buf_1
xinv_sample_b sample_b_n sample_b_in vdd_cells 0 sg13g2_inv_4
xbuf_share share share_in vdd_cells 0 sg13g2_buf_1
xinv_share share_n share_in vdd_cells 0 sg13g2_inv_1
xbuf_strobe strobe strobe_in vdd_cells 0 sg13g2_buf_4

xcomparator vdd 0 out_p out_n swap swap_n sample_a sample_a_n sample_b sample_b_n share share_n strobe decision comparator
xbuf_decision decision_out decision vdd_cells 0 sg13g2_buf_1

.control
set num_threads=1
save v(decision) v(strobe) v(sample_a_n) i(vsupply) v(xcomparator.hold_ap) v(xcomparator.hold_an)
let vdd_value = @vsupply[dc]
let half = vdd_value / 2
set half = "$&half"

* trip points, 12 halvings of +-20 mV with the pattern off
alter ewave gain=0
foreach swapped 0 1
  let swap_value = $swapped * vdd_value
  alter vswap dc = $&swap_value
  set low = -20e-3
  set high = 20e-3
  let step = 0
  while step < 12
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vcenter dc = $middle
    tran 50p 50n
    meas tran level find v(decision) at=49.5n
    let above = abs((level gt $half) - $swapped)
    if above
      set high = $middle
    else
      set low = $middle
    end
    let step = step + 1
    destroy all
  end
  let trip = ($low + $high) / 2
  set trip_$swapped = "$&trip"
end
let trip_low_mv = $trip_0 * 1e3
let trip_high_mv = $trip_1 * 1e3
let residual_mv = (trip_low_mv + trip_high_mv) / 2
echo "trip_swap_low_mv $&trip_low_mv trip_swap_high_mv $&trip_high_mv residual_after_swap_mv $&residual_mv"

* patterns about each trip point
alter ewave gain=1
foreach swapped 0 1
  let swap_value = $swapped * vdd_value
  alter vswap dc = $&swap_value
  if $swapped eq 0
    alter vcenter dc = $trip_0
    let center_mv = trip_low_mv
  else
    alter vcenter dc = $trip_1
    let center_mv = -trip_high_mv
  end
  tran 50p 300n
  let sign = vector(6)
  let sign[0] = 1
  let sign[1] = 0
  let sign[2] = 1
  let sign[3] = 0
  let sign[4] = 1
  let sign[5] = 0
  let failures = 0
  let worst = 0
  let frame = 0
  while frame < 6
    let start = frame * 50n
    let read_time = start + 49.5n
    let from_time = start + 44n
    meas tran level find v(decision) at=$&read_time
    let got = level gt $half
    let expected = abs(sign[frame] - $swapped)
    if got ne expected
      let failures = failures + 1
    end

    * a frame without a transition keeps delay at zero
    let delay = 0
    meas tran delay trig v(strobe) val=$half rise=1 td=$&from_time targ v(decision) val=$half cross=1 td=$&from_time
    if delay gt 4n
      let delay = 0
    end
    if delay gt worst
      let worst = delay
    end
    let delay_ps = delay * 1e12
    let held = (v(xcomparator.hold_ap) - v(xcomparator.hold_an)) * 1e3
    meas tran held_mv find held at=$&from_time
    let average_mv = held_mv - center_mv
    echo "swap $swapped frame $&frame decision $&got expected $&expected delay_ps $&delay_ps average_mv $&average_mv"
    let frame = frame + 1
  end
  let worst_ps = worst * 1e12
  echo "swap $swapped failures $&failures worst_delay_ps $&worst_ps"

  if $swapped eq 0
    let low_level = vdd_value * 0.1
    let high_level = vdd_value * 0.9
    meas tran strobe_rise trig v(strobe) val=$&low_level rise=1 targ v(strobe) val=$&high_level rise=1
    meas tran sample_rise trig v(sample_a_n) val=$&low_level rise=1 targ v(sample_a_n) val=$&high_level rise=1
    meas tran precharge_current avg i(vsupply) from=80n to=82n
    meas tran evaluate_current avg i(vsupply) from=97n to=99.9n
    meas tran charge integ i(vsupply) from=50n to=100n
    let energy_pj = -charge * vdd_value * 1e12
    echo "precharge_current $&precharge_current evaluate_current $&evaluate_current energy_pj $&energy_pj"
  end
  destroy all
end
rusage time
.endc

.end
