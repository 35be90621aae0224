| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output power into 50 ohm at full code | at least 6 | 6.7266 | dBm | ss_bcs | 6.7266 | 11.265 | met on the schematic |
| Peak output power, stretch | at least 10 | 6.7266 | dBm | ss_bcs | 6.7266 | 11.265 | missed on the schematic (stretch) |
| Drain efficiency at full code | at least 20 | 17.721 | % | ss_bcs | 17.721 | 25.325 | missed on the schematic |
| DC power from both supplies at full code and fs = 300 MHz | at most 80 | 175.98 | mW | ff_wcs | 93.808 | 175.98 | missed on the schematic |
| Largest deviation of a slice's fundamental current from the mean of a unit's eight slices, each switched alone | at most 3 | 7.1628 | % | ss_bcs sample 2 | 1.9283 | 7.1628 | missed on the schematic |
| Narrowest of the four windows at the spines' far end, 50% crossings | at least 98 | 103.73 | ps | ff_hot_low | 103.73 | 116.39 | met on the schematic |
| Widest less narrowest of the four windows | at most 3 | 34.304 | ps | ss_bcs | 11.014 | 34.304 | missed on the schematic |
| Lowest window peak at the spines' far end, in % of vdd | at least 95 | 95.206 | % | ss_bcs | 95.206 | 104.28 | met on the schematic |
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sub-switches that turn on in their own carrier cycle in a mid-scale code step, fs = 150 MHz | at least 8 | 6 |  | ss_bcs fs_mhz=300.0 | 6 | 8 | missed on the schematic |
| Sub-switches that turn on in their own carrier cycle in a mid-scale code step, fs = 300 MHz | at least 8 | 6 |  | ss_bcs fs_mhz=300.0 | 6 | 8 | missed on the schematic |
| Earliest sign flop edge after sclk rises, in carrier cycles | at least 2.5 | 2.5703 | cycles | ff_wcs fs_mhz=300.0 | 2.5703 | 2.9921 | met on the schematic |
| Latest load edge after sclk rises, in carrier cycles | at most 6 | 4.3396 | cycles | ss_bcs fs_mhz=300.0 | 3.8622 | 4.3396 | met on the schematic |
| Start of a tap change (10%) after the window it must not cut has closed | at least 15 | -122.7 | ps | ss_bcs fs_mhz=300.0 | -122.7 | 7.4417 | missed on the schematic |
| End of a tap change (90%) before the next window opens | at least 15 | -101.32 | ps | ss_bcs fs_mhz=300.0 | -101.32 | 18.722 | missed on the schematic |
