# Run records

These are the decks and printed figures of the design runs that the documents and `signoff/pending` cite. Each experiment keeps one deck, with its variants as parameters, and one file of the lines its runs printed. Waveforms and generated netlists are not kept.

Most decks hold no corner and run from the project root after `make all`:

    tclsh runs/run.tcl DECK [-variant NAME] CORNER ... [PARAM=VALUE ...]

The four decks that name their own corner (clocking/tb_tt_f1.sp, dff_tb.sp and hold_ff_hot.sp, and output/sizing/zdrain_final.sp) run with `ngspice -b` from the project root instead. tb_tt_f1 and dff_tb were made on earlier netlists of quadgen and tspc_dff, and tb_tt_f1 no longer fits the ports of quadgen.

run.tcl puts `runs/header_CORNER.sp` (the kit's corner libraries, the temperature and the supplies) after the title line and the overrides ahead of the `.control` block, runs ngspice in `build/runs/`, and keeps the printed lines in `NAME.txt` beside the deck. Each run is a block headed `* VARIANT CORNER, overrides`, and each of its lines begins with `VARIANT CORNER:`, so a rerun replaces its own block. The older runs were merged into this form with their lines as printed, and a printout names the commit of its netlists where they differ from the present ones. The decks that signoff wrote (`pa_full.sp`, `stress.sp` and `a4.sp` under `runs/output/power/attempts`) include the `cells.spice` of that commit, which is not kept, so they cannot be rerun as they stand.

| Record | Experiment | Cited by |
|---|---|---|
| clocking/tb_tt_f1 | quadgen testbench of the first gate-level cut, tt, fsel = 1 | doc/failures.rst |
| clocking/dff_tb.sp | tspc_dff clock-to-q (its printed lines were not kept) | doc/failures.rst |
| clocking/ali_step_tt_300.txt | ali_step at tt and 300 MHz with the chain clocks on k90 and k180 | doc/failures.rst |
| clocking/hold_ff_hot | stage 0 and a sign flop holding q = 1 for 16 cycles at ff, 1.32 V, 85 C (own header) | doc/clocking.rst, doc/failures.rst, crossings/README.md |
| clocking/window_sizing/README.txt | quadgen window sizing, three rounds, windows bench | README.md, doc/clocking.rst, doc/failures.rst, signoff/pending |
| clocking/tap_timing/README.txt | chain clock timing against the windows, ali_step | doc/clocking.rst, doc/failures.rst, signoff/pending |
| clocking/strobe_timing/README.txt | strobe flops and enable latches at the slow corners | doc/failures.rst |
| output/bias | ``vcas`` and the bias cell's supply current at ss, tt and ff, at 1.08, 1.2 and 1.32 V and -20, 27 and 85 C | doc/output_stage.rst |
| output/bias/draws.txt | slices at tt on the previous bias cell, on the same with four unconnected devices, and on the present cell: each sample's mismatch draw follows the netlist's device order | doc/failures.rst, signoff/pending |
| output/efficiency/rerun | pa_full run folders of signoff rerun with the bias divider fed from its own source, at ff and 1.32 V and at tt | doc/failures.rst |
| efficiency/ | pa_full at every crossing of the supplies and the temperature range on ff, tt and ss, `make efficiency`; before.txt and before.md with the previous bias cell | doc/failures.rst, doc/output_stage.rst, README.md |
| output/vth | hv threshold and slice-alone current | doc/output_stage.rst, doc/failures.rst, doc/design_review.rst |
| output/sizing/full | first output stage sizing bench, fifteen units at full code | doc/failures.rst |
| output/sizing/zdrain_final.sp | drain impedance with the array off (its printed lines were not kept) | doc/output_stage.rst |
| output/power/tune | tuning bench of the modulator, slice and match sizes | doc/output_stage.rst, doc/design_review.rst |
| output/power/attempts/pa_full | pa_full on the first gate-level quadgen: the first sizes and the DC power attempts a1 to a3 | doc/output_stage.rst, doc/failures.rst, signoff/pending |
| output/power/attempts/stress | stress on the same design, with the 1.55 and 1.2 nH secondaries | doc/output_stage.rst |
| output/power/attempts/a4 | attempt 4, the 1.35 nH secondary: pa_full at four corners, the match variants and the other benches | doc/output_stage.rst, doc/failures.rst, signoff/pending |
| output/power/split.tcl, quadgen_split.txt, modulator_split.txt | supply power of quadgen and of the modulators by gate group | README.md, doc/clocking.rst, doc/output_stage.rst, doc/design_review.rst, signoff/pending |
| output/match/group.tcl, study.txt | slice deviation with mismatch on one device group at a time | doc/output_stage.rst, doc/failures.rst, doc/design_review.rst |
| output/match/attempts.txt | the three attempts on slice_match, with every line their runs printed | doc/output_stage.rst, doc/failures.rst, signoff/pending |
| output/match/gate_pulse | gate pulse of one slice on a single window, before and after the resizing | doc/output_stage.rst, doc/failures.rst |
| output/match/slices_drawn.txt | slices bench on the drawn row, six samples at each corner | doc/output_stage.rst, doc/failures.rst |
| layout/ | DRC and LVS iterations, net capacitance and the drawn row's runs | doc/layout.rst, doc/failures.rst |
| crossings/ | crossed corners, `make crossings` | README.md, doc/design_review.rst |
| model/variants, attempts.txt | the model against the transistors of the model bench at four corners: the attempts on model_agreement and variants of its drain and gate | doc/model.rst, doc/failures.rst, signoff/pending |
| model/codes | full code, (11, 4), (4, 11) and (2, 1) with directly driven taps: how fast each code settles | benches/model_full.sp |
| model/turn_on | drain and primary current over one cycle at slow_hot, transistors against the model | doc/model.rst |
| model/amam.txt, spectrum.txt, loadsearch | printed lines of `make amam` and `make replicas`, and the load search with its CSV | doc/model.rst, doc/design_review.rst |
| cpu/ | CPU of each bench at tt, its own README | README.md, doc/output_stage.rst |

## Tuning and mismatch scripts

tune.sp is fifteen units at full code as one modulator and one slice at m = 120, with the sizes and the match as parameters. Its windows come from a bench buffer on its own supply (pclk_mw), and wadd widens the source pulse so that the window at the modulator input (ckw) can be set near 98 ps at the slow corners. pout_dbm is the fundamental at the load and ptot_dbm the total power.

`tclsh runs/output/match/group.tcl group GROUP SEED CORNER [NETLIST]` copies the extracted row (or the named netlist) with mm_ok = 0 on every device outside the chosen group, builds the mismatch header from `runs/header_CORNER.sp`, runs benches/slices.sp with a fixed seed and post::slices, and keeps its work under build/match. `study`, `variant`, `pulse` and `power` run the groups over seeds, a resized copy of the row, `gate_pulse.sp` and `full_code.sp` (fifteen rows at full code with bench windows).

## Power split

`tclsh runs/output/power/split.tcl quadgen|modulator [CORNER]` copies `build/netlist/quadgen.spice` with a 0 V source in the vdd and in the vss pin of every gate, or `build/layout/slices.spice` with one source for each group of modulator devices, into `build/split/`. It then writes the windows bench (quadgen) or the pa_full bench (modulators) around the copy at the corner, runs ngspice and prints the table by group. A gate that falls in no group, a missing netlist or a failed measurement stops it with an error.

The kept tables were made by hand-edited copies of the generated netlists at commit 66c3b82. Run on the netlists and benches of that commit, split.tcl gave both tables exactly. On this revision at tt it gave quadgen 62.45 mW over the bench interval against 60.23 mW. The window sizing (variant H in clocking/window_sizing) doubled the select and merge NAND2s and widened the nmos of the large phase inverters and the pmos of the spines, so the sign muxes and phase inverters went from 14.45 to 15.86 mW (the select NAND2s from 0.51 to 1.02 mW, the merge NAND2s from 1.44 to 1.82 mW) and the spines from 11.88 to 12.43 mW. Every other group moved by 0.41 mW or less in either column. The modulators gave 26.34 and 26.51 mW for the two signs against 26.38 and 26.42 mW, and none of their groups moved by more than 0.08 mW. Their runs differ only in the quadgen netlist and the secondary, now 1.35 nH. The tables of this revision stand in the txt files below the kept ones.

## Efficiency crossings

`make efficiency` runs pa_full through `runs/efficiency/crossings.toml`, which adds ff, tt and ss at 1.08 and 1.32 V of core supply to the sign-off configuration, at -20 and 85 C and at 0.95 and 1.05 V of PA supply. It keeps what signoff printed in figures.txt and the output power and drain efficiency of each crossing in table.md (`runs/efficiency/table.tcl`). before.txt and before.md are the same run on the bias cell of the previous revision, a plain divider at 0.989 of vdd.

`tclsh runs/output/efficiency/rerun.tcl FOLDER VARIANT vbias=VOLTS` copies a pa_full run folder that `signoff sim` left, feeds the bias divider alone from its own source, reruns ngspice and tcl/post.tcl there and prints the figures. rerun.txt names the folders it was run on.

## Model

`tclsh runs/model/variants.tcl PREFIX` reads the parameter file and the transistor figures that the model bench left at each corner under `build/PREFIX_CORNER/spec/model/CORNER` (from `signoff sim signoff/nipali.toml model --corner CORNER --out build/PREFIX_CORNER`), reruns the model with lines of that file left out or scaled, and prints each variant beside the transistors. variants.txt was printed on the bench runs of commit 0d5d11b, whose model and characterisation also carried the gate-level tables. The variant `linear_gate` is the model of this revision.

codes.sp is the transistor deck of the model bench's codes with longer spans, so that codes.txt shows each code settling within about four cycles of its change. The same codes stepped through the ALI chains in five unit groups over 76 cycles were stopped after 8.1 CPU minutes at tt. `tclsh runs/model/turn_on.tcl FOLDER RECORD` prints one cycle of the drain and the primary current from the transistors and the model (turn_on.txt names the runs).

The CSV and PNG of `make amam` and `make replicas` are in doc/, and loadsearch.csv here. Each make target keeps what signoff printed beside them.
