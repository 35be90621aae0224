# nipali

nipali is a 2.4 GHz Cartesian class-E RF DAC with 8x analog linear interpolation (ALI) on IHP SG13G2. It is the output stage of the Bluetooth transmitter of a wearable patch. It takes 2x5-bit sign-magnitude I/Q codes at fs = 150 or 300 MHz and drives 50 ohm through a lumped transformer. Fifteen thermometer units of eight slices each share one drain node. When a unit's enable changes, its ALI chain turns its eight slices on or off one per ALI step, so the envelope ramps across the sample instead of jumping. That keeps the sampling replicas low without a fast interpolation filter in the baseband. A real-number model of the array and its match, characterised from the drawn slices at each corner and mismatch draw, carries the replica spectrum, the AM-AM curve and the load search (doc/model.rst).

## Block diagram

```
 lo_i, lo_q (50 %) --> quadgen --> ck_i, ck_q   (25 % windows, chosen by the sign bits) ---+
 sclk, fsel -------->     |    --> cka_i, cka_q (ALI clocks, every carrier pulse at        |
 sign_i, sign_q ---->     |         300 MHz, every other one at 150 MHz)                   |
                          |    --> ckl_i, ckl_q (load clocks, one pulse per sample)        |
                          v                                                                v
 therm_i[u] --> ali_chain (I) --> taps i[7:0] --+                                 unit u (x15)
 therm_q[u] --> ali_chain (Q) --> taps q[7:0] --+--> slices: 8 x (modulator + pa_slice) --> drain
 vdd --> bias (rppd divider, shunt, cap_cmim) --> vcas -----------------^                     |
 vddpa --> match (transformer, Q = 10) <-------------------------------------------------------+--> rfout (50 ohm)
```

quadgen carries only 50 % phases through its buffers and its sign selection and forms each 25 % window in the NAND2 before a spine's last inverter. Stage 0 of each chain takes its unit's enable on the load clock, a few carrier cycles after sclk, and the sign flops take the signs one ALI step earlier. slices, one unit's eight modulator and switch slices, is drawn in Magic and extracted, and every bench simulates the extracted row.

## Results

Every figure below comes from `signoff run signoff/nipali.toml` in the clean-clone CI runs of this revision (commit 06080c3, and 81300af with the same design, see CPU). Its benches simulate the extracted row of slices, with quadgen, the chains and the bias from their schematics, so each figure is marked extracted. The drawn row alone comes from `signoff/slices.toml`. The typical corner is tt, 1.2 V core, 1.0 V PA supply and 27 C; slow_cold and slow_hot are ss at 1.08 V and 0.95 V, at -20 and 85 C; fast_cold is ff at 1.32 V and 1.05 V and -20 C. Where a row takes several values at a corner (mismatch samples or both speeds) the worst is given. A missed figure is marked, and its row stands in `signoff/pending` with its reason.

The stage gives +6 dBm or more at every corner. At the slow corners the windows are still 116 to 151 ps wide, with W3 the widest, so the I and Q windows overlap in the negative pass and the codes with 11 units in W3 come out stronger. That costs drain efficiency at slow_hot and the phasor error at both slow corners. At the slow corners the chain flops' outputs also rise over more than a cycle, so not every sub-switch turns on in its own cycle (doc/clocking.rst). The input path and its rows are not built yet.

The model holds the replicas at -75.6 dBc or below at every corner over four mismatch samples, against -65 dBc, and meets its agreement with the transistors within 1 dB except at slow_hot, where it reads 1.02 dB high. It turns the stack on at once, where the transistors' stack current rises over about a tenth of a cycle, and it turns (4, 11) 5 to 8 degrees further from (11, 4) than the transistors, so function_model_codes is missed (doc/model.rst).

| Row | Specification | tt | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| pout, peak output power (fundamental) | +6 dBm or more | +10.09 dBm | +8.44 dBm | +6.77 dBm | +11.21 dBm | pa_full |
| pout_stretch | +10 dBm or more | +10.09 dBm | missed | missed | +11.21 dBm | pa_full |
| drain_efficiency | 20 % or more | 26.0 % | 24.8 % | 17.7 % (missed) | 24.8 % | pa_full |
| drain_efficiency_fast_hot, project row, ff at 85 C, 1.32 V and 0.95 V | 20 % or more | | | | 23.4 % | pa_full |
| dc_power, full code, fs = 300 MHz | 80 mW or less, tt only | 129.3 mW (missed) | | | | pa_full |
| cascode_vds | 3.3 V or less | 1.69 V | 1.51 V | 1.40 V | 1.93 V | stress |
| switch_vds | 1.32 V or less | 0.65 V | 0.49 V | 0.56 V | 0.69 V | stress |
| slice_match, six mismatch samples | 3 % or less | 3.97 % (missed) | 6.14 % (missed) | 6.91 % (missed) | 2.76 % | slices |
| ali_steps_150 | 8 | 8 | 2 (missed) | 1 (missed) | 8 | ali_step |
| ali_steps_300 | 8 | 8 | 4 (missed) | 6 (missed) | 8 | ali_step |
| function_typical, phasor error | 10 % or less, tt only | 8.49 % | | | | function |
| function | 10 % or less | 8.49 % | 11.90 % (missed) | 12.92 % (missed) | 5.39 % | function |
| function_pair, project row | 25 to 55 degrees | 44.3 | 52.8 | 51.3 | 38.7 | function |
| top_pout, project row | +6 dBm or more, tt only | +10.05 dBm | | | | top |
| top_units_i, top_units_q, project rows | 15, tt only | 15 and 15 | | | | top |
| window_width, project row | 98 ps or more | 107.7 ps | 118.3 ps | 116.4 ps | 106.3 ps | windows |
| window_agreement, project row | 3 ps or less | 13.6 ps (missed) | 17.9 ps (missed) | 34.3 ps (missed) | 11.0 ps (missed) | windows |
| window_rail, project row | 95 % or more | 103.9 % | 98.7 % | 95.2 % | 103.9 % | windows |
| sign_edge, project row, both speeds | 2.5 cycles or more | 2.72 | 2.98 | 2.99 | 2.57 | ali_step |
| load_edge, project row, both speeds | 6 cycles or less | 5.03 | 5.32 | 5.34 | 4.86 | ali_step |
| tap_after_close, project row, both speeds | 15 ps or more | 2.7 ps (missed) | -107.5 ps (missed) | -145.6 ps (missed) | -0.5 ps (missed) | ali_step |
| tap_before_open, project row, both speeds | 15 ps or more | -21.3 ps (missed) | -140.5 ps (missed) | -102.3 ps (missed) | 17.6 ps | ali_step |
| slice_match_drawn, drawn row alone, no mismatch | 3 % or less | 0.06 % | | 0.20 % (slow_hot) | 0.05 % | slices (signoff/slices.toml) |
| model_agreement, model against transistors at full code | 1 dB or less | 0.57 dB | 0.56 dB | 1.02 dB (missed) | 0.37 dB | model |
| model_pout_typical, project row, on the model | +6 dBm or more, tt only | +10.66 dBm | | | | model |
| function_model_codes, project row, (4, 11) and (2, 1) against the model | 10 % or less | 19.5 % (missed) | 16.8 % (missed) | 9.3 % | 13.5 % (missed) | model |
| replicas, on the model, four mismatch samples | -65 dBc or less | -78.1 dBc | -76.1 dBc | -75.6 dBc | -78.8 dBc | replicas |
| replicas_stretch | -72 dBc or less | -78.1 dBc | -76.1 dBc | -75.6 dBc | -78.8 dBc | replicas |
| logic rows | | not built | | | | |

The model and replicas rows come from the real-number model, with every slice characterised on the extracted row at its corner and draw, so they are marked model. model_agreement compares it with the transistors of the same run, full code with positive signs.

The drawn row passes the kit's KLayout DRC with no error and matches its schematic in LVS (`signoff run signoff/slices.toml`, SIGNOFF PASS), and its planted drain-via fault is caught by LVS. With the sign slip of tests/faults/quadgen_sign_mux.patch the function bench at tt misses its row, as it must, and with the switch length slip of tests/faults/pa_slice_switch_length.patch (3 um in place of 0.3 um) the model gives -1.7 dBm at tt and misses model_pout_typical.

The bias cell's four new devices come ahead of the slices in every netlist, so they shifted the mismatch draw of every sample. With the plain divider the same samples read slice_match at 3.63, 6.56, 8.11 and 2.46 % and the replicas at -82.2, -74.3, -75.8 and -83.2 dBc. The previous bias cell with four unconnected devices in the same places reads slice_match at tt within 0.01 % of this revision (runs/output/bias/draws.txt), while the share of the lower `vcas` in the replica figures was not measured.

At every crossing of ff, tt and ss with the ends of both supplies and of the temperature range (`make efficiency`, runs/efficiency/table.md, extracted row), pa_full gives +6.77 dBm or more and 21.3 % drain efficiency or more, except ss at 1.08 V and 85 C, which reads 17.7 % and 17.3 % as slow_hot does. The cascode bias holds `vcas` down near 1.32 V, where a fast stack would otherwise draw charge that the load cannot use (doc/output_stage.rst).

At the crossed corners (`make crossings`, runs/crossings/README.md, run on the revision before the cascode bias's shunt) every block works and the array gives +6 dBm or more. ss with bcs passives behaves as slow_hot (+6.73 dBm, 17.7 %, six sub-switches in their own cycle), and ff at 1.08 V and 85 C, sf, fs and ff with wcs passives miss slice_match, window_agreement and the tap rows as tt does.

quadgen with its four spines draws 62.5 mW at tt (windows bench, its own supply), nearly all of it the charge of its loads (runs/output/power/quadgen_split.txt), so dc_power stays far from 80 mW.

The function bench measures each code over six carrier cycles from the sixth cycle of its second sample, after the last ALI step of a code that follows a zero sample (tests/test_function_deck.tcl checks the deck's windows against its code sequence). Measured from the third cycle, as before, the design of the previous revision read 5.63 % at tt; from the sixth it reads 7.20 % at tt and 6.44 % at slow_hot (function runs through `signoff sim`). The narrower windows of this revision raised the error at slow_hot to 13.12 % while they brought the output power there above +6 dBm (runs/clocking/window_sizing/README.txt).

## I/Q sense and ports

lo_q lags lo_i by a quarter period, and a positive Q code conducts in the window after the positive I one. A code (I, Q) therefore comes out as the phasor I - jQ against lo_i, that is I cos(wc t) + Q sin(wc t), and a baseband tone I + jQ = A exp(j 2 pi fBB t) lands at fc - fBB. This is the one definition of the I/Q sense in the project (`measure::ideal_phasor` and `measure::wanted_offset` in tcl/measure.tcl), and the function measurement and its tests are derived from it. A baseband that wants its tone at fc + fBB sends -Q.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | core, 1.08 to 1.32 V |
| vddpa | supply | PA, 0.95 to 1.05 V, through the match to the drain |
| vss | ground | |
| lo_i, lo_q | input | 50 % LO at 2.4 GHz, lo_q lags lo_i by 90 degrees. Take every code to zero at least two samples before the LO stops, and restart the LO before a code rises. A static LO leaves one window open, so a unit that is still enabled draws DC from vddpa. |
| sclk | input | sample clock, rising 25 degrees after a rising lo_i edge |
| fsel | input | 1 selects fs = 300 MHz (an ALI step every carrier cycle), 0 selects 150 MHz (every other cycle) |
| therm_i[14:0], therm_q[14:0] | input | unit enables from the input path's output flops, launched on sclk |
| sign_i, sign_q | input | sign bits, 1 is negative, launched with the enables; a sign changes only across a zero magnitude |
| rfout | output | into 50 ohm, in the I/Q sense above |

## Commands

Build the netlists and the extracted row, and run the main bench (pa_full) at the typical corner:

    make typical

Run the project's tests and the sign-off of every configuration in signoff/:

    make test

`make` netlists the xschem leaf cells into build/netlist/, draws slices in Magic, extracts it with `signoff extract` and merges its fingers into build/layout/slices.spice. `make typical` ends with status 0 once pa_full has simulated, and prints each row as met or missed. `signoff sim signoff/nipali.toml BENCH --corner CORNER` runs one bench at one corner while designing. `make plots` redraws doc/slices_layout.png from the GDS with KLayout. `make crossings` runs each block's shortest bench at the crossed corners and keeps the results in runs/crossings, and `make efficiency` runs pa_full at the 24 crossings of ff, tt and ss with each end of both supplies and of the temperature range and keeps them in runs/efficiency (both outside CI). `make amam` and `make replicas` redraw the model's AM-AM curve and replica spectrum at tt (doc/amam.csv, doc/amam.png, doc/spectrum.csv, doc/spectrum.png), and `make loadsearch` records the model's load search at tt and slow_hot (runs/model/loadsearch.csv); each keeps what signoff printed under runs/model and runs outside CI.

## CPU

CI ran on a clean clone of commit 81300af, the design and benches of this revision, with ../shared beside it and an empty HOME (`.ci/run`): 39.4 minutes of wall time on 8 cores and 236 CPU minutes in all (`/usr/bin/time` on `.ci/run`), against the 190 allowed, so cpu_budget stands in `signoff/pending`. It ended with nipali SIGNOFF OPEN, every failure on the pending list, and slices SIGNOFF PASS, and both planted faults of nipali were caught. The figures read from it (output power, drain efficiency, DC power, slice_match, function, model_agreement and replicas) equal those of the earlier clean-clone run of 06080c3, which took 251 CPU minutes. The revision before the cascode bias's shunt (96bd9dd), run the same way on the same day as 06080c3, took 256.5 CPU minutes and 43.8 minutes of wall time, where it had taken 180 CPU minutes on an earlier day, so the machine ran about 1.4 times slower than then. One run at a time on that day, function at fast_cold took 9.3 CPU minutes and ali_step at fast_cold and 150 MHz 7.9 (`/usr/bin/time` on `signoff sim`), against 6.6 and 5.3 on the earlier day (runs/cpu/README.md). The table gives each bench's runs in the CI run of 81300af, timed from each run folder's first to its last file, so with eight runs side by side these wall minutes stand above each run's CPU.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| pa_full | 5 | 25.1 | 6.5 (fast_cold) |
| stress | 4 | 18.0 | 5.6 (fast_cold) |
| slices | 24 | 27.1 | 1.3 |
| ali_step | 8 | 48.9 | 8.5 (fast_cold, 150 MHz) |
| function | 4 | 34.6 | 9.0 (fast_cold) |
| model | 4 | 22.8 | 6.2 (fast_cold) |
| replicas | 16 | 42.2 | 3.9 (slow_hot) |
| windows | 4 | 4.1 | 1.2 (fast_cold) |
| top | 1 | 4.6 | 4.6 |
| faults (sign slip at function_typical, switch length slip at model_pout_typical), with their builds | 2 | 6.8, side by side | |
| slices configuration (DRC, LVS, extraction, its row and its fault) | | about 2 | |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: quadgen (written by quadgen_gen.tcl) and its gate cells inv, nand2, nor2 and tinv, tspc_dff, ali_chain, modulator, pa_slice, bias |
| spice/ | slices, unit, the front end and nipali, and the lumped match |
| layout/ | the Magic script of slices, the finger merge of its extraction, its plot and a capacitance listing |
| benches/ | ngspice decks: pa_full, stress, slices, ali_step, function, windows, top, the bench stimulus, the slices' characterisation and the model's transistor run; the command benches model and replicas, and the curves of benches/curves.toml |
| model/ | the real-number model of the array and the match |
| tcl/ | the measurement procedures, the replica measurement, the post-processing that signoff runs after a deck and the model's characterisation and runs |
| tests/ | tests of the measurements, the replica measurement, the model, the bench stimulus and the finger merge, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the design of each part, the layout, the design review and the design failures |
| runs/ | decks and printed figures of the design runs that the documents cite, and the crossed corners |

## Tools

The build needs xschem, ngspice 45, Magic, KLayout, Verilator and Icarus Verilog, tclsh with tcllib, GNU make and patch, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The plots come from gnuplot (Debian's gnuplot-nox). Sign-off is the machine's `signoff` command, which judges every row of the specification from the benches here and also draws on it for the extraction of slices. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.
