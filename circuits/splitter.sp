.subckt splitter vdd vss ibias ibias_i ibias_q

* input mirror, cascoded from the pin
* The kit's long nmos still gain about 0.3 % of current for every 10 mV of drain, so the diode
* and the output each sit under a cascode gated from the pin and see the same drain voltage.
xrs ibias nin vss rppd w=0.5u l=2u                        $ 1.1 kohm, keeps both cascodes saturated at ff, 85 C
xncin nin ibias n1 vss sg13_lv_nmos w=96u l=2u ng=12      $ 2 um against the drain-induced shift between the two cascodes
xnin n1 nin vss vss sg13_lv_nmos w=16u l=8u ng=2          $ 50 uA; W/L of 2 lifts nin for the cascode below it
xnout nc nin vss vss sg13_lv_nmos w=16u l=8u ng=2         $ 50 uA into the pmos reference
xnc pg ibias nc vss sg13_lv_nmos w=96u l=2u ng=12

* pmos cascode gate
xnb pc nin vss vss sg13_lv_nmos w=4u l=8u                 $ 12.5 uA
xpb pc pc vdd vdd sg13_lv_pmos w=1.5u l=1u                $ about 0.25 V under the mirror gate, so the mirrors keep about 0.25 V of drain

* pmos reference and outputs, one output each side of the reference
* At 1.08 V and -20 C the bias blocks' pins sit at 0.59 V, and the outputs and their cascodes stay saturated.
xpref dref pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8        $ 50 uA, 0.15 V overdrive as in the bias tree's pmos reference
xprefc pg pc dref vdd sg13_lv_pmos w=64u l=1u ng=8
xpi di pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8            $ 128 um2, so the two outputs differ by about 0.3 % rms
xpic ibias_i pc di vdd sg13_lv_pmos w=64u l=1u ng=8
xpq dq pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xpqc ibias_q pc dq vdd sg13_lv_pmos w=64u l=1u ng=8

* estimated wiring
* The ports are loaded in the top netlist, where their wires leave the block.
cw_nin nin vss 3.3f          $ 35 um of metal2 along the nmos gates
cw_n1 n1 vss 0.7f            $ 10 um of metal1
cw_nc nc vss 0.7f            $ 10 um of metal1
cw_pg pg vss 6.7f            $ 70 um of metal2 along the mirror gates and down to the nmos cascode
cw_pc pc vss 6.7f            $ 70 um of metal2 along the cascode gates and down to xnb
cw_dref dref vss 0.7f        $ 10 um of metal1
cw_di di vss 0.7f            $ 10 um of metal1
cw_dq dq vss 0.7f            $ 10 um of metal1

.ends splitter
