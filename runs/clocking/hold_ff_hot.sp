* stage 0 and sign flop hold q = 1 for a whole sample at fs = 150 MHz, ff, 1.32 V, 85 C
.include runs/clocking/header_ff_hot.sp
.include build/netlist/quadgen.spice
.include build/netlist/ali_chain.spice
.include build/netlist/modulator.spice

* ckl passes one carrier pulse per 16 cycles, cka every other cycle, both
* through 50 ohm with 25 ps edges. d rises before the first load pulse and stays.
.param period = {1/2.4e9}
vvdd vdd 0 {vdd}
vckl ckl_source 0 pulse(0 {vdd} {0.5n} 25p 25p {period/2-25p} {16*period})
vcka cka_source 0 pulse(0 {vdd} {0.5n} 25p 25p {period/2-25p} {2*period})
vd d_source 0 pwl(0 0 0.2n 0 0.23n {vdd})
rckl ckl_source ckl 50
rcka cka_source cka 50
rd d_source d 50

* stage 0 loaded by stage 1 and its modulator input, as in a unit
xchain d ckl cka q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 ali_chain
xmod0 q0 0 0 0 g0 vdd 0 modulator

* a sign flop loaded by its select inverter
xsign d ckl sign vdd 0 tspc_dff
xselect sign pos vdd 0 inv wn=4u wp=8u ng=1

.tran 1p {0.5n + 17*period} 0 5p
.control
set num_threads=1
run
let t_from = 0.5n + 0.3n
let t_to = 0.5n + 16/2.4e9
meas tran q0_min_v min v(q0) from=$&t_from to=$&t_to
meas tran sign_min_v min v(sign) from=$&t_from to=$&t_to
meas tran qb0_max_v max v(xchain.x0.qb) from=$&t_from to=$&t_to
let vdd_level = v(vdd)[0]
print vdd_level q0_min_v sign_min_v qb0_max_v
.endc
.end
