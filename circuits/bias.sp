.subckt bias vdd vss ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac

* reference diode and cascode gate
* the pin sits one resistor drop above the diode, which biases the nmos cascodes below
xrs ibias nref vss rppd w=0.5u l=6u                        $ 3.4 kohm, 0.17 V at 50 uA, about twice a mirror's saturation voltage
xref nref nref vss vss sg13_lv_nmos w=32u l=4u ng=4       $ 50 uA; 128 um2, so the gm feed is within 0.5 % rms

* pmos reference
xnp vp_c nref vss vss sg13_lv_nmos w=32u l=4u ng=4        $ 50 uA
xnpc vp ibias vp_c vss sg13_lv_nmos w=16u l=0.5u ng=2      $ cascode, so the pmos reference does not follow the supply
xpref vp vp vdd vdd sg13_lv_pmos w=64u l=2u ng=8           $ 0.15 V overdrive, so the mirrors stay saturated with 0.2 V of drain

* lo buffer tail gate, a gate-source voltage over rppd
* The tail current is a gate-source voltage over an rppd resistor, so the CML swing, that current
* times an rppd load, holds over the resistor corner and the supply. xvg runs near its zero-
* temperature-coefficient density; what is left is its threshold's process spread, about 10 %.
* A quarter of the supply over rppd, tried in its place, moved the quad current 6 % over the supply range.
xpv vg_d vp vdd vdd sg13_lv_pmos w=32u l=2u ng=4           $ 25 uA into the sense device
xvg vg_d vg_r vss vss sg13_lv_nmos w=3u l=1u               $ 8 uA/um, near the zero-temperature-coefficient point
xfg vr_e vg_d vg_r vss sg13_lv_nmos w=40u l=0.5u ng=8      $ follower, low density for headroom at 1.08 V
xrg vg_r vss vss rppd w=0.5u l=16.2u                       $ 8.5 kohm, 53 uA at 0.45 V
xc_vg vg_d vss cap_cmim w=10u l=10u                        $ dominant pole of the loop
xpvd vr_e vr_e vdd vdd sg13_lv_pmos w=64u l=1u ng=8        $ mirror diode
xpt vb_tail vr_e vdd vdd sg13_lv_pmos w=64u l=1u ng=8      $ 1:1 into the tail diode
xtd vb_tail vb_tail vss vss sg13_lv_nmos w=2u l=0.5u       $ the tail is 70 of these
xc_tail vb_tail vss cap_cmim w=20u l=20u

* node x replica and quad gate bias
xpq vb_quad vp vdd vdd sg13_lv_pmos w=256u l=2u ng=32      $ 200 uA, recharges the quad gates within a clock after a held state
xqrep vb_quad vb_quad vss vss sg13_lv_nmos w=1.7u l=0.13u $ 120 uA/um; its gate-source voltage less the quad's tracks the gm saturation voltage
xc_quad vb_quad vss cap_cmim w=82u l=82u                   $ 10 pF, holds the dip to about 80 mV when a held state changes

* gm gate bias, wide-swing replica of one half at 1/2
* The replica's drain takes half the quad target from xpg and half a bleed source from xbr, so the
* gm gate settles where the gm carries the bleed plus the quad target, and the bleed's own error
* leaves the quad current. y sits at node x's running level, above its held level.
xpg vg_gm vp vdd vdd sg13_lv_pmos w=810u l=2u ng=100      $ 0.63 mA, half the quad pair's 1.2 mA with the lo running
xcas vg_gm vb_quad y vss sg13_lv_nmos w=192u l=0.13u ng=32 $ a quarter of the quad density, so y sits at node x with the lo running
xbr y vb_bleed vdd vdd sg13_lv_pmos w=42u l=0.3u ng=6      $ half of one bleed source
xgmrep1 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u          $ eight gm fingers, each its own instance so their length errors average
xgmrep2 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u
xgmrep3 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u
xgmrep4 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u
xgmrep5 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u
xgmrep6 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u
xgmrep7 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u
xgmrep8 y vg_gm vss vss sg13_lv_nmos w=6u l=0.13u
xc_gm vg_gm vss cap_cmim w=60u l=60u                       $ ac ground for the termination

* bleed gate bias
* no cascode here, because vb_bleed sits only 0.24 V above vss at ss_cold
xnb vb_bleed nref vss vss sg13_lv_nmos w=204u l=4u ng=17    $ 354 uA, 2.1 mA of bleed, 66 % of the gm current
xpb1 vb_bleed vb_bleed vdd vdd sg13_lv_pmos w=7u l=0.3u    $ two bleed fingers, 1/6 of one bleed source, each its own instance
xpb2 vb_bleed vb_bleed vdd vdd sg13_lv_pmos w=7u l=0.3u
xc_bleed vb_bleed vdd cap_cmim w=20u l=20u

* lo buffer input bias
xrlo_t vdd vb_lo vss rppd w=0.5u l=10u                     $ 5.6 kohm over 16 kohm, 0.89 V
xrlo_b vb_lo vss vss rppd w=0.5u l=30u
xc_lo vb_lo vss cap_cmim w=20u l=20u

* dac unit bias
xnd vd_c nref vss vss sg13_lv_nmos w=10.6u l=4u ng=2           $ 16.5 uA, ten dac units, a step near 1 mV at tt
xndc vb_dac ibias vd_c vss sg13_lv_nmos w=5.3u l=0.5u      $ cascode
xpd vb_dac vb_dac vdd vdd sg13_lv_pmos w=8u l=2u           $ ten 0.8 um units

* estimated wiring
* The ports are loaded in the top netlist, where their wires leave the block.
cw_nref nref vss 7.5f        $ 80 um of metal2 along the nmos mirror row
cw_vp_c vp_c vss 0.35f       $ 5 um of metal1
cw_vp vp vss 18.6f           $ 200 um of metal2 along the pmos mirror row and the gm bias array
cw_y y vss 2.8f              $ 25 um of metal2, 1 um wide, with the bleed replica
cw_vd_c vd_c vss 0.35f       $ 5 um of metal1
cw_vg_d vg_d vss 1.1f        $ 15 um of metal1 in the tail reference
cw_vg_r vg_r vss 1.9f        $ 20 um of metal2
cw_vr_e vr_e vss 2.8f        $ 30 um of metal2 to the tail mirror

.ends bias
