# nipali

nipali is a 2.4 GHz Cartesian class-E RF DAC with 8x analog linear interpolation (ALI) on IHP SG13G2. It is the output stage of the Bluetooth transmitter of a wearable patch. It takes 2x5-bit sign-magnitude I/Q codes at fs = 150 or 300 MHz and drives 50 ohm through a lumped transformer. Fifteen thermometer units of eight slices each share one drain node. When a unit's enable changes, its ALI chain turns its eight slices on or off one per ALI step, so the envelope ramps across the sample instead of jumping. That keeps the sampling replicas low without a fast interpolation filter in the baseband.

## Block diagram

```
 lo_i, lo_q (50 %) --> quadgen --> ck_i, ck_q   (25 % windows, chosen by the sign bits) ---+
 sclk, fsel -------->     |    --> cka_i, cka_q (ALI clocks, every carrier pulse at        |
 sign_i, sign_q ---->     |         300 MHz, every other one at 150 MHz)                   |
                          |    --> ckl_i, ckl_q (load clocks, one pulse per sample)        |
                          v                                                                v
 therm_i[u] --> ali_chain (I) --> taps i[7:0] --+                                 unit u (x15)
 therm_q[u] --> ali_chain (Q) --> taps q[7:0] --+--> slices: 8 x (modulator + pa_slice) --> drain
 vdd --> bias (rppd divider, cap_cmim) --> vcas ------------------------^                     |
 vddpa --> match (transformer, Q = 10) <-------------------------------------------------------+--> rfout (50 ohm)
```

quadgen carries only 50 % phases through its buffers and its sign selection and forms each 25 % window in the NAND2 before a spine's last inverter. Stage 0 of each chain takes its unit's enable on the load clock, a few carrier cycles after sclk, and the sign flops take the signs one ALI step earlier. slices, one unit's eight modulator and switch slices, is drawn in Magic and extracted, and every bench simulates the extracted row.

## Results

Every figure below is an extracted figure: it comes from `signoff run signoff/nipali.toml` on this revision, whose benches simulate the extracted row of slices with quadgen, the chains and the bias from their schematics. The drawn row alone comes from `signoff/slices.toml`. In that run pa_full at tt and fast_cold stopped on a probe of the extracted row's switch-cascode node, which has since been mended in the deck, so its figures there were read from the run's own records with `tclsh tcl/post.tcl pa_full`. The typical corner is tt, 1.2 V core, 1.0 V PA supply and 27 C; slow_cold and slow_hot are ss at 1.08 V and 0.95 V, at -20 and 85 C; fast_cold is ff at 1.32 V and 1.05 V and -20 C. A missed figure is marked, and its row stands in `signoff/pending` with its reason.

At slow_cold and slow_hot the windows at quadgen's spines are only 24 to 51 ps wide and reach half the supply, so the array does not conduct there and every row that needs the windows is missed at those corners (see doc/clocking.rst). The model, the input path and their rows are not built yet.

| Row | Specification | tt | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| pout, peak output power (fundamental) | +6 dBm or more | +10.35 dBm | -88.9 dBm (missed) | -90.4 dBm (missed) | +11.59 dBm | pa_full |
| pout_stretch | +10 dBm or more | +10.35 dBm | missed | missed | +11.59 dBm | pa_full |
| drain_efficiency | 20 % or more | 29.7 % | 0.08 % (missed) | 0.0 % (missed) | 25.5 % | pa_full |
| dc_power, full code, fs = 300 MHz | 80 mW or less, tt only | 110.7 mW (missed) | | | | pa_full |
| cascode_vds | 3.3 V or less | 1.55 V | 0.33 V | 0.31 V | 1.79 V | stress |
| switch_vds | 1.32 V or less | 0.64 V | 0.62 V | 0.64 V | 0.71 V | stress |
| slice_match, six mismatch samples | 3 % or less | 4.24 % (missed) | 53.7 % (missed) | 74.9 % (missed) | 3.15 % (missed) | slices |
| ali_steps_150 | 8 | 8 | 0 (missed) | 0 (missed) | 8 | ali_step |
| ali_steps_300 | 8 | 8 | 0 (missed) | 0 (missed) | 8 | ali_step |
| function_typical, phasor error | 10 % or less, tt only | 1.87 % | | | | function |
| function | 10 % or less | 1.87 % | 100.0 % (missed) | 100.0 % (missed) | 1.07 % | function |
| function_pair, project row | 25 to 55 degrees | 37.4 | 0.04 (missed) | 0.05 (missed) | 35.1 | function |
| top_pout, project row | +6 dBm or more, tt only | +10.27 dBm | | | | top |
| top_units_i, top_units_q, project rows | 15, tt only | 15 and 15 | | | | top |
| window_width, project row | 98 ps or more | 101.2 ps | 26.1 ps (missed) | 23.9 ps (missed) | 103.4 ps | windows |
| window_agreement, project row | 3 ps or less | 6.6 ps (missed) | 24.6 ps (missed) | 12.0 ps (missed) | 7.1 ps (missed) | windows |
| window_rail, project row | 95 % or more | 99.1 % | 53.0 % (missed) | 52.6 % (missed) | 102.9 % | windows |
| sign_edge, project row, both speeds | 2.5 cycles or more | 2.63 | no figure (missed) | no figure (missed) | 2.51 | ali_step |
| load_edge, project row, both speeds | 6 cycles or less | 5.10 | no figure (missed) | no figure (missed) | 4.91 | ali_step |
| tap_after_close, project row, both speeds | 15 ps or more | 21.5 ps | no figure (missed) | no figure (missed) | 9.1 ps (missed) | ali_step |
| tap_before_open, project row, both speeds | 15 ps or more | -14.6 ps (missed) | no figure (missed) | no figure (missed) | 18.8 ps | ali_step |
| slice_match_drawn, drawn row alone, no mismatch | 3 % or less | 0.09 % | | 1.00 % (slow_hot) | 0.06 % | slices (signoff/slices.toml) |
| model_agreement, replicas, logic rows | | not built | | | | |

The drawn row passes the kit's KLayout DRC with no error and matches its schematic in LVS (`signoff run signoff/slices.toml`, SIGNOFF PASS). Its figures in the last row come from the layout before the fingers of its extraction were merged (runs/layout/spec.txt).

quadgen with its four spines draws 46.5 mW at tt (windows bench, its own supply), against about 19 mW that the DC power row leaves it, so dc_power stays open until quadgen is redrawn for power.

## I/Q sense and ports

lo_q lags lo_i by a quarter period, and a positive Q code conducts in the window after the positive I one. A code (I, Q) therefore comes out as the phasor I - jQ against lo_i, that is I cos(wc t) + Q sin(wc t), and a baseband tone I + jQ = A exp(j 2 pi fBB t) lands at fc - fBB. This is the one definition of the I/Q sense in the project (`measure::ideal_phasor` and `measure::wanted_offset` in tcl/measure.tcl), and the function measurement and its tests are derived from it. A baseband that wants its tone at fc + fBB sends -Q.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | core, 1.08 to 1.32 V |
| vddpa | supply | PA, 0.95 to 1.05 V, through the match to the drain |
| vss | ground | |
| lo_i, lo_q | input | 50 % LO at 2.4 GHz, lo_q lags lo_i by 90 degrees |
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

`make` netlists the xschem leaf cells into build/netlist/, draws slices in Magic, extracts it with `signoff extract` and merges its fingers into build/layout/slices.spice. `make typical` ends with status 0 once pa_full has simulated, and prints each row as met or missed. `signoff sim signoff/nipali.toml BENCH --corner CORNER` runs one bench at one corner while designing. `make plots` redraws doc/slices_layout.png from the GDS with KLayout. `make crossings` runs each block's shortest bench at the crossed corners and keeps the results in runs/crossings (outside CI).

## CPU

The sign-off run of this revision shared the machine with the crossed-corner runs, about twelve ngspice runs on eight cores, so the figures below are the wall minutes of its runs (from each run folder's first and last file), which overstate their CPU time. The earlier run records give the CPU time of single runs on a less loaded machine: ali_step 7.9 minutes at fs = 300 MHz and 12.7 at 150 MHz, function 13.6 to 14.5, pa_full and stress 6 to 7, top 8.8, windows about 1 and slices about 1 (schematic) to 2.3 (extracted row).

| Bench | Runs | Wall minutes, all runs | Longest run |
|---|---|---|---|
| pa_full | 4 | 41.3 | 10.9 |
| stress | 4 | 37.8 | 9.8 |
| slices | 24 | 37.6 | 1.9 |
| ali_step | 8 | 140.2 | 29.7 |
| function | 4 | 90.5 | 27.3 |
| windows | 4 | 5.5 | 1.6 |
| top | 1 | 12.5 | 12.5 |

With the planted quadgen fault (one more function run at tt) and the drawn row's configuration (about 5 CPU minutes with DRC, LVS and its fault), the whole comes to about 230 CPU minutes, over the 190 that a 2-core machine allows, and ali_step at fs = 150 MHz and function each take more than the 10 minutes allowed for one run. This stands in `signoff/pending` as cpu_budget.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: quadgen (written by quadgen_gen.tcl) and its gate cells inv, nand2, nor2 and tinv, tspc_dff, ali_chain, modulator, pa_slice, bias |
| spice/ | slices, unit, the front end and nipali, and the lumped match |
| layout/ | the Magic script of slices, the finger merge of its extraction, its plot and a capacitance listing |
| benches/ | ngspice decks: pa_full, stress, slices, ali_step, function, windows, top, and the bench stimulus |
| tcl/ | the measurement procedures and the post-processing that signoff runs after a deck |
| tests/ | tests of the measurements and the finger merge, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the design of each part, the layout, the design review and the design failures |
| runs/ | decks and printed figures of the design runs that the documents cite, and the crossed corners |

## Tools

The build needs xschem, ngspice 45, Magic, KLayout, tclsh with tcllib, GNU make and patch, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Sign-off is the machine's `signoff` command, which judges every row of the specification from the benches here and also draws on it for the extraction of slices. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.
