nipali ali_step: mid-scale step, I from -7 to -8 and Q from +7 to +8, at fs = {fs_mhz} MHz

.include spice/unit.spice
.include spice/nipali.spice
.include spice/match.spice
.include benches/stimulus.spice
.options method=gear reltol=1e-4

* speed and timing
.param period = {1/2.4e9}
.param sample = {1e-6/fs_mhz}
.param stride = {fs_mhz > 200 ? 1 : 2}
.param fsel_level = {fs_mhz > 200 ? vdd : 0}
* The step is launched at the sclk edge 16 carrier cycles after the first.
.param step_edge = {16/(8*stride)}
.param t_sclk = {100p + period*25/360}
.param t_step = {t_sclk + step_edge*sample}
.param t_stop = {t_step + (8*stride + 3)*period}

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
vmark_stride mark_stride 0 {stride}
vmark_step mark_step 0 {t_step*1e9}
.tran 1p {t_stop} 0 5p

xcarrier lo_i lo_q sclk 0 carrier fs_mhz={fs_mhz}
vfsel fsel_source 0 {fsel_level}
rfsel fsel_source fsel 50

* launch data, changed half a sample ahead of the capturing sclk edge
vhigh high_source 0 {vdd}
rhigh high_source high 50
vlow low_source 0 0
rlow low_source low 50
vstep step_source 0 pwl(0 0 {t_step-sample/2} 0 {t_step-sample/2+30p} {vdd})
rstep step_source step 50
xlaunch_sign_i high sclk sign_i vdd 0 launch
xlaunch_sign_q low sclk sign_q vdd 0 launch
xlaunch_held_i high sclk held_i vdd 0 launch
xlaunch_held_q high sclk held_q vdd 0 launch
xlaunch_step_i step sclk ti_step vdd 0 launch
xlaunch_step_q step sclk tq_step vdd 0 launch
xlaunch_low_i low sclk low_i vdd 0 launch
xlaunch_low_q low sclk low_q vdd 0 launch

* seven held units, a stepping unit for each path, six off
xfront lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q vcas drain vdd 0 front
xheld held_i held_q cka_i cka_q cki ckq vcas drain vdd 0 unit m=7
xstep_i ti_step low_q cka_i cka_q cki ckq vcas drain vdd 0 unit
xstep_q low_i tq_step cka_i cka_q cki ckq vcas drain vdd 0 unit
xoff 0 0 cka_i cka_q cki ckq vcas drain vdd 0 unit m=6
xmatch drain vddpa rfout 0 match
rload rfout 0 50

.control
set num_threads=1
save v(mark_stride) v(mark_step) v(vdd) v(ti_step) v(tq_step) v(cka_i) v(cka_q) v(cki) v(ckq)
+ v(xstep_i.i0) v(xstep_i.xslices.g0) v(xstep_q.xslices.g0) v(xstep_i.xslices.g1) v(xstep_q.xslices.g1) v(xstep_i.xslices.g2) v(xstep_q.xslices.g2) v(xstep_i.xslices.g3) v(xstep_q.xslices.g3) v(xstep_i.xslices.g4) v(xstep_q.xslices.g4) v(xstep_i.xslices.g5) v(xstep_q.xslices.g5) v(xstep_i.xslices.g6) v(xstep_q.xslices.g6) v(xstep_i.xslices.g7) v(xstep_q.xslices.g7)
run

let period = 1/2.4e9
let stride = v(mark_stride)[0]
let t_step = v(mark_step)[0]*1e-9
let half = v(vdd)[0]/2
let low10 = v(vdd)[0]*0.1
let high90 = v(vdd)[0]*0.9

* first turn-on of each sub-switch gate after the step, nan for none
echo "* path stride period t0 ... t7" > ali_step.seg
foreach path i q
  set line = "$path $&stride $&period"
  foreach k 0 1 2 3 4 5 6 7
    let ton_$path$k = 0
    meas tran ton_$path$k when v(xstep_{$path}.xslices.g$k)=$&half rise=1 td=$&t_step
    let on = ton_$path$k
    if on > 0
      set line = "$line $&on"
    else
      set line = "$line nan"
    end
  end
  echo "$line" >> ali_step.seg
end

* Diagnostics follow. A measure that finds nothing leaves its zero, and the
* figures that rest on it are not printed.
foreach name t_data_i t_data_q t_cka_i t_cka_q t_tap_start t_tap_end t_open t_close first_on first_off later_on later_off
  let $name = 0
end

* data to chain clock at the first stage of both chains
meas tran t_data_i when v(ti_step)=$&half rise=1 td=$&t_step
meas tran t_data_q when v(tq_step)=$&half rise=1 td=$&t_step
if t_data_i > 0
  meas tran t_cka_i when v(cka_i)=$&half rise=1 td=$&t_data_i
end
if t_data_q > 0
  meas tran t_cka_q when v(cka_q)=$&half rise=1 td=$&t_data_q
end
if t_cka_i > 0
  let setup_i_ps = (t_cka_i - t_data_i)*1e12
  let hold_i_ps = (t_data_i - t_cka_i + stride*period)*1e12
  print setup_i_ps hold_i_ps
end
if t_cka_q > 0
  let setup_q_ps = (t_cka_q - t_data_q)*1e12
  let hold_q_ps = (t_data_q - t_cka_q + stride*period)*1e12
  print setup_q_ps hold_q_ps
end

* negative-I tap 0 against the W2 windows at the modulator input
if t_data_i > 0
  meas tran t_tap_start when v(xstep_i.i0)=$&low10 rise=1 td=$&t_data_i
  meas tran t_tap_end when v(xstep_i.i0)=$&high90 rise=1 td=$&t_data_i
end
if t_tap_end > 0
  meas tran t_open when v(cki)=$&half rise=1 td=$&t_tap_end
  meas tran t_close when v(cki)=$&half fall=1 td=$&t_tap_start
end
if t_open > 0
  if t_close > 0
    let t_close_before = t_close - period
    if t_close < t_open
      let t_close_before = t_close
    end
    let tap_after_close_ps = (t_tap_start - t_close_before)*1e12
    let tap_before_open_ps = (t_open - t_tap_end)*1e12
    print tap_after_close_ps tap_before_open_ps
  end
end

* first W2 pulse of slice 0 against its fourth
meas tran first_on when v(xstep_i.xslices.g0)=$&half rise=1 td=$&t_step
meas tran first_off when v(xstep_i.xslices.g0)=$&half fall=1 td=$&t_step
meas tran later_on when v(xstep_i.xslices.g0)=$&half rise=4 td=$&t_step
meas tran later_off when v(xstep_i.xslices.g0)=$&half fall=4 td=$&t_step
if later_off > 0
  let first_pulse_ps = (first_off - first_on)*1e12
  let later_pulse_ps = (later_off - later_on)*1e12
  print first_pulse_ps later_pulse_ps
end
.endc
.end
