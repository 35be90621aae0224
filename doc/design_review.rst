Design review
=============

The plan was reviewed before design work started, by readings that hunted for ordinary-operation faults, limit and mode-change faults and budget faults. A second reading of the plan later added the cases N1 to N3. Each row below gives the failing case, how bad it was, the fix taken into the design, and the bench or run that covers it. A bench named as planned belongs to a part that is not built yet, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Full code +15 reversed to -15 in one sample selects all four windows for one cycle, and the cascode sees 3.0 to 4.0 V after the next turn-off. Codes such as +2 to -1 reverse at nonzero magnitude too.
     - blocks cascode_vds
     - A sign never changes while both magnitudes are nonzero. The input path inserts one zero-magnitude sample with the old sign.
     - ``stress`` at every corner (cascode_vds, switch_vds) runs the reversal through that zero sample. Planned: a logic bench case for the inserted zero, and a recorded make target of the direct reversal, reported as outside the operating conditions.
   * - R2
     - The replica run starts the model from rest, so the first sample ramps from zero and reads about -58 dBc at k = 1 against -84 dBc for a settled ramp.
     - blocks replicas
     - One baseband period of lead-in, then the next period is recorded. The measurement refuses a record whose two periods disagree.
     - ``replicas`` at every corner over four samples runs one period of lead-in from rest and records the next two. ``replicas::spectrum`` refuses a record whose two periods differ by more than 1e-3 of its peak, and test spectrum-2.1 (a record started from rest) fails it.
   * - R3
     - At slow_cold a slice alone has only about 0.2 V of cascode overdrive, so a 25 um2 cascode gives 1.2 to 2 % rms per slice and many seed sets fail the 3 % row.
     - blocks slice_match
     - Divider ratio 0.97 or more, a cascode of about 30 um2, a switch of 0.3 um length or more with gm Rs near 0.9.
     - ``slices`` at every corner over six samples, printing each slice's deviation. The hv threshold at slow_cold was measured first (doc/output_stage.rst).
   * - R4
     - At slow_cold the resonated drain asks 85 to 140 mA of switch current at turn-off, more than the stage can pass, so it current-limits and a conductance-only model reads 3 to 7 dB high.
     - blocks pout, drain_efficiency and model_agreement at slow_cold
     - A current line in the budget (120 slice-alone currents cover 1.3 times the peak switch current), vcas close to vdd, and a model that limits each slice to its slice-alone current.
     - ``pa_full`` at every corner prints the stack's peak current, the cascode's Vds and its overdrive at turn-off. ``model`` at every corner (model_agreement) runs the model with each slice's limit from ``benches/slice_char.sp``, and tests model-1.1 to model-1.3 hold the limited array against the match's impedances.
   * - R5
     - Data launched on the 270 degree sample edge arrives within a few ps of a chain clock edge, so placement decides the capture cycle, and an ideal launch hides it.
     - blocks ali_steps on silicon
     - Output flops last in the input path, sclk at 25 degrees, the flow constrains the output-delay window, and the step benches launch through the kit's flop and buffer netlists.
     - ``ali_step`` at every corner and both speeds prints the data-to-clock times at stage 0 and at the sign flops (setup_i_ps, hold_i_ps, sign_setup_ps and the like) and the hand-off rows sign_edge and load_edge. Planned: the flow's output-delay check.
   * - R6
     - At (+-7, +-7) the four quadrants are one waveform shifted by a quarter period, so an exchanged I and Q path reads zero error.
     - voids function_typical and function
     - The four rotations of (11, 4), judged against one fitted complex gain.
     - ``function`` rows; the planted quadgen fault (``tests/faults/quadgen_sign_mux.patch``) fails function_typical.
   * - R7
     - At slow_hot a TSPC stage takes up to 145 ps, so a negative-I tap settles after W2 opens and clips the first W2 pulse.
     - costs margin
     - ck_i and ck_q pass a delay stage built like a TSPC stage, so the offset between windows and taps tracks the corner.
     - ``ali_step`` steps I and Q up and down in all four windows and prints the taps' margins against the windows of both signs at every corner and both speeds (rows tap_after_close and tap_before_open). The rows that are not met stand in ``signoff/pending``.
   * - R8
     - No planted circuit fault moved a model figure, and the CPU table was summed wrongly.
     - costs margin
     - A slice sizing slip run through the model must move the replica figure. The CPU cap is 200 minutes.
     - ``tests/faults/pa_slice_switch_length.patch``, the switch length entered as 3 µm in place of 0.3 µm in the schematic and the layout script, fails model_pout_typical, the model's power at tt (-1.7 dBm against +6 in the fault check of the sign-off run). It moves the model's power and not its replica figure, because the slip is in every slice alike. The README reports the CPU minutes of each bench.
   * - N1
     - With a dead divide-by-two at fs = 150 MHz every slice still turns on in a cycle of its own, so a count of distinct cycles passes while replica 1 rises to about -46 dBc. The bench stepped only I.
     - voids ali_steps_150
     - A slice counts only if it turns on exactly k (300 MHz) or 2k (150 MHz) carrier cycles after slice 0. Q steps in the same run and the lower count is reported.
     - ``ali_step`` through ``measure::steps_in_cycle``, whose tests include a dead divider.
   * - N2
     - The hand-off window from the input path is 179 to 492 ps after sclk, and flop and buffer take 200 to 455 ps. The late side leaves no room for the derate and the clock tree, and on the early side the Q chains can catch a new code a cycle early once LO buffer and driver delay is counted.
     - blocks ali_steps on silicon
     - Stage 0 of each chain takes its data on a load clock a few carrier cycles after sclk, and the sign flops one ALI step earlier, so the input path's outputs have until the sign edge (2.5 cycles or more after sclk) to settle.
     - ``ali_step`` at every corner and both speeds (sign_edge, load_edge, and the stage-0 and sign-flop setup and hold times it prints).
   * - N3
     - The function figure fits one complex gain to rotations of one code, so an array that saturates (4 units as strong as 11) still reads 0 %.
     - voids function
     - The function bench adds (4, 11). It stays out of the rotations' error figure, and the project's row function_pair holds the angle from the phasor of (11, 4) to that of (4, 11) at 25 degrees or more (50 for a linear array, 0 for a saturated one). Judging (4, 11) and a low code against the model's phasors waits for the model.
     - ``function`` at every corner (function_pair); measurement tests post-function-3.1 to 3.4 include a saturated array. The model comparison stands in ``signoff/pending``.

Second reading, after the first circuit
---------------------------------------

The plan was read again once the first circuit had run at every corner, and its benches and measurement procedures were read against the locked rows. Each case below was worked on the recorded runs or on made-up records with the project's own procedures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - The DC power split of the revised plan did not add up. The first circuit's own terms were about 98 mW at tt against 80 mW.
     - blocks dc_power
     - pa_full measures the split on a supply for each domain, and each saving is recorded as an attempt.
     - ``pa_full`` prints the power of vddpa, quadgen, the modulators, the chains and the bias for each sign. The attempts are kept in runs/output/power/attempts, and the row stands in ``signoff/pending`` with its best figure.
   * - R10
     - A 90 ps window and 10 ps of pair skew cost about 1.2 dB at slow_hot and about 7 % of phasor error.
     - blocks pout at slow_hot
     - The window at the modulator input is 98 ps or more at every corner, and the four agree within 3 ps.
     - ``windows`` at every corner (window_width, window_agreement, window_rail); the crossings run at sf and fs (runs/crossings).
   * - R11
     - Sign flops on the load edge flip the windows one window after tap 0 has risen, so the first window after a zero sample has the old polarity or a runt.
     - costs margin
     - The sign flops take the sign one ALI step before the load edge.
     - ``ali_step`` leaves a zero sample with the other sign and prints the polarity of its first window and the turn-on cycle of slice 0; sign_edge and load_edge at both speeds and every corner.
   * - R12
     - At fs = 150 MHz the chains are flushed only eight steps after the first load edge, so turn-ons timed from a fixed cycle could count slices 6 and 7 early.
     - voids ali_steps_150
     - Every turn-on is timed from its step's own load edge.
     - ``ali_step`` at both speeds and every corner (ali_steps_150, ali_steps_300).
   * - R13
     - ali_step spends its time in its unit instances and its tolerance, not in the drain, so the CPU plan did not close.
     - costs margin
     - At most 190 CPU minutes in all and 10 in one run, benches at the default tolerance.
     - The README gives the CPU minutes of each bench from the clean-clone run.
   * - M1
     - pa_full held both signs positive, so W2 and W3 never carried the array in pout, drain_efficiency or dc_power, and pout counted harmonics.
     - a row passes on a wrong circuit
     - pa_full runs full code with both signs through a zero sample, prints the lower power and efficiency and the higher DC power, and takes pout from the fundamental at the load.
     - ``pa_full`` at every corner; ``tests/test_pa_full.tcl`` (both sign orders, harmonics that must not count, a truncated record).
   * - M2
     - The slice deviation compared magnitudes only, so a slice 2.9 ps late and 2.5 % weak read 2.50 %.
     - a row passes on a wrong circuit
     - Each slice's complex fundamental is judged against the mean phasor.
     - ``slices`` at every corner; ``tests/test_slices.tcl`` reads that slice as 4.69 %.
   * - M3
     - With both taps set one gate pulse spanned W0 and W1, so an I NAND that released late was never seen.
     - a row passes on a wrong circuit
     - Each slice is switched on its I tap alone and then on its Q tap alone, and the worse of the two is reported.
     - ``slices`` at every corner, and the drawn row in ``signoff/slices.toml``.
   * - M4
     - function_pair had only a lower bound, so units dead in both paths read (11, 4) as (7, 0) and passed at 90 degrees.
     - a row passes on a wrong circuit
     - The row holds the angle between 25 and 55 degrees. A decode one low in both paths (56.6 degrees) is caught too.
     - ``function`` at every corner (function_pair).
   * - M5
     - The function measurement took I - jQ as ideal because the circuit gave it, so a spectrally inverted transmitter passed.
     - a row passes on a wrong circuit or fails a right one
     - The I/Q sense is written once, in the README and in ``measure::ideal_phasor`` and ``measure::wanted_offset``, and the function measurement and its test waveforms are derived from it.
     - tests sense-1.1, sense-1.2 (a baseband tone lands at the wanted offset and not at its image) and post-function-4.1 (a transmitter of the other sense fails). The replica measurement takes its wanted tone from ``measure::wanted_offset``, and test worst-3.1 (a swapped Q sign) fails it.
   * - M6
     - No bench instantiated the nipali subcircuit, so a wiring slip in it was seen by no row.
     - a row passes on a wrong circuit
     - A short bench of the whole top at full code.
     - ``top`` at tt (top_pout, top_units_i, top_units_q).

The smaller points of the bench reading were mended as follows. ``post::ali_step`` fails when SIGNOFF_FS_MHZ is missing (tests/test_ali_step.tcl). windows.sp clears each measure before its second sign pass. slices.sp runs 20 ps past its last segment, and the slice tests use the bench's own settle and unequal phases (tests/test_slices.tcl). post-function-3.4 now reaches the unknown-label branch, and post-function-3.5 the second-pair branch (tests/test_measure.tcl). ali_step steps I and Q in both directions across the four windows and counts a sub-switch only if it pulses again a cycle after it turned on. The slow start of vcas in pa_full is stated where its figures are reported (doc/output_stage.rst).

Third reading, after the corners and the drawn row
--------------------------------------------------

The design was read again once it had run at every corner on the extracted row. It gave +6 dBm or more everywhere, but drew 130 mW at tt, reached 17.7 % drain efficiency at slow_hot, stepped 1 and 6 sub-switches in their own cycle at the slow corners and spread its windows by 11 to 34 ps (sign-off run, README). The netlists, the documents and the kept runs were read against the kit's figures, and R19 to R23 came from a second pass by hand over the fixes of R14 to R18 before any of them was designed. None of these fixes is in the design yet, so each check is planned and names the part that will cover it. R23 is the exception, because its table exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - The drain sees about 40 ohm, the class-E load for about +11.6 dBm at 1.0 V (0.577 Vdd²/R), while +6 dBm at 0.95 V needs about 130 ohm. The array is asked for two to three times the current that the binding row needs, and tt gives +10.1 dBm from 40 mW of vddpa (sign-off run).
     - blocks dc_power
     - Aim the output at +7.5 to +9 dBm at tt and +6.5 dBm or more at slow_hot, with the drain resistance chosen by a load search on the model and confirmed by pa_full. R19 sets the point.
     - ``make loadsearch`` records the model's power, vddpa power and efficiency against the primary, the secondary and the stack width at tt and slow_hot (``runs/model/loadsearch.csv``). Planned: the chosen point, confirmed by ``pa_full`` at every corner.
   * - R15
     - 7.2 mm of hv cascode, current-limited at 6.2 to 7.3 µA per µm at the slow corners (``runs/output/vth/vth.txt``), puts 3.52 pF on the drain, twelve times the class-E shunt capacitance for 40 ohm (0.30 pF). The switch turns on with 1.88 V on the drain at tt (``final`` in ``runs/output/power/tune.txt``), and discharging that capacitance alone costs about 15 mW.
     - blocks drain_efficiency at slow_hot and dc_power
     - Halve the stack and its drivers with the current, and tune the primary so that the drain is at or below vddpa at turn-on. R19 keeps the stack's gate area instead of halving it.
     - Planned: ``pa_full`` at every corner, with the drain at turn-on read into doc/output_stage.rst.
   * - R16
     - quadgen draws 63.4 mW at tt against a floor near 20 mW. The stages ahead of the spines take 26.4 mW to drive 9.4 mW of spine load at a fanout near two, and the cka drivers take 14 mW to clock 210 flops that do not change state while a code is held (``runs/output/power/quadgen_split.txt``, design before the window sizing).
     - blocks dc_power
     - Run the window path at a fanout of three to four. Each chain gates its own cka while tap 0 equals tap 7, with a keeper in tspc_dff and a flush port for start-up (R22).
     - Planned: pa_full's power split with the gated chain clocks, the hold run of R21, and ``ali_step`` at every corner.
   * - R17
     - The true phase of each splitter passes two inverters and the complement one, and every closing edge rises at three stages, so at slow_hot W3 is 151 ps wide against 116 to 127 ps for the others. W2 and W3 overlap in the negative pass, which gives 17.7 % against 23.8 % in the positive one, and the codes with 11 units in W3 come out 8 % strong (13.1 % phasor error, sign-off run).
     - blocks drain_efficiency at slow_hot and function at the slow corners
     - Build the four window paths alike, each opening on one phase's rise and closing on another's fall through identical stages. A duty-cycle corrector with its own stability bench is the fallback.
     - Planned: the ``windows`` bench (window_width, window_agreement) and ``function`` at every corner.
   * - R18
     - A tspc_dff at slow_hot needs about 140 ps of clock-high to pass its state. In a short deck of four chain flops with tap loads (not kept), a chain clock peaking at 0.95 V with an 80 ps flat top left stage 1 at 0.53 V a cycle later, and stage 2 never switched. In ali_step cka_i peaks at 0.92 to 1.03 V and taps take 0.4 to 3.3 ns from 10 to 90 % (runs/clocking/tap_timing/README.txt). A qb node half discharged and held through the disabled cycle fits the 1 step counted at 150 MHz against 6 at 300 MHz.
     - blocks ali_steps_150 and ali_steps_300 at the slow corners, and adds to slice_match there
     - Every chain clock pin sees a 50 % phase that reaches 95 % of vdd and stays above it for 150 ps or more at every corner.
     - Planned: ``ali_step`` at every corner and both speeds with full-swing chain clocks, and its tap rows.
   * - R19
     - With the stack halved as in R15 the stage loses power at slow_hot. It is current-limited there (the drain never falls below 0.34 V, ``final`` in ``runs/output/power/tune.txt``), so its power scales as I²R from +6.75 dBm at 40 ohm. Half the current at 70 to 100 ohm gives +3 to +5 dBm, and at 100 ohm the swing already reaches 0.88 V of the 0.95 V supply.
     - blocks pout at slow_hot
     - Keep about the stack's gate area and raise the drain resistance to the edge of voltage limiting at slow_hot, near 50 to 60 ohm (about +7.7 dBm there and +9 dBm at tt). The model's load search picks the point and pa_full confirms it.
     - ``make loadsearch`` records the model's power, vddpa power and efficiency against the primary, the secondary and the stack width at tt and slow_hot (``runs/model/loadsearch.csv``). Planned: the chosen point, confirmed by ``pa_full`` at every corner.
   * - R20
     - By the matching budget the cascode and the switch each carry 1.5 to 2 % of slice spread at slow_hot. Half the width at the same length multiplies each by 1.41, to 3.0 to 4.0 % together before the modulator adds any. With the area kept, the power budget of 60 mW recomputes by hand to 72 to 83 mW (modulators 20 to 26, vddpa 27 to 32, chain clocks about 5).
     - blocks slice_match or dc_power
     - Size the stack for matching first, recompute the DC power budget from those sizes to 70 mW with 10 mW below the limit, and call the row at risk.
     - Planned: ``slices`` at every corner over six samples, and pa_full's power split at tt.
   * - R21
     - The hold run planned for the gated chains, 100 cycles at ff, 1.32 V and 85 C, cannot see a missing keeper. The off pull-up moves a floating 20 fF node by 2 to 20 mV in 41.7 ns and needs 1 to 12 µs to flip it, while a code can be held for milliseconds.
     - voids the hold check
     - Operating points at ff, 1.32 V and 85 C with the clock held low, from nodesets q = 1 and q = 0, must both return their state at the rails.
     - Planned: that operating-point hold run at ff, 1.32 V and 85 C.
   * - R22
     - The flush of R16 reached no chain gate, because ali_chain and unit had no such port. A chain that starts at 0,1,1,0,0,0,0,0 has tap 0 equal to tap 7, so its clock stays gated and slices 1 and 2 stay on at code zero. About half of the random power-up states are of that kind.
     - voids the power-up rule
     - Run flush to every ali_chain through unit and OR it with the tap comparison ahead of the gate latch.
     - Planned: ``ali_step`` started from a 0,1,1,0,0,0,0,0 chain.
   * - R23
     - The CPU targets added to 192 minutes before windows, top and the faults, which take about 26 more. ali_step's longest run is 1.5 times its mean (README, CPU), so a 7-minute mean breaks the 10-minute rule for one run.
     - costs margin
     - A CPU table of every run and fault, with each run's target set by its longest corner, 182 minutes in all.
     - The README's CPU table from the clean-clone run. Its two runs above 10 minutes stand in ``signoff/pending`` as cpu_budget.
   * - R24
     - At ff, 1.32 V, 85 C and 0.95 V the stack draws charge that the load cannot use, so drain efficiency is 17.3 %.
     - blocks drain_efficiency
     - An hv shunt on a vdd tap holds ``vcas`` down near 1.32 V.
     - drain_efficiency_fast_hot, and ``make efficiency``.

Two smaller points came with this reading. Halving the cascode raises its share of the slice spread by about 1.4, so its length is to be chosen with the spread measured by device group at slow_hot (``runs/output/match/group.tcl``). The power split of quadgen now comes from ``runs/output/power/split.tcl``, which adds the ammeters to the generated netlist in place of a hand-edited copy. A switch between fs = 150 and 300 MHz, a code that changes every sample and a sign change through a zero sample with gated chains were worked by hand and showed no fault.
