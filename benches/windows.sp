nipali windows: quadgen's spines with their array loads, both signs

.include benches/stimulus.spice
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
.tran 1p 9.3n 0 5p

xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel 0 {vdd}

* both signs positive, then both negative from about 4.7 ns
vsign sign_source 0 pwl(0 0 4.6n 0 4.63n {vdd})
rsign sign_source sign 50

xquadgen lo_i lo_q sclk fsel sign sign cki ckq cka_i cka_q vdd 0 quadgen
xbias vdd vcas 0 bias

* fifteen units of load: 120 modulators on each window spine, 120 flops on each chain clock
xload 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cki ckq vcas drain vdd 0 slices m=15
vdrain drain 0 {vddpa}
xchain_i 0 cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd 0 ali_chain m=15
xchain_q 0 cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 ali_chain m=15
cwire_cki cki 0 100f
cwire_ckq ckq 0 100f
cwire_cka_i cka_i 0 100f
cwire_cka_q cka_q 0 100f

.control
set num_threads=1
save v(vdd) v(cki) v(ckq) v(cka_i) v(cka_q)
run

* edges in degrees after the lo_i edge at the port, cycles 8 and 19
let period = 1/2.4e9
let half = v(vdd)[0]/2
let cycle = 8
foreach sign positive negative
  let t0 = 100p + cycle*period
  let cycle = cycle + 11
  meas tran rise_i when v(cki)=$&half rise=1 td=$&t0
  meas tran fall_i when v(cki)=$&half fall=1 td=$&rise_i
  meas tran rise_q when v(ckq)=$&half rise=1 td=$&t0
  meas tran fall_q when v(ckq)=$&half fall=1 td=$&rise_q
  meas tran rise_cka_i when v(cka_i)=$&half rise=1 td=$&t0
  meas tran rise_cka_q when v(cka_q)=$&half rise=1 td=$&t0
  let ck_i_{$sign}_ps = (fall_i - rise_i)*1e12
  let ck_q_{$sign}_ps = (fall_q - rise_q)*1e12
  let ck_i_{$sign}_deg = (rise_i - t0)*360/period
  let ck_q_{$sign}_deg = (rise_q - t0)*360/period
  let cka_i_{$sign}_deg = (rise_cka_i - t0)*360/period
  let cka_q_{$sign}_deg = (rise_cka_q - t0)*360/period
end
print ck_i_positive_ps ck_q_positive_ps ck_i_negative_ps ck_q_negative_ps
print ck_i_positive_deg ck_q_positive_deg ck_i_negative_deg ck_q_negative_deg
print cka_i_positive_deg cka_q_positive_deg
.endc
.end
