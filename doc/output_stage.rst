Output stage
============

The output stage turns the gate windows into RF current at the common drain. Each of the 120 slices is a modulator (three NAND2 gates) driving one sg13_lv switch under one sg13_hv cascode. The cascode gates share ``vcas`` from a resistive divider, and all drains meet at one node that the transformer primary feeds from ``vddpa``. The secondary drives the 50 ohm load.

A slice conducts while its gate ``g = di·cki + dq·ckq`` is high. At full code that is W0 followed by W1, so the switch is on for half the carrier cycle. The primary resonates the drain capacitance of the array, and the stage runs between a current-mode and a class-E stage. At the slow corners the stack current-limits and the drain never reaches zero, while at tt and fast_cold the drain swings close to zero and the stage behaves as a switch.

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
     - a = nand(di, cki) and b = nand(dq, ckq) with 3 µm devices, window input on the top nmos; g = nand(a, b) with 4 µm devices in two fingers
   * - bias
     - vdd vcas vss
     - rppd 2 µm x 2.4 µm over rppd 1 µm x 120 µm, ratio 0.989; cap_cmim 128 x 40 µm x 40 µm (about 310 pF)
   * - slices
     - di[7] ... di[0] dq[7] ... dq[0] cki ckq vcas drain vdd vss
     - eight modulator and pa_slice pairs, each its own instance, and 30 fF of estimated drain bus wiring
   * - match
     - drain vddpa rfout vss
     - primary 0.9 nH from vddpa to drain, secondary 1.55 nH, k = 0.75, each winding with series loss for Q = 10 at 2.4 GHz; 0.95 pF cap_cmim from rfout to vss

slices takes a parameter ``m`` and passes ``m={m}`` to its children and to its wire load, because ngspice does not carry an instance's ``m`` into nested subcircuit calls. The off units of a bench are one slices instance at ``m=14``. Slices that are judged for matching are separate instances, since copies made with ``m`` share one mismatch draw.

The kit has no inductor model, so the transformer in ``spice/match.spice`` is two plain SPICE inductors with series resistors and a K element. The 50 ohm load belongs to the testbench.

Sizing
------

The cascode has 30 µm² of gate for matching. We moved it from the planned W/L of 80 to 120 (L = 0.5 µm) because slow_hot and slow_cold are current-limited, and the extra current per femtofarad of drain capacitance was worth more than the longer gate. The switch length of 0.3 µm keeps the kit's 2 nm length draw at 0.7%. Its width of 5 µm gives gm·Rs = 0.91 for a slice alone at slow_cold, and it was the change that brought slow_hot above +6 dBm.

The input NANDs are larger than we hoped. With 1.2 to 1.5 µm devices, an 85 ps window at slow_cold leaves node ``a`` half way and the gate pulse never forms. With 3 µm symmetric devices each window input loads the spine with about 10.5 fF (charge into the input over a 0 to 1.2 V ramp, tt). The window input sits on the top nmos of its NAND because it arrives last. At tt the gate edges into the 5 µm switch are 37 ps rising and 29 ps falling (20 to 80%), or 53 ps and 41 ps (10 to 90%), which misses the 30 ps goal. Faster edges need a larger last NAND, a still larger window load and more gate power.

The bias divider holds 0.9888 to 0.9891 of vdd over the four corners and draws 31 to 47 µA. The decoupling is about 35 times the cascodes' gate capacitance (73 fF per cascode at slow_cold, 8.7 pF for 120). At full code vcas sits 8 mV below its DC value on average at tt and dips by up to 20 mV (32 mV at fast_cold).

Budget
------

The table replaces the planning estimates with simulated values. Every value comes from the schematic netlists (``build/netlist``) in the run named beside it. Runs are standalone ngspice decks in the output-stage run folder (``runs/output``) with the project's corner headers.

.. list-table::
   :header-rows: 1
   :widths: 28 22 30 20

   * - Quantity
     - Plan
     - Simulated
     - Run
   * - hv threshold at slow_cold, cascode geometry, drain at 0.95 V
     - near 0.82 V
     - 0.715 V at Vsb = 0, 0.739 V at 0.1 V, 0.761 V at 0.2 V, 0.782 V at 0.3 V (model Vth); constant current (100 nA x W/L) 0.702 to 0.776 V
     - vth/vth_slow_cold
   * - hv threshold at tt and slow_hot, Vsb = 0
     -
     - 0.632 V, 0.662 V
     - vth/vth_tt, vth/vth_slow_hot
   * - vcas
     - ratio 0.97 or more
     - ratio 0.989 at every corner, 31 to 47 µA
     - bias/bias_CORNER
   * - slice-alone current, vcas = 0.985 x vdd, drain at vddpa
     - about 20 µA/µm at slow_cold
     - 7.3 µA/µm (436 µA) at slow_cold, 6.2 µA/µm at slow_hot, 12.9 µA/µm at tt; source at 0.105 V at slow_cold
     - vth/vth_CORNER
   * - gm·Rs of a slice alone
     - near 0.9
     - 0.91 at slow_cold, 0.98 at slow_hot, 1.19 at tt
     - vth/vth_CORNER
   * - current line: 120 slice-alone currents at slow_cold
     - 1.3 x (85 to 140 mA)
     - 52 mA, so the line is not met; the stage current-limits at 52 mA (slow_cold) and 44 mA (slow_hot)
     - vth/vth_slow_cold, sizing/full_slow_cold
   * - drain capacitance, small signal, array off
     - 3 to 3.5 pF
     - 3.52 pF including 0.45 pF of estimated bus wiring
     - sizing/zdrain_final
   * - load at the drain, small signal
     - 50 to 80 ohm
     - 35 ohm in parallel with the tank, which resonates at 2.52 GHz (32 + j7.6 ohm at 2.4 GHz)
     - sizing/zdrain_final
   * - output power
     - +8.5 dBm at tt
     - +10.7 dBm tt, +8.3 slow_cold, +6.7 slow_hot, +12.3 fast_cold
     - sizing/full_CORNER
   * - drain efficiency
     - 30% at tt
     - 32.1% tt, 29.8% slow_cold, 24.0% slow_hot, 31.0% fast_cold
     - sizing/full_CORNER
   * - DC power of the output stage at tt
     - vddpa 20 to 32 mW, switch gates 7 mW
     - vddpa 36.3 mW, vdd 31.2 mW (modulators and bias), 67.5 mW together
     - sizing/full_tt
   * - drain peak
     - 3.4 x vddpa
     - 2.05 V tt, 2.42 V fast_cold
     - sizing/full_CORNER
   * - cascode Vds peak
     - under 3.3 V
     - 1.60 V tt, 1.82 V fast_cold
     - sizing/full_CORNER
   * - switch Vds (mid node) peak
     - 1.0 V at fast_cold
     - 0.49 V tt, 0.63 V fast_cold
     - sizing/full_CORNER
   * - stack peak current, 120 slices
     - 85 to 140 mA at turn-off
     - 76 mA tt, 52 mA slow_cold, 44 mA slow_hot, 136 mA fast_cold
     - sizing/full_CORNER

The sizing bench is fifteen units at full code (one slices instance at ``m=15``), bias, match and the 50 ohm load. W0 and W1 come from pulse sources through 50 ohm and four inverters with 25 ps edges. The windows at the modulator input are 102 to 106 ps wide at every corner, for which the source pulse is widened by 10 ps at slow_cold and slow_hot to offset the inverters' shrinkage. Power is averaged over carrier cycles 12 to 24.

The stage needs windows of about 90 ps or more at slow_cold. With the final sizes, windows of 88 ps give +5.8 dBm and windows of 79 ps give no gate pulse at all (run ``sizing/full_slow_cold_a3`` and ``_a0``). The window budget gives about 86 ps at slow, so the window width at the modulator input is a joint limit of quadgen and this stage.

The stage takes 67.5 mW of the 80 mW allowed at tt, which leaves 12.5 mW for quadgen, the window spines and the ALI chains against the 20 mW that the plan gives them.

Tuning
------

Each line below is one change from the line before, run on the sizing bench. Early lines used a weaker window buffer, so their figures are lower than the final ones for the same stage.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Change
     - tt
     - slow_cold or slow_hot
   * - first cut: cascode 50/0.6 µm, switch 4 µm, primary 1.3 nH, load 58 ohm
     - +7.5 dBm, 22.7%
     -
   * - load 40 ohm (secondary 2.3 nH, 0.55 pF)
     - +8.5 dBm, 27.3%
     -
   * - primary 0.9 nH, secondary 1.55 nH, 0.95 pF, so the drain voltage no longer lags the switch current
     - +8.9 dBm, 30.2%
     - slow_cold: no gate pulse from 79 ps windows
   * - input NANDs 3 µm, windows 105 ps at slow_cold
     - +9.6 dBm, 30.6%
     - slow_cold +5.6 dBm, 20.3%
   * - load 50 ohm instead
     - +8.9 dBm, 27.1%
     - slow_cold +6.6 dBm, 26.3%
   * - cascode 60/0.5 µm, load back to the 0.9 nH tuning
     - +10.2 dBm, 31.5%
     - slow_cold +7.5 dBm, 27.4%; slow_hot +5.8 dBm, 21.6%
   * - switch 5 µm (final)
     - +10.7 dBm, 32.1%
     - slow_cold +8.3 dBm, 29.8%; slow_hot +6.7 dBm, 24.0%

Other tries that were not kept: a cascode of 66/0.45 µm (slow_hot +6.5 dBm, tt 30.2%), a cascode of 66/0.5 µm (slow_hot +5.8 dBm), a switch of 6 µm (slow_hot +7.4 dBm, but 71.5 mW at tt), and loads of 40 and 45 ohm with the 5 µm switch (tt 28.0% and 26.4%).

Slice matching
--------------

``benches/slices.sp`` switches each slice of one unit alone with both taps set, for seven carrier cycles each, with the other fourteen units held off at ``m=14``. It writes ``v(rfout)`` on a 2 ps grid to ``slices.txt`` and prints the segment boundaries (``t_start``, ``period``, ``cycles = 7``, ``settle = 2``). Slice 0 starts three cycles before its segment so that the primary's DC current has settled. Its window buffer is two inverters with the pmos 1.4 times the nmos, which keeps the windows between 101 and 116 ps at every corner.

Without mismatch the eight fundamentals agree within 0.09% at tt and 0.11% at slow_cold, which is the floor of the bench. With the kit's mismatch library at slow_cold, two seeds gave a largest deviation of 2.01% and 1.80% (1.15% and 1.32% rms), runs ``slices/run_mm1`` and ``run_mm2``. A DC estimate of a slice alone at slow_cold sums to 0.76% rms (cascode Vth 0.47%, cascode length 0.49%, switch Vth 0.28%, switch length 0.21%, run ``vth/sens``), so about half the variance comes from the switching itself. At that spread the 3% row over six samples per corner is at risk. The bench takes 62 CPU seconds at tt.
