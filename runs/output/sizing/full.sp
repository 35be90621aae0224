output stage sizing bench: fifteen units at full code
.include build/netlist/slices.spice
.include build/netlist/bias.spice
.include spice/match.spice
.param wadd=0 k1=40 tper=416.667p tr=25p

.subckt inv a y vdd vss wn=1u wp=2u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends

* supplies
vdd vdd 0 {vdd}
vpa vddpa 0 {vddpa}
vclk vclk 0 {vdd}

* windows W0 and W1 through 50 ohm and four inverters. The fanout stays at two
* because a 104 ps pulse does not survive a fanout of three at slow_cold.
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
* estimated wire load of the window spines
cwi cki 0 200f
cwq ckq 0 200f

* output stage
xbias vdd vcas 0 bias
xarr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd cki ckq vcas drain vdd 0 slices m=15
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.options method=gear reltol=1e-4
.tran 1p {24*tper} 0 2p
.control
set num_threads=1
save v(cki) v(ckq) v(vddpa) v(vdd) v(rfout) v(drain) v(vcas) v(xarr.xpa0.mid) v(cki) v(xarr.g0) i(vpa) i(vdd) @n.xarr.xpa0.xm1.nsg13_hv_nmos[ids]
run
let t0 = 5.0e-9
let t1 = 10.0e-9
let prf = v(rfout)*v(rfout)/50
meas tran pout_w avg prf from=$&t0 to=$&t1
meas tran ipa avg i(vpa) from=$&t0 to=$&t1
meas tran idd avg i(vdd) from=$&t0 to=$&t1
meas tran vdmax max v(drain) from=$&t0 to=$&t1
meas tran vdmin min v(drain) from=$&t0 to=$&t1
meas tran vmidmax max v(xarr.xpa0.mid) from=$&t0 to=$&t1
let vdsc = v(drain)-v(xarr.xpa0.mid)
meas tran vdscmax max vdsc from=$&t0 to=$&t1
meas tran idmax max @n.xarr.xpa0.xm1.nsg13_hv_nmos[ids] from=$&t0 to=$&t1
meas tran vcasavg avg v(vcas) from=$&t0 to=$&t1
meas tran vcasmin min v(vcas) from=$&t0 to=$&t1
let pout_dbm = 10*log10(pout_w/1e-3)
let ppa = -ipa*1e3*v(vddpa)[0]
let pdd = -idd*1e3*v(vdd)[0]
let eff = 100*pout_w*1e3/ppa
let ipk = idmax*8*1e3
echo "pout_dbm = $&pout_dbm"
echo "eff_pct = $&eff"
echo "ppa_mw = $&ppa"
echo "pdd_mw = $&pdd"
echo "vdrain_max = $&vdmax"
echo "vdrain_min = $&vdmin"
echo "vds_hv_max = $&vdscmax"
echo "vds_lv_max = $&vmidmax"
echo "istack_pk_ma = $&ipk"
echo "vcas_avg = $&vcasavg"
echo "vcas_min = $&vcasmin"
meas tran gmax max v(xarr.g0) from=$&t0 to=$&t1
meas tran ckr trig v(cki) val=0.24 rise=1 targ v(cki) val=0.96 rise=1 from=$&t0
echo "gmax = $&gmax"
echo "ck_rise = $&ckr"
meas tran ckw trig v(cki) val=0.5*v(vdd)[0] rise=1 targ v(cki) val=0.5*v(vdd)[0] fall=1 from=$&t0
echo "ck_width = $&ckw"
set width=200
wrdata build/runs/full_wave.txt v(drain) v(xarr.xpa0.mid) v(xarr.g0) v(rfout) v(cki) v(ckq)
.endc
.end
