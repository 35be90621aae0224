nipali top: the whole nipali subcircuit at full code I = Q = +15, fs = 300 MHz

.include spice/unit.spice
.include spice/nipali.spice
.include spice/match.spice
.include benches/stimulus.spice

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}

* carrier, speed and held code, each through 50 ohm
xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50
vsign sign_source 0 0
rsign_i sign_source sign_i 50
rsign_q sign_source sign_q 50
vtherm therm_source 0 {vdd}
rtherm_i0 therm_source ti0 50
rtherm_i1 therm_source ti1 50
rtherm_i2 therm_source ti2 50
rtherm_i3 therm_source ti3 50
rtherm_i4 therm_source ti4 50
rtherm_i5 therm_source ti5 50
rtherm_i6 therm_source ti6 50
rtherm_i7 therm_source ti7 50
rtherm_i8 therm_source ti8 50
rtherm_i9 therm_source ti9 50
rtherm_i10 therm_source ti10 50
rtherm_i11 therm_source ti11 50
rtherm_i12 therm_source ti12 50
rtherm_i13 therm_source ti13 50
rtherm_i14 therm_source ti14 50
rtherm_q0 therm_source tq0 50
rtherm_q1 therm_source tq1 50
rtherm_q2 therm_source tq2 50
rtherm_q3 therm_source tq3 50
rtherm_q4 therm_source tq4 50
rtherm_q5 therm_source tq5 50
rtherm_q6 therm_source tq6 50
rtherm_q7 therm_source tq7 50
rtherm_q8 therm_source tq8 50
rtherm_q9 therm_source tq9 50
rtherm_q10 therm_source tq10 50
rtherm_q11 therm_source tq11 50
rtherm_q12 therm_source tq12 50
rtherm_q13 therm_source tq13 50
rtherm_q14 therm_source tq14 50

xnipali lo_i lo_q sclk fsel sign_i sign_q
+ ti14 ti13 ti12 ti11 ti10 ti9 ti8 ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0
+ tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0
+ rfout vdd vddpa 0 nipali
rload rfout 0 50

* KLU solves this deck faster than the default Sparse 1.3
.options method=gear klu
.tran 1p 5.2n 0 5p

.control
set num_threads=1
save v(rfout) v(vdd) v(xnipali.cki) v(xnipali.ckq)
+ v(xnipali.xunit0.xslices.g0) v(xnipali.xunit1.xslices.g0) v(xnipali.xunit2.xslices.g0)
+ v(xnipali.xunit3.xslices.g0) v(xnipali.xunit4.xslices.g0) v(xnipali.xunit5.xslices.g0)
+ v(xnipali.xunit6.xslices.g0) v(xnipali.xunit7.xslices.g0) v(xnipali.xunit8.xslices.g0)
+ v(xnipali.xunit9.xslices.g0) v(xnipali.xunit10.xslices.g0) v(xnipali.xunit11.xslices.g0)
+ v(xnipali.xunit12.xslices.g0) v(xnipali.xunit13.xslices.g0) v(xnipali.xunit14.xslices.g0)
run

* The flops start with every tap at 1 from the operating point. Tap 0 takes
* its input at the first load edge, at most 6 cycles after sclk, so slice 0
* is judged from cycle 8 on. A whole flush would double the run.
let period = 1/2.4e9
let t0 = 100p + 8*period
let t1 = 100p + 12*period
let half = v(vdd)[0]/2

* slice 0 of each unit in the I window and in the Q window
let units_i = 0
let units_q = 0
meas tran open_i when v(xnipali.cki)=$&half rise=1 td=$&t0
meas tran close_i when v(xnipali.cki)=$&half fall=1 td=$&open_i
meas tran open_q when v(xnipali.ckq)=$&half rise=1 td=$&t0
meas tran close_q when v(xnipali.ckq)=$&half fall=1 td=$&open_q
* The modulator passes a window to the gate about 50 ps late, so each gate is
* read as its own window closes at the spine. Slice 0 is high then only if
* that window's tap is set.
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran gate_i$unit find v(xnipali.xunit{$unit}.xslices.g0) at=$&close_i
  meas tran gate_q$unit find v(xnipali.xunit{$unit}.xslices.g0) at=$&close_q
  if gate_i$unit > half
    let units_i = units_i + 1
  end
  if gate_q$unit > half
    let units_q = units_q + 1
  end
end
print units_i units_q

* fundamental at the load over four carrier cycles
echo "$&t0 $&t1" > top.seg
set wr_singlescale
set wr_vecnames
wrdata top.txt v(rfout)
.endc
.end
