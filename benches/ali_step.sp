nipali ali_step: I and Q steps up and down in all four windows at fs = {fs_mhz} MHz

.include spice/unit.spice
.include spice/nipali.spice
.include spice/match.spice
.include benches/stimulus.spice
* KLU solves this deck faster than the default Sparse 1.3, and the default
* trapezoidal rule takes fewer steps than gear (runs/cpu). Both gmin steppings
* fail here before source stepping finds the operating point, so the deck goes
* straight to source stepping.
.options klu gminsteps=0

* speed and sample timing
.param period = {1/2.4e9}
.param sample = {1e-6/fs_mhz}
.param stride = {fs_mhz > 200 ? 1 : 2}
.param fsel_level = {fs_mhz > 200 ? vdd : 0}
.param t_sclk = {100p + period*25/360}
.param t_stop = {t_sclk + 3*sample + (7*stride + 10)*period}

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
vmark_stride mark_stride 0 {stride}
vmark_sample mark_sample 0 {sample*1e9}
* step limit a quarter of the 25 ps carrier edge
.tran 1p {t_stop} 0 6.25p

xcarrier lo_i lo_q sclk 0 carrier_behavioral fs_mhz={fs_mhz}
vfsel fsel_source 0 {fsel_level}
rfsel fsel_source fsel 50

* Samples 0 to 3, each set half a sample ahead of the sclk edge that launches it:
*   0  zero, sign_i +, sign_q -    flushes the chains from the operating point
*   1  I and Q up (W0 and W3)
*   2  zero with the old signs     both down
*   3  I and Q up with the other signs (W2 and W1)
.param t_up1 = {t_sclk + 0.5*sample}
.param t_down = {t_sclk + 1.5*sample}
.param t_flip = {t_sclk + 2.5*sample}
vstep step_source 0 pwl(0 0 {t_up1} 0 {t_up1+30p} {vdd} {t_down} {vdd} {t_down+30p} 0 {t_flip} 0 {t_flip+30p} {vdd})
vsign_i sign_i_source 0 pwl(0 0 {t_flip} 0 {t_flip+30p} {vdd})
vsign_q sign_q_source 0 pwl(0 {vdd} {t_flip} {vdd} {t_flip+30p} 0)
rstep step_source step 50
rsign_i sign_i_source sign_i_in 50
rsign_q sign_q_source sign_q_in 50
vhigh high_source 0 {vdd}
rhigh high_source high 50

* the input path's output flops and buffers on transistors
* The held and off enables never change, so they take no launch stage.
xlaunch_sign_i sign_i_in sclk sign_i vdd 0 launch
xlaunch_sign_q sign_q_in sclk sign_q vdd 0 launch
xlaunch_step_i step sclk ti_step vdd 0 launch
xlaunch_step_q step sclk tq_step vdd 0 launch

* A stepping unit whose other path idles takes that path's taps from the
* idle chains of the off units.
.subckt stepping_i ti ckl_i cka_i q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas drain vdd vss
xchain_i ti ckl_i cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd vss ali_chain
xslices i7 i6 i5 i4 i3 i2 i1 i0 q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas drain vdd vss slices
.ends stepping_i

.subckt stepping_q tq ckl_q cka_q i7 i6 i5 i4 i3 i2 i1 i0 cki ckq vcas drain vdd vss
xchain_q tq ckl_q cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd vss ali_chain
xslices i7 i6 i5 i4 i3 i2 i1 i0 q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas drain vdd vss slices
.ends stepping_q

* seven held units, a stepping unit for each path, six off
* The six off units and the idle path of each stepping unit make seven idle
* chains of each path, one instance at m = 7.
xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vcas drain vdd 0 front
xheld high high ckl_i ckl_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=7
xstep_i ti_step ckl_i cka_i idle_q7 idle_q6 idle_q5 idle_q4 idle_q3 idle_q2 idle_q1 idle_q0 cki ckq vcas drain vdd 0 stepping_i
xstep_q tq_step ckl_q cka_q idle_i7 idle_i6 idle_i5 idle_i4 idle_i3 idle_i2 idle_i1 idle_i0 cki ckq vcas drain vdd 0 stepping_q
xidle_i 0 ckl_i cka_i idle_i7 idle_i6 idle_i5 idle_i4 idle_i3 idle_i2 idle_i1 idle_i0 vdd 0 ali_chain m=7
xidle_q 0 ckl_q cka_q idle_q7 idle_q6 idle_q5 idle_q4 idle_q3 idle_q2 idle_q1 idle_q0 vdd 0 ali_chain m=7
xoff idle_i7 idle_i6 idle_i5 idle_i4 idle_i3 idle_i2 idle_i1 idle_i0 idle_q7 idle_q6 idle_q5 idle_q4 idle_q3 idle_q2 idle_q1 idle_q0 cki ckq vcas drain vdd 0 slices m=6
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.control
set num_threads=1
save v(mark_stride) v(mark_sample) v(vdd) v(ti_step) v(tq_step) v(sign_i) v(sign_q)
+ v(cka_i) v(cka_q) v(ckl_i) v(ckl_q) v(cki) v(ckq) v(xfront.xquadgen.cks_i) v(xfront.xquadgen.cks_q)
+ v(xstep_i.i0) v(xstep_i.i1) v(xstep_q.q0) v(xstep_q.q1)
+ v(xstep_i.xslices.g0) v(xstep_i.xslices.g1) v(xstep_i.xslices.g2) v(xstep_i.xslices.g3)
+ v(xstep_i.xslices.g4) v(xstep_i.xslices.g5) v(xstep_i.xslices.g6) v(xstep_i.xslices.g7)
+ v(xstep_q.xslices.g0) v(xstep_q.xslices.g1) v(xstep_q.xslices.g2) v(xstep_q.xslices.g3)
+ v(xstep_q.xslices.g4) v(xstep_q.xslices.g5) v(xstep_q.xslices.g6) v(xstep_q.xslices.g7)
run

let period = 1/2.4e9
let stride = v(mark_stride)[0]
let sample = v(mark_sample)[0]*1e-9
let half = v(vdd)[0]/2
let low10 = v(vdd)[0]*0.1
let high90 = v(vdd)[0]*0.9
let t_first = 100p + period*25/360

* Every measure is cleared before it runs, because a failed meas keeps the
* value of an earlier one. A figure that rests on a missing edge is not
* printed, so its row fails.
let failed = 0

* sclk, sign and load edges of samples 1 to 3
let sign_after = vector(6)
let load_after = vector(6)
let skew = vector(4)
let slot = 0
let skew_slot = 0
foreach k 1 2 3
  let t_sclk = t_first + $k*sample
  foreach path i q
    let t_sign = -1
    let t_load = -1
    meas tran t_sign when v(xfront.xquadgen.cks_{$path})=$&half rise=1 td=$&t_sclk
    meas tran t_load when v(ckl_{$path})=$&half rise=1 td=$&t_sclk
    if t_sign > 0
      if t_load > 0
        let sign_after[slot] = (t_sign - t_sclk)/period
        let load_after[slot] = (t_load - t_sclk)/period
        let load_{$path}{$k} = t_load
        let sign_{$path}{$k} = t_sign
      else
        let failed = failed + 1
      end
    else
      let failed = failed + 1
    end
    let slot = slot + 1
  end
end
if failed = 0
  let sign_after_sclk_cycles = vecmin(sign_after)
  let load_after_sclk_cycles = vecmax(load_after)
  print sign_after_sclk_cycles load_after_sclk_cycles
end

* ckl against the cka edge of the same cycle, positive when ckl comes late
foreach path i q
  let t_cka = -1
  if failed = 0
    let t_from = load_{$path}1 - period/2
    meas tran t_cka when v(cka_{$path})=$&half rise=1 td=$&t_from
  end
  if t_cka > 0
    let ckl_skew_{$path}_ps = (load_{$path}1 - t_cka)*1e12
    print ckl_skew_{$path}_ps
  else
    let failed = failed + 1
  end
end

* Data to clock at stage 0 (step of sample 1) and at the sign flops (change of sample 3)
foreach path i q
  let t_data = -1
  let t_sign_data = -1
  if failed = 0
    let t_from = t_first + sample
    meas tran t_data when v(t{$path}_step)=$&half rise=1 td=$&t_from
    let t_from = t_first + 3*sample
    meas tran t_sign_data when v(sign_{$path})=$&half cross=1 td=$&t_from
  end
  if t_data > 0
    let setup_{$path}_ps = (load_{$path}1 - t_data)*1e12
    let hold_{$path}_ps = (t_data + sample - load_{$path}1)*1e12
    print setup_{$path}_ps hold_{$path}_ps
  else
    let failed = failed + 1
  end
  if t_sign_data > 0
    let sign_setup_{$path}_ps = (sign_{$path}3 - t_sign_data)*1e12
    let sign_hold_{$path}_ps = (t_sign_data - sign_{$path}2)*1e12
    print sign_setup_{$path}_ps sign_hold_{$path}_ps
  else
    let failed = failed + 1
  end
end
if failed = 0
  let stage0_setup_ps = min(setup_i_ps, setup_q_ps)
  let stage0_hold_ps = min(hold_i_ps, hold_q_ps)
  let sign_setup_ps = min(sign_setup_i_ps, sign_setup_q_ps)
  let sign_hold_ps = min(sign_hold_i_ps, sign_hold_q_ps)
  print stage0_setup_ps stage0_hold_ps sign_setup_ps sign_hold_ps
end

* Turn-on of each sub-switch after the load edges of samples 1 and 3, nan
* for one that never turns on or stops pulsing within the next two cycles
echo "* path stride period t0 ... t7" > ali_step.seg
foreach k 1 3
  foreach path i q
    set line = "$path $&stride $&period"
    foreach n 0 1 2 3 4 5 6 7
      let on = -1
      let later = -1
      if failed = 0
        let t_from = load_{$path}{$k}
        meas tran on when v(xstep_{$path}.xslices.g$n)=$&half rise=1 td=$&t_from
      end
      if on > 0
        let t_later = on + 1.5*period
        meas tran later when v(xstep_{$path}.xslices.g$n)=$&half rise=1 td=$&t_later
      end
      if later > 0
        if later < on + 2.5*period
          set line = "$line $&on"
        else
          set line = "$line nan"
        end
      else
        set line = "$line nan"
      end
    end
    echo "$line" >> ali_step.seg
  end
end

* First window after the zero sample that changed the sign: slice 0 of I in
* sample 3 against sample 1, about 180 degrees for a reversed window, and
* the cycle in which it turns on, counted from its own load edge
let ton_i1 = -1
let ton_i3 = -1
if failed = 0
  meas tran ton_i1 when v(xstep_i.xslices.g0)=$&half rise=1 td=$&load_i1
  meas tran ton_i3 when v(xstep_i.xslices.g0)=$&half rise=1 td=$&load_i3
end
if ton_i3 > 0
  if ton_i1 > 0
    let shift = (ton_i3 - ton_i1)/period
    let first_window_shift_deg = (shift - floor(shift))*360
    let slice0_cycle = (ton_i3 - load_i3)/period
    print first_window_shift_deg slice0_cycle
  end
end

* One window of each sign on each spine, taken two cycles after the load
* edges of samples 1 and 3
foreach path i q
  foreach k 1 3
    let window_open = -1
    let window_close = -1
    if failed = 0
      let t_from = load_{$path}{$k} + 2*period
      meas tran window_open when v(ck{$path})=$&half rise=1 td=$&t_from
    end
    if window_open > 0
      meas tran window_close when v(ck{$path})=$&half fall=1 td=$&window_open
    end
    if window_close > 0
      let open_{$path}{$k} = window_open
      let close_{$path}{$k} = window_close
    else
      let failed = failed + 1
    end
  end
end

* Tap 0 and tap 1 of each path against the windows of both signs on its own
* spine. Relative to a window that opens at 0 and closes at w, a tap change
* (10% to 90%, modulo a period) must lie between w and a period.
let after_close = vector(24)
let before_open = vector(24)
let slot = 0
foreach step 1 2 3
  foreach path i q
    foreach tap 0 1
      let start = -1
      let end = -1
      if failed = 0
        let t_from = t_first + $step*sample
        if $step = 2
          meas tran start when v(xstep_{$path}.{$path}$tap)=$&high90 fall=1 td=$&t_from
          meas tran end when v(xstep_{$path}.{$path}$tap)=$&low10 fall=1 td=$&t_from
        else
          meas tran start when v(xstep_{$path}.{$path}$tap)=$&low10 rise=1 td=$&t_from
          meas tran end when v(xstep_{$path}.{$path}$tap)=$&high90 rise=1 td=$&t_from
        end
      end
      if end > 0
        foreach k 1 3
          let width = close_{$path}{$k} - open_{$path}{$k}
          let from_open = start - open_{$path}{$k}
          let from_open = from_open - floor(from_open/period)*period
          let to_open = end - open_{$path}{$k}
          let to_open = to_open - floor(to_open/period)*period
          let after_close[slot] = (from_open - width)*1e12
          if to_open < from_open
            let before_open[slot] = -to_open*1e12
          else
            let before_open[slot] = (period - to_open)*1e12
          end
          let slot = slot + 1
        end
      else
        let failed = failed + 1
      end
    end
  end
end
if failed = 0
  let tap_after_close_ps = vecmin(after_close)
  let tap_before_open_ps = vecmin(before_open)
  print tap_after_close_ps tap_before_open_ps
end
print failed
.endc
.end
