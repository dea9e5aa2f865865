.subckt bias vdd vss ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac

* reference diode
xref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u          $ 50 uA in, 0.5 um for mirror accuracy

* pmos reference
xnp vp ibias vss vss sg13_lv_nmos w=2u l=0.5u              $ 50 uA
xpref vp vp vdd vdd sg13_lv_pmos w=4u l=0.5u

* lo buffer tail gate, a diode of its own so lo ripple stays off the ibias pin
xpt vb_tail vp vdd vdd sg13_lv_pmos w=4u l=0.5u            $ 50 uA
xtd vb_tail vb_tail vss vss sg13_lv_nmos w=2u l=0.5u       $ the tail is 70 of these
xc_tail vb_tail vss cap_cmim w=20u l=20u

* node x replica and quad gate bias
xpq vb_quad vp vdd vdd sg13_lv_pmos w=16u l=0.5u           $ 200 uA, recharges the quad gates within a clock after a held state
xqrep vb_quad vb_quad xr vss sg13_lv_nmos w=10.7u l=0.13u ng=2 $ 18.7 uA/um, puts node x near 0.37 V static and 0.44 V with the lo running
xrx xr vss vss rppd w=2u l=18u                             $ 2.35 kohm, 0.37 V at 160 uA
xc_quad vb_quad vss cap_cmim w=82u l=82u                   $ 10 pF, holds the dip to about 80 mV when a held state changes

* gm gate bias, wide-swing replica of one half at 1/32
xpg vg_gm vp vdd vdd sg13_lv_pmos w=6.8u l=0.5u            $ 84 uA, 1/32 of 2.7 mA
xcas vg_gm vb_quad y vss sg13_lv_nmos w=4.5u l=0.13u       $ quad density at the full gm current, so y sits at node x
xgmrep y vg_gm vss vss sg13_lv_nmos w=2.5u l=0.13u         $ one 2.5 um finger of the gm device
xc_gm vg_gm vss cap_cmim w=60u l=60u                       $ ac ground for the termination

* bleed gate bias
xnb vb_bleed ibias vss vss sg13_lv_nmos w=2u l=0.5u        $ 50 uA
xpb vb_bleed vb_bleed vdd vdd sg13_lv_pmos w=2.13u l=0.3u  $ 1/30 of one bleed source, 1.5 mA
xc_bleed vb_bleed vdd cap_cmim w=20u l=20u

* lo buffer input bias
xrlo_t vdd vb_lo vss rppd w=0.5u l=10u                     $ 5.6 kohm over 16 kohm, 0.89 V
xrlo_b vb_lo vss vss rppd w=0.5u l=30u
xc_lo vb_lo vss cap_cmim w=20u l=20u

* dac unit bias
xnd vb_dac ibias vss vss sg13_lv_nmos w=0.8u l=0.5u        $ 20 uA, ten dac units
xpd vb_dac vb_dac vdd vdd sg13_lv_pmos w=8u l=2u           $ ten 0.8 um units

.ends bias
