# Bench CPU

The benches were timed one run at a time at tt (and ali_step also at fast_cold, its slowest corner), on the schematic netlists with the extracted row of slices, as `signoff sim` writes them. Each run was either `signoff sim` itself or `ngspice -b` on the run.sp and cells.spice that `signoff sim` left, with one deck line changed. CPU is user plus system time from `/usr/bin/time`, in minutes. A `signoff sim` run also counts its own short set-up and post-processing. The machine was shared with other simulations, so the same deck varied by about 10 % between runs (windows took 0.54 and 0.59 min, slices 0.54 and 0.55).

The base is the benches at commit 1f23239. The decks kept here are the variants that no commit holds. Each NAME_CORNER.txt holds the lines that its run printed, headed by the deck and the CPU.

## Changes

| Bench | Change | Kept |
|---|---|---|
| every bench | `.options klu` in place of the default Sparse 1.3 | yes |
| ali_step | step limit 5 ps in place of 10 ps | yes |
| ali_step | step limit 4 ps (ali_step_4p.sp) | no, no faster than 5 ps |
| pa_full, stress | step limit 5 ps in place of 2.5 ps, from the 25 ps carrier edges | yes |
| stress | run ends at sclk edge 7 in place of 8 | yes |
| ali_step | v(lo_i) and v(sclk), which no measure reads, are no longer saved | yes |
| function | step limit 10 ps (function_10p.sp) | no, slower and more rejected steps |
| function | step limit 4 ps (function_4p.sp) | no, slower |
| windows | step limit 10 ps (windows_10p.sp) | no, widths moved 0.4 ps |
| windows | gminsteps=0, straight to source stepping (windows_gmin0.sp) | no, no faster |
| slices | step limit 10 ps (slices_10p.sp) | no, no faster and deviation moved 0.15 % |

stress_ends.sp reads the stress maxima up to the ends of samples 5, 6 and 7. At tt all three equal those of the whole record: the cascode peaks at 9.24 ns in the positive code and the switch at 14.6 to 16.6 ns, around the zero sample. The bench therefore stops one sample earlier, about twelve cycles after the negative code has settled.

## Resolution

A change was kept only if every figure its bench prints moved by less than these steps:

| Figure | Resolution |
|---|---|
| times (edges, set-up and hold, tap margins) | 1 ps |
| times in carrier cycles | 0.005 cycles (2 ps) |
| phases | 1 degree (1.2 ps at 2.4 GHz) |
| steps_in_cycle, units_i, units_q | exact |
| output power | 0.05 dB |
| efficiency, phasor error, slice deviation | 0.2 % (points) |
| supply power | 0.5 mW |
| voltages | 5 mV |
| amplitudes and ratios | 1 % |

KLU alone gave the same figures to six digits in windows, slices and top. In ali_step and function it moved the step sequence: ali_step's edges moved by less than 0.1 ps, and function's phases by 0.45 degree and its phasor error from 1.87 to 1.97 %. The 10 ps function run moved the phases by a similar amount the other way, so this is the bench's own numerical scatter.

## Results

| Bench | Corner | Base CPU (min) | New CPU (min) | Figures, base and new | Runs |
|---|---|---|---|---|---|
| ali_step, 150 MHz | tt | 10.06 | 7.63 | steps 8 and 8, tap_after_close 21.81 and 21.18 ps, tap_before_open -14.61 and -14.47 ps, load edge 5.099 and 5.098 cycles | ali_step_base_tt_150, ali_step_final_tt_150 |
| ali_step, 150 MHz | fast_cold | 14.86 | 10.23 | steps 8 and 8, tap_after_close 9.63 and 9.62 ps, tap_before_open 18.76 and 18.84 ps, sign edge 2.516 and 2.516 cycles | ali_step_base_fast_cold_150, ali_step_final_fast_cold_150 |
| ali_step, 300 MHz | tt | 6.94 | 5.23 | steps 8 and 8, tap_after_close 21.51 and 20.81 ps, tap_before_open -12.05 and -12.27 ps, load edge 4.099 and 4.099 cycles | ali_step_base_tt_300, ali_step_final_tt_300 |
| function | tt | 12.61 | 8.47 | phasor error 1.87 and 1.97 %, pair angle 37.4 and 37.7 degrees | function_base_tt, function_final_tt |
| pa_full | tt | 5.14 | 3.53 | pout 10.353 and 10.345 dBm, efficiency 29.69 and 29.59 %, DC power 110.66 and 110.74 mW | pa_full_base_tt, pa_full_final_tt |
| stress | tt | 5.27 | 2.74 | cascode 1.5515 and 1.5496 V, switch 0.6437 and 0.6421 V | stress_base_tt, stress_final_tt |
| top | tt | 6.30 | 4.58 | pout 10.2714 and 10.2714 dBm, 15 and 15 units in each window | top_base_tt, top_final_tt |
| windows | tt | 0.68 | 0.54 | unchanged to six digits (min width 101.19 ps, spread 6.57 ps) | windows_base_tt, windows_final_tt |
| slices, one sample | tt | 0.63 | 0.54 | unchanged to six digits (deviation 3.54 %) | slices_base_tt, slices_final_tt |

function at fast_cold took 11.12 CPU minutes with KLU (function_final_fast_cold), which is above the 10 minutes allowed for one run. Its base was not timed at that corner. Neither a 4 ps nor a 10 ps limit made function faster at tt (9.44 and 9.60 min against 8.47).

The intermediate runs are ali_step_klu_tt_150 (KLU with the 10 ps limit, 8.69 min) and stress_klu_tt (KLU, 5 ps, the whole record, 3.03 min).
