model_full: the array at full code, positive signs, fs = 300 MHz, on transistors
* Models, temperature and cells come from signoff through the model bench's command,
* which compares this run with the model driven by the slices' characterisation.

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

* fifteen units held at full code; every tap is set eight steps after the first load edge
xchain_i vdd ckl_i cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd 0 ali_chain m=15
xchain_q vdd ckl_q cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 ali_chain m=15
xslices i7 i6 i5 i4 i3 i2 i1 i0 q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas drain vdd 0 slices m=15
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.options method=gear klu
* step limit from the 25 ps edges of the carrier
.tran 1p {100p + 30*period} 0 5p

.control
set num_threads=1
save v(rfout) v(lo_i) v(cki) v(ckq) v(xslices.g0) i(vvddpa) v(vddpa)
run

* The last eight cycles, after the taps have filled at about cycle 13 and the
* tank has settled, and the four before them for the settling check
let period = 1/2.4e9
let t1 = 100p + 30*period
let t0 = t1 - 8*period
let tearly = t0 - 4*period
meas tran vdd_level max v(lo_i) from=$&t0 to=$&t1
let half = vdd_level/2

* the gate's levels from its own swing, which need not reach either rail
meas tran gate_min min v(xslices.g0) from=$&t0 to=$&t1
meas tran gate_max max v(xslices.g0) from=$&t0 to=$&t1
let gate_half = (gate_min + gate_max)/2
let low = gate_min + 0.2*(gate_max - gate_min)
let high = gate_min + 0.8*(gate_max - gate_min)

* window edges at the modulator inputs and the gate's rise, against lo_i
meas tran lo_rise when v(lo_i)=$&half rise=1 from=$&t0
meas tran w0_open when v(cki)=$&half rise=1 from=$&lo_rise
meas tran w0_close when v(cki)=$&half fall=1 from=$&w0_open
meas tran w1_open when v(ckq)=$&half rise=1 from=$&lo_rise
meas tran w1_close when v(ckq)=$&half fall=1 from=$&w1_open
meas tran gate_low when v(xslices.g0)=$&low rise=1 from=$&lo_rise
meas tran gate_high when v(xslices.g0)=$&high rise=1 from=$&gate_low
meas tran gate_rise when v(xslices.g0)=$&gate_half rise=1 from=$&gate_low
meas tran gate_fall when v(xslices.g0)=$&gate_half fall=1 from=$&gate_rise
meas tran gate_fall_high when v(xslices.g0)=$&high fall=1 from=$&gate_rise
meas tran gate_fall_low when v(xslices.g0)=$&low fall=1 from=$&gate_fall_high
meas tran i_vddpa avg i(vvddpa) from=$&t0 to=$&t1
let pdc_pa_mw = -1e3*i_vddpa*v(vddpa)[0]

echo "span $&tearly $&t0 $&t1 $&period" > model_full.seg
echo "windows $&lo_rise $&w0_open $&w0_close $&w1_open $&w1_close" >> model_full.seg
echo "gate $&gate_low $&gate_high $&gate_rise $&gate_fall $&gate_max $&vdd_level $&gate_fall_high $&gate_fall_low $&gate_min" >> model_full.seg
echo "pdc_pa_mw $&pdc_pa_mw" >> model_full.seg

* output voltage on a uniform 1 ps grid
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata model_full.txt v(rfout)
.endc

.end
