Output stage
============

The output stage turns the gate windows into RF current at the common drain. Each of the 120 slices is a modulator (three NAND2 gates) driving one sg13_lv switch under one sg13_hv cascode. The cascode gates share ``vcas`` from the bias cell, and all drains meet at one node that the transformer primary feeds from ``vddpa``. The secondary drives the 50 ohm load.

A slice conducts while its gate ``g = di·cki + dq·ckq`` is high. At full code that is W0 followed by W1, so the switch is on for half the carrier cycle, and a code with one path at zero uses one window alone. The primary resonates the drain capacitance of the array slightly above the carrier.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Cell
     - Ports
     - Contents
   * - pa_slice
     - g vcas drain vss
     - sg13_hv_nmos cascode W = 60 µm, L = 0.5 µm, 12 fingers; sg13_lv_nmos switch W = 5 µm, L = 0.3 µm, 2 fingers; bodies to vss
   * - modulator
     - di dq cki ckq g vdd vss
     - a = nand(di, cki) and b = nand(dq, ckq), window nmos 3 µm on the top of the stack and window pmos 2 µm, data nmos 6 µm in two fingers and data pmos 1 µm; g = nand(a, b) with 3 µm devices in two fingers
   * - bias
     - vdd vcas vss
     - rppd divider, 1 µm x 10 µm over 0.5 µm x 850 µm (ratio 0.994); shunt M1, sg13_hv_nmos 64 µm / 0.5 µm in 8 fingers with 2 µm x 2 µm of rppd at its source, its gate on a tap at 0.48 of vdd (rppd 0.5 µm x 104 µm over 0.5 µm x 96 µm); cap_cmim 128 x 40 µm x 40 µm (about 310 pF)
   * - slices
     - di[7] ... di[0] dq[7] ... dq[0] cki ckq vcas drain vdd vss
     - eight modulator and pa_slice pairs, each its own instance, and 30 fF of estimated drain bus wiring
   * - match
     - drain vddpa rfout vss
     - primary 0.9 nH from vddpa to drain, secondary 1.35 nH, k = 0.75, each winding with series loss for Q = 10 at 2.4 GHz; 0.95 pF cap_cmim from rfout to vss

slices takes a parameter ``m`` and passes ``m={m}`` to its children and to its wire load, because ngspice does not carry an instance's ``m`` into nested subcircuit calls. Slices that are judged for matching are separate instances, since copies made with ``m`` share one mismatch draw.

The kit has no inductor model, so the transformer in ``spice/match.spice`` is two plain SPICE inductors with series resistors and a K element. The 50 ohm load belongs to the testbench.

Sizing
------

The cascode has 30 µm² of gate for matching, and its W/L of 120 at L = 0.5 µm gives the current that the slow corners need. The switch length of 0.3 µm keeps the kit's 2 nm length draw at 0.7 %, and its width of 5 µm sets the output power at slow_hot (4 µm gave +5.8 dBm there). Neither changed in this revision.

The modulator was made smaller to save power. Its window inputs went from 3 µm to 2 µm and its gate driver from 4 µm to 3 µm. In the tuning bench (``runs/output/power/tune.txt``) the 3 µm driver gives the same output power at slow_hot as the 4 µm one (+6.48 against +6.46 dBm, ``m_last3`` and ``sh_w8p`` at slow_hot). At tt the 2 µm window input saves 2.0 mW in the modulators and 3.5 mW in the bench's window buffers (``c3`` against ``s1`` at tt), and 1.5 mW in quadgen in pa_full. We did not go down to 1.5 µm, which cost 0.13 to 0.28 dB at slow_hot (``cc5_sh`` and ``c1`` at slow_hot). The window input sits on the top nmos of its NAND because it arrives last. The data devices stayed at 3 µm in that revision, because with 1.5 µm the nmos stack left a 57 ps gate pulse at slow_hot (``m_dat15`` at slow_hot).

The slice matching revision then resized the input NANDs for the gate pulse of a single window (see Slice matching below). The window nmos went from 2 µm to 3 µm, the data nmos to 6 µm in two fingers and the data pmos down to 1 µm. The data nmos holds ``a_mid`` at vss while its tap is set, so its width costs no switching power, and the data pmos only holds ``a`` high while the tap is clear, so 1 µm is enough and takes load off ``a``. The window pmos and the output NAND are unchanged.

Cascode bias
------------

``vcas`` comes from an rppd divider, R1 over R2, at 0.994 of vdd, and is decoupled by 310 pF of cap_cmim, about 35 times the cascodes' gate capacitance. Across R2 sits a shunt, the sg13_hv nmos M1 with 0.3 kohm of rppd in its source, whose gate is held at 0.48 of vdd by a second divider (R3 over R4). At 1.08 V the shunt is nearly off and ``vcas`` stays near 0.99 of vdd, which the slow corners need for their stack current. Towards 1.32 V the shunt conducts, and its current through R1 (2.6 kohm) holds ``vcas`` down. The divider's ratio sits above the 0.989 of a plain divider to make up for the few mV that M1 still takes at slow_hot.

The shunt is there because at the top of the core supply the output is set by the load and not by the stack. With ``vcas`` at 0.989 of vdd, a fast stack at 1.32 V draws far more charge than the load turns into output, and since the switch turns on with about 2 V on the drain (see Load and operating mode) that charge is burnt in the stack every cycle. M1 is an hv device like the cascodes, so it pulls hardest where the cascodes are strongest, on fast transistors and when hot. Its source resistor keeps it from taking ``vcas`` further down than needed at ff and 85 C, where the stage still has output to spare. M1's gate comes from vdd and not from ``vcas``, so the cell has no loop and needs no stability or start-up check.

.. list-table:: ``vcas`` in volts from ``runs/output/bias/bias.txt`` (operating point of the bias cell alone, schematic)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Process, passives
     - 1.08 V, -20 C
     - 1.08 V, 85 C
     - 1.2 V, 27 C
     - 1.32 V, -20 C
     - 1.32 V, 85 C
     - Supply current
   * - ss, wcs
     - 1.073
     - 1.070
     - 1.190
     - 1.307
     - 1.267
     - 12 to 30 µA
   * - tt, typical
     - 1.073
     - 1.060
     - 1.178
     - 1.285
     - 1.207
     - 13 to 55 µA
   * - ff, bcs
     - 1.069
     - 1.031
     - 1.139
     - 1.221
     - 1.116
     - 17 to 99 µA

On ff the shunt already takes 54 mV from the divider at 1.2 V and 27 C and 102 mV at 1.2 V and 85 C, where the stack has current to spare. In pa_full ``vcas`` reads 5 to 13 mV below these figures, because the cascodes' turn-on charge comes out of the 310 pF and R1 refills it over about 0.8 µs, far longer than the bench.

At every crossing of the supplies and the temperature range on ff, tt and ss, pa_full gives 21.3 % drain efficiency or more, except ss at 1.08 V and 85 C (17.7 % with 0.95 V of PA supply and 17.3 % with 1.05 V), where the negative windows overlap as at slow_hot (``make efficiency``, ``runs/efficiency/table.md``, extracted row). At ff, 85 C, 1.32 V and 0.95 V the stage gives +9.38 dBm and 23.4 %, and vddpa gives 35.1 mW in the positive pass against 46.1 mW with ``vcas`` at 0.989 of vdd. The switch still turns on with 2.0 V on the drain, against 2.1 V before, and the drain falls to 0.15 V (reruns of that pa_full folder with the drain and slice 0's gate written out, not kept).

Stack current and drain
-----------------------

These figures come from the first sizes, whose stack is the same as now. The hv threshold at slow_cold is 0.715 V at Vsb = 0 and 0.782 V at 0.3 V (``runs/output/vth/vth.txt``). A slice alone with ``vcas`` at 0.985 of vdd and the drain at vddpa carries 7.3 µA per µm of cascode at slow_cold, 6.2 at slow_hot and 12.9 at tt (``vth/vth.txt``), so the 120 slices limit near 52 mA at slow_cold and 44 mA at slow_hot. The small-signal drain capacitance with the array off is 3.52 pF including 0.45 pF of estimated bus wiring, and the drain sees about 35 ohm in parallel with a tank that resonates at 2.52 GHz (``sizing/zdrain_final``).

Load and operating mode
-----------------------

The load was first tuned with a 0.9 nH primary and a 1.55 nH secondary, about 35 ohm at the drain, and the secondary is now at 1.35 nH, about 40 ohm (AC of the match with 3.52 pF at the drain, a scratch run). The stage is voltage-limited at tt and current-limited at the slow corners, so a higher drain resistance takes less power at tt and gives more at slow_hot. A 1.2 nH secondary did both in the tuning bench (+0.09 dB at slow_hot, 2.2 mW less from vddpa at tt, ``s1`` at tt and slow_hot), and saved 2.0 mW in pa_full at tt (attempts 1 and 2 below). It was not kept, because pa_full then gave 19.9 % drain efficiency at fast_cold against the specification's 20 % (``a1`` at fast_cold in ``runs/output/power/attempts/pa_full.txt``). The tuning bench gives 22.8 % at fast_cold for 1.2 nH, 24.3 % for 1.35 nH and 25.9 % for 1.55 nH (``fc_ls*``). Lower secondaries (0.9 and 1.1 nH) and a smaller output capacitor lowered both the slow_hot power and the tt efficiency, and primaries of 0.7 and 0.8 nH cost 0.5 to 1.5 dB at slow_hot (``lc_*`` and ``lp_*``).

The stage does not run as a class-E switch at any corner. The table gives the drain of the final sizes in the tuning bench with full code.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Corner
     - Drain at turn-on
     - Drain minimum
     - Mode
   * - tt
     - 1.88 V
     - 0.17 V
     - The switch turns on with nearly twice vddpa on the drain, and the stack carries a limited current while the drain falls. It reaches the switch region only near the end of conduction. The turn-on charge of the 3.5 pF drain alone costs several mW.
   * - fast_cold
     - 2.22 V
     - 0.13 V
     - as tt, with a larger drain swing
   * - slow_cold
     - 1.51 V
     - 0.24 V
     - The drain never falls below 0.24 V, so the stack carries a limited current through the whole conduction.
   * - slow_hot
     - 1.44 V
     - 0.34 V
     - as slow_cold, with the drain no lower than 0.34 V

The figures come from the tuning bench with the sizes of this revision, run ``final`` at the four corners (schematic, windows from the bench buffer). There it gives +10.35 dBm and 29.2 % at tt, +11.6 dBm and 25.9 % at fast_cold, +8.0 dBm and 28.1 % at slow_cold with 101 ps windows, and +6.41 dBm and 22.6 % at slow_hot with 98.6 ps windows. Output power here is the fundamental at the load.

DC power
--------

pa_full runs each supply domain from its own source and prints its power for each sign. The first sizes drew 99.8 mW at tt (schematic, ``first_sizes`` in ``runs/output/power/attempts/pa_full.txt``), and this revision draws 96.0 mW (schematic, attempt 2 below, ``a2``):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Supply domain, tt, full code, fs = 300 MHz
     - First sizes
     - This revision
     - Change
   * - vddpa
     - 32.1 mW
     - 35.7 mW
     - +3.6 mW
   * - quadgen with its four spines
     - 36.9 mW
     - 35.4 mW
     - -1.5 mW
   * - 120 modulators with their switch gates
     - 30.3 mW
     - 24.5 mW
     - -5.8 mW
   * - ALI chains with their clocks
     - 0.39 mW
     - 0.40 mW
     -
   * - bias divider
     - 0.07 mW
     - 0.07 mW
     -
   * - total (pdc_mw)
     - 99.8 mW
     - 96.0 mW
     - -3.8 mW

The figures are those of the positive sign. The negative sign reads 0.4 to 1.0 mW lower, and pdc_mw is the higher of the two. The bench's launch flops are on their own supply and are not counted (0.04 mW). The first sizes' figures come from a run at the tighter tolerance (reltol = 1e-4), which the bench no longer uses.

The 80 mW of the specification is not met at tt. Our own domains (vddpa, modulators, chains and bias) take 60.6 mW, so 80 mW needs quadgen with its spines at 19 mW or less. The three attempts on the output stage were each run as pa_full at tt (schematic, ``runs/output/power/attempts/pa_full.txt``):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Attempt
     - pdc_mw at tt
     - Efficiency
     - Record
   * - 1: window inputs 2 µm, driver 3 µm, secondary 1.2 nH
     - 94.0 mW
     - 26.9 %
     - ``a1``
   * - 2: as 1 with the secondary at 1.55 nH (this revision)
     - 96.0 mW
     - 29.4 %
     - ``a2``
   * - 3: as 2 with window inputs of 1.5 µm
     - 95.1 mW
     - 28.7 %
     - ``a3``

The smaller modulator saves 5.8 mW in the modulators and 1.5 mW in quadgen, but its shorter edges lengthen the gate pulse, and vddpa rises by 3.6 mW. The 1.2 nH secondary of attempt 1 saves 2.0 mW more, but costs the fast_cold efficiency (see above). The 1.5 µm window input of attempt 3 saves 1.2 mW in quadgen and 1.1 mW in the modulators, but its wider gate pulses take 1.3 mW more from vddpa, so it gains only 0.9 mW and was not kept. The largest term on our side is vddpa, which is set by the drain waveform: at tt the switch turns on with nearly 2 V on the drain (see the table above), so a load and primary that let the drain ring down before turn-on is the next thing to try.

With the NAND2-mux quadgen pa_full draws 129.3 mW at tt, and the split of each domain is in ``runs/output/power/quadgen_split.txt`` and ``modulator_split.txt``. Every group of quadgen and of the modulators is the charge of its load, and crowbar current is 2.3 mW of quadgen's 60.2 mW and 0.65 mW of the modulators' 26.4 mW. In the modulators the window pmos charge nodes ``a`` and ``b`` (15.6 mW) and the output pmos the switch gates (10.8 mW). The strobe flops, latches and sign flops of quadgen take about 1 mW, so there is little to gain there.

Attempt 4 moved the secondary from 1.55 to 1.35 nH, which raises the drain resistance from about 35 to 40 ohm. A larger primary, output capacitor or coupling each drew more at tt, and a 1.2 nH secondary took the output power at tt below 10 dBm (``power/attempts/a4.txt``). The figures are from pa_full through signoff (schematic with the extracted row). Those of 1.55 nH at slow_cold come from the sign-off run of this revision, the others were run for this attempt:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Secondary
     - tt
     - slow_hot
     - fast_cold
     - slow_cold
   * - 1.55 nH, pout and efficiency
     - +10.47 dBm, 26.6 %
     - +5.36 dBm, 11.4 %
     - +11.63 dBm, 23.2 %
     - +7.89 dBm, 19.8 %
   * - 1.35 nH (attempt 4), pout and efficiency
     - +10.11 dBm, 25.3 %
     - +5.62 dBm, 12.1 %
     - +11.19 dBm, 21.5 %
     - +7.94 dBm, 20.3 %
   * - 1.55 nH, pdc_mw
     - 129.3 mW
     - 94.4 mW
     - 173.6 mW
     -
   * - 1.35 nH (attempt 4), pdc_mw
     - 128.1 mW
     - 94.3 mW
     - 172.1 mW
     -

At tt vddpa falls from 41.8 to 40.6 mW, and quadgen and the modulators are unchanged. Output power rises at the slow corners, where the stage is current-limited, and slow_cold now meets the 20 % efficiency row. At tt it falls to +10.11 dBm, which leaves 0.11 dB on the 10 dBm stretch row. The saving is 1.2 mW against the 48 mW that dc_power still lacks, so the load cannot close that row. The cascode peaks at 2.01 V at fast_cold against 1.93 V with 1.55 nH, and the switch at 0.71 V in both (stress), far below the 3.3 and 1.32 V limits. The slices bench reads 1.92 to 3.63 % at tt over its six samples, against 1.92 to 3.64 % before, and 1.40 to 2.46 % at fast_cold, 3.66 to 6.56 % at slow_cold and 3.97 to 8.11 % at slow_hot, against 1.40 to 2.46, 3.70 to 6.55 and 3.99 to 8.11 % (``signoff sim signoff/nipali.toml slices --corner CORNER``). The function bench reads 5.61 % at tt, 5.85 % at slow_hot and 10.75 % at slow_cold, against 5.63, 5.87 and 10.64 % in the sign-off run, and its pair angle at slow_cold falls from 55.8 to 54.9 degrees, inside the project row. The top bench gives +10.05 dBm at tt against +10.40 dBm (``power/attempts/a4.txt``). ali_step was not rerun, because its figures are the tap timing of the chains.

Benches
-------

pa_full runs quadgen, bias, the two ALI chains and the slices of fifteen units at ``m=15``, the match and the 50 ohm load, with each supply domain on its own source. The code passes four samples of (+15, +15), one zero sample with the old sign and four samples of (-15, -15), launched through the kit's flop on sclk as in the stress bench. Each sign is measured over the eight carrier cycles that end two cycles after the sclk edge of its last sample, which lie after the ramp of the ALI chains has settled and before the next load edge at every corner. ``post::pa_full`` takes the fundamental of ``v(rfout)`` over each window, so harmonics do not count, and prints the lower output power and efficiency and the higher DC power of the two signs (``pout_dbm``, ``efficiency_pct``, ``pdc_mw``).

stress runs the same array with three samples of full code, a zero sample and four reversed samples, and prints the peak drain-source voltage of the cascodes and switches of one unit.

Results
-------

The figures of this section were made on the schematic netlists with the first quadgen, before the gate-level quadgen and the extracted row of slices came in. In the sign-off run of this revision, with the extracted row, pa_full gave +10.35 dBm and 29.7 % at tt and +11.59 dBm and 25.5 % at fast_cold, and drew 110.7 mW at tt (vddpa 36.8, quadgen 47.0, modulators 26.7 mW). The slices bench on the extracted row then read 3.00 to 4.24 % at tt, 2.17 to 3.15 % at fast_cold, and 16 to 54 % and 25 to 75 % at slow_cold and slow_hot, and the slice matching revision below brought it to 1.92 to 3.64 %, 1.40 to 2.46 %, 3.70 to 6.55 % and 3.99 to 8.11 %. In the sign-off run of the revision before, with the NAND2-mux quadgen and the 1.55 nH secondary, pa_full gave +10.47 dBm and 26.6 % at tt, +7.89 dBm and 19.8 % at slow_cold, +5.36 dBm and 11.4 % at slow_hot and +11.63 dBm and 23.2 % at fast_cold, and drew 129.3 mW at tt. In the sign-off run of the present revision, with the windows of runs/clocking/window_sizing (variant H), the 1.35 nH secondary and the shunt in the cascode bias, pa_full gives +10.09 dBm and 26.0 % at tt, +8.44 dBm and 24.8 % at slow_cold, +6.77 dBm and 17.7 % at slow_hot and +11.21 dBm and 24.8 % at fast_cold, and draws 129.3 mW at tt (vddpa 39.4, quadgen 63.4, modulators 26.5 mW, in the negative pass). Each figure is the lower of the two passes. At slow_hot the positive pass gives +7.37 dBm and 23.9 %, and the negative pass, where W2 and W3 are 127 and 151 ps wide and overlap, gives +6.77 dBm and 17.7 %. The longer conduction in the negative pass probably costs the efficiency there, though the drain waveform at slow_hot was not read for this revision (doc/clocking.rst).

All figures below are from the schematic netlists. pa_full at the slow corners is dead until quadgen's windows reach the spines there, so the slow corners are shown from the tuning bench with bench windows of about 98 ps instead. pa_full starts with ``vcas`` at its no-load value, and the 310 pF recovers with a time constant near 100 ns, which is longer than the bench. Its output power therefore reads a few tenths of a dB pessimistic at the slow corners once they run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - fast_cold
     - slow_cold
     - slow_hot
   * - pout_dbm, pa_full
     - +10.19 dBm
     - +11.60 dBm
     - no windows
     - no windows
   * - efficiency_pct, pa_full
     - 29.4 %
     - 22.9 %
     - no windows
     - no windows
   * - pdc_mw, pa_full
     - 96.0 mW
     - 141.6 mW (not judged)
     -
     -
   * - output power and efficiency, tuning bench
     - +10.35 dBm, 29.2 %
     - +11.6 dBm, 25.9 %
     - +8.0 dBm, 28.1 % (101 ps)
     - +6.41 dBm, 22.6 % (98.6 ps)
   * - cascode and switch Vds, stress
     - 1.57 V and 0.60 V
     - 1.90 V and 0.70 V
     -
     -

The pa_full and stress figures are those of ``a2`` in ``runs/output/power/attempts/pa_full.txt`` and ``stress.txt``. At tt pa_full takes about 3.5 CPU minutes a run and stress about 2.7 (runs/cpu). With the 1.2 nH secondary the cascode saw 2.02 V at fast_cold (``a1`` in ``stress.txt``).

Slice matching
--------------

``benches/slices.sp`` switches each slice of one unit alone, first on its I tap with the Q taps low, then on its Q tap. Each slice holds its tap for three carrier cycles, and the last cycle is measured after two cycles of settling. Slice 7 also leads each pass for three cycles, so every slice starts after a neighbour that has conducted. The other fourteen units are held off at ``m=14`` on the far side of a 0 V probe, so the waveform is the unit's own drain current, which settles within a cycle or two of a tap change while the tank takes several. The bench writes ``i(vprobe)`` on a 2 ps grid and the segments of both passes to ``slices.seg``, and runs 20 ps past its last segment so that the linearized record covers it.

``post::slices`` takes the complex fundamental of each slice. All segments share one time reference, so a slice that is late or early moves away from the others even at the same magnitude. Each slice is judged by its distance from the mean phasor of its pass, in percent of the mean's magnitude, and the figure is the worst over both passes. A slice 2.9 ps late and 2.5 % weak reads 2.50 % by magnitude and 4.69 % against the mean phasor (tests/test_slices.tcl).

Without mismatch the eight slices agree within 0.06 % at tt and 0.27 % at slow_hot, which is the floor of the bench (a scratch run with ``--samples 0`` at tt, not kept, and ``tclsh runs/output/match/group.tcl group none 1 slow_hot``). One run takes about 64 CPU seconds at tt.

A slice switched on one tap alone sees one 104 ps window, and at the slow corners the modulator was too slow for it. ``runs/output/match/gate_pulse.sp`` switches slice 3 of the extracted row alone with the bench's windows and times each node. On the row before this revision (``before`` in ``gate_pulse.txt``), ``a`` fell 54 ps after the window opened at slow_hot, and the gate took another 60 ps (I) or 67 ps (Q) to cross half the supply. The window closed before the gate had risen, so the gate peaked at 75 % (I) and 66 % (Q) of the supply. The switch current then hangs on the height of a runt pulse, and every ps of edge moves it by several percent (see doc/failures.rst).

We drew mismatch on one device group at a time on the extracted row, seeds 1 and 2 (``tclsh runs/output/match/group.tcl study CORNER 1 2``, ``study.txt``). The other devices get ``mm_ok = 0``, which the kit's MOS subcircuits take as no mismatch draw. Note that the draws of a device are not the same from one group to the next, so the groups do not add up to the figure of the whole row.

.. list-table:: Deviation with mismatch on one group, row before this revision, seeds 1 and 2
   :header-rows: 1
   :widths: 40 30 30

   * - Group with mismatch
     - slow_hot
     - slow_cold
   * - window devices (cki, ckq gates)
     - 28.6 and 35.5 %
     - 17.8 and 18.6 %
   * - output NAND
     - 19.1 and 12.1 %
     - 11.9 and 8.2 %
   * - data devices
     - 10.0 and 7.1 %
     - 5.6 and 3.5 %
   * - switch
     - 6.4 and 3.1 %
     - 4.0 and 2.3 %
   * - cascode
     - 1.5 and 2.2 %
     - 1.5 and 1.8 %

The window nmos and the output pmos, the two devices that open the gate pulse, carry most of it. Their threshold draw counts most. With mismatch on the modulator alone at slow_hot, seed 1, the row read 57 % with the kit's length and width draws set to zero and 14 % with its threshold and mobility draws set to zero (scratch runs with those parameters zeroed in a copy of the corner header, not kept).

Each attempt resized the modulator on a copy of the extracted row and was run at slow_hot over seeds 1 and 2 with every device drawn (``runs/output/match/attempts.txt``, which also holds every line these runs printed). The power comes from ``full_code.sp``, fifteen extracted rows at full code with bench windows, at tt without mismatch. pclk_mw is the power of the bench's window buffers, which carry the spine load.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Modulator
     - slow_hot, seeds 1 and 2
     - Modulators at tt
     - Windows at tt
     - vddpa at tt
   * - before: window inputs 2 µm, data 3 µm
     - 74.9 and 50.0 %
     - 26.85 mW
     - 37.21 mW
     - 35.52 mW
   * - 1: data nmos 6 µm, data pmos 1 µm
     - 20.4 and 13.4 %
     - 25.76 mW
     - 37.33 mW
     - 36.43 mW
   * - 2: as 1, output pmos 6 µm
     - 16.5 and 7.3 %
     - 29.21 mW
     - 37.26 mW
     - 40.78 mW
   * - 3: as 1, window nmos 3 µm (drawn)
     - 4.35 and 5.77 %
     - 26.62 mW
     - 38.81 mW
     - 38.23 mW

Attempt 3 was drawn. It costs about 1.6 mW in the window buffers (120 more µm of gate on each spine) and 2.7 mW from vddpa at tt, because the wider gate pulses lengthen conduction, and the modulators draw 0.2 mW less. A stronger output pmos widens the gate pulse much more, and with it the vddpa power: attempt 2 took 5.3 mW more from vddpa and gave 23.9 % efficiency at slow_hot. Larger window nmos (4 µm) or output nmos (4 µm) variants did no better than attempt 3 at slow_hot and cost more. Output power at slow_hot rises with the change, from +6.57 to +7.38 dBm with 98.6 ps windows, and the efficiency there stays at 25.9 %.

On the drawn row the gate of a single window now peaks at 93 % (I) and 89 % (Q) of the supply at slow_hot and 97 % and 93 % at slow_cold, 136 to 151 ps wide at half the supply (``drawn`` in ``gate_pulse.txt``). It is still not flat at slow_hot, which is why that corner stays the worst.

The slices bench at each corner on the drawn row, with the six mismatch samples of the sign-off (extracted row, ``signoff sim signoff/nipali.toml slices --corner CORNER --samples 6``, ``runs/output/match/slices_drawn.txt``):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Before this revision
     - deviation_pct, six samples
     - Samples above 3 %
     - CPU, six samples
   * - tt
     - 3.00 to 4.24 %
     - 1.92 to 3.64 %
     - 2
     - 3.3 min
   * - fast_cold
     - 2.17 to 3.15 %
     - 1.40 to 2.46 %
     - 0
     - 4.5 min
   * - slow_cold
     - 16 to 54 %
     - 3.70 to 6.55 %
     - 6
     - 3.8 min
   * - slow_hot
     - 25 to 75 %
     - 3.99 to 8.11 %
     - 6
     - 3.3 min

slice_match is met at fast_cold only. On the extracted row at slow_hot the cascode alone reads 1.5 to 2.2 % and the switch alone 3.1 to 6.4 % over two seeds (``study.txt``), so the stack alone already takes the 3 % there. The modulator's spread falls only with the square root of its gate area, and its output pmos and window nmos are the devices that load the spines and widen the gate pulse, so the sizes that would meet 3 % at the slow corners cost more power than the DC power row has.
