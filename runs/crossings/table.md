| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output power into 50 ohm at full code | at least 6 | 5.4044 | dBm | ss_bcs | 5.4044 | 11.723 | missed on the schematic |
| Peak output power, stretch | at least 10 | 5.4044 | dBm | ss_bcs | 5.4044 | 11.723 | missed on the schematic (stretch) |
| Drain efficiency at full code | at least 20 | 11.513 | % | ss_bcs | 11.513 | 25.468 | missed on the schematic |
| DC power from both supplies at full code and fs = 300 MHz | at most 80 | 175.49 | mW | ff_wcs | 94.298 | 175.49 | missed on the schematic |
| Largest deviation of a slice's fundamental current from the mean of a unit's eight slices, each switched alone | at most 3 | 7.1946 | % | ss_bcs sample 2 | 1.939 | 7.1946 | missed on the schematic |
| Narrowest of the four windows at the spines' far end, 50% crossings | at least 98 | 112.22 | ps | fs | 112.22 | 130.06 | met on the schematic |
| Widest less narrowest of the four windows | at most 3 | 26.052 | ps | ss_bcs | 7.165 | 26.052 | missed on the schematic |
| Lowest window peak at the spines' far end, in % of vdd | at least 95 | 98.759 | % | ss_bcs | 98.759 | 104.3 | met on the schematic |
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sub-switches that turn on in their own carrier cycle in a mid-scale code step, fs = 150 MHz | at least 8 | 1 |  | ss_bcs fs_mhz=300.0 | 1 | 8 | missed on the schematic |
| Sub-switches that turn on in their own carrier cycle in a mid-scale code step, fs = 300 MHz | at least 8 | 1 |  | ss_bcs fs_mhz=300.0 | 1 | 8 | missed on the schematic |
| Earliest sign flop edge after sclk rises, in carrier cycles | at least 2.5 | 2.5653 | cycles | ff_wcs fs_mhz=300.0 | 2.5653 | 2.9795 | met on the schematic |
| Latest load edge after sclk rises, in carrier cycles | at most 6 | 4.3241 | cycles | ss_bcs fs_mhz=300.0 | 3.8556 | 4.3241 | met on the schematic |
| Start of a tap change (10%) after the window it must not cut has closed | at least 15 | -158.09 | ps | ss_bcs fs_mhz=300.0 | -158.09 | -19.65 | missed on the schematic |
| End of a tap change (90%) before the next window opens | at least 15 | -90.548 | ps | ss_bcs fs_mhz=300.0 | -90.548 | 32.614 | missed on the schematic |
