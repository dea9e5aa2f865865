* the macro with its supply, reference and baseband stage; each bench adds the instance xdut
.include ../circuits/taiquad.sp

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 50u

* baseband stage
xcl_p out_p 0 cap_cmim w=25.8u l=25.8u
xcl_n out_n 0 cap_cmim w=25.8u l=25.8u
xrbb out_p out_n 0 rppd w=0.5u l=19.2u

* the hold nodes of the comparator float in dc and its output latch has two stable states
.option rshunt=1e11
.nodeset v(xdut.decision_raw)=0 v(xdut.xcmp.decision_n)={vdd}
