* bench stimulus: carrier, sample clock and the input path's launch stage

* 2.4 GHz quadrature LO, lo_q 90 degrees behind lo_i, sclk 25 degrees after lo_i
* Each output comes through 50 ohm with 25 ps edges.
.subckt carrier lo_i lo_q sclk vss params: fs_mhz=300 start=100p
.param period = {1/2.4e9}
.param edge = 25p
.param sample = {1e-6/fs_mhz}
vlo_i lo_i_source vss pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vlo_q lo_q_source vss pulse(0 {vdd} {start+period/4} {edge} {edge} {period/2-edge} {period})
vsclk sclk_source vss pulse(0 {vdd} {start+period*25/360} {edge} {edge} {sample/2-edge} {sample})
rlo_i lo_i_source lo_i 50
rlo_q lo_q_source lo_q 50
rsclk sclk_source sclk 50
.ends carrier

* input path output stage: a kit flop on sclk and a kit buffer, both on transistors
* The kit's cells take no m, so one stage drives a whole group of m-multiplied units.
.subckt launch d sclk q vdd vss
xflop flop_q sclk d vdd vdd vss sg13g2_dfrbpq_1
xbuffer q flop_q vdd vss sg13g2_buf_2
.ends launch

* The same carrier from B sources, which set no breakpoints. At each corner
* of a pulse source, eight in a carrier period, ngspice cuts its step to a
* tenth and its order to one, so the long benches use this carrier
* (tests/test_stimulus.tcl holds the two equal).
.subckt carrier_behavioral lo_i lo_q sclk vss params: fs_mhz=300 start=100p
.param period = {1/2.4e9}
.param edge = 25p
.param sample = {1e-6/fs_mhz}
.param start_q = {start + period/4}
.param start_sclk = {start + period*25/360}
.func phase(t, t0, cycle) {t - t0 - cycle*floor((t - t0)/cycle)}
.func wave(t, t0, cycle) {t < t0 ? 0 : vdd*max(0, min(1, min(phase(t, t0, cycle)/edge, (cycle/2 + edge - phase(t, t0, cycle))/edge)))}
blo_i lo_i_source vss v = wave(time, start, period)
blo_q lo_q_source vss v = wave(time, start_q, period)
bsclk sclk_source vss v = wave(time, start_sclk, sample)
rlo_i lo_i_source lo_i 50
rlo_q lo_q_source lo_q 50
rsclk sclk_source sclk 50
.ends carrier_behavioral
