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
true phase (t, two inverters) and a complement (c, one inverter). Four
tristate muxes pick, for each window, the two phases whose overlap is the
window, and two inverters buffer each pick. The 25% window exists only
between the window NAND2 and the last inverter, which drives the spine.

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
     - lo_i, from lo_i_c
     - lo_q inverted, from lo_q_c
   * - ck_i
     - negative
     - W2
     - lo_i inverted, from lo_i_t
     - lo_q, from lo_q_t
   * - ck_q
     - positive
     - W1
     - lo_q, from lo_q_c
     - lo_i, from lo_i_c
   * - ck_q
     - negative
     - W3
     - lo_q inverted, from lo_q_t
     - lo_i inverted, from lo_i_t

Both phases of a window come from the same side of the splitters, so a
delay difference between t and c moves both edges of a window alike and
does not change its width. The I closing phase needs one inversion fewer
than the others, so its path is a mux and one inverter where the others
have a mux and two. That one stage is the part of the design whose delay
does not track the other paths over the corners.

The chain clocks come from the same splitters. lo_q_t and lo_i_c each drive
two inverters to k90 and k180, which feed three clock gates per path, all
built alike (NAND2 and a driver of three inverters):

.. list-table:: Clock gates
   :header-rows: 1

   * - Output
     - Gate clock
     - Enable
     - Load
   * - cka_i, cka_q
     - k90, k180
     - every cycle at fsel = 1, even cycles after sclk at fsel = 0
     - 105 flop clocks and 100 fF of wire
   * - ckl_i, ckl_q
     - k90, k180
     - the load cycle
     - 15 flop clocks and 100 fF of wire
   * - cks_i, cks_q (inside quadgen)
     - k90, k180
     - the sign cycle
     - one sign flop

The ckl drivers are scaled to their lighter load, so a load edge is a cka
edge in delay and phase. Each enable passes a latch that is transparent
while its gate clock is low, so an enable never changes while its gate
passes a pulse. The I latches open on k270 and the Q latches on k0, one
stage before k90 and k180 rise. The Q latches take the I enables, which
hold still around 180 degrees, so the I and Q pulses of one cycle always
carry the same decision.

The strobes are made by seven tspc_dff on ck90, a clock taken from lo_q_c
two stages ahead of k90. r1 samples sclk. cycle1 is high in the first cycle
after sclk rose and also clears the divide-by-two, and two more flops shift
it on:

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

Three devices of tspc_dff were widened for the strobe flops at slow_hot
(see doc/failures.rst): the stage 1 pmos pair from 0.84 to 1.5 um, the
precharge pmos from 0.6 to 1.2 um and the output inverter from 1.5/2.5 to
2.5/4 um. The chain uses the same cell.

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

RESULTS

Open problems
-------------

OPEN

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
