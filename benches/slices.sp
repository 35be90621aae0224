slices: each slice of one unit switched alone with both taps set
* Models, temperature, the mismatch seed and the cells bias and slices come from signoff.
.include spice/match.spice

.param tper=416.6667p tedge=25p tstart={3.95*tper} tseg={7*tper}

* window buffer
* The pmos is only 1.4 times the nmos, which keeps the windows between 100 and
* 116 ps wide at every corner (a ratio of two shrinks them to 78 ps at slow_cold).
.subckt window_inv a y vdd vss wn=1u
xp y a vdd vdd sg13_lv_pmos w={1.4*wn} l=0.13u ng={max(1, floor(wn/4u))}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/4u))}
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

* taps: slice k holds both taps for seven cycles from tstart + k*tseg
* Taps change at 342 degrees, after W1 has closed and before W0 opens. Slice 0 starts
* three cycles early, so the primary's DC current has settled when its segment begins.
vt0 t0s 0 pulse(0 {vdd} {tstart-3*tper} 30p 30p {tseg+3*tper-30p} 1)
vt1 t1s 0 pulse(0 {vdd} {tstart+1*tseg} 30p 30p {tseg-30p} 1)
vt2 t2s 0 pulse(0 {vdd} {tstart+2*tseg} 30p 30p {tseg-30p} 1)
vt3 t3s 0 pulse(0 {vdd} {tstart+3*tseg} 30p 30p {tseg-30p} 1)
vt4 t4s 0 pulse(0 {vdd} {tstart+4*tseg} 30p 30p {tseg-30p} 1)
vt5 t5s 0 pulse(0 {vdd} {tstart+5*tseg} 30p 30p {tseg-30p} 1)
vt6 t6s 0 pulse(0 {vdd} {tstart+6*tseg} 30p 30p {tseg-30p} 1)
vt7 t7s 0 pulse(0 {vdd} {tstart+7*tseg} 30p 30p {tseg-30p} 1)
rt0 t0s t0 50
rt1 t1s t1 50
rt2 t2s t2 50
rt3 t3s t3 50
rt4 t4s t4 50
rt5 t5s t5 50
rt6 t6s t6 50
rt7 t7s t7 50

* output stage: the unit under test, the other fourteen units held off, bias and match
xbias vdd vcas 0 bias
xdut t7 t6 t5 t4 t3 t2 t1 t0 t7 t6 t5 t4 t3 t2 t1 t0 cki ckq vcas drain vdd 0 slices
xoff 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cki ckq vcas drain vdd 0 slices m=14
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.options method=gear reltol=1e-4
.tran 2p {tstart+8*tseg} 0 5p

.control
set num_threads=1
save v(rfout) v(vcas) i(vpa) i(vdd)
run

* segments for the fundamental of each slice
echo "t_start = 1.645833e-09"
echo "period = 4.166667e-10"
echo "cycles = 7"
echo "settle = 2"
echo "1.645833e-09 4.166667e-10 7 2" > slices.seg

* DC figures over the eight segments
meas tran ipa avg i(vpa) from=1.645833e-09 to=2.497917e-08
meas tran idd avg i(vdd) from=1.645833e-09 to=2.497917e-08
meas tran vcas_v avg v(vcas) from=1.645833e-09 to=2.497917e-08
let ipa_ma = -1e3*ipa
let idd_ma = -1e3*idd
echo "ipa_ma = $&ipa_ma"
echo "idd_ma = $&idd_ma"

* output voltage on a uniform 2 ps grid
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata slices.txt v(rfout)
.endc

.end
