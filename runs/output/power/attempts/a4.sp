pa_full as signoff wrote it for attempt 4 (NAND2-mux quadgen, extracted row); cells.spice held the netlists of the commit named in a4.txt and is not kept
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 rshunt=1e10
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include cells.spice
.param lsec_h=1.35n
.subckt match drain vddpa rfout vss
.param lpri_h=0.9n kxf_c=0.75 qwind=10 f0=2.4e9
lpri vddpa pri {lpri_h}
rpri pri drain {2*3.14159265*f0*lpri_h/qwind}
lsec vss sec {lsec_h}
rsec sec rfout {2*3.14159265*f0*lsec_h/qwind}
kxf lpri lsec {kxf_c}
xcout rfout vss cap_cmim w=25.2u l=25.2u m=1
.ends match
.subckt carrier lo_i lo_q sclk vss params: fs_mhz=300 start=100p
.param period = {1/2.4e9}
.param edge = 25p
.param sample = {1e-6/fs_mhz}
vlo_i lo_i_source vss pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vlo_q lo_q_source vss pulse(0 {vdd} {start+period/4} {edge} {edge} {period/2-edge} {period})
vsclk sclk_source vss pulse(0 {vdd} {start+period*25/360} {edge} {edge} {sample/2-edge} {sample})
rlo_i lo_i_source lo_i 50
rlo_q lo_q_source lo_q 50
rsclk sclk_source sclk 50
.ends carrier
.subckt launch d sclk q vdd vss
xflop flop_q sclk d vdd vdd vss sg13g2_dfrbpq_1
xbuffer q flop_q vdd vss sg13g2_buf_2
.ends launch
.param period = {1/2.4e9}
.param sample = {1/300e6}
.param t_sclk = {100p + period*25/360}
.param t_data = {t_sclk - sample/2}
vvddpa vddpa 0 {vddpa}
vquad vdd_quad 0 {vdd}
vchain vdd_chain 0 {vdd}
vmod vdd_mod 0 {vdd}
vbias vdd_bias 0 {vdd}
vlaunch vdd_launch 0 {vdd}
xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50
vbits_therm bits_therm 0 pwl(0 {vdd} {t_data+4*sample} {vdd} {t_data+4*sample+30p} 0 {t_data+5*sample} 0 {t_data+5*sample+30p} {vdd})
vbits_sign bits_sign 0 pwl(0 0 {t_data+5*sample} 0 {t_data+5*sample+30p} {vdd})
rbits_therm bits_therm d_therm 50
rbits_sign bits_sign d_sign 50
xlaunch_i d_therm sclk therm_i vdd_launch 0 launch
xlaunch_q d_therm sclk therm_q vdd_launch 0 launch
xlaunch_sign_i d_sign sclk sign_i vdd_launch 0 launch
xlaunch_sign_q d_sign sclk sign_q vdd_launch 0 launch
xquadgen lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vdd_quad 0 quadgen
xbias vdd_bias vcas 0 bias
cwire_cki cki 0 100f
cwire_ckq ckq 0 100f
cwire_cka_i cka_i 0 100f
cwire_cka_q cka_q 0 100f
cwire_ckl_i ckl_i 0 100f
cwire_ckl_q ckl_q 0 100f
cwire_drain drain 0 150f
xchain_i therm_i ckl_i cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd_chain 0 ali_chain m=15
xchain_q therm_q ckl_q cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd_chain 0 ali_chain m=15
xslices i7 i6 i5 i4 i3 i2 i1 i0 q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas array vdd_mod 0 slices m=15
vprobe drain array 0
xmatch drain vddpa rfout 0 match
rload rfout 0 50
xvth_ref vth_ref vth_ref 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
ivth_ref vdd_bias vth_ref 200n
.options method=gear klu
.tran 1p {t_sclk + 8*sample + 2*period + 20p} 0 5p
.control
set num_threads=1
set slice0 = xpa0
save v(rfout) i(vvddpa) i(vquad) i(vchain) i(vmod) i(vbias) i(vlaunch) i(vprobe) v(drain) v(vcas) v(vth_ref)  v(vddpa) v(vdd_mod) v(xslices.{$slice0}.mid) v(xslices.g0)
run
let period = 1/2.4e9
let sample = 1/300e6
let t_sclk = 100e-12 + period*25/360
let t1_pos = t_sclk + 4*sample + 2*period
let t0_pos = t1_pos - 8*period
let t1_neg = t_sclk + 8*sample + 2*period
let t0_neg = t1_neg - 8*period
foreach sign pos neg
let t0 = t0_{$sign}
let t1 = t1_{$sign}
meas tran i_vddpa avg i(vvddpa) from=$&t0 to=$&t1
meas tran i_quad avg i(vquad) from=$&t0 to=$&t1
meas tran i_chain avg i(vchain) from=$&t0 to=$&t1
meas tran i_mod avg i(vmod) from=$&t0 to=$&t1
meas tran i_bias avg i(vbias) from=$&t0 to=$&t1
meas tran i_launch avg i(vlaunch) from=$&t0 to=$&t1
let pvddpa_{$sign}_mw = -1e3*i_vddpa*v(vddpa)[0]
let pquad_{$sign}_mw = -1e3*i_quad*v(vdd_mod)[0]
let pchain_{$sign}_mw = -1e3*i_chain*v(vdd_mod)[0]
let pmod_{$sign}_mw = -1e3*i_mod*v(vdd_mod)[0]
let pbias_{$sign}_mw = -1e3*i_bias*v(vdd_mod)[0]
let plaunch_{$sign}_mw = -1e3*i_launch*v(vdd_mod)[0]
let pvdd_{$sign}_mw = pquad_{$sign}_mw + pchain_{$sign}_mw + pmod_{$sign}_mw + pbias_{$sign}_mw
end
print pvddpa_pos_mw pquad_pos_mw pchain_pos_mw pmod_pos_mw pbias_pos_mw pvdd_pos_mw plaunch_pos_mw
print pvddpa_neg_mw pquad_neg_mw pchain_neg_mw pmod_neg_mw pbias_neg_mw pvdd_neg_mw plaunch_neg_mw
echo "load 50" > pa_full.seg
echo "pos $&t0_pos $&t1_pos $&pvddpa_pos_mw $&pvdd_pos_mw" >> pa_full.seg
echo "neg $&t0_neg $&t1_neg $&pvddpa_neg_mw $&pvdd_neg_mw" >> pa_full.seg
meas tran i_peak max i(vprobe) from=$&t0_pos to=$&t1_pos
meas tran drain_max max v(drain) from=$&t0_pos to=$&t1_pos
meas tran vcas_avg avg v(vcas) from=$&t0_pos to=$&t1_pos
meas tran vth_hv avg v(vth_ref) from=$&t0_pos to=$&t1_pos
let peak_current_ma = 1e3*i_peak
print peak_current_ma drain_max vcas_avg vth_hv
let half = v(vdd_mod)[0]/2
let t_off = 0
meas tran t_off when v(xslices.g0)=$&half fall=last from=$&t0_pos to=$&t1_pos
if t_off > 0
let vds_cascode = v(drain) - v(xslices.{$slice0}.mid)
let vov_cascode = v(vcas) - v(xslices.{$slice0}.mid) - v(vth_ref)
meas tran cascode_vds_off find vds_cascode at=$&t_off
meas tran cascode_vov_off find vov_cascode at=$&t_off
print cascode_vds_off cascode_vov_off
end
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata pa_full.txt v(rfout)
.endc
.end
