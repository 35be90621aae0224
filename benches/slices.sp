slices: each slice of one unit switched alone, first on its I tap and then on its Q tap
* Models, temperature, the mismatch draw and the cells bias and slices come from signoff.
.include spice/match.spice

* tseg is one slice's segment, tlead the extra lead of the first slice of each pass
.param tper=416.6667p tedge=25p tseg={3*tper} tlead={3*tper}
.param ti={0.95*tper+tlead} tq={ti+8*tseg+tlead}

* window buffer
* The pmos is only 1.4 times the nmos, because a ratio of two shrinks the windows
* to 78 ps at slow_cold.
.subckt window_inv a y vdd vss wn=1u
xp y a vdd vdd sg13_lv_pmos w={1.4*wn} l=0.13u ng={max(1, floor(wn/4u))}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/4u))}
.ends

* one tap through 50 ohm, high from ton for tlen and again from ton2 for tlen2
.subckt tap y params: ton=1n tlen=1n ton2=1 tlen2=1n
vsource source 0 pwl(0 0 {ton} 0 {ton+30p} {vdd} {ton+tlen} {vdd} {ton+tlen+30p} 0
+ {ton2} 0 {ton2+30p} {vdd} {ton2+tlen2} {vdd} {ton2+tlen2+30p} 0)
rsource source y 50
.ends

* supplies
vdd vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vclk vclk 0 {vdd}

* windows W0 (cki) and W1 (ckq) through 50 ohm and two inverters
vw0 w0s 0 pulse(0 {vdd} {tper/8} {tedge} {tedge} {tper/4-tedge} {tper})
rw0 w0s w0r 50
xw0a w0r w0b vclk 0 window_inv wn=60u
xw0b w0b cki vclk 0 window_inv wn=240u
vw1 w1s 0 pulse(0 {vdd} {3*tper/8} {tedge} {tedge} {tper/4-tedge} {tper})
rw1 w1s w1r 50
xw1a w1r w1b vclk 0 window_inv wn=60u
xw1b w1b ckq vclk 0 window_inv wn=240u

* estimated wire load of the window spines across fifteen units
cwi cki 0 200f
cwq ckq 0 200f

* I taps, slice k alone from ti + k*tseg
* Taps change at 342 degrees, after W1 has closed and before W0 opens. Slice 7 also
* leads each pass for tlead, so the tank has settled and slice 0 starts from the
* same state as the others.
xi0 di0 tap ton={ti} tlen={tseg}
xi1 di1 tap ton={ti+1*tseg} tlen={tseg}
xi2 di2 tap ton={ti+2*tseg} tlen={tseg}
xi3 di3 tap ton={ti+3*tseg} tlen={tseg}
xi4 di4 tap ton={ti+4*tseg} tlen={tseg}
xi5 di5 tap ton={ti+5*tseg} tlen={tseg}
xi6 di6 tap ton={ti+6*tseg} tlen={tseg}
xi7 di7 tap ton={ti-tlead} tlen={tlead} ton2={ti+7*tseg} tlen2={tseg}

* Q taps, the same from tq
xq0 dq0 tap ton={tq} tlen={tseg}
xq1 dq1 tap ton={tq+1*tseg} tlen={tseg}
xq2 dq2 tap ton={tq+2*tseg} tlen={tseg}
xq3 dq3 tap ton={tq+3*tseg} tlen={tseg}
xq4 dq4 tap ton={tq+4*tseg} tlen={tseg}
xq5 dq5 tap ton={tq+5*tseg} tlen={tseg}
xq6 dq6 tap ton={tq+6*tseg} tlen={tseg}
xq7 dq7 tap ton={tq-tlead} tlen={tlead} ton2={tq+7*tseg} tlen2={tseg}

* output stage: the unit under test, the other fourteen units held off, bias and match
* The unit's own drain current is the measured waveform, since it settles within a
* cycle of a tap change while the tank takes several.
xbias vdd vcas 0 bias
xdut di7 di6 di5 di4 di3 di2 di1 di0 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 cki ckq vcas drain_dut vdd 0 slices
vprobe drain drain_dut 0
xoff 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cki ckq vcas drain vdd 0 slices m=14
xmatch drain vddpa rfout 0 match
rload rfout 0 50

* KLU solves this deck faster than the default Sparse 1.3
.options method=gear klu

* The run ends 20 ps past the last segment, so the linearized record covers it.
.tran 2p {tq+8*tseg+20p} 0 5p

.control
set num_threads=1
save i(vprobe) v(vcas) i(vpa) i(vdd)
run

* segments: pass, start of slice 0, period, cycles per slice, settling cycles
let period = 416.6667e-12
let t_i = 0.95*period + 3*period
let t_q = t_i + 8*3*period + 3*period
let t_end = t_q + 8*3*period
echo "i $&t_i $&period 3 2" > slices.seg
echo "q $&t_q $&period 3 2" >> slices.seg

* DC figures over both passes
meas tran ipa avg i(vpa) from=$&t_i to=$&t_end
meas tran idd avg i(vdd) from=$&t_i to=$&t_end
meas tran vcas_v avg v(vcas) from=$&t_i to=$&t_end
let ipa_ma = -1e3*ipa
let idd_ma = -1e3*idd
print ipa_ma idd_ma

* drain current of the unit on a uniform 2 ps grid
linearize i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata slices.txt i(vprobe)
.endc

.end
