gate_pulse: the gate pulse of slice 3 switched alone, on its I tap and then on its Q tap
* Windows, taps and loads as in benches/slices.sp, on the extracted row.
.include spice/match.spice
.include build/layout/slices.spice
.include build/netlist/bias.spice

.param tper=416.6667p tedge=25p

.subckt window_inv a y vdd vss wn=1u
xp y a vdd vdd sg13_lv_pmos w={1.4*wn} l=0.13u ng={max(1, floor(wn/4u))}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/4u))}
.ends

* supplies
vdd vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vclk vclk 0 {vdd}

* windows W0 (cki) and W1 (ckq)
vw0 w0s 0 pulse(0 {vdd} {tper/8} {tedge} {tedge} {tper/4-tedge} {tper})
rw0 w0s w0r 50
xw0a w0r w0b vclk 0 window_inv wn=60u
xw0b w0b cki vclk 0 window_inv wn=240u
vw1 w1s 0 pulse(0 {vdd} {3*tper/8} {tedge} {tedge} {tper/4-tedge} {tper})
rw1 w1s w1r 50
xw1a w1r w1b vclk 0 window_inv wn=60u
xw1b w1b ckq vclk 0 window_inv wn=240u
cwi cki 0 200f
cwq ckq 0 200f

* slice 3: I tap for cycles 1 to 4, Q tap for cycles 6 to 9
vdi si 0 pwl(0 0 {0.95*tper} 0 {0.95*tper+30p} {vdd} {4.95*tper} {vdd} {4.95*tper+30p} 0)
rdi si di3 50
vdq sq 0 pwl(0 0 {5.95*tper} 0 {5.95*tper+30p} {vdd} {9.95*tper} {vdd} {9.95*tper+30p} 0)
rdq sq dq3 50

xbias vdd vcas 0 bias
xdut 0 0 0 0 di3 0 0 0 0 0 0 0 dq3 0 0 0 cki ckq vcas drain_dut vdd 0 slices
vprobe drain drain_dut 0
xoff 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cki ckq vcas drain vdd 0 slices m=14
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.options method=gear
.tran 2p {10*tper} 0 2p

.control
set num_threads=1
save v(vdd) v(cki) v(ckq) v(xdut.xmod3.a) v(xdut.xmod3.b) v(xdut.g3) i(vprobe)
run
let per = 416.6667e-12
let vsupply = v(vdd)[0]
let vh = 0.5*vsupply
let vtop = 0.9*vsupply

* time the gate spends above 90 % of the supply
let top = v(xdut.g3) gt vtop

* Each pass is measured over one period from just before its window opens in the
* next to last cycle, so the whole gate pulse falls inside and the tap holds still.

* I pass, cycle 3
let t0 = 3.3*per
let t1 = t0 + per
meas tran i_ck_max max v(cki) from=$&t0 to=$&t1
meas tran i_ck_up when v(cki)=$&vh rise=1 from=$&t0 to=$&t1
meas tran i_ck_dn when v(cki)=$&vh fall=1 from=$&t0 to=$&t1
meas tran i_nand_min min v(xdut.xmod3.a) from=$&t0 to=$&t1
meas tran i_nd_dn when v(xdut.xmod3.a)=$&vh fall=1 from=$&t0 to=$&t1
meas tran i_nd_up when v(xdut.xmod3.a)=$&vh rise=1 from=$&t0 to=$&t1
meas tran i_g_max max v(xdut.g3) from=$&t0 to=$&t1
meas tran i_g_up when v(xdut.g3)=$&vh rise=1 from=$&t0 to=$&t1
meas tran i_g_dn when v(xdut.g3)=$&vh fall=1 from=$&t0 to=$&t1
meas tran i_top integ top from=$&t0 to=$&t1
meas tran i_i_peak max i(vprobe) from=$&t0 to=$&t1
meas tran i_i_avg avg i(vprobe) from=$&t0 to=$&t1
let i_window_ps = (i_ck_dn - i_ck_up)*1e12
let i_nand_low_ps = (i_nd_up - i_nd_dn)*1e12
let i_gate_ps = (i_g_dn - i_g_up)*1e12
let i_nand_fall_ps = (i_nd_dn - i_ck_up)*1e12
let i_gate_rise_ps = (i_g_up - i_nd_dn)*1e12
let i_nand_rise_ps = (i_nd_up - i_ck_dn)*1e12
let i_gate_fall_ps = (i_g_dn - i_nd_up)*1e12
let i_gate_top_ps = i_top*1e12
let i_gate_peak_pct = 100*i_g_max/vsupply
let i_i_peak_ua = 1e6*i_i_peak
let i_i_avg_ua = 1e6*i_i_avg
print i_window_ps
print i_nand_low_ps
print i_gate_ps
print i_nand_fall_ps
print i_gate_rise_ps
print i_nand_rise_ps
print i_gate_fall_ps
print i_gate_top_ps
print i_gate_peak_pct
print i_i_peak_ua
print i_i_avg_ua

* Q pass, cycle 8
let t0 = 8.55*per
let t1 = t0 + per
meas tran q_ck_max max v(ckq) from=$&t0 to=$&t1
meas tran q_ck_up when v(ckq)=$&vh rise=1 from=$&t0 to=$&t1
meas tran q_ck_dn when v(ckq)=$&vh fall=1 from=$&t0 to=$&t1
meas tran q_nand_min min v(xdut.xmod3.b) from=$&t0 to=$&t1
meas tran q_nd_dn when v(xdut.xmod3.b)=$&vh fall=1 from=$&t0 to=$&t1
meas tran q_nd_up when v(xdut.xmod3.b)=$&vh rise=1 from=$&t0 to=$&t1
meas tran q_g_max max v(xdut.g3) from=$&t0 to=$&t1
meas tran q_g_up when v(xdut.g3)=$&vh rise=1 from=$&t0 to=$&t1
meas tran q_g_dn when v(xdut.g3)=$&vh fall=1 from=$&t0 to=$&t1
meas tran q_top integ top from=$&t0 to=$&t1
meas tran q_i_peak max i(vprobe) from=$&t0 to=$&t1
meas tran q_i_avg avg i(vprobe) from=$&t0 to=$&t1
let q_window_ps = (q_ck_dn - q_ck_up)*1e12
let q_nand_low_ps = (q_nd_up - q_nd_dn)*1e12
let q_gate_ps = (q_g_dn - q_g_up)*1e12
let q_nand_fall_ps = (q_nd_dn - q_ck_up)*1e12
let q_gate_rise_ps = (q_g_up - q_nd_dn)*1e12
let q_nand_rise_ps = (q_nd_up - q_ck_dn)*1e12
let q_gate_fall_ps = (q_g_dn - q_nd_up)*1e12
let q_gate_top_ps = q_top*1e12
let q_gate_peak_pct = 100*q_g_max/vsupply
let q_i_peak_ua = 1e6*q_i_peak
let q_i_avg_ua = 1e6*q_i_avg
print q_window_ps
print q_nand_low_ps
print q_gate_ps
print q_nand_fall_ps
print q_gate_rise_ps
print q_nand_rise_ps
print q_gate_fall_ps
print q_gate_top_ps
print q_gate_peak_pct
print q_i_peak_ua
print q_i_avg_ua
.endc

.end
