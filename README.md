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

@@RESULTS@@

## Commands

Build the netlists and run the main bench (pa_full) at the typical corner:

    make typical

Run the project's tests and the sign-off of every configuration in signoff/:

    make test

## Tools

The build needs xschem, ngspice 45, tclsh with tcllib, GNU make and patch, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Sign-off is the machine's `signoff` command, which judges every row of the specification from the benches here. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.
