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
phase is chosen at the splitter. The mux NAND2s (6/8 um to select, 12/16 um
to merge) have their pmos 1.33 times the stacked nmos, which keeps rise and
fall within a few ps at tt. A tristate mux, which the first gate-level cut
used, rose about 36 ps slower than it fell at slow_hot. Each mux drives two
inverters (14/28 and 64/104 um), and an even count of stages moves both
edges of a window alike. The window NAND2 (170/210 um) and the spine
inverter (210/480 um) run at a fanout near two, because a 104 ps pulse
through a fanout of three came out as a runt at slow_hot (doc/failures.rst).

At ss and 1.08 V a stage whose pmos turns on from a slowly falling input
switches late, and in each window path the closing edge rises at three
stages (select, the small phase inverter and the NAND2). The windows
therefore come out wider at the slow corners than at tt. The merge NAND2
runs at a fanout near one so that its falling edge is steep, the large
phase inverter has a wide nmos so that a closing phase falls fast, and the
spine's pmos is wide so that a narrow window still reaches the rail. The
steps and the edge times of each stage are in
runs/clocking/window_sizing/README.txt.

The chain clocks come from the same splitters. lo_q_c and lo_i_t each drive
one inverter to ck90 and ck180, which feed the cka and ckl gates of each
path, both built alike (NAND2 and a driver of three inverters), and ck90
also clocks the strobe flops. lo_q_t and lo_i_c drive
two inverters each to k90 and k180, which are two stages later and time the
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
edge in delay and phase. The ck90 inverter has a 36 um pmos against a
12 um nmos, because lo_q_c falls slowly at the slow corners and ck90's high
phase was then too short to carry the cka_i pulse to the rail at slow_hot
(doc/failures.rst, runt ALI clock). Chain clock gates and ckl drivers
placed to centre the taps in their gaps at tt and fast_cold cost the steps
at slow_cold, so they were not kept (runs/clocking/tap_timing).

Each enable passes a latch that is transparent while its gate clock is low,
so an enable never changes while its gate passes a pulse. The I latches
open on k270 and the Q latches on k0, one stage before k90 and k180 rise.
The Q latches take the I enables, which hold still around 180 degrees, so
the I and Q pulses of one cycle always carry the same decision.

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

The figures of this section come from the sign-off run of this revision
(``signoff run signoff/nipali.toml``), whose benches simulate the extracted
row of slices with quadgen and the chains from their schematics. The
windows bench measures the spines' far end in cycle 6 (first sign) and
cycle 19 (second sign), at full code and fs = 300 MHz. After the sign flops
switch the widths move for about four cycles at slow_cold, so the second
pass is taken well after that.

.. list-table:: Windows at the spines and the hand-off (bench windows and ali_step)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - widths W0, W1, W2, W3
     - 119.4, 115.2, 107.7, 121.4 ps
     - 119.0, 121.1, 118.3, 136.2 ps
     - 120.9, 116.4, 127.1, 150.7 ps
     - 114.0, 109.1, 106.3, 117.3 ps
   * - spread of the four widths
     - 13.7 ps
     - 17.9 ps
     - 34.3 ps
     - 11.0 ps
   * - lowest peak
     - 103.9 %
     - 98.7 %
     - 95.2 %
     - 103.9 %
   * - sign edge after sclk, earliest of both speeds
     - 2.72 cycles
     - 2.98 cycles
     - 2.99 cycles
     - 2.57 cycles
   * - load edge after sclk, latest of both speeds
     - 5.03 cycles
     - 5.32 cycles
     - 5.34 cycles
     - 4.86 cycles
   * - sub-switches in their own cycle, 150 and 300 MHz
     - 8 and 8
     - 1 and 6
     - 1 and 6
     - 8 and 8
   * - tap start after the window it must not cut
     - 2.9 ps
     - -107.1 ps
     - -146.5 ps
     - -0.6 ps
   * - tap end before the next window opens
     - -20.9 ps
     - -144.7 ps
     - -101.3 ps
     - 17.7 ps

quadgen with its four spines draws 62.5 mW at tt on its own supply
(windows bench). At ff, 1.32 V and 85 C a stage 0 flop and a sign flop,
both at q = 1 with their clocks low for 16 cycles, stayed above 1.315 V
(runs/clocking/hold_ff_hot, run on the flop of this revision).

Open problems
-------------

Window width and agreement at the slow corners
  A closing edge rises at three stages of each window path, and at ss and
  1.08 V each of them turns its pmos on late from a slowly falling input.
  The windows come out 116 to 151 ps wide at the slow corners, W3 the
  widest because it opens and closes on the splitter's c side, whose 5 um
  nmos falls slowly. In the negative pass at slow_hot W2 and W3 overlap,
  and the efficiency there is 17.7 % against 23.8 % in the positive pass.
  The codes that put 11 units in W3 come out about 8 % stronger, which is
  most of the phasor error at the slow corners. No window narrower than
  about 115 ps came through the NAND2 and the spine at full height at
  slow_hot, and a faster c side or a stronger t-c tie narrowed one window
  to a runt (runs/clocking/window_sizing, three rounds).

Chain flops at the slow corners
  With its clock short of the rail a tspc_dff discharges qb only part of
  the way and its output rises over more than a cycle. The ck90 driver
  brought cka_i to 1.03 V at slow_hot, and six of eight sub-switches now
  turn on in their own cycle at both slow corners at 300 MHz, but one at
  150 MHz. The flop needs a fuller clock pulse or a stronger qb stack there.

Taps against the windows
  With these chain clocks, taps 0 and 1 of a path change over about 94 ps
  at tt (runs/clocking/tap_timing, base), about the whole gap between a
  path's two windows, because ckl leads cka by 34 ps. Slower ckl drivers,
  larger I gates and a dummy on ck180 (G1) brought the span to 64 to 71 ps
  and the taps to 17.8 ps after the close and 5.4 ps before the open at
  tt, but cost the slow_cold steps, so they were not kept. A delay pair in
  the window paths moved the windows 49 ps against the taps but took W1
  below 95 % of the supply at slow_hot. At the slow corners the taps rise
  too slowly to fit any gap.

Power
  quadgen draws 62.5 mW at tt, against about 19 mW that the DC power row
  leaves it. By group (runs/output/power/quadgen_split.txt, on the design
  before the window sizing of this revision), the window path takes
  38.3 mW, of which 9.4 mW charges the spines' load, the chain clock taps,
  gates and drivers 18.0 mW, the splitters 3.2 mW, and the strobe logic,
  latches and sign flops under 1 mW. Crowbar current is 2.3 mW in all, so
  nearly every milliwatt is the charge of a load.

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
