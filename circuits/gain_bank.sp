.subckt gain_bank vdd vss out_p out_n b0 b1 b2 b3

* switched conductances, out_p to out_n
* Each bit is two equal rppd halves with a pmos switch between them, so the switch sits at the
* output common mode and no dc current flows. The outputs sit at 0.64 to 0.92 V, where an nmos
* gate at vdd has too little overdrive, so the switches are pmos with their gates pulled to vss.
* Each bit's halves have half the resistance of the bit below, heads counted, and each switch width
* follows its bit, so every bit keeps the same share of switch resistance, 3 % at ss_cold.
xr0_p out_p m0_p vss rppd w=0.5u l=104.1u     $ 53 kohm a half, 0.045 dB at the 0.57 kohm differential output
xs0 m0_p sw0 m0_n vdd sg13_lv_pmos w=6.4u l=0.13u
xr0_n m0_n out_n vss rppd w=0.5u l=104.1u
xr1_p out_p m1_p vss rppd w=0.5u l=52u
xs1 m1_p sw1 m1_n vdd sg13_lv_pmos w=12.8u l=0.13u ng=2   $ 6.4 um fingers, wider ones lose current in the kit's model
xr1_n m1_n out_n vss rppd w=0.5u l=52u
xr2_p out_p m2_p vss rppd w=1u l=51.4u        $ 1 um wide for matching, because the step from code 7 to 8 rests on bits 2 and 3
xs2 m2_p sw2 m2_n vdd sg13_lv_pmos w=25.6u l=0.13u ng=4
xr2_n m2_n out_n vss rppd w=1u l=51.4u
xr3_p out_p m3_p vss rppd w=1u l=25.55u      $ 6.6 kohm a half
xs3 m3_p sw3 m3_n vdd sg13_lv_pmos w=51.2u l=0.13u ng=8
xr3_n m3_n out_n vss rppd w=1u l=25.55u

* bit inverters, a high bit pulls its switch gate to vss
xi0_p sw0 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi0_n sw0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1_p sw1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1_n sw1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2_p sw2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2_n sw2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3_p sw3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3_n sw3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* estimated wiring
* The ports are loaded in the top netlist, where their wires leave the block. The resistors are
* folded into one column beside the loads, with each switch between its two halves.
cw_m0_p m0_p vss 0.5f        $ 7 um of metal1
cw_m0_n m0_n vss 0.5f        $ 7 um of metal1
cw_m1_p m1_p vss 0.6f        $ 8 um of metal1
cw_m1_n m1_n vss 0.6f        $ 8 um of metal1
cw_m2_p m2_p vss 0.8f        $ 12 um of metal1
cw_m2_n m2_n vss 0.8f        $ 12 um of metal1
cw_m3_p m3_p vss 1.4f        $ 20 um of metal1 along eight fingers
cw_m3_n m3_n vss 1.4f        $ 20 um of metal1 along eight fingers
cw_sw0 sw0 vss 0.9f          $ 10 um of metal2 from the inverter
cw_sw1 sw1 vss 1.0f          $ 11 um of metal2 from the inverter
cw_sw2 sw2 vss 1.2f          $ 13 um of metal2 from the inverter
cw_sw3 sw3 vss 1.9f          $ 20 um of metal2 from the inverter along eight gates

.ends gain_bank
