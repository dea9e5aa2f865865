.subckt trim_dac vdd vss out_p out_n vb_dac d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5

* binary sources, one kit device per bit so each draws its own area-scaled mismatch
xs0 s0 vb_dac vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1     $ 1.65 uA unit, a 0.9 mV differential step at about 290 ohm
xs1 s1 vb_dac vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2
xs2 s2 vb_dac vdd vdd sg13_lv_pmos w=3.2u l=2u ng=4
xs3 s3 vb_dac vdd vdd sg13_lv_pmos w=6.4u l=2u ng=8
xs4 s4 vb_dac vdd vdd sg13_lv_pmos w=12.8u l=2u ng=16
xs5 s5 vb_dac vdd vdd sg13_lv_pmos w=25.6u l=2u ng=32

* fixed unit into out_n, so code 32 is the zero
xsh out_n vb_dac vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1

* steering pairs, a bit high sends its current to out_p
xa0 out_p dn0 s0 vdd sg13_lv_pmos w=0.3u l=0.13u
xb0 out_n d0 s0 vdd sg13_lv_pmos w=0.3u l=0.13u
xa1 out_p dn1 s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xb1 out_n d1 s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xa2 out_p dn2 s2 vdd sg13_lv_pmos w=0.6u l=0.13u
xb2 out_n d2 s2 vdd sg13_lv_pmos w=0.6u l=0.13u
xa3 out_p dn3 s3 vdd sg13_lv_pmos w=1.2u l=0.13u
xb3 out_n d3 s3 vdd sg13_lv_pmos w=1.2u l=0.13u
xa4 out_p dn4 s4 vdd sg13_lv_pmos w=2.4u l=0.13u
xb4 out_n d4 s4 vdd sg13_lv_pmos w=2.4u l=0.13u
xa5 out_p dn5 s5 vdd sg13_lv_pmos w=4.8u l=0.13u
xb5 out_n d5 s5 vdd sg13_lv_pmos w=4.8u l=0.13u

* estimated wiring
* The ports are loaded in the top netlist, where their wires leave the block. Each source is
* folded into rows of eight 0.8 um fingers beside its switch pair.
cw_s0 s0 vss 0.95f           $ 10 um of metal2
cw_s1 s1 vss 0.95f           $ 10 um of metal2
cw_s2 s2 vss 1.4f            $ 15 um of metal2
cw_s3 s3 vss 2.3f            $ 25 um of metal2, one row
cw_s4 s4 vss 4.7f            $ 50 um of metal2, two rows
cw_s5 s5 vss 8.9f            $ 95 um of metal2, four rows

.ends trim_dac
