full_code: fifteen extracted rows at full code with bench windows
* The windows come from the buffers of runs/output/power/tune.sp, so the slow
* corners can be judged while quadgen gives no window there. wadd widens them.
* pclk_mw is the power of the window buffers, which carry the spine load.
.include spice/match.spice
.include build/layout/slices.spice
.include build/netlist/bias.spice
.param wadd=0 k1=40 tper=416.667p tr=25p

.subckt inv a y vdd vss wn=1u wp=2u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends

* supplies: PA, modulators, bias, bench window buffers
vpa vddpa 0 {vddpa}
vmod vmod 0 {vdd}
vbias vbias 0 {vdd}
vclk vclk 0 {vdd}

* windows W0 and W1 through 50 ohm and four inverters
vw0 w0s 0 pulse(0 {vdd} {tper/8} {tr} {tr} {tper/4-tr+wadd} {tper})
rw0 w0s w0r 50
xw0a w0r w0b vclk 0 inv wn={k1*1u} wp={k1*2u} ng={k1/2}
xw0b w0b w0c vclk 0 inv wn={k1*2u} wp={k1*4u} ng={k1}
xw0c w0c w0d vclk 0 inv wn={k1*4u} wp={k1*8u} ng={k1*2}
xw0d w0d cki vclk 0 inv wn={k1*8u} wp={k1*16u} ng={k1*4}
vw1 w1s 0 pulse(0 {vdd} {tper/8+tper/4} {tr} {tr} {tper/4-tr+wadd} {tper})
rw1 w1s w1r 50
xw1a w1r w1b vclk 0 inv wn={k1*1u} wp={k1*2u} ng={k1/2}
xw1b w1b w1c vclk 0 inv wn={k1*2u} wp={k1*4u} ng={k1}
xw1c w1c w1d vclk 0 inv wn={k1*4u} wp={k1*8u} ng={k1*2}
xw1d w1d ckq vclk 0 inv wn={k1*8u} wp={k1*16u} ng={k1*4}
cwi cki 0 200f
cwq ckq 0 200f

* fifteen rows, every tap set
xbias vbias vcas 0 bias
xrows vmod vmod vmod vmod vmod vmod vmod vmod vmod vmod vmod vmod vmod vmod vmod vmod
+ cki ckq vcas drain vmod 0 slices m=15
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.options method=gear reltol=1e-4
.tran 1p {24*tper} 0 2p

.control
set num_threads=1
save v(vddpa) v(vmod) v(cki) v(rfout) i(vpa) i(vmod) i(vbias) i(vclk) v(xrows.g3)
run
let t0 = 12*416.667e-12
let t1 = 24*416.667e-12

* fundamental at the load over the last twelve cycles
let wt = 2*3.14159265*2.4e9*time
let vc = v(rfout)*cos(wt)
let vs = v(rfout)*sin(wt)
meas tran fc avg vc from=$&t0 to=$&t1
meas tran fs avg vs from=$&t0 to=$&t1
meas tran ipa avg i(vpa) from=$&t0 to=$&t1
meas tran imod avg i(vmod) from=$&t0 to=$&t1
meas tran ibias avg i(vbias) from=$&t0 to=$&t1
meas tran iclk avg i(vclk) from=$&t0 to=$&t1

* window and gate pulse of one slice
let half = v(vmod)[0]/2
meas tran ckw trig v(cki) val=$&half rise=1 targ v(cki) val=$&half fall=1 from=$&t0
meas tran gmax max v(xrows.g3) from=$&t0 to=$&t1
meas tran gon when v(xrows.g3)=$&half rise=1 from=$&t0
meas tran goff when v(xrows.g3)=$&half fall=1 from=$&gon

let pfund = 2*(fc*fc+fs*fs)/50
let pout_dbm = 10*log10(pfund/1e-3)
let ppa_mw = -ipa*1e3*v(vddpa)[0]
let pmod_mw = -imod*1e3*v(vmod)[0]
let pbias_mw = -ibias*1e3*v(vmod)[0]
let pclk_mw = -iclk*1e3*v(vmod)[0]
let eff_pct = 100*pfund*1e3/ppa_mw
let ckw_ps = ckw*1e12
let gate_ps = (goff - gon)*1e12
print pout_dbm eff_pct ppa_mw pmod_mw pbias_mw pclk_mw ckw_ps gmax gate_ps
.endc

.end
