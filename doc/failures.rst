Design failures
===============

Each note gives a failure met while designing nipali, its cause and the fix. Every figure comes from a schematic run in ngspice.

Subcircuit multiplier
---------------------

The array benches run held units as one instance with m set. ngspice 45 refuses m on a subcircuit call that has no such parameter ("0 formal but 1 actual params"), and a declared m is only a parameter, so nothing inside is multiplied. Every cell now takes a parameter m (the Makefile adds ``m=1`` to each netlisted ``.subckt`` line), and every device and child cell takes ``m='m'``. An instance at m = 3 was checked to draw exactly three times the current. The kit's standard cells take no m, so a bench's launch flop drives a whole group of units.

Primary resonance
-----------------

A 1.3 nH primary, tuned to the small-signal drain capacitance, left the drain voltage lagging the switch current. The switch turned on with about 1.7 V on the drain, and drain efficiency stayed at 22 to 27 % at tt. The primary is now 0.9 nH, which gives 30 % or more at tt.

Output power at slow_hot
------------------------

With a 4 um switch the stage gave +5.76 dBm at slow_hot, below the specification's +6 dBm. A 5 um switch gives +6.75 dBm in the output-stage sizing bench.

Current line at the slow corners
--------------------------------

The plan asked that 120 slice-alone currents cover 1.3 times the peak switch current at slow_cold. A slice alone carries 436 uA there (7.3 uA per um of cascode), so the array limits at about 52 mA against the 110 to 180 mA that a resonated 3.5 pF drain asks. A drain load near 35 ohm still gives +8.3 dBm at slow_cold. The line stays unmet and the output-power rows carry the design.

Window pulses into the modulator
--------------------------------

Input NANDs of 1.2 to 1.5 um gave no gate pulse from 85 ps windows at slow_cold. The input NANDs are now 3 um and symmetric, at the cost of 10.5 fF per window input on each spine. In the slices bench a window buffer with a pmos twice the nmos shrank 104 ps windows to 60 to 80 ps at slow_cold, so the bench's buffer uses a ratio of 1.4.

Gate delays in quadgen
----------------------

A fanout-of-four inverter takes about 64 ps at tt, two to three times the first estimate, so each quadgen path is close to a whole carrier cycle long. The timing plan was redone around the offset between the window path and the chain-clock path instead of their absolute delay.

Lost windows in quadgen
-----------------------

ck_i stayed low in the first cut. The window driver stepped up by 8 to 10 times a stage and the sign mux pull-up was weak, so the 100 ps pulse was lost. The driver now tapers by about 3 a stage and the mux pull-up is 40 um. W2 never asserted at first because an 8 um clock-gate NAND loaded one side of the phase splitter. The clock gate got a small input of its own and the splitter loads were balanced with dummy inverters. W3 came out about 30 degrees narrower than the others because the transmission gate's slow edges reached both of its inputs. Both splitter outputs are now restored by an inverter.

Divider phase at fsel = 0
-------------------------

Because of the chain-clock path delay, the divider enabled the even cycles after sclk instead of the odd ones. An inverter on the divider output fixed the phase.

TSPC falling clock-to-q
-----------------------

The flop's falling clock-to-q was 122 ps against 69 ps rising, because the qb pull-up fights the qb pull-down stack while b falls. A wider evaluate stack and pull-up brought it to 107 and 81 ps. The remaining asymmetry costs tap-to-window margin.
