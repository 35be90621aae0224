Clocking
========

The clocking side of nipali is quadgen, which turns the two LO phases into
the window spines and the chain clocks, and ali_chain, the eight-flop shift
register of each path in every unit. quadgen is drawn at gate level from
four gate cells of its own (inv, nand2, nor2, tinv) and the tspc_dff flop.
Its page is written by ``xschem/quadgen_gen.tcl``, so sizes and nets are
changed in the script, which is then rerun. Every figure below comes from
the schematic in ngspice with the PDK's models and names the bench or run
that made it.

How quadgen works
-----------------

Only 50% signals travel through quadgen. Each LO input is split into a
true phase (t, two inverters) and a complement (c, one inverter), and a
small cross-coupled inverter pair ties t and c together so that their
edges cross at the same time. For each window two muxes, each two levels of
NAND2, pick the phases whose overlap is the window, and four inverters
buffer each pick. The 25% window exists only between the window NAND2 and
the last inverter, which drives the spine.

.. list-table:: Window phases at the NAND2 inputs
   :header-rows: 1

   * - Spine
     - Sign
     - Window
     - Opening phase (input a)
     - Closing phase (input b)
   * - ck_i
     - positive
     - W0
     - lo_i, from lo_i_t
     - lo_q inverted, from lo_q_c
   * - ck_i
     - negative
     - W2
     - lo_i inverted, from lo_i_c
     - lo_q, from lo_q_t
   * - ck_q
     - positive
     - W1
     - lo_q, from lo_q_t
     - lo_i, from lo_i_t
   * - ck_q
     - negative
     - W3
     - lo_q inverted, from lo_q_c
     - lo_i inverted, from lo_i_c

The four phase paths are copies of one another from the mux to the window
NAND2, so their delays track over the corners, and the polarity of each
phase is chosen at the splitter. The mux NAND2s have their pmos 1.25 times
the stacked nmos, which keeps rise and fall within a few ps at every
corner. A tristate mux, which the first gate-level cut used, rose about
36 ps slower than it fell at slow_hot. Each mux drives two inverters (14/28
and 52/104 um), and an even count of stages moves both edges of a window
alike. The window NAND2 (170/210 um) and the spine inverter (210/420 um) run
at a fanout near two, because a 104 ps pulse through a fanout of three came
out as a runt at slow_hot (doc/failures.rst).

The chain clocks come from the same splitters. lo_q_c and lo_i_t each drive
one inverter to ck90 and ck180, which feed the cka and ckl gates of each
path, both built alike (NAND2 and a driver of three inverters), and ck90
also clocks the strobe flops. lo_q_t and lo_i_c drive
two inverters each to k90 and k180, which are a stage later and time the
enable latches and the sign flops' gates. With the gates on k90 and k180 the chain clocks came
about 70 ps too late, and the taps changed inside the windows of the other
sign (see doc/failures.rst).

.. list-table:: Clock gates
   :header-rows: 1

   * - Output
     - Gate clock
     - Enable
     - Load
   * - cka_i, cka_q
     - ck90, ck180
     - every cycle at fsel = 1, even cycles after sclk at fsel = 0
     - 105 flop clocks and 100 fF of wire
   * - ckl_i, ckl_q
     - ck90, ck180
     - the load cycle
     - 15 flop clocks and 100 fF of wire
   * - cks_i, cks_q (inside quadgen)
     - k90, k180
     - the sign cycle
     - one sign flop, through three inverters so that the sign edge stays 2.5 cycles after sclk at fast_cold

The ckl drivers are scaled to their lighter load, so a load edge is a cka
edge in delay and phase. Each enable passes a latch that is transparent
while its gate clock is low, so an enable never changes while its gate
passes a pulse. The I latches open on k270 and the Q latches on k0, one
stage before k90 and k180 rise. The Q latches take the I enables, which
hold still around 180 degrees, so the I and Q pulses of one cycle always
carry the same decision.

The strobes are made by seven tspc_dff at twice the chain flop's size on
ck90, a clock taken from lo_q_c two stages ahead of k90. r1 samples sclk. cycle1 is high in the first cycle
after sclk rose and also clears the divide-by-two, and two more flops shift
it on. At fsel = 1 the load flop takes the sign strobe and at fsel = 0
strobe 3, through a pair of pass gates, which add almost no delay:

.. list-table:: Strobes, counted in ck90 cycles after sclk is sampled
   :header-rows: 1

   * - Cycle
     - fsel = 1 (300 MHz)
     - fsel = 0 (150 MHz)
   * - 1
     - divider cleared
     - divider cleared
   * - 2
     - sign flops clocked (cks)
     - sign flops clocked, enabled cycle
   * - 3
     - load edge (ckl), one step after the sign edge
     - disabled cycle
   * - 4
     -
     - load edge (ckl), one enabled cycle after the sign edge

The sign flops sit on cks_i and cks_q, and two select inverters per path
drive the four mux enables. The sign therefore settles a whole ALI step
before tap 0 rises, on the edge on which tap 7 of a zero sample turns off.

ali_chain and tspc_dff
----------------------

ali_chain is eight tspc_dff in series. Stage 0 takes the sample on ckl and
stages 1 to 7 step on cka::

    .subckt ali_chain d ckl cka q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vdd vss

In the load cycle stage 0 and stage 1 are clocked together, so ckl may lead
cka only by less than stage 0's clock-to-q less stage 1's hold time.

tspc_dff has its evaluate stack at 3 um, the qb pull-up at 3.5 um, the qb
stack at 1.5 um and the output inverter at 3/4 um, so that a rising and a
falling q take about the same time at every corner. Its widths scale with
the parameter s, which is 1 in the chains and 2 for the seven strobe flops
of quadgen (doc/failures.rst, strobes lost at slow_hot).

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Description
   * - quadgen
     - lo_i, lo_q
     - input
     - 50% LO, lo_q lags by 90 degrees
   * - quadgen
     - sclk
     - input
     - sample clock, rising 25 degrees after lo_i
   * - quadgen
     - fsel
     - input
     - 1 steps the chains every cycle, 0 every other cycle
   * - quadgen
     - sign_i, sign_q
     - input
     - 1 is negative, launched on sclk with the data
   * - quadgen
     - ck_i, ck_q
     - output
     - window spines, 120 modulator inputs each
   * - quadgen
     - cka_i, cka_q
     - output
     - ALI clocks of stages 1 to 7
   * - quadgen
     - ckl_i, ckl_q
     - output
     - load clocks of stage 0, one pulse per sample
   * - ali_chain
     - d, ckl, cka
     - input
     - data, load clock, ALI clock
   * - ali_chain
     - q[7:0]
     - output
     - tap k is the output of stage k

Results
-------

The windows bench measures the spines' far end in cycle 6 (first sign)
and cycle 13 (second sign), at full code and fs = 300 MHz. The records of
this section were made before the chain clock gates moved to ck90 and ck180
and the two delay stages entered the window phases, so the window phases
given here lie about 48 degrees earlier than now; the figures of the
present circuit are in the next section and in the README. Phases are in
degrees of the carrier after the lo_i edge at the port (1.157 ps per degree).

.. list-table:: Windows at the spines (bench windows, records runs/clocking/windows_CORNER.txt)
   :header-rows: 1

   * - Window
     - tt width, phase, peak
     - fast_cold width, phase, peak
     - slow_cold, slow_hot
   * - W0 (ck_i, positive)
     - 100.4 ps, 250 degrees, 94 %
     - 106.9 ps, 181 degrees, 102 %
     - no window
   * - W1 (ck_q, positive)
     - 101.9 ps, 344 degrees, 94 %
     - 109.3 ps, 272 degrees, 103 %
     - no window
   * - W2 (ck_i, negative)
     - 100.6 ps, 74 degrees, 94 %
     - 105.8 ps, 1 degree, 102 %
     - no window
   * - W3 (ck_q, negative)
     - 98.2 ps, 167 degrees, 93 %
     - 111.2 ps, 92 degrees, 103 %
     - no window
   * - spread of the four widths
     - 3.8 ps
     - 5.4 ps
     -
   * - quadgen with its spines, own supply
     - 45.8 mW
     - 62.6 mW
     - 26.3 mW and 25.9 mW

At tt W2 lies 184 degrees from W0 and W3 183 degrees from W1. In the
function bench at tt the four rotations of (11, 4) fit one complex gain
within 3.03 % (pair angle 36.0 degrees), against 4.9 % for the first
circuit. With the sign slip of tests/faults/quadgen_sign_mux.patch the same
bench reads 81.4 %.

At fs = 300 MHz and tt (bench ali_step) the sign edge comes 2.67 carrier
cycles after sclk and the load edge 4.15 cycles after it. ckl leads cka by
28 ps. Stage 0 sees its data 1400 ps before the load edge and holds it
for 1826 ps after it, and the sign flops see theirs 890 ps before their
edge. At fs = 150 MHz
the sign edge is again 2.67 cycles after sclk and the load edge 5.15 cycles
after it, one cycle later than at 300 MHz as planned. The printed lines of
both runs are kept in runs/clocking/ali_step_tt_300.txt and
ali_step_tt_150.txt.

The same runs show the open tap problem below. Taps start their change up
to 95 ps before a window of the other sign has closed and end it up to 50
ps after the next one has opened (both speeds), so the steps that use W2
and W3 count one sub-switch in their own cycle (steps_in_cycle = 1). After
the zero sample that changed the sign, the first pulse of slice 0 came 207
degrees from its place in sample 1 and 0.46 cycles after its load edge,
which is a cut window rather than a whole W2.

At ff, 1.32 V and 85 C a stage 0 flop and a sign flop, both at q = 1 with
their clocks low for 16 cycles, stayed above 1.315 V (runs/clocking/hold_ff_hot).

Open problems
-------------

The figures here come from the sign-off run of this revision (``signoff run signoff/nipali.toml``), with the extracted row of slices as the load.

Taps against the windows
  With the chain clock gates on ck90 and ck180 and the two delay stages in
  the window phases, both paths count 8 sub-switches in their own cycle at
  tt and fast_cold in all four windows. The taps start their change 21.5 ps
  after the window they must not cut has closed at tt, but only 9.1 ps at
  fast_cold, and they end it 14.6 ps after the next window has opened at
  tt (fs = 150 MHz) while they keep 19.4 ps at fast_cold (300 MHz). The 106
  ps between a path's two windows must hold the rising and the falling tap
  with 15 ps on each side, and the falling clock-to-q of tspc_dff is about
  25 ps longer than the rising one, so the flop must be made more symmetric
  before both tap rows can hold.

Windows at slow_cold and slow_hot
  At the slow corners the windows at the spines are 24 to 51 ps wide and
  peak at about 53 % of the supply (windows bench), so the array does not
  conduct and every row that needs the windows is missed there. The phase
  drivers come out of balance at those corners (the opening phase rises
  late and the closing phase falls early), so the overlap at the window
  NAND2 shrinks, and the NAND2 and the spine inverter do not reach the rail
  in that time.

Window agreement over the corners
  The four widths agree within 6.6 ps at tt and 7.1 ps at fast_cold, against
  3 ps, with the Q windows the wider. The I closing phase has one stage
  fewer than the other three, so its delay does not track them over the
  corners.

Power
  quadgen with its four spines draws 46.5 mW at tt, full code and fs = 300
  MHz (windows bench, its own supply), against about 19 mW that the DC
  power row leaves it and 37 mW for the first circuit. The window path was
  widened for the slow corners (phase drivers of 28/56 um, a window NAND2 of
  120/130 um and a spine inverter of 150/300 um), and no attempt to cut
  power has been made yet.

Runs
----

The benches run with ``signoff sim signoff/nipali.toml BENCH --corner
CORNER``. The decks under runs/clocking are plain ngspice decks run from
the project root after ``make netlist``, with the lines they printed kept
beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Contents
   * - benches/windows.sp
     - quadgen with 15 units of load at full code, both signs, fs = 300 MHz, window widths, peaks and quadgen's own supply
   * - benches/ali_step.sp
     - I and Q stepped up in W0 and W3, down through a zero sample, and up in W2 and W1 with the other signs, launched through the PDK's flop and buffer on sclk
   * - runs/clocking/hold_ff_hot
     - ali_chain and a sign flop holding q = 1 for 16 cycles at ff, 1.32 V and 85 C, fs = 150 MHz
