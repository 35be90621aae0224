* run at tt, 1.2 V, 27 C
* attempt 4: the deck of pa_full at tt (signoff) with the secondary at 1.35 nH; a4_slow_hot.txt is the same bench at slow_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 rshunt=1e10
.temp 27
.param vdd=1.2
.param vddpa=1.0
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include cells.spice
.subckt match drain vddpa rfout vss
.param lpri_h=0.9n lsec_h=1.35n kxf_c=0.75 qwind=10 f0=2.4e9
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
.param vdd=1.2
.param vddpa=1.0
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
