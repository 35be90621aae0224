Design failures
===============

Each note gives a failure met while designing nipali, its cause and the fix. Every figure comes from a schematic run in ngspice. The runs named here are kept under runs/ or are benches of the project; a few scratch runs were not kept, and the note says so.

Subcircuit multiplier
---------------------

The array benches run held units as one instance with m set. ngspice 45 refuses m on a subcircuit call that has no such parameter ("0 formal but 1 actual params"), and a declared m is only a parameter, so nothing inside is multiplied. Every cell now takes a parameter m (the Makefile adds ``m=1`` to each netlisted ``.subckt`` line), and every device and child cell takes ``m='m'``. In a scratch run that was not kept, an instance at m = 3 drew exactly three times the current. The kit's standard cells take no m, so a bench's launch flop drives a whole group of units.

Primary resonance
-----------------

A 1.3 nH primary, tuned to the small-signal drain capacitance, left the drain voltage lagging the switch current. The switch turned on with about 1.7 V on the drain, and drain efficiency stayed at 22 to 27 % at tt in the output-stage sizing bench. The primary is now 0.9 nH, which gives 32.1 % at tt (runs/output/sizing/full.txt).

Output power at slow_hot
------------------------

With a 4 um switch the stage gave +5.76 dBm at slow_hot, below the specification's +6 dBm. A 5 um switch gives +6.75 dBm (runs/output/sizing/full.txt). The tuning steps are listed in doc/output_stage.rst.

Current line at the slow corners
--------------------------------

The plan asked that 120 slice-alone currents cover 1.3 times the peak switch current at slow_cold. A slice alone carries 436 uA there (7.3 uA per um of cascode, runs/output/vth/vth.txt), so the array limits at about 52 mA against the 110 to 180 mA that a resonated 3.5 pF drain asks. A drain load near 35 ohm still gives +8.3 dBm at slow_cold in the sizing bench (runs/output/sizing/full.txt), with windows from the bench's own inverters. The line stays unmet and the output-power rows carry the design.

Window pulses into the modulator
--------------------------------

In scratch runs of the modulator alone, which were not kept, input NANDs of 1.2 to 1.5 um gave no gate pulse from 85 ps windows at slow_cold. The input NANDs are now 3 um and symmetric, at the cost of 10.5 fF per window input on each spine. In the slices bench a window buffer with a pmos twice the nmos shrank 104 ps windows to 60 to 80 ps at slow_cold, so the bench's buffer uses a ratio of 1.4.

Gate delays in quadgen
----------------------

A fanout-of-four inverter took about 64 ps at tt in a scratch run that was not kept, two to three times the first estimate, so each quadgen path is close to a whole carrier cycle long. The timing plan was redone around the offset between the window path and the chain-clock path instead of their absolute delay.

Lost windows in quadgen
-----------------------

ck_i stayed low in the first cut. The window driver stepped up by 8 to 10 times a stage and the sign mux pull-up was weak, so the 100 ps pulse was lost in the quadgen testbench (runs/clocking/tb_tt_f1 is its final form). The driver now tapers by about 3 a stage and the mux pull-up is 40 um. W2 never asserted at first because an 8 um clock-gate NAND loaded one side of the phase splitter. The clock gate got a small input of its own and the splitter loads were balanced with dummy inverters. W3 came out about 30 degrees narrower than the others because the transmission gate's slow edges reached both of its inputs. Both splitter outputs are now restored by an inverter.

Divider phase at fsel = 0
-------------------------

Because of the chain-clock path delay, the divider enabled the even cycles after sclk instead of the odd ones. An inverter on the divider output fixed the phase.

TSPC falling clock-to-q
-----------------------

The flop's falling clock-to-q was 122 ps against 69 ps rising in its first sizing (a scratch run, not kept), because the qb pull-up fights the qb pull-down stack while b falls. A wider evaluate stack and pull-up brought it to 107 and 81 ps (runs/clocking/dff_tb). The remaining asymmetry costs tap-to-window margin.

Narrow negative windows
-----------------------

In the first whole-circuit run at tt (function bench) the codes with negative signs gave phasors up to 30 % weaker than (11, 4), with amplitudes from 0.51 to 0.74 V. The negative windows W2 and W3 came out 15 to 18 ps narrower than W0 and W1 at the spines, because they start on the falling LO edge, which reaches the window gates later, and the sign mux had them at the slow bottom of its pull-down stack. Moving them to the top of the stack brought all four windows within 3 ps of each other at tt (bench windows) and the four rotations within 0.66 to 0.70 V. The function figure over the four rotations is now 4.9 % at tt.

Phasor convention
-----------------

The Q window lags the I window by a quarter period, so a positive Q reads at -90 degrees against a positive I. The function measurement first compared the phasors with I + jQ, which no single complex gain can map onto the circuit's I - jQ. The ideal phasor is now I - jQ, and the measurement tests generate their waveforms the same way.

Operating point at slow_cold
----------------------------

At -20 C the operating point of quadgen did not converge (gmin and source stepping both failed), because the TSPC flops leave dynamic nodes with no DC path while their clock is static and the junction leakage is tiny. Every simulation now gets ``rshunt=1e10`` from the sign-off configuration, which is 0.12 nA at 1.2 V and moves a 2 fF dynamic node by less than 0.1 mV in a nanosecond.

Windows lost at the slow corners
--------------------------------

At slow_cold and slow_hot no window reaches the spines (bench windows), so the array never conducts there. At slow_cold the splitter outputs have 120 ps edges on a 208 ps half period, and the window NAND sees its two inputs above threshold together for only about 60 ps. Doubling the LO buffers and the window gates restored a full 120 ps pulse at the window gate, but the pulse was still lost in the six stages that follow, and at tt the W1 and W2 windows shrank to 53 and 58 ps. That attempt was not kept. The next step is to form the 25 % windows in the last stage before the spines and to carry only 50 % signals, which survive the slow corners, through the buffers and the sign selection. Until then every row that needs the windows stays open at slow_cold and slow_hot.

I and Q order at full scale
---------------------------

With (11, 4) and its rotations the larger component always conducts first in the cycle. In (4, 11) the smaller one does, and its phasor lies 31 degrees from that of (11, 4) at tt instead of 50 (function bench, pair_angle_deg). The second window of a cycle conducts into a drain that the first has already pulled down, so the two windows do not add linearly. The model must carry this before the low-code and (4, 11) comparisons can be judged against it.

Guard ring against the cascode gates
------------------------------------

The kit's Magic generator places a MOS guard ring closer on the side without gate contacts than on the contact side. The first drawing of slices had 260 pSD.j and pSD.j1 errors in the kit's KLayout deck, one for each finger of every cascode and switch, because the ring's pSD came within 0.3 µm (0.4 µm under ThickGateOx) of the gates. The generator's ``set_y_to_guard`` of 0.45 µm now pushes both rings out, and the rails and rows above are placed from the ring heights (runs/layout/drc_iterations.txt).

Guard ring straps that missed the ring
--------------------------------------

The metal1 straps from the switch ring to the vss rail and to the cascode ring were first placed from the bounding box of the generated cell. That box also holds the ring's well, 0.31 µm outside the ring, so no strap touched the ring, and LVS found each switch source joined to vss only through the substrate. The ring contacts are now taken 0.46 µm inside the bounding box (runs/layout/lvs_iterations.txt).

Clock tracks of the drawn row
-----------------------------

The first drawing ran cki and ckq side by side on 0.3 µm Metal3 along the whole row, 39.7 fF and 34.1 fF per row with 19.3 fF between them. In the slices bench at slow_hot fifteen such rows hang on the window buffers, and the windows no longer opened the switches: the array drew 4.6 µA from vddpa against 193 µA for the schematic, and the drawn-row deviation read 58.9 %. The same deck without the clock wiring capacitors drew 182 µA. The tracks are now 0.2 µm Metal4 over the eight slices only, with ``a`` and ``b`` between them, 18.1 fF per row and 3.3 fF between them, and the array draws 131 µA at slow_hot (runs/layout/slow_hot.txt).

Slice 0 out of step in the slices bench
---------------------------------------

In the first form of the I-alone and Q-alone slices bench, slice 0 of each pass was switched three cycles early to settle the tank, so it started from another state than slices 1 to 7. Without mismatch it read 0.21 % from the mean at tt while the others agreed within 0.01 %. Slice 7 now leads each pass, so every slice follows a neighbour that has conducted for at least three cycles, and the floor without mismatch is 0.035 % at tt (a scratch run of benches/slices.sp with ``--samples 0``, not kept).

Single windows at slow_hot
--------------------------

With one slice switched on its I tap or its Q tap alone, the gate pulse from one 100 ps window reached only 0.92 V (I) and 0.77 V (Q) of the 1.08 V supply at slow_hot, and the slice's current settled over several cycles (runs/output/match, probe runs not kept). The gate driver charges about 30 fF of switch gate and drain through a 4 um pmos, whose time constant at slow_hot is a good part of the window. Mismatch then acts through the modulator's edges: with mismatch drawn on the modulator alone the slice deviation was 20 to 33 % at slow_hot, against 1.2 to 1.8 % for the cascode alone and 1.5 to 3.5 % for the switch alone (runs/output/match/study.txt, first). Full code hides this, because the I and Q windows join into one gate pulse. Smaller window inputs (2 um) and a 3 um driver lighten nodes a, b and the spines. The slice's fundamental at slow_hot is now about 116 uA on I and 92 uA on Q without mismatch (tclsh runs/output/match/group.tcl group none 1 slow_hot), where a 6 um driver pmos with 3 um window inputs gave 87 and 51 uA in a scratch run that was not kept, and the modulator alone now gives 12.3 % (runs/output/match/study.txt, resized). The gate pulse is still not full height, and slice_match stays open at every corner (doc/output_stage.rst).

Runt gate pulse on the extracted row
------------------------------------

On the extracted row the slices bench read 16 to 54 % at slow_cold and 25 to 75 % at slow_hot. One window alone left a runt on the switch gate: at slow_hot the input NAND took 54 ps to pull ``a`` down and the gate another 60 to 67 ps to cross half the supply, so the window had closed before the gate had risen, and the gate peaked at 75 % (I) and 66 % (Q) of the supply (runs/output/match/gate_pulse.txt, before). The height of that pulse, and with it the switch current, moved by several percent per ps of edge, and the window nmos and the output pmos, which open the pulse, carried most of the spread (runs/output/match/study.txt, extracted). A stronger output pmos alone did not help, because it loads ``a`` and ``b`` and widens the pulse. The input NANDs were resized instead: the window nmos from 2 to 3 µm, the data nmos from 3 to 6 µm in two fingers, and the data pmos from 3 to 1 µm. The gate now peaks at 93 % (I) and 89 % (Q) at slow_hot (runs/output/match/gate_pulse.txt, drawn), and the bench reads 3.70 to 6.55 % at slow_cold and 3.99 to 8.11 % at slow_hot (runs/output/match/slices_drawn.txt). The three attempts are in runs/output/match/attempts.txt. slice_match stays open at tt, slow_cold and slow_hot.

Drain efficiency at fast_cold with a higher drain resistance
------------------------------------------------------------

A 1.2 nH secondary raised the resistance at the drain, which saved 2.0 mW at tt and gave slow_hot 0.09 dB more. pa_full at fast_cold then gave 19.9 % drain efficiency from the fundamental, against the specification's 20 % (a1 in runs/output/power/attempts/pa_full.txt), because at fast_cold the stage is voltage-limited and turns on with 2.4 V on the drain. The secondary went back to 1.55 nH, which gave 22.9 % there (a2 in the same file). With the NAND2-mux quadgen it is now at 1.35 nH, which gives 21.5 % at fast_cold in pa_full (runs/output/power/attempts/a4.txt).

Window width and the t and c splitter sides
-------------------------------------------

In the first gate-level cut, W0 used lo_i_c and lo_q_t, and W2 used lo_i_t and lo_q_c. The c side is one inverter and the t side two, so the c side is about one stage earlier, and W0 and W2 came out about 37 ps apart at tt in scratch runs that were not kept. Each window now takes both its phases from the same side, which leaves the t and c delay out of its width. The I closing phase then needs one inversion fewer, and its path has one stage fewer than the others.

Sign select buffers that shaped the windows
-------------------------------------------

With 1/2 um select inverters the four window widths agreed within 3 ps at tt in a scratch bench, but the same netlist with 4/8 um select inverters gave I windows near 56 ps and Q windows near 140 ps. The weak selects let the tristate enables bounce with the mux outputs, and the sizing had been tuned on that bounce. The selects are now 4/8 um and the phase drivers were sized again with their pmos and nmos balanced (windows bench at tt).

Clock-gate enables at slow_hot
------------------------------

The strobe flops first sat on a 270 degree clock, and at slow_hot their clock-to-q of about 180 ps moved the enables into the high phase of k90, so ckl_i pulsed twice and the I and Q load edges fell one cycle apart. The enables now pass latches that are transparent while their gate clock is low, the Q latches take the I enables, and the strobe flops are clocked from lo_q_c two stages ahead of k90. Every flop input is at most two gates from a flop output. These were scratch runs of quadgen with its loads, not kept.

TSPC flop at slow_hot
---------------------

At slow_hot a strobe flop whose d fell about 100 ps before its clock edge kept q = 1 for two more cycles, because stage 1 (0.84 um pmos pair) could not charge its node in time and the 0.6 um precharge pmos left b partly low. Stage 1 is now 1.5 um, the precharge 1.2 um and the output inverter 2.5/4 um. The hold at ff, 1.32 V and 85 C still keeps q within 5 mV of vdd for 16 cycles (runs/clocking/hold_ff_hot).

Negative windows shifted by the splitter
----------------------------------------

With both phases of a window from one splitter side, the c side (one strong inverter) led the t side (two inverters) by about 28 degrees at tt, so W2 lay 208 degrees from W0 in place of 180, and the function bench at tt read 26.1 %. The c inverter is now a weak 5/12.5 um stage that arrives with the t side at tt. W2 then lies 184 degrees from W0 (bench windows) and the function bench at tt reads 3.03 %.

Chain clocks late against the windows
-------------------------------------

In the first gate-level quadgen the chain clock gates took k90 and k180, four stages after the LO port, while the windows left the splitters after one or two. At tt cka_i rose 33 degrees after W0 had closed at the spine, so with the flop's clock-to-q the I taps changed inside W2, and every step that used W2 or W3 counted one sub-switch in its own cycle (ali_step, runs/clocking/ali_step_tt_300.txt). The gates now take ck90 and ck180, two stages earlier, and each window phase passes two more small inverters, which delays the windows by about 48 degrees without changing their width. At tt and fs = 300 MHz both paths then count 8 in all four windows, and the taps start 21 ps after the window they must not cut has closed (ali_step at tt, through ``signoff sim``). They still end 12 ps after the next window opens, because the falling clock-to-q of the flop is about 25 ps longer than the rising one and the 106 ps between W0 and W2 must hold both edges with 15 ps on each side.

Merged fingers and the unit multiplier
--------------------------------------

The extracted row first had its fingers merged into one device with ``m`` set to the finger count, to bring the slices bench from about 5 CPU minutes back near the schematic's. In the first whole sign-off run on that netlist pa_full read +1.1 dBm at tt. ngspice takes the ``m`` of a subcircuit call in place of the ``m`` of each device inside, so the cascode of ``slices m=15`` had 15 fingers instead of 150. In a scratch deck the merged row drew the same 190 µA at m = 3 as at m = 1. ``layout/merge_fingers.tcl`` now writes the finger count into ``ng`` with the width summed, and the row drew 577 µA at m = 3 (doc/layout.rst). The same run showed the stress bench's probes of the switch-cascode node unreachable, because the extraction flattens ``xpa0/mid`` to ``xpa0_mid``, so the merge also names child nets by the schematic's path.

ali_step ended before the last turn-on was confirmed
----------------------------------------------------

Once the windows came about 48 degrees later, ali_step at tt and fs = 150 MHz counted 7 sub-switches for the Q step after the sign change (a scratch run through ``signoff sim``, not kept). Slice 7 turned on, but the bench counts a turn-on only when the slice pulses again 1.5 to 2.5 cycles later, and the record ended before that. The deck now runs two carrier cycles longer, and the sign-off run of this revision counts 8 at tt and fast_cold at both speeds.

Runt windows at the slow corners
--------------------------------

With the tristate-mux quadgen the windows at the spines were 24 to 36 ps wide at slow_hot and peaked at 53 % of vdd (windows bench). Two causes added up. The opening phase came 15 degrees late against the closing phase at the window NAND2, because the I closing path had one stage fewer and the tristate mux rose about 36 ps slower than it fell at slow_hot, so the phases overlapped for only 87 ps. The window NAND2 (120/130 um) then drove a 450 um spine inverter at a fanout near seven and reached only 0.25 V at its low point, so the spine inverter gave a runt. The muxes are now two levels of NAND2 with the pmos 1.25 times the stacked nmos, all four phase paths are copies of one another, the splitter's t and c outputs are tied by a cross-coupled pair, and the window NAND2 and the spine run at a fanout near two. The windows are now 112 to 126 ps wide at every corner and peak at 96 % or more. The sizing steps are in runs/clocking/window_sizing/README.txt.

Strobes lost at slow_hot
------------------------

Once the windows reached the spines at the slow corners, ali_step at slow_hot still found no sign or load edge. The strobe flops took about 0.57 carrier cycle from clock to output there, and the enable latch behind them (a 6/12 um tristate inverter and an 8/16 um inverter) another 0.45 cycle, so the enable settled after ck90 had risen and the clock gate passed no pulse. Faster latches alone loaded the strobe flops and made them later. Every tspc_dff now has a stronger evaluate stack and qb stage, the seven strobe flops are twice that size, the load select is a pair of pass gates in place of two levels of NAND2, and the four clock taps on the splitters are 12/24 um, so that they stay alike. In the windows bench the sign enable then settles 67 ps and the load enable 42 ps before ck90 rises at slow_hot. The steps are in runs/clocking/strobe_timing/README.txt.

Taps inside the wider windows
-----------------------------

With the balanced tspc_dff and the windows of the stronger spine (118 ps at tt), the sign-off run of that revision counted one sub-switch in its own cycle at tt instead of eight, because every tap started to change about 72 ps before the window it must not cut had closed. The balanced flop reaches its output about 35 ps sooner than the old one, and the wider windows leave less time between a path's two windows. The two delay inverters of each window phase were taken out, which brings the windows about 50 ps earlier against the chain clocks, and the mux's merge NAND2 now drives the phase buffers directly. In ali_step at fs = 300 MHz the count is 8 again at tt and fast_cold (taps -22 and +0.9 ps against their windows at tt). The sign flops' clock passes three inverters and the k90 and k180 clocks, because without the delay stages the sign edge came 2.48 cycles after sclk at fast_cold. At the slow corners the windows are 130 ps and more wide, and no placement of the taps fits between them.

Late closing edges at the slow corners
--------------------------------------

With the strobes mended, the windows at slow_hot were 148 to 178 ps wide against 118 to 124 ps at tt, so the I and Q windows overlapped and the stage gave +5.36 dBm and 11.4 % there. Edge times taken stage by stage in the windows bench showed that the closing edge lost time at each stage whose output rises on it (select, the small phase inverter and the window NAND2). There a pmos turns on from a slowly falling input, and at ss and 1.08 V that comes late. The c side of the splitter falls through a 5 um nmos, so W3, which both opens and closes on c edges, was the widest. The merge NAND2 was doubled to 12/16 um and the select NAND2s to 6/8 um, so that their edges are steep, the large phase inverter got a 64 um nmos and the spine a 480 um pmos. At slow_hot the windows are now 116 to 151 ps wide, all at 95 % of the supply or more, and pa_full there gave +6.58 dBm and 16.8 %. Windows below about 115 ps did not come through the NAND2 and spine at full height at slow_hot in any variant tried, and larger NAND2 and spine stages loaded the phase drivers and made the windows wider (runs/clocking/window_sizing/README.txt, second round).

Windows bench read during the sign change
-----------------------------------------

The windows bench took the negative windows in cycle 13, one cycle after the sign flops switched at slow_cold, and read W3 at 114 ps and 92.8 % of the supply. Cycle by cycle the width there went 114, 135, 143 and 146 ps from cycle 13 to 16 and then stayed, so the bench saw the sign change and not the window. It now takes the negative windows in cycle 19, and window_rail reads 102.5 % or more at every corner on the design before this round.

Runt ALI clock at slow_hot
--------------------------

With the narrower windows, ali_step at slow_hot still counted one or two sub-switches in their own cycle, and some taps took 0.4 to 3.3 ns from 10 to 90 %. A rerun of the bench's deck with the peak of each clock per cycle showed cka_i peaking at 0.92 to 0.95 V of the 1.08 V supply, while cka_q and ckl_i reached it. With its clock short of the rail a tspc_dff discharges qb only part of the way, and tap 1 rose to 0.74 V in its own cycle and reached the supply one cycle later. cka_i is gated from ck90, which one inverter makes from lo_q_c, and lo_q_c falls slowly through the 5 um nmos of the c side, so ck90's high phase came out short. Larger cka drivers loaded the gate and made cka_i lower. The ck90 inverter now has a 36 um pmos against a 12 um nmos, which brings cka_i to 1.03 V and two steps into their own cycle at slow_hot (runs/clocking/tap_timing/README.txt). The flop at the slow corners still needs a clock pulse nearer the rail, or a stronger qb stack, before every step comes in its own cycle.

Model windows at the modulator inputs
-------------------------------------

The first model took its windows from the 50 % crossings of cki and ckq in the model bench's transistor run, and read 1.09 dB above the transistors at slow_hot and 0.92 dB at slow_cold. The gate pulse of a slice at full code is 273 ps wide at slow_hot against 220 ps from the opening of W0 to the closing of W1 at the modulator inputs, because the output NAND of the modulator releases its gate late, so the switch conducted for 65 % of the cycle and not the 53 % that the model assumed. The model then took the opening of W0 and the closing of W1 from the switch gate itself, and the gate's own rise and fall times, and read 0.30 to 0.53 dB high at every corner (runs/model/variants.txt). Its inner edges were still delayed by the gate's rise delay alone, so W0 closed early and the model's gate dipped between W0 and W1 at full code, which the circuit's gate does not do (runs/model/turn_on.txt). With the fall delay on every closing edge the model reads 0.31 to 0.58 dB high, and 1.03 dB at slow_hot (doc/model.rst).

Model drain with the gate-level tables
--------------------------------------

Tables of each slice's conductance and limit against its gate level, measured with the modulators' supply lowered, brought the model's vddpa power within 4 to 11 % of the transistors' but put its output power 0.4 to 1.1 dB high, 1.11 dB at slow_hot. The model is efficient where the circuit is not: in the transistors the drain peaks just as the switch turns on, and the model's drain peaks about a tenth of a cycle earlier, so it turns on against less charge. The output power moves by about 0.7 dB for 20 % of drain capacitance. The tables were left out, so the conduction follows the gate's trapezoid linearly, and the variants are recorded in runs/model/variants.txt.

Drain efficiency at the top of the core supply
----------------------------------------------

The figures of this note come from pa_full through signoff, with the extracted row of slices and the rest schematic. The sign-off corners pair 1.32 V of core supply with ff, 1.05 V and -20 C alone, where pa_full gave 21.9 %. Run at every crossing of the supplies and the temperature range, pa_full gave 17.3 % at ff, 85 C, 1.32 V and 0.95 V, 19.4 % at ff and -20 C with 0.95 V, 19.9 % at ff and 85 C with 1.05 V, and 19.0 % at tt, 85 C, 1.32 V and 0.95 V (runs/efficiency/before.md). With ``vcas`` at 0.989 of vdd the cascode gate stood at 1.29 V, and in the positive pass the fast stack drew 46.1 mW from vddpa for +9.26 dBm, against 29.3 mW for +8.89 dBm at 1.08 V (runs/efficiency/before.txt). Fed from its own 1.08 V source while every other block stayed at 1.32 V, the divider alone gave 24.8 % at the same output, so the cascode gate was enough to cause the loss. Over ``vcas`` from 1.06 to 1.29 V the efficiency at ff, 85 C and 0.95 V fell by about 3 % per 100 mV while the output stayed within 0.1 dB, and the output at tt fell from +10.10 to +9.67 dBm (runs/output/efficiency/rerun.txt).

A plain divider scales with vdd, and the slow corners need 0.989 of 1.08 V. Diode stacks from ``vcas`` to vss were too soft. In scratch operating-point runs, which were not kept, every stack that left slow_hot its ``vcas`` still held 1.24 to 1.29 V at ff and 1.32 V. The shunt M1 now has its gate on a tap of vdd instead, so its current follows the supply and the hv threshold rather than ``vcas`` (doc/output_stage.rst, Cascode bias). At every crossing pa_full now gives 21.3 % or more, apart from ss at 1.08 V and 85 C, whose negative windows overlap as at slow_hot (runs/efficiency/table.md). slice_match now reads 3.97 % at tt against 3.63 %, and 2.76 % at fast_cold against 2.46 %. That comes from the mismatch draws and not from the lower ``vcas``. Each device's mismatch draw depends on the devices ahead of it in the netlist, so the four new devices of the bias cell shift every slice's draw. The previous bias cell with four unconnected devices in the same places reads 3.97 % at tt as well (runs/output/bias/draws.txt).
