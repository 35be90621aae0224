stress as signoff wrote it for the first gate-level quadgen; cells.spice held the netlists of the commit named in stress.txt and is not kept
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 rshunt=1e10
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
.param lsec_h=1.55n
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
.options method=gear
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
.end
