* the pair with its supply, reference and both baseband stages; each bench adds the instance xdut
.include ../circuits/iq_branch.sp
.include ../circuits/taiquad_iq.sp

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 50u

* the hold nodes of the comparators float in dc and their output latches have two stable states
.option rshunt=1e11
.nodeset v(xdut.xi.decision_raw)=0 v(xdut.xi.xcmp.decision_n)={vdd}
.nodeset v(xdut.xq.decision_raw)=0 v(xdut.xq.xcmp.decision_n)={vdd}

* baseband stages: the next stage's input, 1 pF on each output and 10 kohm across them
xcli_p outi_p 0 cap_cmim w=25.8u l=25.8u
xcli_n outi_n 0 cap_cmim w=25.8u l=25.8u
xrbbi outi_p outi_n 0 rppd w=0.5u l=19.2u
xclq_p outq_p 0 cap_cmim w=25.8u l=25.8u
xclq_n outq_n 0 cap_cmim w=25.8u l=25.8u
xrbbq outq_p outq_n 0 rppd w=0.5u l=19.2u
