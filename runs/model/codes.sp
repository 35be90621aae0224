model codes: full code, then (11, 4), (4, 11) and (2, 1), positive signs, fs = 300 MHz, on transistors
* Models, temperature and cells come from signoff through the model bench's command,
* which runs the model on the same codes from the slices characterised at this corner.

.include spice/unit.spice
.include spice/match.spice
.include benches/stimulus.spice

.param period = {1/2.4e9}
.param sample = {1/300e6}
.param t_sclk = {100p + period*25/360}
* Bit n of a stream arrives 300 ps after sclk edge n, as in the function bench.
.param t_data = {t_sclk + 300p}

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

* samples 0 to 2: (15, 15); 3 and 4: (11, 4); 5 and 6: (4, 11); 7 and 8: (2, 1)
* Unit 0 is group a, unit 1 group b, units 2 and 3 group c, 4 to 10 group d and
* 11 to 14 group e. A bit stream is high from the start until sample n2.
.subckt bits y params: n2=9
vsource source 0 pwl(0 {vdd} {t_data+n2*sample} {vdd} {t_data+n2*sample+30p} 0)
rsource source y 50
.ends
xbits_a_i therm_a_i bits n2=9
xbits_a_q therm_a_q bits n2=9
xbits_b_i therm_b_i bits n2=9
xbits_b_q therm_b_q bits n2=7
xbits_c_i therm_c_i bits n2=7
xbits_c_q therm_c_q bits n2=7
xbits_d_i therm_d_i bits n2=5
xbits_d_q therm_d_q bits_dq
xbits_e_i therm_e_i bits n2=3
xbits_e_q therm_e_q bits n2=3
* group d's Q path is on for (15, 15) and (4, 11) only
.subckt bits_dq y
vsource source 0 pwl(0 {vdd} {t_data+3*sample} {vdd} {t_data+3*sample+30p} 0 {t_data+5*sample} 0
+ {t_data+5*sample+30p} {vdd} {t_data+7*sample} {vdd} {t_data+7*sample+30p} 0)
rsource source y 50
.ends

xunit_a therm_a_i therm_a_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=1
xunit_b therm_b_i therm_b_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=1
xunit_c therm_c_i therm_c_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=2
xunit_d therm_d_i therm_d_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=7
xunit_e therm_e_i therm_e_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=4
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.options method=gear klu
* step limit from the 25 ps edges of the carrier
.tran 1p {100p + 76*period} 0 5p

.control
set num_threads=1
save v(rfout) v(lo_i) v(cki) v(ckq) v(xunit_a.xslices.g0) i(vvddpa) v(vddpa)
run

* Full code over cycles 22 to 28, after the taps have filled at about cycle
* 13 and before the load edge of sample 3, and cycles 18 to 22 for the
* settling check. Each later code over six cycles from the fifth of its
* second sample, after tap 7 of its ramp and before the next load edge.
let period = 1/2.4e9
let t1 = 100p + 28*period
let t0 = 100p + 22*period
let tearly = 100p + 18*period
meas tran vdd_level max v(lo_i) from=$&t0 to=$&t1
let half = vdd_level/2
let low = 0.2*vdd_level
let high = 0.8*vdd_level

* window edges at the modulator inputs and the gate's edges, against lo_i
meas tran lo_rise when v(lo_i)=$&half rise=1 from=$&t0
meas tran w0_open when v(cki)=$&half rise=1 from=$&lo_rise
meas tran w0_close when v(cki)=$&half fall=1 from=$&w0_open
meas tran w1_open when v(ckq)=$&half rise=1 from=$&lo_rise
meas tran w1_close when v(ckq)=$&half fall=1 from=$&w1_open
meas tran gate_low when v(xunit_a.xslices.g0)=$&low rise=1 from=$&lo_rise
meas tran gate_high when v(xunit_a.xslices.g0)=$&high rise=1 from=$&gate_low
meas tran gate_rise when v(xunit_a.xslices.g0)=$&half rise=1 from=$&gate_low
meas tran gate_fall when v(xunit_a.xslices.g0)=$&half fall=1 from=$&gate_rise
meas tran gate_peak max v(xunit_a.xslices.g0) from=$&t0 to=$&t1
meas tran gate_fall_high when v(xunit_a.xslices.g0)=$&high fall=1 from=$&gate_rise
meas tran gate_fall_low when v(xunit_a.xslices.g0)=$&low fall=1 from=$&gate_fall_high
meas tran i_vddpa avg i(vvddpa) from=$&t0 to=$&t1
let pdc_pa_mw = -1e3*i_vddpa*v(vddpa)[0]

echo "span $&tearly $&t0 $&t1 $&period" > model_full.seg
echo "windows $&lo_rise $&w0_open $&w0_close $&w1_open $&w1_close" >> model_full.seg
echo "gate $&gate_low $&gate_high $&gate_rise $&gate_fall $&gate_peak $&vdd_level $&gate_fall_high $&gate_fall_low" >> model_full.seg
echo "pdc_pa_mw $&pdc_pa_mw" >> model_full.seg
echo "code 11 4 37 43" >> model_full.seg
echo "code 4 11 53 59" >> model_full.seg
echo "code 2 1 69 75" >> model_full.seg

* output voltage on a uniform 1 ps grid
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata model_full.txt v(rfout)
.endc

.end
