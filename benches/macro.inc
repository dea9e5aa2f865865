* the macro with its supply, reference and baseband stage; each bench adds the instance xdut
.include ../circuits/taiquad.sp

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 50u

.include stage.inc

* the hold nodes of the comparator float in dc and its output latch has two stable states
.option rshunt=1e11
.nodeset v(xdut.decision_raw)=0 v(xdut.xcmp.decision_n)={vdd}
