nipali pa_full: full code I = Q = +15 at fs = 300 MHz, steady state

.include spice/unit.spice
.include spice/nipali.spice
.include spice/match.spice
.include benches/stimulus.spice
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}

* carrier and held code
xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50
vsign sign_source 0 0
rsign_i sign_source sign_i 50
rsign_q sign_source sign_q 50
vtherm therm_source 0 {vdd}
rtherm_i therm_source therm_i 50
rtherm_q therm_source therm_q 50

* fifteen units holding one code switch alike
xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vcas drain vdd 0 front
xunits therm_i therm_q ckl_i ckl_q cka_i cka_q cki ckq vcas array vdd 0 unit m=15
vprobe drain array 0
xmatch drain vddpa rfout 0 match
rload rfout 0 50

* Vth of one cascode finger at this corner, by constant current (100 nA x W/L)
xvth_ref vth_ref vth_ref 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
ivth_ref vdd vth_ref 200n

.control
set num_threads=1
save v(rfout) i(vvdd) i(vvddpa) i(vprobe) v(drain) v(vcas) v(vth_ref) v(vdd) v(vddpa) v(xunits.xslices.xpa0.mid) v(xunits.xslices.g0)
tran 1p 20.1n 0 2.5p

* 24 carrier cycles after 24 cycles of settling
let period = 1/2.4e9
let t1 = 100p + 24*period
let t2 = 100p + 48*period
let p_rf = v(rfout)*v(rfout)/50
meas tran p_load avg p_rf from=$&t1 to=$&t2
meas tran v_pa avg v(vddpa) from=$&t1 to=$&t2
meas tran v_core avg v(vdd) from=$&t1 to=$&t2
meas tran i_vddpa avg i(vvddpa) from=$&t1 to=$&t2
meas tran i_vdd avg i(vvdd) from=$&t1 to=$&t2
meas tran i_peak max i(vprobe) from=$&t1 to=$&t2
meas tran drain_max max v(drain) from=$&t1 to=$&t2
meas tran vcas_avg avg v(vcas) from=$&t1 to=$&t2
meas tran vth_hv avg v(vth_ref) from=$&t1 to=$&t2

* cascode at the turn-off of slice 0, last cycle of the window
* A gate that never switches leaves t_off at zero, and the two figures unprinted.
let half = v(vdd)[0]/2
let t_off = 0
meas tran t_off when v(xunits.xslices.g0)=$&half fall=last
if t_off > 0
  let vds_cascode = v(drain) - v(xunits.xslices.xpa0.mid)
  let vov_cascode = v(vcas) - v(xunits.xslices.xpa0.mid) - v(vth_ref)
  meas tran cascode_vds_off find vds_cascode at=$&t_off
  meas tran cascode_vov_off find vov_cascode at=$&t_off
  print cascode_vds_off cascode_vov_off
end

let pout_dbm = 10*log10(p_load/1e-3)
let p_vddpa = -i_vddpa*v_pa
let p_vdd = -i_vdd*v_core
let efficiency_pct = 100*p_load/p_vddpa
let pdc_mw = 1e3*(p_vddpa + p_vdd)
let pvddpa_mw = 1e3*p_vddpa
let pvdd_mw = 1e3*p_vdd
let peak_current_ma = 1e3*i_peak
print pout_dbm efficiency_pct pdc_mw pvddpa_mw pvdd_mw peak_current_ma drain_max vcas_avg vth_hv
.endc
.end
