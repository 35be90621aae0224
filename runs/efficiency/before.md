| Corner | Temperature | vddpa | pout | Drain efficiency |
|---|---|---|---|---|
| ff_high | -20 C | 0.95 V | +10.19 dBm | 19.4 % (missed) |
| ff_high | -20 C | 1.05 V | +11.18 dBm | 21.9 % |
| ff_high | 85 C | 0.95 V | +9.25 dBm | 17.3 % (missed) |
| ff_high | 85 C | 1.05 V | +10.31 dBm | 19.9 % (missed) |
| ff_low | -20 C | 0.95 V | +9.84 dBm | 27.8 % |
| ff_low | -20 C | 1.05 V | +10.69 dBm | 29.9 % |
| ff_low | 85 C | 0.95 V | +8.89 dBm | 24.5 % |
| ff_low | 85 C | 1.05 V | +9.74 dBm | 26.6 % |
| ss_high | -20 C | 0.95 V | +10.14 dBm | 23.0 % |
| ss_high | -20 C | 1.05 V | +11.05 dBm | 25.3 % |
| ss_high | 85 C | 0.95 V | +9.12 dBm | 20.2 % |
| ss_high | 85 C | 1.05 V | +10.08 dBm | 22.5 % |
| ss_low | -20 C | 0.95 V | +8.36 dBm | 24.7 % |
| ss_low | -20 C | 1.05 V | +8.88 dBm | 24.6 % |
| ss_low | 85 C | 0.95 V | +6.75 dBm | 17.7 % (missed) |
| ss_low | 85 C | 1.05 V | +7.15 dBm | 17.3 % (missed) |
| tt_high | -20 C | 0.95 V | +10.22 dBm | 21.4 % |
| tt_high | -20 C | 1.05 V | +11.18 dBm | 23.8 % |
| tt_high | 85 C | 0.95 V | +9.25 dBm | 19.0 % (missed) |
| tt_high | 85 C | 1.05 V | +10.26 dBm | 21.5 % |
| tt_low | -20 C | 0.95 V | +9.42 dBm | 28.3 % |
| tt_low | -20 C | 1.05 V | +10.17 dBm | 29.7 % |
| tt_low | 85 C | 0.95 V | +8.34 dBm | 24.3 % |
| tt_low | 85 C | 1.05 V | +9.05 dBm | 25.5 % |
