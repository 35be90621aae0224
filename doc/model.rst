Real-number model
=================

The model (``model/nipali_model.sv``) is the array of 120 slices on one drain, driving the lumped match into 50 ohm, written as real-number SystemVerilog and integrated in time at a fixed step. It runs the records that are too long for ngspice: the replica spectrum of a baseband tone, the AM-AM curve and the load search. Verilator builds it for the benches (``make model``), and the tests run the same source in Icarus and compare the two records.

Equations
---------

Each slice conducts while its gate is high, as an on-conductance in series with a current limit:

.. math::

   i_s = c_s(t) \min(G_s v_d,\; I_s)

where :math:`G_s` and :math:`I_s` are the slice's own, from the characterisation below, and :math:`c_s(t)` is its gate's share of the swing. The gate of a window is a trapezoid whose 50 % points are the window's edges at the switch gate, with the rise and fall times of the gate from 0 to 100 % of its own swing. A slice whose I and Q taps are both set takes the larger of its two windows, as the NAND-NAND-NAND does.

The match is the netlist of ``spice/match.spice``: primary :math:`L_1` from vddpa to the drain and secondary :math:`L_2` into the load, coupled by :math:`M = k\sqrt{L_1 L_2}`, each with its series loss :math:`R = \omega L / Q` for Q = 10, and the shunt capacitor :math:`C_o` across the 50 ohm load:

.. math::

   L_1 \dot i_1 + M \dot i_2 &= V_{PA} - v_d - R_1 i_1 \\
   M \dot i_1 + L_2 \dot i_2 &= -v_o - R_2 i_2 \\
   C_o \dot v_o &= i_2 - v_o / R_L \\
   C_d(v_d, n) \dot v_d &= i_1 - \textstyle\sum_s i_s

The drain capacitance :math:`C_d` is a table against the drain voltage, the fifteen rows with every slice off plus the 150 fF bus wire of ``front``, and each conducting slice adds its own table (negative, about -50 fF per slice below 0.3 V), because its switch holds the switch-cascode node, which then no longer follows the drain. Below about 0.4 V the cascodes' channels are on and their gates and the switch-cascode nodes load the drain, so the table rises from about 4 pF at 1 V to about 20 pF at 0 V.

The state is integrated with the second-order backward difference formula at 128 steps per carrier cycle (3.26 ps). Only the drain row of the system changes with the switch and with the drain capacitance, so each step is one rank-one update of a fixed inverse. The switch is solved as ohmic first, and where that would exceed its limit it carries the limit. A trapezoidal rule would ring on the switch's 10 ps time constant, and backward Euler would damp the tank to an effective Q near 10.

Timing
------

Windows W0 to W3 are given in carrier cycles from the start of a cycle, so W0 opens at 0. The model and load-search benches take them from ``benches/model_full.sp``, the circuit on transistors at full code: the window inputs' 50 % crossings at cki and ckq, and the gate of slice 0, whose pulse runs from the opening of W0 to the closing of W1. That gives the modulator's delay for a rising and for a falling gate, and each window at the gate is its input window with those two delays on its edges. At slow_hot the gate pulse is 277 ps against 220 ps at the modulator inputs, because the modulator releases the gate late. A path's sign picks W0 or W2 for I and W1 or W3 for Q. The taps follow the circuit: tap 0 of a unit turns at the load edge, ``load_cycle`` carrier cycles into its sample, and tap k one ALI step later (every cycle at 300 MHz, every other one at 150 MHz). I taps change at 0.375 of the cycle, inside W1 or W3, and Q taps at 0.625, inside W2 or W0. The signs change one step ahead of the load edge. Unit u conducts for u below the code's magnitude.

Characterisation
----------------

``benches/slice_char.sp`` runs on the netlist that signoff simulates, so the slices are the extracted row, at the bench's corner and mismatch draw. It holds fifteen rows as separate instances with the real bias cell, each row's drain through its own ammeter, so every one of the 120 slices has its own draw. Each slice is switched alone on its I tap with its window held open:

- :math:`G_s` is its current at 0.1 V on the drain divided by 0.1 V, where the switch turns on in a class-E cycle;
- :math:`I_s` is its current at vddpa on the drain, where the cascode limits it;
- the drain capacitance of each row comes from an AC analysis at 2.4 GHz at eleven drain voltages from 0 to 3 V, with every slice off and with slice 0 on;
- the match's shunt capacitor at the corner comes from the same AC analysis.

At tt a slice carries 0.78 mA at its limit and 2.96 mS, and at slow_hot 0.38 mA and 1.76 mS (model bench runs of this revision). The characterisation takes about 25 s of CPU, or about 45 s with the mismatch libraries.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Bench
     - What runs
     - Figures
   * - model
     - the characterisation, then ``benches/model_full.sp`` (quadgen, bias, the chains and the extracted row at m = 15 held at full code with positive signs, fs = 300 MHz, on transistors), then the model at full code with the windows and gate edges measured in that run
     - transistor_pout_dbm, model_pout_dbm, pout_error_db (model_agreement), model_pout_dbm again for model_pout_typical at tt, the model's and the transistors' vddpa power, window and gate timing
   * - replicas
     - the characterisation with the corner's mismatch draw, then the model with the full-scale complex tone at fBB = 1.171875 MHz and fs = 150 MHz: one baseband period of lead-in from rest and two periods recorded
     - worst_spur_dbc (replicas, replicas_stretch), with its order k, side and offset

The windows of the replicas bench are the ideal 25 % windows with 0.05-cycle edges, since it runs no quadgen. Replicas come from the stepping and the slice weights, and a window common to every slice scales them all alike.

The replica measurement (``tcl/replicas.tcl``) takes the record's two periods, refuses a record whose periods differ by more than 1e-3 of its peak (a record started from rest), takes a radix-2 FFT of the second period, and returns the worst bin within 3 fBB of fc ± k fs for k = 1 to 7 in dBc of the wanted tone. The wanted tone is where ``measure::wanted_offset`` puts it, fc - fBB for the project's I/Q sense, and a larger tone on the other side fails the measurement. A record made at fs/2 shows its ALI staircase image at k = 4, about -54 dBc for an ideal ramp, where a record at fs has about -96 dBc.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - transistors, full code, positive signs
     - +10.09 dBm
     - +8.57 dBm
     - +7.37 dBm
     - +11.21 dBm
   * - model
     - +10.66 dBm
     - +9.13 dBm
     - +8.40 dBm
     - +11.58 dBm
   * - pout_error_db (model_agreement, 1 dB or less)
     - 0.57
     - 0.56
     - 1.02 (missed)
     - 0.37
   * - vddpa power, model against transistors
     - 46.5 / 38.7 mW
     - 33.6 / 26.1 mW
     - 28.4 / 22.8 mW
     - 61.9 / 51.5 mW
   * - (4, 11) against (11, 4), angle, model against transistors
     - -51.9 / -44.1 deg
     - -57.9 / -53.0 deg
     - -56.7 / -51.7 deg
     - -46.4 / -38.7 deg
   * - (2, 1) against (11, 4), magnitude, model against transistors
     - 0.254 / 0.261
     - 0.175 / 0.198
     - 0.177 / 0.191
     - 0.363 / 0.352
   * - code_error_pct (function_model_codes, 10 % or less)
     - 19.5 (missed)
     - 16.8 (missed)
     - 9.3
     - 13.5 (missed)

These come from the model bench at each corner on the extracted row, in the sign-off run of the clean-clone CI run of this revision. The model reads high on power and on vddpa power, so its drain efficiency is optimistic and its load search must be confirmed on pa_full. Its phases against the code differ from the transistors' by 5 to 8 degrees for (4, 11), about what a decode slip of one unit in both paths moves it (6.6 degrees), and by up to 11 degrees for (2, 1), whose magnitude such a slip would halve. The attempts on model_agreement are in ``runs/model/attempts.txt``. Tables of the switch's conductance and limit against its gate level, from the same characterisation with the modulators' supply lowered, brought the vddpa power within 4 to 11 % but put the power 0.4 to 1.1 dB high (variant ``as_run`` in ``runs/model/variants.txt``, from the model of commit 0d5d11b).

The drain and the primary current over one cycle at slow_hot show where the model departs (``runs/model/turn_on.txt``). At turn-on the gate reaches 87 % of its swing within 0.12 cycle, yet the transistors' drain falls from 1.70 V only to 1.46 V by then, and the stack carries about 14 mA (the primary current less 4 pF times the drain's slope), against the 45 mA of the array's limit that the model draws at once. The model's drain is at 0.81 V by then. The likely cause is the switch-cascode node of each slice, about 0.5 V below vcas when the switch turns on, which the switch must empty before the cascode conducts fully. The model has no such node, so it turns on against a drain that it pulls down faster, and its drain peaks about a tenth of a cycle early. A node of that kind between a cascode and a switch, each from its own characterisation, is the next step for the model.

The replica figures are in the README's table of results, from ``signoff run``.

Curves
------

``make amam`` writes ``doc/amam.csv`` and ``doc/amam.png``: amplitude and phase of the output at held codes along I, along Q and on the diagonal, at both sample rates, from the nominal characterisation at tt with the circuit's windows. The output compresses above about six units, and on the diagonal its phase turns by 28 degrees from code 1 to code 9 and back by 3 degrees to code 15. Both rates give the same held codes. ``make replicas`` writes ``doc/spectrum.csv`` and ``doc/spectrum.png``: the spectrum of the full-scale tone at 150 and 300 MHz, as the largest bin of each 9.4 MHz. ``make loadsearch`` writes ``runs/model/loadsearch.csv``: output power, vddpa power and drain efficiency against the primary, the secondary and a stack width scale at tt and slow_hot, with the circuit's windows at the present point, and the drain impedance that each match presents with the array's capacitance at vddpa. At the present point (0.9 nH, 1.35 nH, the stack as drawn) the drain sees 39.6 ohm at tt, and the model gives +10.60 dBm and 24.3 % against +10.10 dBm and 26.1 % from the transistors of the same run, and +7.38 dBm and 20.3 % against +7.36 dBm and 23.8 % at slow_hot (``runs/model/loadsearch.txt``). pa_full, which takes the lower of both signs, gave 25.6 % at tt and 17.7 % at slow_hot in the sign-off run of that revision. The curves and the load search were made on commit 96bd9dd, before the cascode bias got its shunt, and were not redrawn. At tt and 1.2 V ``vcas`` sits 9 mV below the plain divider's, and at slow_hot 2 mV above it (``runs/output/bias/bias.txt``). The printed lines of each are kept beside it in ``runs/model``.
