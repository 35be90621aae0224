nipali function: (4, 11), then the four rotations of (11, 4), at fs = 300 MHz

.include spice/unit.spice
.include spice/nipali.spice
.include spice/match.spice
.include benches/stimulus.spice
* KLU solves this deck faster than the default Sparse 1.3, and the default
* trapezoidal rule takes fewer steps than gear (runs/cpu). Both gmin steppings
* fail here before source stepping finds the operating point, so the deck goes
* straight to source stepping.
.options klu gminsteps=0

.param period = {1/2.4e9}
.param sample = {1/300e6}
.param t_sclk = {100p + period*25/360}
* Bit n of a stream arrives 300 ps after sclk edge n, in the middle of the
* 200 to 455 ps that the input path's output flops and buffers take.
.param t_data = {t_sclk + 300p}

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
* step limit a quarter of the 25 ps carrier edge
.tran 1p {t_sclk + 13.5*sample} 0 6.25p

xcarrier lo_i lo_q sclk 0 carrier_behavioral fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50

* samples 0 to 12: (4,11) x2, (11,4) x2, (0+,11), (-4,11) x2, (-11,0+), (-11,-4) x2, (0-,-11), (4,-11) x2
* (4, 11) goes first, because the step from it to (11, 4) keeps both signs
* and needs no zero sample.
* Units 0 to 3 form group a and units 4 to 10 group b; 11 to 14 stay off.
vbits_a_i bits_a_i 0 pwl(0 {vdd} {t_data+4*sample} {vdd} {t_data+4*sample+30p} 0 {t_data+5*sample} 0 {t_data+5*sample+30p} {vdd} {t_data+10*sample} {vdd} {t_data+10*sample+30p} 0 {t_data+11*sample} 0 {t_data+11*sample+30p} {vdd})
vbits_a_q bits_a_q 0 pwl(0 {vdd} {t_data+7*sample} {vdd} {t_data+7*sample+30p} 0 {t_data+8*sample} 0 {t_data+8*sample+30p} {vdd})
vbits_b_i bits_b_i 0 pwl(0 0 {t_data+2*sample} 0 {t_data+2*sample+30p} {vdd} {t_data+4*sample} {vdd} {t_data+4*sample+30p} 0 {t_data+7*sample} 0 {t_data+7*sample+30p} {vdd} {t_data+10*sample} {vdd} {t_data+10*sample+30p} 0)
vbits_b_q bits_b_q 0 pwl(0 {vdd} {t_data+2*sample} {vdd} {t_data+2*sample+30p} 0 {t_data+4*sample} 0 {t_data+4*sample+30p} {vdd} {t_data+7*sample} {vdd} {t_data+7*sample+30p} 0 {t_data+10*sample} 0 {t_data+10*sample+30p} {vdd})
vbits_sign_i bits_sign_i 0 pwl(0 0 {t_data+5*sample} 0 {t_data+5*sample+30p} {vdd} {t_data+11*sample} {vdd} {t_data+11*sample+30p} 0)
vbits_sign_q bits_sign_q 0 pwl(0 0 {t_data+8*sample} 0 {t_data+8*sample+30p} {vdd})
rbits_a_i bits_a_i therm_a_i 50
rbits_a_q bits_a_q therm_a_q 50
rbits_b_i bits_b_i therm_b_i 50
rbits_b_q bits_b_q therm_b_q 50
rbits_sign_i bits_sign_i sign_i 50
rbits_sign_q bits_sign_q sign_q 50

xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vcas drain vdd 0 front
xgroup_a therm_a_i therm_a_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=4
xgroup_b therm_b_i therm_b_q ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=7
xoff 0 0 ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=4
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.control
set num_threads=1
save v(rfout)
run

* Six cycles of each code, from the sixth carrier cycle of its second sample
* to the third of the next. A code after a zero sample reaches tap 7 seven
* steps after its load edge, which is up to 5.3 cycles after sclk, so an
* earlier window would still see the last taps of the zero.
let period = 1/2.4e9
let w0 = 100p + 13*period
let w1 = 100p + 19*period
* (4, 11) is set aside from the error figure and paired with (11, 4)
echo "c4p11 4 11 $&w0 $&w1 aside" > function.seg
let w0 = 100p + 29*period
let w1 = 100p + 35*period
echo "c11p4 11 4 $&w0 $&w1" >> function.seg
let w0 = 100p + 53*period
let w1 = 100p + 59*period
echo "cm4p11 -4 11 $&w0 $&w1" >> function.seg
let w0 = 100p + 77*period
let w1 = 100p + 83*period
echo "cm11m4 -11 -4 $&w0 $&w1" >> function.seg
let w0 = 100p + 101*period
let w1 = 100p + 107*period
echo "c4m11 4 -11 $&w0 $&w1" >> function.seg
echo "pair c11p4 c4p11" >> function.seg
set wr_singlescale
set wr_vecnames
wrdata function.txt v(rfout)
.endc
.end
