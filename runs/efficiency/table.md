| Corner | Temperature | vddpa | pout | Drain efficiency |
|---|---|---|---|---|
| ff_high | -20 C | 0.95 V | +10.26 dBm | 22.3 % |
| ff_high | -20 C | 1.05 V | +11.21 dBm | 24.8 % |
| ff_high | 85 C | 0.95 V | +9.38 dBm | 23.4 % |
| ff_high | 85 C | 1.05 V | +10.29 dBm | 25.8 % |
| ff_low | -20 C | 0.95 V | +9.84 dBm | 27.8 % |
| ff_low | -20 C | 1.05 V | +10.69 dBm | 30.0 % |
| ff_low | 85 C | 0.95 V | +8.76 dBm | 25.4 % |
| ff_low | 85 C | 1.05 V | +9.55 dBm | 27.0 % |
| ss_high | -20 C | 0.95 V | +10.14 dBm | 23.0 % |
| ss_high | -20 C | 1.05 V | +11.06 dBm | 25.3 % |
| ss_high | 85 C | 0.95 V | +9.10 dBm | 21.3 % |
| ss_high | 85 C | 1.05 V | +10.03 dBm | 23.5 % |
| ss_low | -20 C | 0.95 V | +8.44 dBm | 24.8 % |
| ss_low | -20 C | 1.05 V | +8.98 dBm | 24.9 % |
| ss_low | 85 C | 0.95 V | +6.77 dBm | 17.7 % (missed) |
| ss_low | 85 C | 1.05 V | +7.16 dBm | 17.3 % (missed) |
| tt_high | -20 C | 0.95 V | +10.23 dBm | 22.1 % |
| tt_high | -20 C | 1.05 V | +11.17 dBm | 24.5 % |
| tt_high | 85 C | 0.95 V | +9.29 dBm | 22.1 % |
| tt_high | 85 C | 1.05 V | +10.22 dBm | 24.4 % |
| tt_low | -20 C | 0.95 V | +9.45 dBm | 28.3 % |
| tt_low | -20 C | 1.05 V | +10.20 dBm | 29.7 % |
| tt_low | 85 C | 0.95 V | +8.27 dBm | 24.4 % |
| tt_low | 85 C | 1.05 V | +8.96 dBm | 25.3 % |
