# Run records

Decks and printed figures of the design runs that the documents cite. They are plain ngspice decks run from the project root after `make netlist`, with the corner header of the same folder (header_CORNER.sp holds the kit's corner libraries, the temperature and the supplies). The .txt beside a deck holds the lines that the deck printed in the run cited. Waveforms are not kept.

runs/clocking holds the quadgen, ali_chain and tspc_dff runs that doc/clocking.rst cites. They were made before the sign mux of quadgen took its present transistor order, so their window widths differ from those of the windows bench. q_slow_hot and q_fast_cold wrote waveforms whose 50 % crossings were read by a scratch script; only their decks are kept, and their figures in doc/clocking.rst come from that reading.

runs/output holds the output-stage runs that doc/output_stage.rst cites. The slice deviations of slices/run_mm1 and run_mm2 were computed from their waveforms by a scratch script, which is not kept; the signed-off slice figures come from benches/slices.sp and tcl/post.tcl.
