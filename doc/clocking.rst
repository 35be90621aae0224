Clocking
========

The clocking side of nipali is three xschem leaf cells. tspc_dff is one
true-single-phase-clock flop, ali_chain is eight of them in series, and
quadgen turns the two LO phases into the window clocks ck_i and ck_q and the
chain clocks cka_i and cka_q. Every figure below comes from the schematic,
simulated in ngspice with the kit's models at tt (1.2 V, 27 C) unless a
corner is named. The testbench is described at the end, and each figure names
the run that made it.

This is a first cut. It works at tt for the windows, the chain, the clock
gate and the divider. The sign switch-over and the slow_hot corner do not
work yet (see "Open problems").

tspc_dff
--------

The flop is the usual nine-transistor positive-edge TSPC flop followed by an
output inverter, so q is not inverted. Stage 1 (mp1, mp2, mn1) is a p-latch
that is transparent while ck is low. Stage 2 (mp3, mn2, mn3) precharges b
while ck is low and evaluates on the rising edge. Stage 3 (mp4, mn4, mn5)
drives the dynamic node qb, which holds while ck is low. The output inverter
(mn6, mp6) drives the next flop's d, one modulator input and the wire.

.. list-table:: tspc_dff ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - d
     - input
     - data
   * - ck
     - input
     - clock, rising edge
   * - q
     - output
     - data after the rising edge, not inverted
   * - vdd, vss
     - supply
     -

All devices are sg13_lv at L = 0.13 um.

.. list-table:: tspc_dff sizes
   :header-rows: 1

   * - Device
     - W (um)
     - Reason
   * - mp1, mp2, mn1
     - 0.84, 0.84, 0.42
     - small d and ck load
   * - mp3
     - 0.6
     - precharge has the whole low phase
   * - mn2, mn3
     - 2, 2
     - a falling q waits for b to discharge
   * - mp4
     - 2.4
     - must win over mn4 and mn5 while b falls
   * - mn4, mn5
     - 1, 1
     - rising q, kept small for the clock load
   * - mn6, mp6
     - 1.5, 2.5
     - one flop input, one modulator input and wire

The clock pins (mp2, mp3, mn3, mn4) add up to 4.4 um of gate per flop.
The falling q is slower than the rising one, because qb only starts to rise
once b has fallen through the two-high stack. Sizing moved the clock-to-q
from 69 ps (rising) and 122 ps (falling) in the first sizing to the figures
below, and a larger mp4 or output pmos mainly slows the rising q.

.. list-table:: tspc_dff timing, tt, q loaded by the next flop, one modulator input and 3 fF of wire (run dff_tb)
   :header-rows: 1

   * - Quantity
     - Value
   * - clock to q, q rising
     - 81 ps
   * - clock to q, q falling
     - 107 ps
   * - q rise, 10 to 90%
     - 45 ps
   * - q fall, 90 to 10%
     - 30 ps

In the chain, driven by the real cka_i with fifteen chains of load, the
clock-to-q is 82 ps rising and 102 ps falling (run tb_tt_f1). At fsel = 0
the clock stays low for two carrier cycles. Tap 0 then held 1.19 V at its
lowest (run tb_tt_f0, 27 C). The hold at 85 C has not been run.

ali_chain
---------

ali_chain is eight tspc_dff in series on one clock. q[0] is the output of
the first stage, and q[k] feeds stage k+1. The netlist writes the bus as
q[7] down to q[0]::

    .subckt ali_chain d ck q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vdd vss

When d rises, q[0] rises after the next cka edge and each later tap one cka
edge after the one before. In run tb_tt_f1 (fsel = 1) the taps rose 1.36,
2.36, ... 8.34 carrier cycles after the launching sclk cycle began, so one
tap per cycle. In run tb_tt_f0 (fsel = 0) they rose at 1.40, 3.39, ... 15.38
cycles, one tap every two cycles.

quadgen
-------

.. list-table:: quadgen ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - lo_i, lo_q
     - input
     - 50% LO, lo_q lags by 90 degrees
   * - sclk
     - input
     - sample clock, only resets the divide-by-two
   * - fsel
     - input
     - 1 steps the chains every carrier cycle, 0 every other one
   * - sign_i, sign_q
     - input
     - 1 is negative
   * - ck_i, ck_q
     - output
     - window spines to the 120 modulators
   * - cka_i, cka_q
     - output
     - clock spines to the 120 flops of each path
   * - vdd, vss
     - supply
     -

The cell is built as follows.

LO buffers and splitter
  Each LO input drives one inverter (4/8 um). A phase splitter then makes both
  polarities with equal delay: one branch is an inverter, the other an
  always-on transmission gate, and both branches are restored by a 2/4 um
  inverter. We added the restoring inverters because the transmission
  gate's slow edges made the window AND gates that see two such edges (W3)
  about 30 degrees narrower than the others. Dummy inverters equal the loads
  on the four splitter outputs. At tt the two polarities cross within
  2 degrees of each other (same 3 ns run).

Windows
  W0 to W3 are NAND2 plus inverter. The NAND inputs are ordered so that all
  four windows come out within 5 degrees of each other (99, 98, 94 and
  94 degrees at the mux inputs, tt, in a 3 ns run of the tb_tt_f1 bench). The stack position of the input that
  ends a window shifts the width by up to 15 degrees.

Delay stage
  Each window passes one stage built like the flop's stage 3: a pmos over a
  stack of two nmos, all gates tied to the window (pmos 3 um, nmos 4 um,
  two fingers). It is the part of the window path that tracks the flop's
  nmos stack over corners. Its pmos width sets the window width strongly:
  5 um instead of 3 um narrowed the windows by about 27 degrees and then
  lost the pulse in the driver (3 ns runs of the same bench).

Sign mux and drivers
  Each window is buffered (5/10 and 16/32 um) to an OAI22 that selects W0 or
  W2 for ck_i and W1 or W3 for ck_q. The OAI22 drives a 24/48 um and a
  100/200 um inverter. The last inverter drives 120 modulator inputs and
  the spine wire. The negative windows (W2, W3) sit on top of the OAI22's
  pull-down stack. They start on the falling LO edge, which comes through
  the splitter later than the rising one, and the faster top position
  makes up for it. With the positive windows on top, the negative windows
  came out 15 to 18 ps narrower at the spine, and the phasors of codes with
  negative signs were up to 30 % weaker (see doc/failures.rst).

Sign retiming
  sign_i is retimed by two flops (true and inverted sign) on a tap of the
  cka_i driver chain, and sign_q on the cka_q chain, then buffered to the
  OAI22 select inputs.

Clock gate, divider and drivers
  cka_i is NOR(!lo_q, !en_i) and cka_q is NOR(lo_i, !en_q). The same gate
  carries the clock at both speeds, so the chain clock delay does not depend
  on fsel. The gate feeds eight inverters (2 um up to 110/220 um with
  22/44 fingers). The chain is longer than the gain needs, because its delay
  sets where the taps change against the windows. fsel is retimed at the
  270 degree edge. sclk is sampled at 270 degrees twice, and the one-cycle
  pulse between the two samples forces the divide-by-two flop to 0, so the
  step phase is the same after every start. en_i changes about 100 degrees
  after the 270 degree edge, inside the low phase of the cka_i gate input.
  en_q is en_i retimed at 0 degrees, inside the low phase of the cka_q gate
  input.

The whole window path and the cka path are each close to a carrier cycle
long. What matters is the offset between them, and the edges that reach the
spines are measured against the lo_i edge of the port.

Timing at tt
------------

The testbench drives lo_i and lo_q (2.4 GHz, 50%, lo_q 90 degrees late)
through 50 ohm with 25 ps edges, sclk at 25 degrees, and fsel, sign and the
chain input through 50 ohm. The data and the sign change 200 ps after an
sclk edge. ck_i and ck_q each carry 120 modulator input NAND2 (0.5 um nmos
and pmos on the clock input) and 100 fF of estimated wire. cka_i and cka_q
each carry one observed ali_chain, a flat copy of ali_chain at m = 14 and
100 fF of estimated wire. The flat copy is needed because ngspice does not
pass m from a subcircuit to the subcircuits inside it. Every tap of the
observed chains carries one modulator input NAND2.

Phases are in degrees of the carrier after the lo_i rising edge at the port
(1.157 ps per degree). A negative phase is in the cycle before.

.. list-table:: quadgen at tt, fsel = 1 (run tb_tt_f1)
   :header-rows: 1

   * - Quantity
     - Value
   * - ck_i W0 (positive I) rises at
     - -14 degrees
   * - ck_i W0 width
     - 114 ps
   * - ck_i W2 (negative I) rises at, width
     - 179 degrees, 96 ps
   * - ck_q W1 (positive Q) rises at, width
     - 78 degrees, 112 ps
   * - ck_q W3 (negative Q) rises at, width
     - 267 degrees, 97 ps
   * - cka_i rises at, high time
     - 58 degrees, 219 ps
   * - cka_q rises at, high time
     - 155 degrees, 206 ps
   * - I tap rising starts after W0 closes (10% levels)
     - 20 ps
   * - Q tap rising starts after W1 closes
     - 27 ps
   * - I tap falling ends before W2 opens
     - 10 ps
   * - Q tap falling ends before W3 opens
     - -1 ps
   * - quadgen supply power
     - 31.5 mW

At fsel = 0 (run tb_tt_f0) cka_i carried every other carrier pulse (duty
0.24 against 0.52 at fsel = 1). Its rising edge was at 70 degrees in the
enabled cycle at fsel = 0 against 58 degrees at fsel = 1. The 12 degree
difference was not expected, since the same gate carries both speeds, and
has not been explained yet.

.. list-table:: window widths at the spines after the mux change, tt, fsel = 1 (bench windows, ``signoff sim signoff/nipali.toml windows --corner tt``)
   :header-rows: 1

   * - Sign
     - ck_i width
     - ck_i rises at
     - ck_q width
     - ck_q rises at
   * - positive
     - 98.6 ps
     - 18.5 degrees
     - 96.0 ps
     - 110.5 degrees
   * - negative
     - 97.4 ps
     - 197.3 degrees
     - 98.8 ps
     - 285.1 degrees

In the same run cka_i rises at 69.8 degrees and cka_q at 167.1 degrees. The
earlier table comes from run tb_tt_f1, made before the mux change.

Two of the four tap budgets miss the 15 ps at tt. The falling tap is 20 to
25 ps later than the rising tap (the flop's falling clock-to-q), and the
positive windows are 112 to 114 ps wide where 104 ps was the target, so the
gap between W0 and W2 is too short for both edges with 15 ps on each side.

Corners
-------

Only the window and clock phases were looked at, in 4 ns runs at fsel = 1
with the crossings read from the written waveforms (runs q_fast_cold and
q_slow_hot).

.. list-table:: quadgen window timing at the corners, fsel = 1
   :header-rows: 1

   * - Quantity
     - fast_cold
     - slow_hot
   * - ck_i W0 rises at, width
     - 242 degrees, 127 ps
     - no window (ck_i stays low)
   * - ck_q W1 rises at, width
     - 334 degrees, 123 ps
     - no window (ck_q stays low)
   * - cka_i rises at
     - 316 degrees
     - 233 degrees
   * - cka_q rises at
     - 50 degrees
     - 337 degrees

At slow_hot the window pulses do not survive the window path. At fast_cold
the window path and the cka path both moved by about 100 degrees against tt,
so the offset between them tracks, but the windows are 13 ps wider than at tt.

Open problems
-------------

Sign switch-over
  In run tb_tt_f1 the sign flip of I took effect two windows late: the W2 of
  the flip cycle was lost and the W0 of the next cycle was blanked, because
  the inverted-sign flop missed its input (70 ps of setup for a falling d
  was too short) and the select reached the OAI22 10 ps after W2 had
  started. The sign flops sample about 160 degrees before cka_i, so the data
  from the input path must settle before about 260 degrees, which is much
  earlier than the 450 degrees the input path is designed for. The fix under
  consideration moves the sign selection into the last driver stage, so the
  sign flops can share the cka edge with tap 0.

Windows at slow_hot
  The windows pass about twelve stages. At slow_hot the slower edges eat
  the 100 ps pulse completely. Forming the windows later in the path (the
  splitter's 50% signals are robust, the 25% pulses are not) is the likely
  fix.

Power
  quadgen draws 31.5 mW at tt and fsel = 1 (run tb_tt_f1), against 7 mW for
  the windows and 3 mW for quadgen in the architecture's budget. The spine
  drivers alone switch about 2.5 pF per cycle.

Capture edges
  cka_i and cka_q reach the flops at 58 and 155 degrees at tt, 316 and
  50 degrees at fast_cold and 233 and 337 degrees at slow_hot. The input
  path's output window has to be set against these edges per corner.

Runs
----

The decks are plain ngspice decks, kept in runs/clocking with the lines that
they printed (runs/README.md says how they are run). They were written by a
scratch generator that is not kept. The 3 ns runs named above were not kept
either. Each deck prints "name = value".

.. list-table::
   :header-rows: 1

   * - Run
     - Contents
     - CPU
   * - dff_tb
     - one tspc_dff loaded by a second flop and one modulator input, tt
     - under 5 s
   * - tb_tt_f1
     - quadgen with loads at tt, fsel = 1, 17.5 ns: step up, sign flip, step down
     - 207 s
   * - tb_tt_f0
     - as tb_tt_f1 with fsel = 0 and sclk at 150 MHz, 20 ns
     - about 240 s (not timed)
   * - q_fast_cold, q_slow_hot
     - the same bench for 4 ns, window and clock phases only
     - 44 s (slow_hot)
