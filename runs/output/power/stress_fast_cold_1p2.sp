* run at ff, 1.32 V, -20 C, res bcs, cap bcs, hbt bcs
* stress at fast_cold (signoff deck, reltol 1e-4) with the secondary at 1.2 nH and the modulator of this revision
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 rshunt=1e10
.temp -20
.param vdd=1.32
.param vddpa=1.05
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include cells.spice
.subckt unit ti tq cka_i cka_q cki ckq vcas drain vdd vss m=1
xchain_i ti cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd vss ali_chain m={m}
xchain_q tq cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd vss ali_chain m={m}
xslices i7 i6 i5 i4 i3 i2 i1 i0 q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas drain vdd vss slices m={m}
.ends unit
.subckt front lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q vcas drain vdd vss
xquadgen lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q vdd vss quadgen
xbias vdd vcas vss bias
cwire_cki cki vss 100f
cwire_ckq ckq vss 100f
cwire_cka_i cka_i vss 100f
cwire_cka_q cka_q vss 100f
cwire_drain drain vss 150f
.ends front
.subckt nipali lo_i lo_q sclk fsel sign_i sign_q  therm_i[14] therm_i[13] therm_i[12] therm_i[11] therm_i[10] therm_i[9] therm_i[8] therm_i[7]  therm_i[6] therm_i[5] therm_i[4] therm_i[3] therm_i[2] therm_i[1] therm_i[0]  therm_q[14] therm_q[13] therm_q[12] therm_q[11] therm_q[10] therm_q[9] therm_q[8] therm_q[7]  therm_q[6] therm_q[5] therm_q[4] therm_q[3] therm_q[2] therm_q[1] therm_q[0]  rfout vdd vddpa vss
xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q vcas drain vdd vss front
xmatch drain vddpa rfout vss match
xunit0 therm_i[0] therm_q[0] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit1 therm_i[1] therm_q[1] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit2 therm_i[2] therm_q[2] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit3 therm_i[3] therm_q[3] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit4 therm_i[4] therm_q[4] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit5 therm_i[5] therm_q[5] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit6 therm_i[6] therm_q[6] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit7 therm_i[7] therm_q[7] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit8 therm_i[8] therm_q[8] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit9 therm_i[9] therm_q[9] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit10 therm_i[10] therm_q[10] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit11 therm_i[11] therm_q[11] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit12 therm_i[12] therm_q[12] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit13 therm_i[13] therm_q[13] cka_i cka_q cki ckq vcas drain vdd vss unit
xunit14 therm_i[14] therm_q[14] cka_i cka_q cki ckq vcas drain vdd vss unit
.ends nipali
.subckt match drain vddpa rfout vss
.param lpri_h=0.9n lsec_h=1.2n kxf_c=0.75 qwind=10 f0=2.4e9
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
.options method=gear reltol=1e-4
.param period = {1/2.4e9}
.param sample = {1/300e6}
.param t_sclk = {100p + period*25/360}
.param t_data = {t_sclk - sample/2}
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
.tran 1p {t_sclk + 8*sample} 0 2.5p
xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50
vbits_therm bits_therm 0 pwl(0 {vdd} {t_data+3*sample} {vdd} {t_data+3*sample+30p} 0 {t_data+4*sample} 0 {t_data+4*sample+30p} {vdd})
vbits_sign bits_sign 0 pwl(0 0 {t_data+4*sample} 0 {t_data+4*sample+30p} {vdd})
rbits_therm bits_therm d_therm 50
rbits_sign bits_sign d_sign 50
xlaunch_i d_therm sclk therm_i vdd 0 launch
xlaunch_q d_therm sclk therm_q vdd 0 launch
xlaunch_sign_i d_sign sclk sign_i vdd 0 launch
xlaunch_sign_q d_sign sclk sign_q vdd 0 launch
xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q vcas drain vdd 0 front
xunits therm_i therm_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=15
xmatch drain vddpa rfout 0 match
rload rfout 0 50
.control
set num_threads=1
save v(drain) v(xunits.xslices.xpa0.mid) v(xunits.xslices.xpa1.mid) v(xunits.xslices.xpa2.mid) v(xunits.xslices.xpa3.mid) v(xunits.xslices.xpa4.mid) v(xunits.xslices.xpa5.mid) v(xunits.xslices.xpa6.mid) v(xunits.xslices.xpa7.mid)
run
let t_from = 100p + 16/2.4e9
let vds_hv_max = 0
let vds_lv_max = 0
foreach k 0 1 2 3 4 5 6 7
let vds_hv$k = v(drain) - v(xunits.xslices.xpa{$k}.mid)
meas tran hv$k max vds_hv$k from=$&t_from
meas tran lv$k max v(xunits.xslices.xpa{$k}.mid) from=$&t_from
if hv$k > vds_hv_max
let vds_hv_max = hv$k
end
if lv$k > vds_lv_max
let vds_lv_max = lv$k
end
end
print vds_hv_max vds_lv_max
.endc
.param vdd=1.32
.param vddpa=1.05
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
