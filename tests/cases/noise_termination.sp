noise termination: a frozen multiplier in which only the termination makes noise
.param hold=0.7071068

* rf source, 50 ohm a side, -40 dBm available
vrf_p src_p 0 dc 0 ac 1 sin(0 4.472m 5.3g)
vrf_n src_n 0 dc 0 sin(0 -4.472m 5.3g)
rs_p src_p rf_p 50 noisy=0
rs_n src_n rf_n 50 noisy=0

* coupling and termination as in the core
cc_p rf_p g_p 2p
cc_n rf_n g_n 2p
rt_p g_p 0 50
rt_n g_n 0 50

* multiplier by a unit lo, 50 MHz beat
* the noise runs hold the lo at plus and minus its rms value, so either frozen
* state has the mean-square gain of the running multiplier
vlo lo 0 dc {hold} sin(0 1 5.25g)
bmix_p out_p 0 v=2*v(g_p,g_n)*v(lo)
bmix_n out_n 0 v=-2*v(g_p,g_n)*v(lo)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* held state a
noise v(out_p,out_n) vrf_p lin 1 5e6 5e6 1
setplot noise1
print all > noise_a.txt
let r_source = @rs_p[resistance] + @rs_n[resistance]
let r_termination = @rt_p[resistance] + @rt_n[resistance]
echo "r_source $&r_source" > noise_ports.txt
echo "r_termination $&r_termination" >> noise_ports.txt

* held state b
alterparam hold=-0.7071068
reset
noise v(out_p,out_n) vrf_p lin 1 5e6 5e6 1
setplot noise2
print all > noise_b.txt

* running lo, one beat period after settling
save v(rf_p) v(rf_n) v(out_p) v(out_n)
tran 2p 30n 0 4p
wrdata noise_gain.txt v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
.end
