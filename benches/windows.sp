nipali windows: quadgen's spines with their array loads, both signs, full code

.include benches/stimulus.spice
* KLU solves this deck faster than the default Sparse 1.3
.options method=gear klu

vvdd vdd 0 {vdd}
vquadgen vdd_quadgen 0 {vdd}
.tran 1p 9n 0 5p

xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel 0 {vdd}

* both signs positive, then both negative from the second sample on
vsign sign_source 0 pwl(0 0 3.6n 0 3.63n {vdd})
rsign sign_source sign 50

xquadgen lo_i lo_q sclk fsel sign sign cki ckq cka_i cka_q ckl_i ckl_q vdd_quadgen 0 quadgen
xbias vdd vcas 0 bias

* fifteen units of load at full code: 120 modulators on each window spine,
* 105 flops on each chain clock and 15 on each load clock
xload vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd cki ckq vcas drain vdd 0 slices m=15
vdrain drain 0 {vddpa}
xchain_i 0 ckl_i cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd 0 ali_chain m=15
xchain_q 0 ckl_q cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 ali_chain m=15
cwire_cki cki 0 100f
cwire_ckq ckq 0 100f
cwire_cka_i cka_i 0 100f
cwire_cka_q cka_q 0 100f
cwire_ckl_i ckl_i 0 100f
cwire_ckl_q ckl_q 0 100f

.control
set num_threads=1
save v(vdd) v(cki) v(ckq) v(cka_i) v(cka_q) i(vquadgen)
run

* windows of cycle 6 (first sign) and cycle 19 (second sign), edges in
* degrees after the lo_i edge at the port. The sign flops switch in cycle 12
* at slow_cold, and the widths there settle over the next four cycles.
let period = 1/2.4e9
let half = v(vdd)[0]/2
let failed = 0
let widths = vector(4)
let peaks = vector(4)
let slot = 0
foreach sign positive negative
  if slot = 0
    let t0 = 100p + 6*period
  else
    let t0 = 100p + 19*period
  end
  foreach spine i q
    * A failed meas keeps the value of the pass before, so every result is
    * cleared first and checked after.
    let rise = -1
    let fall = -1
    let peak = -1
    let start = -1
    meas tran rise when v(ck{$spine})=$&half rise=1 td=$&t0
    * A rise two cycles late is no window of this cycle
    if rise > t0 + 2*period
      let rise = -1
    end
    if rise > 0
      meas tran fall when v(ck{$spine})=$&half fall=1 td=$&rise
      meas tran peak max v(ck{$spine}) from=$&rise to=$&fall
    end
    meas tran start when v(cka_{$spine})=$&half rise=1 td=$&t0
    if fall > 0
      let width_ps = (fall - rise)*1e12
      let phase_deg = (rise - t0)*360/period
      let peak_pct_here = peak/v(vdd)[0]*100
      let widths[slot] = width_ps
      let peaks[slot] = peak_pct_here
      echo "ck_{$spine}_{$sign}_ps = $&width_ps"
      echo "ck_{$spine}_{$sign}_deg = $&phase_deg"
      echo "ck_{$spine}_{$sign}_peak_pct = $&peak_pct_here"
    else
      let failed = failed + 1
    end
    if start > 0
      let cka_phase_deg = (start - t0)*360/period
      echo "cka_{$spine}_{$sign}_deg = $&cka_phase_deg"
    end
    let slot = slot + 1
  end
end

* A lost window leaves no figure, so min_width_ps and its rows fail
if failed = 0
  let min_width_ps = vecmin(widths)
  let spread_ps = vecmax(widths) - vecmin(widths)
  let peak_pct = vecmin(peaks)
  print min_width_ps spread_ps peak_pct
end

* quadgen with its four spines, full code, fs = 300 MHz, cycles 6 to 8
meas tran quadgen_current avg i(vquadgen) from=2.6n to=3.35n
let quadgen_mw = -quadgen_current*v(vdd)[0]*1e3
print quadgen_mw
.endc
.end
