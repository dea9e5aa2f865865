.subckt bias vdd vss ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac

* reference diode and cascode gate
* the pin sits one resistor drop above the diode, which biases the nmos cascodes below
xrs ibias nref vss rppd w=0.5u l=6u                        $ 3.4 kohm, 0.17 V at 50 uA, about twice a mirror's saturation voltage
xref nref nref vss vss sg13_lv_nmos w=32u l=4u ng=4       $ 50 uA; 128 um2, so the gm feed is within 0.5 % rms

* pmos reference
xnp vp_c nref vss vss sg13_lv_nmos w=32u l=4u ng=4        $ 50 uA
xnpc vp ibias vp_c vss sg13_lv_nmos w=16u l=0.5u ng=2      $ cascode, so the pmos reference does not follow the supply
xpref vp vp vdd vdd sg13_lv_pmos w=64u l=2u ng=8           $ 0.15 V overdrive, so the mirrors stay saturated with 0.2 V of drain

* lo buffer tail gate, a diode of its own so lo ripple stays off the reference
xpt vb_tail vp vdd vdd sg13_lv_pmos w=64u l=2u ng=8        $ 50 uA
xtd vb_tail vb_tail vss vss sg13_lv_nmos w=2u l=0.5u       $ the tail is 70 of these
xc_tail vb_tail vss cap_cmim w=20u l=20u

* node x replica and quad gate bias
xpq vb_quad vp vdd vdd sg13_lv_pmos w=256u l=2u ng=32      $ 200 uA, recharges the quad gates within a clock after a held state
xqrep vb_quad vb_quad xr vss sg13_lv_nmos w=10.7u l=0.13u ng=2 $ 18.7 uA/um; its gate-source drop puts vb_quad above the node x replica
xrx xr vss vss rppd w=2u l=9u                              $ 1.2 kohm, node x near 0.30 V with the lo running at tt, so the quad keeps drain voltage at the -14 dBm trough at ss_cold
xc_quad vb_quad vss cap_cmim w=82u l=82u                   $ 10 pF, holds the dip to about 80 mV when a held state changes

* gm gate bias, wide-swing replica of one half at 1/2
* The replica carries half the gm current because its threshold error sets the quad current three
* times over (3.2 mA of gm against 1.2 mA through the quad). At 1/2 the held output common mode
* spreads about 16 mV rms over mismatch, against 31 mV at 1/8.
xpg vg_gm vp vdd vdd sg13_lv_pmos w=2208u l=2u ng=240     $ 1.6 mA
xcas vg_gm vb_quad y vss sg13_lv_nmos w=96u l=0.13u ng=16  $ quad density at the full gm current, so y sits at node x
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
cw_xr xr vss 0.35f           $ 5 um of metal1
cw_y y vss 2.8f              $ 25 um of metal2, 1 um wide
cw_vd_c vd_c vss 0.35f       $ 5 um of metal1

.ends bias
