taiquad bias: branch currents and bias nodes in reception, lo source static
.include macro.inc

* rf and lo sources at zero behind 50 ohm, so every current is dc
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

* reception, mid-scale code, comparator idle
vctl_on ctl_hi 0 {vdd}
vctl_off ctl_lo 0 0
xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ ctl_hi ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo
+ ctl_lo ctl_lo ctl_lo ctl_lo ctl_lo ctl_hi decision taiquad

.option method=gear reltol=1e-4
.save v(out_p) v(out_n) i(vdd) v(xdut.vg_gm) v(xdut.vb_bleed) v(xdut.vb_quad) v(xdut.vb_lo)
.save v(xdut.vb_tail) v(xdut.vb_dac) v(xdut.xcore.x_p) v(xdut.gate_p)

.control
set num_threads=1
tran 0.5n 50n

* device currents are read from the instances at the last time point
define last(vector) vector[length(vector) - 1]
define ua(current) 1e6 * abs(current)
define ma(current) 1e3 * abs(current)
setplot new

* bias branches, one line a current
let ref_ua = ua(@n.xdut.xbias.xref.nsg13_lv_nmos[ids])
let pmos_ref_ua = ua(@n.xdut.xbias.xpref.nsg13_lv_pmos[ids])
let tail_diode_ua = ua(@n.xdut.xbias.xtd.nsg13_lv_nmos[ids])
let quad_replica_ua = ua(@n.xdut.xbias.xqrep.nsg13_lv_nmos[ids])
let gm_replica_ua = ua(@n.xdut.xbias.xcas.nsg13_lv_nmos[ids])
let bleed_ref_ua = ua(@n.xdut.xbias.xnb.nsg13_lv_nmos[ids])
let dac_ref_ua = ua(@n.xdut.xbias.xpd.nsg13_lv_pmos[ids])
let lo_divider_ua = ua(@n.xdut.xbias.xrlo_t.nr1[ibody])

* core and lo buffer
let gm_ma = ma(@n.xdut.xcore.xgm_p.nsg13_lv_nmos[ids])
let bleed_ma = ma(@n.xdut.xcore.xbl_p.nsg13_lv_pmos[ids])
let quad_pair_ma = ma(@n.xdut.xcore.xq1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xq2.nsg13_lv_nmos[ids])
let lo_tail_ma = ma(@n.xdut.xlo.xtail.nsg13_lv_nmos[ids])
let idd_ma = ma(last(tran1.i(vdd)))

* bias nodes
let vg_gm_v = last(tran1.v(xdut.vg_gm))
let vb_bleed_v = last(tran1.v(xdut.vb_bleed))
let vb_quad_v = last(tran1.v(xdut.vb_quad))
let vb_lo_v = last(tran1.v(xdut.vb_lo))
let vb_tail_v = last(tran1.v(xdut.vb_tail))
let vb_dac_v = last(tran1.v(xdut.vb_dac))
let quad_gate_v = last(tran1.v(xdut.gate_p))
let node_x_v = last(tran1.v(xdut.xcore.x_p))
let out_cm_v = last(tran1.v(out_p) + tran1.v(out_n)) / 2

print all
.endc
.end
