# Bench CPU

ali_step and function are the two longest benches, and both spend nearly all of a run in the transistor models. In a scratch fast_cold run of ali_step (not kept) ngspice's rusage put 92 % of the analysis time into loading the matrix, that is, into evaluating every PSP device at every Newton iteration. The ali_step deck of the last CI run held 1793 transistors (quadgen 357, four unit instances of 296, seven launch stages of 36) and function holds 1245 (quadgen and three unit instances). A run therefore costs about its Newton iterations times its transistors. Each change below cuts one of the two and leaves what a figure measures as it was.

## Changes

| Change | Bench | What it saves |
|---|---|---|
| trapezoidal rule (ngspice's default) in place of gear | both | gear needed more timepoints at the same step limit |
| carrier from B sources (`carrier_behavioral` in benches/stimulus.spice) in place of pulse sources | both | a pulse source sets a breakpoint at each corner, eight a carrier period, and after each one ngspice restarts at a tenth of its last step and at first order |
| the idle chains of the six off units and of the stepping units' other paths as one chain of each path at m = 7, with the off slices at m = 6 | ali_step | 176 transistors |
| held and idle enables straight from their sources, without launch stages | ali_step | three kit flops and buffers, 108 transistors |
| `gminsteps=0`, straight to source stepping for the operating point | both | two failed gmin steppings, about half a minute in a scratch run (not kept) |
| step limit 6.25 ps, a quarter of the 25 ps carrier edge, in place of 5 ps | both | timepoints where nothing switches |
| (11, 4) measured in its second sample, so it takes two samples in place of three | function | 8 of 124 carrier cycles |
| (4, 11) moved to the front, because the step from it to (11, 4) keeps both signs and needs no zero sample | function | 8 more cycles, 108 in all |

The merged chains are the same circuit as before. Seven idle chains at m = 1 that each drive one unit's slices behave like one chain at m = 7 that drives seven. The held and idle enables never change, so their launch stages only added sclk load, which moves no edge that the bench measures by as much as its resolution. The stepping units keep their own chain and slices, so every node that a measure reads is where it was (`xstep_i.i0`, `xstep_i.xslices.g0`).

Both gmin steppings fail on function, and on ali_step once its idle chains are merged. Source stepping then finds the operating point, so the decks go there at once. The saving is smaller than the scatter of the CPU figures (ali_unlaunched and ali_source).

The function windows still start after the last ALI step of each code (tests/test_function_deck.tcl), and (4, 11) still stays out of the phasor error and is paired with (11, 4). With (4, 11) first it is measured right after the chains have been flushed from the operating point, 13 cycles after the first sclk edge, like every other code after its own first edge. The planted sign slip (tests/faults/quadgen_sign_mux.patch) still makes function_typical miss at tt: `signoff run signoff/nipali.toml --only faults` read 84.9 % with the new bench. Its log is not kept, and its second half, the whole specification on the clean project, was stopped.

## Running the experiment

runs/cpu/ali_step_cpu.sp and function_cpu.sp are the two benches with each change as a parameter. runs/cpu/cpu.toml is the sign-off configuration with these two decks added as benches, and `tclsh runs/cpu/run.tcl BENCH CORNER NAME param=value ...` runs one of its benches through `signoff sim`. The script adds the user and system time of the whole `signoff sim` (cpu_min) and every line that the deck and tcl/post.tcl printed as "name = value" to runs/cpu/runs.txt, under a line that names the run. timepoints is the number of accepted timepoints. BENCH can also be ali_step or function, the benches themselves, with fs_mhz alone for ali_step. signoff sim can exit non-zero when a row is missed, which the first form of the script took for a failure, so the runs at tt and slow_cold of bench_ali_tt_150, bench_ali_tt_300, bench_ali_slow_cold_150, bench_ali_slow_cold_300 and bench_function_slow_cold were added afterwards from their own folders with `run.tcl -keep`.

| Parameter | Values |
|---|---|
| fs_mhz | 150 or 300 (ali_step_cpu and ali_step) |
| trap | 1 trapezoidal rule, 0 gear |
| behavioral | 1 carrier_behavioral, 0 the pulse carrier |
| merged | 1 idle chains merged (ali_step_cpu) |
| launched | 1 held and idle enables through launch stages (ali_step_cpu) |
| gminsteps | 0 straight to source stepping, 1 gmin stepping first |
| step_limit | step limit, for example 5p |
| sequence | function_cpu: 0 (11, 4) in three samples, 1 in two, 2 (4, 11) first |

The base is `trap=0 behavioral=0 merged=0 launched=1 gminsteps=1 step_limit=5p` (ali_step) and `trap=0 behavioral=0 sequence=0 gminsteps=1 step_limit=5p` (function), the decks of the last CI run. The final values are `trap=1 behavioral=1 merged=1 launched=0 gminsteps=0 step_limit=6.25p` and `trap=1 behavioral=1 sequence=2 gminsteps=0 step_limit=6.25p`, which are benches/ali_step.sp and benches/function.sp. At fast_cold the final ali_step_cpu run printed exactly the figures of the bench.

The machine was shared with other simulations throughout, so the same deck took different CPU at different times. The base ali_step at fast_cold and 150 MHz took 8.09 CPU minutes in an earlier `signoff sim` run that is not kept and 10.16 in ali_base, with identical figures. timepoints does not scatter, and runs that are to be compared for CPU were made side by side (the pair runs below).

## Steps at fast_cold

Each run adds one change to the one before it. ali_step runs at 150 MHz. Times are in ps and cycles, and tap_after_close and tap_before_open are the tap margins.

| Run | Change | CPU (min) | timepoints | steps_in_cycle | sign_after (cycles) | load_after (cycles) | tap_after_close | tap_before_open |
|---|---|---|---|---|---|---|---|---|
| ali_base | | 10.16 | 8946 | 8 | 2.5703 | 4.8622 | -0.65 | 17.68 |
| ali_trap | trapezoidal | 8.36 | 8168 | 8 | 2.5682 | 4.8609 | -0.49 | 17.65 |
| ali_behavioral | B-source carrier | 7.01 | 6235 | 8 | 2.5691 | 4.8612 | -0.42 | 17.94 |
| ali_merged | idle chains merged | 5.92 | 6239 | 8 | 2.5691 | 4.8613 | -0.31 | 17.89 |
| ali_unlaunched | no held and idle launch stages | 5.42 | 6239 | 8 | 2.5691 | 4.8613 | -0.32 | 17.89 |
| ali_source | gminsteps=0 | 5.70 | 6239 | 8 | 2.5691 | 4.8613 | -0.32 | 17.89 |
| ali_final | 6.25 ps | 5.08 | 5162 | 8 | 2.5701 | 4.8622 | -0.40 | 17.58 |

| Run | Change | CPU (min) | timepoints | phasor_error_pct | pair_angle_deg |
|---|---|---|---|---|---|
| function_base | | 11.51 | 15525 | 5.54 | 38.54 |
| function_trim | (11, 4) in two samples | 11.10 | 14533 | 5.54 | 38.55 |
| function_reorder | (4, 11) first | 9.93 | 13544 | 5.54 | 38.31 |
| function_trap | trapezoidal | 8.17 | 12259 | 5.64 | 38.19 |
| function_behavioral | B-source carrier | 7.44 | 9375 | 5.63 | 38.20 |
| function_source | gminsteps=0 | 7.07 | 9375 | 5.63 | 38.20 |
| function_final | 6.25 ps | 6.41 | 7769 | 5.59 | 38.23 |

Every other figure that the benches print (set-up and hold, ckl skew, the window shift, the amplitudes and phases of each code) moved by less than the resolution below as well.

## Before and after

Each pair below ran side by side at fast_cold while other sign-off simulations filled the rest of the eight cores, as in a CI run. The base runs took about what the CI run of 012ddbe measured for them (11.2 and 11.9 minutes, README).

| Bench | Corner, speed | Base CPU (min) | New CPU (min) | New / base | Runs |
|---|---|---|---|---|---|
| ali_step | fast_cold, 150 MHz | 11.34 | 6.16 | 0.54 | ali_base_pair, ali_bench_pair |
| function | fast_cold | 13.04 | 7.37 | 0.57 | function_base_pair, function_bench_pair |

With these ratios the 58.8 minutes of ali_step's eight runs in that CI run would come to about 32, and the 41.4 minutes of function's four runs to about 23, 45 minutes less in all. The longest runs would stay above the targets of 5 and 7 minutes a run under that load, at about 6.2 and 7.4, but under the 10 minutes allowed for one run. Run with less beside it, ali_step at fast_cold and 150 MHz took 5.08 to 5.34 minutes (ali_final, bench_ali_fast_cold_150) and function 6.41 to 6.55 (function_final, bench_function_fast_cold).

The base decks (ali_step_cpu and function_cpu with the base values, runs ali_base_CORNER_SPEED and function_base_CORNER, and ali_base and function_base at fast_cold and 150 MHz) and the benches themselves (bench_ali_CORNER_SPEED and bench_function_CORNER) were run at every corner. The CPU of these runs comes from different loads on the machine and compares only roughly. ali_step times are in cycles and ps.

| Bench | Corner | Speed | CPU base, new (min) | steps_in_cycle | sign_after | load_after | tap_after_close | tap_before_open |
|---|---|---|---|---|---|---|---|---|
| ali_step | tt | 150 | 9.48, 4.50 | 8, 8 | 2.7218, 2.7212 | 5.0326, 5.0329 | 3.04, 2.89 | -20.85, -21.26 |
| ali_step | tt | 300 | 5.99, 2.57 | 8, 8 | 2.7218, 2.7211 | 4.0325, 4.0328 | 2.89, 2.65 | -17.89, -18.03 |
| ali_step | slow_cold | 150 | 7.70, 4.00 | 1, 2 | 2.9755, 2.9765 | 5.3188, 5.3193 | -98.87, -99.29 | -144.67, -140.53 |
| ali_step | slow_cold | 300 | 4.85, 2.22 | 6, 4 | 2.9755, 2.9763 | 4.3212, 4.3215 | -107.10, -107.50 | -102.05, -99.86 |
| ali_step | slow_hot | 150 | 7.99, 4.18 | 1, 1 | 2.9915, 2.9926 | 5.3383, 5.3390 | -146.46, -145.63 | -50.91, -50.83 |
| ali_step | slow_hot | 300 | 4.41, 2.53 | 6, 6 | 2.9921, 2.9931 | 4.3396, 4.3405 | -122.70, -121.51 | -101.31, -102.31 |
| ali_step | fast_cold | 150 | 10.16, 5.34 | 8, 8 | 2.5703, 2.5701 | 4.8622, 4.8622 | -0.65, -0.40 | 17.68, 17.58 |
| ali_step | fast_cold | 300 | 6.99, 3.01 | 8, 8 | 2.5703, 2.5702 | 3.8622, 3.8619 | -0.62, -0.44 | 18.72, 18.85 |

| Bench | Corner | CPU base, new (min) | phasor_error_pct | pair_angle_deg |
|---|---|---|---|---|
| function | tt | 11.13, 5.43 | 8.45, 8.52 | 43.67, 44.02 |
| function | slow_cold | 9.76, 4.96 | 11.77, 11.86 | 52.78, 52.97 |
| function | slow_hot | 9.11, 4.69 | 13.12, 12.96 | 51.36, 51.37 |
| function | fast_cold | 11.51, 6.55 | 5.54, 5.59 | 38.54, 38.23 |

At tt and fast_cold every figure stays within the resolution. At the slow corners the taps rise over more than a cycle, and a sub-switch can turn on late in a window one cycle early, where its gate just crosses half the supply. Whether it does moves with the integrator and the step, so the count and the tap margins there scatter more than anywhere else. At slow_cold and 300 MHz the base deck counted 6, the trapezoidal rule alone 5 (ali_trap_slow_cold_300), gear with the other changes 3 (ali_gear_final_slow_cold_300) and the new bench 4. Runs with a 1 ps step limit show where the count converges:

| Run | Deck | steps_in_cycle | tap_after_close | tap_before_open |
|---|---|---|---|---|
| ali_gear_1p_slow_cold_300 | base, 1 ps | 5 | -106.84 | -100.64 |
| ali_trap_1p_slow_cold_300 | new, 1 ps | 5 | -106.83 | -100.58 |
| ali_trap_1p_slow_cold_150 | new, 1 ps | 1 | -98.52 | -142.53 |
| ali_trap_1p_slow_hot_300 | new, 1 ps | 5 | -122.21 | -100.49 |

Both decks agree at 1 ps at slow_cold and 300 MHz. At slow_cold the base deck was one sub-switch off at 300 MHz and the new one is one off at both speeds. At slow_hot and 300 MHz both count 6 against 5. Each lies within about 2 ps of the converged tap margins. These rows are missed by far either way (8 sub-switches and 15 ps are required).

## Not kept

| Run | Change | Why not |
|---|---|---|
| ali_gear_behavioral | B-source carrier with gear | 7040 timepoints against 6235 with the trapezoidal rule, because gear rejected more steps |
| ali_8p, function_8p | step limit 8.33 ps, a third of the carrier edge | 4336 and 6596 timepoints, but tap_after_close moved by 0.8 ps from ali_final, and the fastest edges (the spines, 21 to 24 ps from 10 to 90 % in a scratch run at fast_cold) get only about 2.5 points each |

In scratch runs that were not kept, `.options bypass=1` and gear with `maxord=3` left the number of iterations as it was, and gear with a 20 ps limit took more timepoints than with 5 ps, because it rejected more steps.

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

## Earlier runs

The other files here come from an earlier CPU round on commit 1f23239 and after, with every bench at tt. Each NAME_tt.txt holds the lines that its run printed, headed by the deck and the CPU. They are the evidence for KLU in every bench, for the 5 ps limit of pa_full and stress, and for the end of the stress record (stress_ends.sp read the stress maxima up to the ends of samples 5, 6 and 7, and all three equalled those of the whole record).

| Bench | Change | Base, new CPU (min) | Runs |
|---|---|---|---|
| ali_step, 150 MHz | KLU, 10 ps limit | 10.06, 8.69 | ali_step_base_tt_150, ali_step_klu_tt_150 |
| function | KLU | 12.61, 8.47 | function_base_tt, function_final_tt |
| pa_full | KLU, 5 ps in place of 2.5 ps | 5.14, 3.53 | pa_full_base_tt, pa_full_final_tt |
| stress | KLU, 5 ps, then one sample less | 5.27, 3.03, 2.74 | stress_base_tt, stress_klu_tt, stress_final_tt |
| top | KLU | 6.30, 4.58 | top_base_tt, top_final_tt |
| windows | KLU | 0.68, 0.54 | windows_base_tt, windows_final_tt |
| slices, one sample | KLU | 0.63, 0.54 | slices_base_tt, slices_final_tt |

KLU gave the same figures to six digits in windows, slices and top. In ali_step it moved edges by less than 0.1 ps, and in function the phases by 0.45 degree and the phasor error from 1.87 to 1.97 %.
