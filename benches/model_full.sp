model_full: full code, then (11, 4), (4, 11) and (2, 1), positive signs, on transistors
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

* Units in groups whose taps are driven together through 50 ohm, so a code changes
* at once and not through the ALI chains: unit 0 (a), unit 1 (b), units 2 and 3 (c),
* 4 to 10 (d) and 11 to 14 (e). A tap is high from the start until cycle off.
* Full code to cycle 12.5, (11, 4) to 22.5, (4, 11) to 32.5, then (2, 1).
.subckt tap y params: off=100
vsource source 0 pwl(0 {vdd} {100p+off*period} {vdd} {100p+off*period+30p} 0)
rsource source y 50
.ends
xtap_a_i ta_i tap
xtap_a_q ta_q tap
xtap_b_i tb_i tap
xtap_b_q tb_q tap off=32.5
xtap_c_i tc_i tap off=32.5
xtap_c_q tc_q tap off=32.5
xtap_d_i td_i tap off=22.5
xtap_d_q td_q tap_dq
xtap_e_i te_i tap off=12.5
xtap_e_q te_q tap off=12.5

* group d's Q taps are high for full code and (4, 11)
.subckt tap_dq y
vsource source 0 pwl(0 {vdd} {100p+12.5*period} {vdd} {100p+12.5*period+30p} 0
+ {100p+22.5*period} 0 {100p+22.5*period+30p} {vdd} {100p+32.5*period} {vdd} {100p+32.5*period+30p} 0)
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
* step limit from the 25 ps edges of the carrier
.tran 1p {100p + 42*period} 0 5p

.control
set num_threads=1
save v(rfout) v(lo_i) v(cki) v(ckq) v(xrow_a.g0) i(vvddpa) v(vddpa)
run

* Each code settles within four cycles of its change (runs/model/codes.txt), so
* full code is measured over cycles 8 to 12, with 6 to 8 for the settling check,
* and each later code over the four cycles that end half a cycle before the next
* change.
let period = 1/2.4e9
let t1 = 100p + 12*period
let t0 = 100p + 8*period
let tearly = 100p + 6*period
meas tran vdd_level max v(lo_i) from=$&t0 to=$&t1
let half = vdd_level/2

* the gate's levels from its own swing, which need not reach either rail
meas tran gate_min min v(xrow_a.g0) from=$&t0 to=$&t1
meas tran gate_max max v(xrow_a.g0) from=$&t0 to=$&t1
let gate_half = (gate_min + gate_max)/2
let low = gate_min + 0.2*(gate_max - gate_min)
let high = gate_min + 0.8*(gate_max - gate_min)

* window edges at the modulator inputs and the gate's edges, against lo_i
meas tran lo_rise when v(lo_i)=$&half rise=1 from=$&t0
meas tran w0_open when v(cki)=$&half rise=1 from=$&lo_rise
meas tran w0_close when v(cki)=$&half fall=1 from=$&w0_open
meas tran w1_open when v(ckq)=$&half rise=1 from=$&lo_rise
meas tran w1_close when v(ckq)=$&half fall=1 from=$&w1_open
meas tran gate_low when v(xrow_a.g0)=$&low rise=1 from=$&lo_rise
meas tran gate_high when v(xrow_a.g0)=$&high rise=1 from=$&gate_low
meas tran gate_rise when v(xrow_a.g0)=$&gate_half rise=1 from=$&gate_low
meas tran gate_fall when v(xrow_a.g0)=$&gate_half fall=1 from=$&gate_rise
meas tran gate_fall_high when v(xrow_a.g0)=$&high fall=1 from=$&gate_rise
meas tran gate_fall_low when v(xrow_a.g0)=$&low fall=1 from=$&gate_fall_high
meas tran i_vddpa avg i(vvddpa) from=$&t0 to=$&t1
let pdc_pa_mw = -1e3*i_vddpa*v(vddpa)[0]

echo "span $&tearly $&t0 $&t1 $&period" > model_full.seg
echo "windows $&lo_rise $&w0_open $&w0_close $&w1_open $&w1_close" >> model_full.seg
echo "gate $&gate_low $&gate_high $&gate_rise $&gate_fall $&gate_max $&vdd_level $&gate_fall_high $&gate_fall_low $&gate_min" >> model_full.seg
echo "pdc_pa_mw $&pdc_pa_mw" >> model_full.seg
echo "code 11 4 18 22" >> model_full.seg
echo "code 4 11 28 32" >> model_full.seg
echo "code 2 1 38 42" >> model_full.seg

* output voltage on a uniform 1 ps grid
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata model_full.txt v(rfout)
.endc

.end
