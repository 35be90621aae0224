# Run records

Decks and printed figures of the design runs that the documents cite. They are plain ngspice decks run from the project root after `make netlist`, with the corner header of the same folder (header_CORNER.sp holds the kit's corner libraries, the temperature and the supplies). The .txt beside a deck holds the lines that the deck printed in the run cited. Waveforms are not kept.

runs/clocking holds the quadgen, ali_chain and tspc_dff runs that doc/clocking.rst cites. They were made before the sign mux of quadgen took its present transistor order, so their window widths differ from those of the windows bench. q_slow_hot and q_fast_cold wrote waveforms whose 50 % crossings were read by a scratch script; only their decks are kept, and their figures in doc/clocking.rst come from that reading.

runs/output holds the output-stage runs that doc/output_stage.rst cites. The slice deviations of slices/run_mm1 and run_mm2 were computed from their waveforms by a scratch script, which is not kept; the signed-off slice figures come from benches/slices.sp and tcl/post.tcl.

runs/output/power holds the tuning runs of the output stage for DC power and the load. tune.sp is fifteen units at full code as one modulator and one slice at m = 120, with sizes and the match as parameters. `tclsh runs/output/power/tune.tcl CORNER NAME [param=value ...]` runs it at one corner with its overrides in build/tune and keeps the printed lines as NAME.txt, whose first line names the corner and the overrides. A run made at several corners keeps one deck (NAME.sp, with header_CORNER in place of the corner) and one NAME_CORNER.txt for each corner, headed the same way; the runs made before tune.tcl existed were gathered so. Windows come from a bench buffer on its own supply (pclk_mw), and wadd widens the source pulse so that the window at the modulator input (ckw) can be set near 98 ps at the slow corners. pout_dbm is the fundamental at the load and ptot_dbm the total power. pa_full_split_tt is the signoff deck of pa_full at tt with the first sizes, which measured the supply split; the netlists it included (cells.spice) are those of the commit that added it and are not kept.

runs/output/match holds the group-by-group mismatch runs of the slices bench. `tclsh runs/output/match/group.tcl group GROUP SEED CORNER [NETLIST]` copies the extracted row (or the named netlist) with mm_ok = 0 on every device outside the chosen group (the kit's MOS subcircuits draw mismatch only where mm_ok is 1), loads the kit's mismatch libraries with a fixed seed, runs benches/slices.sp and post::slices, and keeps the figures under build/match. `group.tcl study CORNER SEED ...` runs the groups over the seeds. `group.tcl variant NAME CORNER GROUP SEED ... -- ROLE=W[/NG] ...` does the same on a copy of the extracted row with some devices resized, and `group.tcl pulse` and `group.tcl power` run gate_pulse.sp (slice 3 alone, times of each node) and full_code.sp (fifteen rows at full code with bench windows) on such a copy. attempts.txt names the three attempts on slice_match and variants_extracted.txt holds every printed line of those runs. study_slow_hot.txt, study_slow_hot_first.txt, variants.txt and slices_CORNER.txt come from an earlier form of group.tcl that worked on the schematic netlist.

runs/crossings holds the crossed corners that the specification's ranges allow beside the locked ones: ff at 1.08 V and 85 C, sf and fs at 1.2 V and 27 C, ss at 1.08 V and 85 C with bcs passives, and ff at 1.32 V and -20 C with wcs passives. `make crossings` runs each block's shortest bench there through `signoff sim` on runs/crossings/crossings.toml, which is the sign-off configuration with those corners added (windows for quadgen, ali_step at fs = 300 MHz for ali_chain, slices with two mismatch samples for slices, pa_full for bias and the output stage), and keeps what signoff printed (figures.txt) and its table of rows (table.md), missed rows too. CI never runs it.

runs/cpu holds the CPU timing of the benches: the base and new CPU of each bench at tt (ali_step also at fast_cold), the figures each run printed, and the decks of the variants that were tried and not kept. Its README lists the changes and the resolution each figure was held to.

runs/run.tcl runs a deck that holds no corner at the corners named on its command line (`tclsh runs/run.tcl DECK CORNER ...`), with runs/header_CORNER.sp in front of it, and keeps the printed lines beside the deck as NAME_CORNER.txt.
