* nipali slices: eight modulator and pa_slice pairs in a row

* ngspice does not carry an instance's m into nested subcircuit calls, so m is a
* parameter here and is passed to every element by hand (the off units run at m = 14).
.subckt slices di[7] di[6] di[5] di[4] di[3] di[2] di[1] di[0] dq[7] dq[6] dq[5] dq[4] dq[3] dq[2] dq[1] dq[0] cki ckq vcas drain vdd vss m=1

* slice 0
xmod0 di[0] dq[0] cki ckq g0 vdd vss modulator m={m}
xpa0 g0 vcas drain vss pa_slice m={m}

* slice 1
xmod1 di[1] dq[1] cki ckq g1 vdd vss modulator m={m}
xpa1 g1 vcas drain vss pa_slice m={m}

* slice 2
xmod2 di[2] dq[2] cki ckq g2 vdd vss modulator m={m}
xpa2 g2 vcas drain vss pa_slice m={m}

* slice 3
xmod3 di[3] dq[3] cki ckq g3 vdd vss modulator m={m}
xpa3 g3 vcas drain vss pa_slice m={m}

* slice 4
xmod4 di[4] dq[4] cki ckq g4 vdd vss modulator m={m}
xpa4 g4 vcas drain vss pa_slice m={m}

* slice 5
xmod5 di[5] dq[5] cki ckq g5 vdd vss modulator m={m}
xpa5 g5 vcas drain vss pa_slice m={m}

* slice 6
xmod6 di[6] dq[6] cki ckq g6 vdd vss modulator m={m}
xpa6 g6 vcas drain vss pa_slice m={m}

* slice 7
xmod7 di[7] dq[7] cki ckq g7 vdd vss modulator m={m}
xpa7 g7 vcas drain vss pa_slice m={m}

.ends slices
