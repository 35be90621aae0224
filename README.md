# nipali

nipali is a 2.4 GHz Cartesian class-E RF DAC with 8x analog linear interpolation (ALI) on IHP SG13G2. It is the output stage of the Bluetooth transmitter of a wearable patch. It takes 2x5-bit sign-magnitude I/Q codes at fs = 150 or 300 MHz and drives 50 ohm through a lumped transformer. Fifteen thermometer units of eight slices each share one drain node, and when a unit's enable changes, its ALI chain turns its eight slices on or off one per carrier step, so the envelope ramps across the sample instead of jumping. That keeps the sampling replicas low without a fast interpolation filter in the baseband.

## Block diagram

```
 lo_i, lo_q (50 %) --> quadgen --> ck_i, ck_q  (25 % windows, chosen by the sign bits) ----+
 sclk, fsel -------->     |    --> cka_i, cka_q (chain clocks, every carrier pulse at      |
 sign_i, sign_q ---->     |         300 MHz, every other one at 150 MHz)                   |
                          v                                                                v
 therm_i[u] --> ali_chain (I) --> taps i[7:0] --+                                 unit u (x15)
 therm_q[u] --> ali_chain (Q) --> taps q[7:0] --+--> 8 x (modulator + pa_slice) --> drain
 vdd --> bias (rppd divider, cap_cmim) --> vcas ------------------------------^         |
 vddpa --> match (transformer, Q = 10) <------------------------------------------------+--> rfout (50 ohm)
```

## Results

Every figure below comes from the schematic netlists (no layout is extracted yet), simulated by `signoff run signoff/nipali.toml` on this revision. The bench that prints it is named in the last column. The typical corner is tt, 1.2 V core, 1.0 V PA supply and 27 C. Rows marked open stand in `signoff/pending` with their reason.

| Figure | Specification | tt | Over the four corners | Bench |
|---|---|---|---|---|
| Peak output power | +6 dBm or more | +10.1 dBm | open: no output at slow_cold and slow_hot, +12.4 dBm at fast_cold | pa_full |
| Drain efficiency | 20 % or more | 32.1 % | open: as output power, 29.0 % at fast_cold | pa_full |
| DC power, full code, fs = 300 MHz | 80 mW or less at tt | 99.3 mW (open) | tt only | pa_full |
| Cascode peak Vds | 3.3 V or less | 1.52 V | met, 1.88 V at fast_cold | stress |
| Switch peak Vds | 1.32 V or less | 0.61 V | met, 0.71 V at fast_cold | stress |
| Slice deviation from the mean, six mismatch samples | 3 % or less | 2.80 % | open: 5.12 % at slow_hot, 4.06 % at slow_cold | slices |
| Sub-switches on in their own cycle, fs = 150 MHz | 8 | 8 | open: none at slow_cold and slow_hot, 8 at fast_cold | ali_step |
| Sub-switches on in their own cycle, fs = 300 MHz | 8 | 8 | open: as at 150 MHz | ali_step |
| Phasor error, four rotations of (11, 4) | 10 % or less | 4.9 % | open: 127 % at slow_cold and slow_hot, 4.6 % at fast_cold | function |
| Angle from (11, 4) to (4, 11), project row | 25 degrees or more | 30.8 degrees | open: as the phasor error, 36.5 degrees at fast_cold | function |

At the slow corners quadgen's windows do not reach the spines, so nothing that needs them works there yet (see doc/failures.rst). The model, the input path logic and the layout of slices are not built yet, and their rows stand in `signoff/pending`.

`.ci/run` on a clean clone took 32 minutes on 8 cores, and its sign-off run 152 CPU minutes. CPU minutes by bench, summed over its runs: pa_full 10.5 (4 runs), stress 18.4 (4), slices 24.8 (24), ali_step 56.3 (8), function 34.5 (4), and the planted quadgen fault 7.6 (one function run at tt). The longest single run is ali_step at about 10 minutes.

## Commands

Build the netlists and run the main bench (pa_full) at the typical corner:

    make typical

Run the project's tests and the sign-off of every configuration in signoff/:

    make test

`make` netlists the xschem leaf cells into build/netlist/ and assembles slices from its SPICE and its two leaf cells. `signoff sim signoff/nipali.toml BENCH --corner CORNER` runs one bench at one corner while designing.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: quadgen, tspc_dff, ali_chain, modulator, pa_slice, bias |
| spice/ | slices, unit, the front end and nipali, and the lumped match |
| benches/ | ngspice decks: pa_full, stress, slices, ali_step, function, windows, and the bench stimulus |
| tcl/ | the measurement procedures and the post-processing that signoff runs after a deck |
| tests/ | tests of the measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design of each part, the design review and the design failures |
| runs/ | decks and printed figures of the design runs that the documents cite |

## Tools

The build needs xschem, ngspice 45, tclsh with tcllib, GNU make and patch, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Sign-off is the machine's `signoff` command, which judges every row of the specification from the benches here. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.
