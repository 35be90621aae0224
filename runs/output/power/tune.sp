output stage tuning bench: fifteen units at full code, sizes as parameters
.include build/netlist/bias.spice
.param wadd=0 k1=40 tper=416.667p tr=25p
.param wwin=3u wdata=3u wlastp=4u wlastn=4u nglast=2 wsw=5u lsw=0.3u ngsw=2 wcas=60u lcas=0.5u ngcas=12
.param dqon=1

* Data devices default to wdata; wiring on a, b and g defaults to none.
.param wdatap=0 wdatan=0 cwa=0 cwb=0 cwg=0
.param lpri_h=0.9n lsec_h=1.55n kxf_c=0.75 wcout=25.2u

.subckt inv a y vdd vss wn=1u wp=2u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends

* modulator and slice with sizes from the parameters above
.subckt mod_t di dq cki ckq g vdd vss m=1
xm1 a cki vdd vdd sg13_lv_pmos w={wwin} l=0.13u ng=1 m={m}
xm2 a di vdd vdd sg13_lv_pmos w={wdatap > 0 ? wdatap : wdata} l=0.13u ng=1 m={m}
xm3 a cki a_mid vss sg13_lv_nmos w={wwin} l=0.13u ng=1 m={m}
xm4 a_mid di vss vss sg13_lv_nmos w={wdatan > 0 ? wdatan : wdata} l=0.13u ng=1 m={m}
xm5 b ckq vdd vdd sg13_lv_pmos w={wwin} l=0.13u ng=1 m={m}
xm6 b dq vdd vdd sg13_lv_pmos w={wdatap > 0 ? wdatap : wdata} l=0.13u ng=1 m={m}
xm7 b ckq b_mid vss sg13_lv_nmos w={wwin} l=0.13u ng=1 m={m}
xm8 b_mid dq vss vss sg13_lv_nmos w={wdatan > 0 ? wdatan : wdata} l=0.13u ng=1 m={m}
xm9 g a vdd vdd sg13_lv_pmos w={wlastp} l=0.13u ng={nglast} m={m}
xm10 g b vdd vdd sg13_lv_pmos w={wlastp} l=0.13u ng={nglast} m={m}
xm11 g a g_mid vss sg13_lv_nmos w={wlastn} l=0.13u ng={nglast} m={m}
xm12 g_mid b vss vss sg13_lv_nmos w={wlastn} l=0.13u ng={nglast} m={m}
cwa a vss {cwa} m={m}
cwb b vss {cwb} m={m}
cwg g vss {cwg} m={m}
.ends
.subckt pa_t g vcas drain vss m=1
xm1 drain vcas mid vss sg13_hv_nmos w={wcas} l={lcas} ng={ngcas} m={m}
xm2 mid g vss vss sg13_lv_nmos w={wsw} l={lsw} ng={ngsw} m={m}
.ends
.subckt match_t drain vddpa rfout vss
lpri vddpa pri {lpri_h}
rpri pri drain {2*3.14159265*2.4e9*lpri_h/10}
lsec vss sec {lsec_h}
rsec sec rfout {2*3.14159265*2.4e9*lsec_h/10}
kxf lpri lsec {kxf_c}
xcout rfout vss cap_cmim w={wcout} l={wcout} m=1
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

* 120 slices at full code, drain bus 450 fF
xbias vbias vcas 0 bias
vdq dq 0 {vdd*dqon}
xmod vmod dq cki ckq g vmod 0 mod_t m=120
xpa g vcas drain 0 pa_t m=120
cbus drain 0 450f
xmatch drain vddpa rfout 0 match_t
rload rfout 0 50

.options method=gear reltol=1e-4
.tran 1p {24*tper} 0 2p
.control
set num_threads=1
save v(vddpa) v(vmod) v(cki) v(ckq) v(rfout) v(drain) v(vcas) v(xpa.mid) v(g) i(vpa) i(vmod) i(vclk) i(vbias)
run
let t0 = 12*416.667e-12
let t1 = 24*416.667e-12
let wt = 2*3.14159265*2.4e9*time
let vc = v(rfout)*cos(wt)
let vs = v(rfout)*sin(wt)
meas tran fc avg vc from=$&t0 to=$&t1
meas tran fs avg vs from=$&t0 to=$&t1
let prf = v(rfout)*v(rfout)/50
meas tran ptot avg prf from=$&t0 to=$&t1
meas tran ipa avg i(vpa) from=$&t0 to=$&t1
meas tran imod avg i(vmod) from=$&t0 to=$&t1
meas tran iclk avg i(vclk) from=$&t0 to=$&t1
meas tran ibias avg i(vbias) from=$&t0 to=$&t1
meas tran vdmax max v(drain) from=$&t0 to=$&t1
meas tran vdmin min v(drain) from=$&t0 to=$&t1
meas tran vmidmax max v(xpa.mid) from=$&t0 to=$&t1
let vdsc = v(drain)-v(xpa.mid)
meas tran vdscmax max vdsc from=$&t0 to=$&t1
meas tran vcasavg avg v(vcas) from=$&t0 to=$&t1
let half = v(vmod)[0]/2
meas tran ckw trig v(cki) val=$&half rise=1 targ v(cki) val=$&half fall=1 from=$&t0
meas tran gon when v(g)=$&half rise=1 from=$&t0
meas tran vd_on find v(drain) at=$&gon
meas tran gmax max v(g) from=$&t0 to=$&t1
meas tran goff when v(g)=$&half fall=1 from=$&gon
let gw = goff - gon
let pfund = 2*(fc*fc+fs*fs)/50
let pout_dbm = 10*log10(pfund/1e-3)
let ptot_dbm = 10*log10(ptot/1e-3)
let ppa_mw = -ipa*1e3*v(vddpa)[0]
let pmod_mw = -imod*1e3*v(vmod)[0]
let pclk_mw = -iclk*1e3*v(vmod)[0]
let pbias_mw = -ibias*1e3*v(vmod)[0]
let stage_mw = ppa_mw + pmod_mw + pbias_mw
let eff_pct = 100*pfund*1e3/ppa_mw
print gmax pout_dbm ptot_dbm eff_pct ppa_mw pmod_mw pbias_mw stage_mw pclk_mw vdmax vdmin vd_on vdscmax vmidmax vcasavg ckw gw
.endc
.end
