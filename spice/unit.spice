* nipali unit: two ALI chains and eight slices

* ngspice takes no m on a subcircuit call, so m is passed down to every device.

.subckt unit ti tq ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd vss m=1

* taps, stage 0 on the load clock
xchain_i ti ckl_i cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd vss ali_chain m={m}
xchain_q tq ckl_q cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd vss ali_chain m={m}

xslices i7 i6 i5 i4 i3 i2 i1 i0 q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas drain vdd vss slices m={m}

.ends unit
