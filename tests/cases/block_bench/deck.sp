block bench for the rewrite test

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../circuits/comparator.sp

.param supply=1.2 common=0.8
.temp 27
.option seed=1
.option method=gear reltol=1e-4

vsupply vdd 0 {supply}
vcommon common 0 {common}
.end
