codes: full code, then (11, 4), (4, 11) and (2, 1), positive signs, taps driven directly, on transistors
* Models, temperature and cells come from signoff through the model bench's command,
* which runs the model on the same codes from the slices characterised at this corner.

.include spice/match.spice
.include benches/stimulus.spice

.param period = {1/2.4e9}

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50
vsign sign_source 0 0
rsign_i sign_source sign_i 50
rsign_q sign_source sign_q 50

* front end as in front, with its estimated spine and drain wire loads
xquadgen lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vdd 0 quadgen
xbias vdd vcas 0 bias
cwire_cki cki 0 100f
cwire_ckq ckq 0 100f
cwire_cka_i cka_i 0 100f
cwire_cka_q cka_q 0 100f
cwire_ckl_i ckl_i 0 100f
cwire_ckl_q ckl_q 0 100f
cwire_drain drain 0 150f

* Units in groups, each group's taps driven together through 50 ohm: unit 0 (a),
* unit 1 (b), units 2 and 3 (c), 4 to 10 (d) and 11 to 14 (e). A tap is high from the
* start until cycle off, or from cycle on until cycle off.
.subckt tap y params: on=-1 off=100
vsource source 0 pwl(0 {on < 0 ? vdd : 0} {100p+max(on,0)*period} {on < 0 ? vdd : 0}
+ {100p+max(on,0)*period+30p} {vdd} {100p+off*period} {vdd} {100p+off*period+30p} 0)
rsource source y 50
.ends
* full code to cycle 20.5, (11, 4) to 32.5, (4, 11) to 44.5, then (2, 1)
xtap_a_i ta_i tap
xtap_a_q ta_q tap
xtap_b_i tb_i tap
xtap_b_q tb_q tap off=44.5
xtap_c_i tc_i tap off=44.5
xtap_c_q tc_q tap off=44.5
xtap_d_i td_i tap off=32.5
xtap_d_q td_q tap_dq
xtap_e_i te_i tap off=20.5
xtap_e_q te_q tap off=20.5
.subckt tap_dq y
vsource source 0 pwl(0 {vdd} {100p+20.5*period} {vdd} {100p+20.5*period+30p} 0
+ {100p+32.5*period} 0 {100p+32.5*period+30p} {vdd} {100p+44.5*period} {vdd} {100p+44.5*period+30p} 0)
rsource source y 50
.ends

xrow_a ta_i ta_i ta_i ta_i ta_i ta_i ta_i ta_i ta_q ta_q ta_q ta_q ta_q ta_q ta_q ta_q cki ckq vcas drain vdd 0 slices m=1
xrow_b tb_i tb_i tb_i tb_i tb_i tb_i tb_i tb_i tb_q tb_q tb_q tb_q tb_q tb_q tb_q tb_q cki ckq vcas drain vdd 0 slices m=1
xrow_c tc_i tc_i tc_i tc_i tc_i tc_i tc_i tc_i tc_q tc_q tc_q tc_q tc_q tc_q tc_q tc_q cki ckq vcas drain vdd 0 slices m=2
xrow_d td_i td_i td_i td_i td_i td_i td_i td_i td_q td_q td_q td_q td_q td_q td_q td_q cki ckq vcas drain vdd 0 slices m=7
xrow_e te_i te_i te_i te_i te_i te_i te_i te_i te_q te_q te_q te_q te_q te_q te_q te_q cki ckq vcas drain vdd 0 slices m=4
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.options method=gear klu
.tran 1p {100p + 56*period} 0 5p

.control
set num_threads=1
save v(rfout) v(lo_i) v(cki) v(ckq) v(xrow_a.g0) i(vvddpa) v(vddpa)
run
linearize v(rfout)
wrdata codes.txt v(rfout)
.endc
.end
