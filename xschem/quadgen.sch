v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=lo_i}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=lo_q}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=sclk}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=fsel}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=sign_i}
C {ipin.sym} -600 0 0 0 {name=p6 lab=sign_q}
C {opin.sym} -600 40 0 0 {name=p7 lab=ck_i}
C {opin.sym} -600 80 0 0 {name=p8 lab=ck_q}
C {opin.sym} -600 120 0 0 {name=p9 lab=cka_i}
C {opin.sym} -600 160 0 0 {name=p10 lab=cka_q}
C {opin.sym} -600 200 0 0 {name=p11 lab=ckl_i}
C {opin.sym} -600 240 0 0 {name=p12 lab=ckl_q}
C {iopin.sym} -600 280 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p14 lab=vss}
T {LO splitters: t keeps the LO polarity, c inverts it} 0 -300 0 0 0.3 0.3 {}
C {inv.sym} 0 0 0 0 {name=xsplit_first_i wn=8u wp=18u ng=1 m='m'}
T {t side, first stage} -60 110 0 0 0.16 0.16 {}
C {inv.sym} 300 0 0 0 {name=xsplit_second_i wn=13u wp=31u ng=2 m='m'}
T {two muxes and a tap} 240 110 0 0 0.16 0.16 {}
C {inv.sym} 300 200 0 0 {name=xsplit_single_i wn=5u wp=17u ng=1 m='m'}
T {c side, one stage, pmos sized so that c rises with t} 240 310 0 0 0.16 0.16 {}
C {inv.sym} 600 100 0 0 {name=xcouple_tc_i wn=2u wp=4u ng=1 m='m'}
T {aligns c to t} 540 210 0 0 0.16 0.16 {}
C {inv.sym} 600 300 0 0 {name=xcouple_ct_i wn=2u wp=4u ng=1 m='m'}
T {aligns t to c} 540 410 0 0 0.16 0.16 {}
C {inv.sym} 0 450 0 0 {name=xsplit_first_q wn=8u wp=18u ng=1 m='m'}
T {t side, first stage} -60 560 0 0 0.16 0.16 {}
C {inv.sym} 300 450 0 0 {name=xsplit_second_q wn=13u wp=31u ng=2 m='m'}
T {two muxes and a tap} 240 560 0 0 0.16 0.16 {}
C {inv.sym} 300 650 0 0 {name=xsplit_single_q wn=5u wp=17u ng=1 m='m'}
T {c side, one stage, pmos sized so that c rises with t} 240 760 0 0 0.16 0.16 {}
C {inv.sym} 600 550 0 0 {name=xcouple_tc_q wn=2u wp=4u ng=1 m='m'}
T {aligns c to t} 540 660 0 0 0.16 0.16 {}
C {inv.sym} 600 750 0 0 {name=xcouple_ct_q wn=2u wp=4u ng=1 m='m'}
T {aligns t to c} 540 860 0 0 0.16 0.16 {}
T {sign selection: NAND2 muxes, 50% phases only} 1000 -300 0 0 0.3 0.3 {}
C {nand2.sym} 1000 0 0 0 {name=xselect_pos_open_i wn=6u wp=8u ng=1 m='m'}
T {passes for a positive sign, sharp edges into the merge} 940 110 0 0 0.16 0.16 {}
C {nand2.sym} 1000 250 0 0 {name=xselect_neg_open_i wn=6u wp=8u ng=1 m='m'}
T {passes for a negative sign} 940 360 0 0 0.16 0.16 {}
C {nand2.sym} 1350 125 0 0 {name=xmerge_open_i wn=12u wp=16u ng=1 m='m'}
T {merges the two, fanout near one so its fall is steep} 1290 235 0 0 0.16 0.16 {}
C {inv.sym} 1650 125 0 0 {name=xphase_small_open_i wn=14u wp=28u ng=2 m='m'}
T {taper of four} 1590 235 0 0 0.16 0.16 {}
C {inv.sym} 1950 125 0 0 {name=xphase_large_open_i wn=64u wp=104u ng=8 m='m'}
T {drives one window gate input, nmos wide so a closing phase falls fast} 1890 235 0 0 0.16 0.16 {}
C {nand2.sym} 1000 550 0 0 {name=xselect_pos_close_i wn=6u wp=8u ng=1 m='m'}
T {passes for a positive sign, sharp edges into the merge} 940 660 0 0 0.16 0.16 {}
C {nand2.sym} 1000 800 0 0 {name=xselect_neg_close_i wn=6u wp=8u ng=1 m='m'}
T {passes for a negative sign} 940 910 0 0 0.16 0.16 {}
C {nand2.sym} 1350 675 0 0 {name=xmerge_close_i wn=12u wp=16u ng=1 m='m'}
T {merges the two, fanout near one so its fall is steep} 1290 785 0 0 0.16 0.16 {}
C {inv.sym} 1650 675 0 0 {name=xphase_small_close_i wn=14u wp=28u ng=2 m='m'}
T {taper of four} 1590 785 0 0 0.16 0.16 {}
C {inv.sym} 1950 675 0 0 {name=xphase_large_close_i wn=64u wp=104u ng=8 m='m'}
T {drives one window gate input, nmos wide so a closing phase falls fast} 1890 785 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1100 0 0 {name=xselect_pos_open_q wn=6u wp=8u ng=1 m='m'}
T {passes for a positive sign, sharp edges into the merge} 940 1210 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1350 0 0 {name=xselect_neg_open_q wn=6u wp=8u ng=1 m='m'}
T {passes for a negative sign} 940 1460 0 0 0.16 0.16 {}
C {nand2.sym} 1350 1225 0 0 {name=xmerge_open_q wn=12u wp=16u ng=1 m='m'}
T {merges the two, fanout near one so its fall is steep} 1290 1335 0 0 0.16 0.16 {}
C {inv.sym} 1650 1225 0 0 {name=xphase_small_open_q wn=14u wp=28u ng=2 m='m'}
T {taper of four} 1590 1335 0 0 0.16 0.16 {}
C {inv.sym} 1950 1225 0 0 {name=xphase_large_open_q wn=64u wp=104u ng=8 m='m'}
T {drives one window gate input, nmos wide so a closing phase falls fast} 1890 1335 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1650 0 0 {name=xselect_pos_close_q wn=6u wp=8u ng=1 m='m'}
T {passes for a positive sign, sharp edges into the merge} 940 1760 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1900 0 0 {name=xselect_neg_close_q wn=6u wp=8u ng=1 m='m'}
T {passes for a negative sign} 940 2010 0 0 0.16 0.16 {}
C {nand2.sym} 1350 1775 0 0 {name=xmerge_close_q wn=12u wp=16u ng=1 m='m'}
T {merges the two, fanout near one so its fall is steep} 1290 1885 0 0 0.16 0.16 {}
C {inv.sym} 1650 1775 0 0 {name=xphase_small_close_q wn=14u wp=28u ng=2 m='m'}
T {taper of four} 1590 1885 0 0 0.16 0.16 {}
C {inv.sym} 1950 1775 0 0 {name=xphase_large_close_q wn=64u wp=104u ng=8 m='m'}
T {drives one window gate input, nmos wide so a closing phase falls fast} 1890 1885 0 0 0.16 0.16 {}
T {windows: NAND2 of the two phases, then the spine driver} 2950 -300 0 0 0.3 0.3 {}
C {nand2.sym} 3000 0 0 0 {name=xwindow_i wn=170u wp=210u ng=17 m='m'}
T {opening phase on the input next to y} 2940 110 0 0 0.16 0.16 {}
C {inv.sym} 3300 0 0 0 {name=xspine_i wn=210u wp=480u ng=42 m='m'}
T {120 window inputs and their wire, fanout of two, pmos wide so narrow windows reach the rail} 3240 110 0 0 0.16 0.16 {}
C {nand2.sym} 3000 1100 0 0 {name=xwindow_q wn=170u wp=210u ng=17 m='m'}
T {opening phase on the input next to y} 2940 1210 0 0 0.16 0.16 {}
C {inv.sym} 3300 1100 0 0 {name=xspine_q wn=210u wp=480u ng=42 m='m'}
T {120 window inputs and their wire, fanout of two, pmos wide so narrow windows reach the rail} 3240 1210 0 0 0.16 0.16 {}
T {clock taps: k90 and k180 time the enable latches, ck90 and ck180 the gates} 0 1000 0 0 0.3 0.3 {}
C {inv.sym} 0 1100 0 0 {name=xtap_first_q wn=16u wp=32u ng=2 m='m'}
T {one tap on each splitter output} -60 1210 0 0 0.16 0.16 {}
C {inv.sym} 300 1100 0 0 {name=xtap_second_q wn=14u wp=28u ng=2 m='m'}
T {three gates and the latches} 240 1210 0 0 0.16 0.16 {}
C {inv.sym} 0 1300 0 0 {name=xtap_first_i wn=16u wp=32u ng=2 m='m'}
T {one tap on each splitter output} -60 1410 0 0 0.16 0.16 {}
C {inv.sym} 300 1300 0 0 {name=xtap_second_i wn=14u wp=28u ng=2 m='m'}
T {three gates and the latches} 240 1410 0 0 0.16 0.16 {}
C {inv.sym} 0 1500 0 0 {name=xflop_clock wn=12u wp=36u ng=2 m='m'}
T {seven flop clocks and the I gates; wide pmos against the slow fall of lo_q_c, so cka_i reaches the rail at slow_hot} -60 1610 0 0 0.16 0.16 {}
C {inv.sym} 0 1700 0 0 {name=xgate_clock_q wn=16u wp=32u ng=2 m='m'}
T {the Q gates, two stages ahead of k180} -60 1810 0 0 0.16 0.16 {}
C {inv.sym} 300 1700 0 0 {name=xgate_clock_load wn=8u wp=16u ng=2 m='m'}
T {as the seven flop clocks on ck90} 240 1810 0 0 0.16 0.16 {}
T {chain clock gates and drivers, the ckl drivers are scaled to the same delay} 1000 2200 0 0 0.3 0.3 {}
C {nand2.sym} 1000 2300 0 0 {name=xgate_cka_i wn=8u wp=8u ng=1 m='m'}
T {like the other chain gate} 940 2410 0 0 0.16 0.16 {}
C {inv.sym} 1300 2300 0 0 {name=xcka_1_i wn=6u wp=12u ng=1 m='m'}
C {inv.sym} 1600 2300 0 0 {name=xcka_2_i wn=22u wp=44u ng=4 m='m'}
C {inv.sym} 1900 2300 0 0 {name=xcka_3_i wn=64u wp=128u ng=12 m='m'}
T {105 flop clocks and wire} 1840 2410 0 0 0.16 0.16 {}
C {nand2.sym} 1000 2550 0 0 {name=xgate_ckl_i wn=8u wp=8u ng=1 m='m'}
T {like the other chain gate} 940 2660 0 0 0.16 0.16 {}
C {inv.sym} 1300 2550 0 0 {name=xckl_1_i wn=6u wp=12u ng=1 m='m'}
C {inv.sym} 1600 2550 0 0 {name=xckl_2_i wn=6u wp=12u ng=1 m='m'}
C {inv.sym} 1900 2550 0 0 {name=xckl_3_i wn=18u wp=36u ng=3 m='m'}
T {15 flop clocks and wire} 1840 2660 0 0 0.16 0.16 {}
C {nand2.sym} 1000 2800 0 0 {name=xgate_cks_i wn=8u wp=8u ng=1 m='m'}
T {on k90 or k180, after its latch has closed} 940 2910 0 0 0.16 0.16 {}
C {inv.sym} 1300 2800 0 0 {name=xcks_1_i wn=2u wp=4u ng=1 m='m'}
T {delay, so the sign edge stays 2.5 cycles after sclk at fast_cold} 1240 2910 0 0 0.16 0.16 {}
C {inv.sym} 1600 2800 0 0 {name=xcks_2_i wn=2u wp=4u ng=1 m='m'}
C {inv.sym} 1900 2800 0 0 {name=xcks_3_i wn=2u wp=4u ng=1 m='m'}
T {one flop clock} 1840 2910 0 0 0.16 0.16 {}
C {nand2.sym} 1000 3100 0 0 {name=xgate_cka_q wn=8u wp=8u ng=1 m='m'}
T {like the other chain gate} 940 3210 0 0 0.16 0.16 {}
C {inv.sym} 1300 3100 0 0 {name=xcka_1_q wn=6u wp=12u ng=1 m='m'}
C {inv.sym} 1600 3100 0 0 {name=xcka_2_q wn=22u wp=44u ng=4 m='m'}
C {inv.sym} 1900 3100 0 0 {name=xcka_3_q wn=64u wp=128u ng=12 m='m'}
T {105 flop clocks and wire} 1840 3210 0 0 0.16 0.16 {}
C {nand2.sym} 1000 3350 0 0 {name=xgate_ckl_q wn=8u wp=8u ng=1 m='m'}
T {like the other chain gate} 940 3460 0 0 0.16 0.16 {}
C {inv.sym} 1300 3350 0 0 {name=xckl_1_q wn=6u wp=12u ng=1 m='m'}
C {inv.sym} 1600 3350 0 0 {name=xckl_2_q wn=6u wp=12u ng=1 m='m'}
C {inv.sym} 1900 3350 0 0 {name=xckl_3_q wn=18u wp=36u ng=3 m='m'}
T {15 flop clocks and wire} 1840 3460 0 0 0.16 0.16 {}
C {nand2.sym} 1000 3600 0 0 {name=xgate_cks_q wn=8u wp=8u ng=1 m='m'}
T {on k90 or k180, after its latch has closed} 940 3710 0 0 0.16 0.16 {}
C {inv.sym} 1300 3600 0 0 {name=xcks_1_q wn=2u wp=4u ng=1 m='m'}
T {delay, so the sign edge stays 2.5 cycles after sclk at fast_cold} 1240 3710 0 0 0.16 0.16 {}
C {inv.sym} 1600 3600 0 0 {name=xcks_2_q wn=2u wp=4u ng=1 m='m'}
C {inv.sym} 1900 3600 0 0 {name=xcks_3_q wn=2u wp=4u ng=1 m='m'}
T {one flop clock} 1840 3710 0 0 0.16 0.16 {}
T {sclk detection, divider and strobes, flops on ck90} 0 3740 0 0 0.3 0.3 {}
C {inv.sym} 0 3900 0 0 {name=xsclk_n wn=3u wp=6u ng=1 m='m'}
C {tspc_dff.sym} 400 3900 0 0 {name=xsample s=2 m='m'}
T {sclk sampled} 340 4010 0 0 0.16 0.16 {}
C {nor2.sym} 800 3900 0 0 {name=xfirst wn=4u wp=12u ng=1 m='m'}
T {sclk high, not yet sampled} 740 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 1200 3900 0 0 {name=xcycle1_flop s=2 m='m'}
T {high in cycle 1} 1140 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 1600 3900 0 0 {name=xstrobe_2 s=2 m='m'}
T {cycle 2, sign edge} 1540 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 2000 3900 0 0 {name=xstrobe_3 s=2 m='m'}
T {cycle 3} 1940 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 0 4200 0 0 {name=xfsel_flop s=2 m='m'}
T {fsel retimed} -60 4310 0 0 0.16 0.16 {}
C {inv.sym} 400 4200 0 0 {name=xfsel_n wn=3u wp=6u ng=1 m='m'}
C {tgate.sym} 900 4200 0 0 {name=xload_fast wn=2u wp=2u m='m'}
T {passes the sign strobe at fsel = 1} 840 4310 0 0 0.16 0.16 {}
C {tgate.sym} 1300 4200 0 0 {name=xload_slow wn=2u wp=2u m='m'}
T {passes strobe 3 at fsel = 0} 1240 4310 0 0 0.16 0.16 {}
C {tspc_dff.sym} 2000 4200 0 0 {name=xload_flop s=2 m='m'}
T {cycle 3 at fsel = 1, 4 at fsel = 0} 1940 4310 0 0 0.16 0.16 {}
C {nor2.sym} 800 4500 0 0 {name=xdivider_hold wn=4u wp=12u ng=1 m='m'}
T {neither fsel nor cycle 1} 740 4610 0 0 0.16 0.16 {}
C {nand2.sym} 1200 4500 0 0 {name=xdivider_next wn=3u wp=6u ng=1 m='m'}
T {toggles unless held} 1140 4610 0 0 0.16 0.16 {}
C {tspc_dff.sym} 1600 4500 0 0 {name=xdivider s=2 m='m'}
T {divide-by-two, set in cycle 2} 1540 4610 0 0 0.16 0.16 {}
T {enable latches: I while k90 is low, Q while k180 is low, Q after I} 2150 3740 0 0 0.3 0.3 {}
C {tinv.sym} 2150 3900 0 0 {name=xlatch_in_encka_i wn=8u wp=16u ng=1 m='m'}
C {inv.sym} 2450 3900 0 0 {name=xlatch_out_encka_i wn=4u wp=8u ng=1 m='m'}
T {drives one gate input, light so the latch settles in half a cycle} 2390 4010 0 0 0.16 0.16 {}
C {tinv.sym} 2750 3900 0 0 {name=xlatch_hold_encka_i wn=1u wp=2u ng=1 m='m'}
T {keeper} 2690 4010 0 0 0.16 0.16 {}
C {tinv.sym} 2150 4150 0 0 {name=xlatch_in_enckl_i wn=8u wp=16u ng=1 m='m'}
C {inv.sym} 2450 4150 0 0 {name=xlatch_out_enckl_i wn=4u wp=8u ng=1 m='m'}
T {drives one gate input, light so the latch settles in half a cycle} 2390 4260 0 0 0.16 0.16 {}
C {tinv.sym} 2750 4150 0 0 {name=xlatch_hold_enckl_i wn=1u wp=2u ng=1 m='m'}
T {keeper} 2690 4260 0 0 0.16 0.16 {}
C {tinv.sym} 2150 4400 0 0 {name=xlatch_in_encks_i wn=8u wp=16u ng=1 m='m'}
C {inv.sym} 2450 4400 0 0 {name=xlatch_out_encks_i wn=4u wp=8u ng=1 m='m'}
T {drives one gate input, light so the latch settles in half a cycle} 2390 4510 0 0 0.16 0.16 {}
C {tinv.sym} 2750 4400 0 0 {name=xlatch_hold_encks_i wn=1u wp=2u ng=1 m='m'}
T {keeper} 2690 4510 0 0 0.16 0.16 {}
C {tinv.sym} 2150 4650 0 0 {name=xlatch_in_encka_q wn=8u wp=16u ng=1 m='m'}
C {inv.sym} 2450 4650 0 0 {name=xlatch_out_encka_q wn=4u wp=8u ng=1 m='m'}
T {drives one gate input, light so the latch settles in half a cycle} 2390 4760 0 0 0.16 0.16 {}
C {tinv.sym} 2750 4650 0 0 {name=xlatch_hold_encka_q wn=1u wp=2u ng=1 m='m'}
T {keeper} 2690 4760 0 0 0.16 0.16 {}
C {tinv.sym} 2150 4900 0 0 {name=xlatch_in_enckl_q wn=8u wp=16u ng=1 m='m'}
C {inv.sym} 2450 4900 0 0 {name=xlatch_out_enckl_q wn=4u wp=8u ng=1 m='m'}
T {drives one gate input, light so the latch settles in half a cycle} 2390 5010 0 0 0.16 0.16 {}
C {tinv.sym} 2750 4900 0 0 {name=xlatch_hold_enckl_q wn=1u wp=2u ng=1 m='m'}
T {keeper} 2690 5010 0 0 0.16 0.16 {}
C {tinv.sym} 2150 5150 0 0 {name=xlatch_in_encks_q wn=8u wp=16u ng=1 m='m'}
C {inv.sym} 2450 5150 0 0 {name=xlatch_out_encks_q wn=4u wp=8u ng=1 m='m'}
T {drives one gate input, light so the latch settles in half a cycle} 2390 5260 0 0 0.16 0.16 {}
C {tinv.sym} 2750 5150 0 0 {name=xlatch_hold_encks_q wn=1u wp=2u ng=1 m='m'}
T {keeper} 2690 5260 0 0 0.16 0.16 {}
T {sign flops and select buffers} 3200 3740 0 0 0.3 0.3 {}
C {tspc_dff.sym} 3200 3900 0 0 {name=xsign_flop_i m='m'}
T {clocked one step before ckl_i} 3140 4010 0 0 0.16 0.16 {}
C {inv.sym} 3500 3900 0 0 {name=xselect_pos_i wn=4u wp=8u ng=1 m='m'}
T {enables of four muxes} 3440 4010 0 0 0.16 0.16 {}
C {inv.sym} 3800 3900 0 0 {name=xselect_neg_i wn=4u wp=8u ng=1 m='m'}
T {enables of four muxes} 3740 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 3200 4150 0 0 {name=xsign_flop_q m='m'}
T {clocked one step before ckl_q} 3140 4260 0 0 0.16 0.16 {}
C {inv.sym} 3500 4150 0 0 {name=xselect_pos_q wn=4u wp=8u ng=1 m='m'}
T {enables of four muxes} 3440 4260 0 0 0.16 0.16 {}
C {inv.sym} 3800 4150 0 0 {name=xselect_neg_q wn=4u wp=8u ng=1 m='m'}
T {enables of four muxes} 3740 4260 0 0 0.16 0.16 {}
C {lab_pin.sym} 60 1700 2 0 {name=l15 lab=ck180}
C {lab_pin.sym} 240 1700 0 0 {name=l16 lab=ck180}
C {lab_pin.sym} 940 3080 0 0 {name=l17 lab=ck180}
C {lab_pin.sym} 940 3330 0 0 {name=l18 lab=ck180}
C {lab_pin.sym} 360 1700 2 0 {name=l19 lab=ck180_n}
C {lab_pin.sym} 60 1500 2 0 {name=l20 lab=ck90}
C {lab_pin.sym} 940 2280 0 0 {name=l21 lab=ck90}
C {lab_pin.sym} 940 2530 0 0 {name=l22 lab=ck90}
C {lab_pin.sym} 340 3920 0 0 {name=l23 lab=ck90}
C {lab_pin.sym} 1140 3920 0 0 {name=l24 lab=ck90}
C {lab_pin.sym} 1540 3920 0 0 {name=l25 lab=ck90}
C {lab_pin.sym} 1940 3920 0 0 {name=l26 lab=ck90}
C {lab_pin.sym} -60 4220 0 0 {name=l27 lab=ck90}
C {lab_pin.sym} 1940 4220 0 0 {name=l28 lab=ck90}
C {lab_pin.sym} 1540 4520 0 0 {name=l29 lab=ck90}
C {lab_pin.sym} 3360 0 2 0 {name=l30 lab=ck_i}
C {lab_pin.sym} 3360 1100 2 0 {name=l31 lab=ck_q}
C {lab_pin.sym} 1960 2300 2 0 {name=l32 lab=cka_i}
N 1360 2300 1540 2300 {lab=cka_i_1}
C {lab_wire.sym} 1450 2300 0 0 {name=l33 lab=cka_i_1}
N 1660 2300 1840 2300 {lab=cka_i_2}
C {lab_wire.sym} 1750 2300 0 0 {name=l34 lab=cka_i_2}
N 1060 2300 1240 2300 {lab=cka_i_g}
C {lab_wire.sym} 1150 2300 0 0 {name=l35 lab=cka_i_g}
C {lab_pin.sym} 1960 3100 2 0 {name=l36 lab=cka_q}
N 1360 3100 1540 3100 {lab=cka_q_1}
C {lab_wire.sym} 1450 3100 0 0 {name=l37 lab=cka_q_1}
N 1660 3100 1840 3100 {lab=cka_q_2}
C {lab_wire.sym} 1750 3100 0 0 {name=l38 lab=cka_q_2}
N 1060 3100 1240 3100 {lab=cka_q_g}
C {lab_wire.sym} 1150 3100 0 0 {name=l39 lab=cka_q_g}
C {lab_pin.sym} 1960 2550 2 0 {name=l40 lab=ckl_i}
N 1360 2550 1540 2550 {lab=ckl_i_1}
C {lab_wire.sym} 1450 2550 0 0 {name=l41 lab=ckl_i_1}
N 1660 2550 1840 2550 {lab=ckl_i_2}
C {lab_wire.sym} 1750 2550 0 0 {name=l42 lab=ckl_i_2}
N 1060 2550 1240 2550 {lab=ckl_i_g}
C {lab_wire.sym} 1150 2550 0 0 {name=l43 lab=ckl_i_g}
C {lab_pin.sym} 1960 3350 2 0 {name=l44 lab=ckl_q}
N 1360 3350 1540 3350 {lab=ckl_q_1}
C {lab_wire.sym} 1450 3350 0 0 {name=l45 lab=ckl_q_1}
N 1660 3350 1840 3350 {lab=ckl_q_2}
C {lab_wire.sym} 1750 3350 0 0 {name=l46 lab=ckl_q_2}
N 1060 3350 1240 3350 {lab=ckl_q_g}
C {lab_wire.sym} 1150 3350 0 0 {name=l47 lab=ckl_q_g}
C {lab_pin.sym} 1960 2800 2 0 {name=l48 lab=cks_i}
C {lab_pin.sym} 3140 3920 0 0 {name=l49 lab=cks_i}
N 1360 2800 1540 2800 {lab=cks_i_1}
C {lab_wire.sym} 1450 2800 0 0 {name=l50 lab=cks_i_1}
N 1660 2800 1840 2800 {lab=cks_i_2}
C {lab_wire.sym} 1750 2800 0 0 {name=l51 lab=cks_i_2}
N 1060 2800 1240 2800 {lab=cks_i_g}
C {lab_wire.sym} 1150 2800 0 0 {name=l52 lab=cks_i_g}
C {lab_pin.sym} 1960 3600 2 0 {name=l53 lab=cks_q}
C {lab_pin.sym} 3140 4170 0 0 {name=l54 lab=cks_q}
N 1360 3600 1540 3600 {lab=cks_q_1}
C {lab_wire.sym} 1450 3600 0 0 {name=l55 lab=cks_q_1}
N 1660 3600 1840 3600 {lab=cks_q_2}
C {lab_wire.sym} 1750 3600 0 0 {name=l56 lab=cks_q_2}
N 1060 3600 1240 3600 {lab=cks_q_g}
C {lab_wire.sym} 1150 3600 0 0 {name=l57 lab=cks_q_g}
C {lab_pin.sym} 1260 3900 2 0 {name=l58 lab=cycle1}
C {lab_pin.sym} 1540 3880 0 0 {name=l59 lab=cycle1}
C {lab_pin.sym} 740 4520 0 0 {name=l60 lab=cycle1}
C {lab_pin.sym} 860 4500 2 0 {name=l61 lab=divider_hold}
C {lab_pin.sym} 1140 4520 0 0 {name=l62 lab=divider_hold}
C {lab_pin.sym} 1140 4480 0 0 {name=l63 lab=enable}
C {lab_pin.sym} 1660 4500 2 0 {name=l64 lab=enable}
C {lab_pin.sym} 2090 3900 0 0 {name=l65 lab=enable}
C {lab_pin.sym} 1260 4500 2 0 {name=l66 lab=enable_next}
C {lab_pin.sym} 1540 4480 0 0 {name=l67 lab=enable_next}
C {lab_pin.sym} 940 2320 0 0 {name=l68 lab=encka_i}
C {lab_pin.sym} 2510 3900 2 0 {name=l69 lab=encka_i}
C {lab_pin.sym} 2690 3900 0 0 {name=l70 lab=encka_i}
C {lab_pin.sym} 2090 4650 0 0 {name=l71 lab=encka_i}
C {lab_pin.sym} 2210 3900 2 0 {name=l72 lab=encka_i_n}
C {lab_pin.sym} 2390 3900 0 0 {name=l73 lab=encka_i_n}
C {lab_pin.sym} 2810 3900 2 0 {name=l74 lab=encka_i_n}
C {lab_pin.sym} 940 3120 0 0 {name=l75 lab=encka_q}
C {lab_pin.sym} 2510 4650 2 0 {name=l76 lab=encka_q}
C {lab_pin.sym} 2690 4650 0 0 {name=l77 lab=encka_q}
C {lab_pin.sym} 2210 4650 2 0 {name=l78 lab=encka_q_n}
C {lab_pin.sym} 2390 4650 0 0 {name=l79 lab=encka_q_n}
C {lab_pin.sym} 2810 4650 2 0 {name=l80 lab=encka_q_n}
C {lab_pin.sym} 940 2570 0 0 {name=l81 lab=enckl_i}
C {lab_pin.sym} 2510 4150 2 0 {name=l82 lab=enckl_i}
C {lab_pin.sym} 2690 4150 0 0 {name=l83 lab=enckl_i}
C {lab_pin.sym} 2090 4900 0 0 {name=l84 lab=enckl_i}
C {lab_pin.sym} 2210 4150 2 0 {name=l85 lab=enckl_i_n}
C {lab_pin.sym} 2390 4150 0 0 {name=l86 lab=enckl_i_n}
C {lab_pin.sym} 2810 4150 2 0 {name=l87 lab=enckl_i_n}
C {lab_pin.sym} 940 3370 0 0 {name=l88 lab=enckl_q}
C {lab_pin.sym} 2510 4900 2 0 {name=l89 lab=enckl_q}
C {lab_pin.sym} 2690 4900 0 0 {name=l90 lab=enckl_q}
C {lab_pin.sym} 2210 4900 2 0 {name=l91 lab=enckl_q_n}
C {lab_pin.sym} 2390 4900 0 0 {name=l92 lab=enckl_q_n}
C {lab_pin.sym} 2810 4900 2 0 {name=l93 lab=enckl_q_n}
C {lab_pin.sym} 940 2820 0 0 {name=l94 lab=encks_i}
C {lab_pin.sym} 2510 4400 2 0 {name=l95 lab=encks_i}
C {lab_pin.sym} 2690 4400 0 0 {name=l96 lab=encks_i}
C {lab_pin.sym} 2090 5150 0 0 {name=l97 lab=encks_i}
C {lab_pin.sym} 2210 4400 2 0 {name=l98 lab=encks_i_n}
C {lab_pin.sym} 2390 4400 0 0 {name=l99 lab=encks_i_n}
C {lab_pin.sym} 2810 4400 2 0 {name=l100 lab=encks_i_n}
C {lab_pin.sym} 940 3620 0 0 {name=l101 lab=encks_q}
C {lab_pin.sym} 2510 5150 2 0 {name=l102 lab=encks_q}
C {lab_pin.sym} 2690 5150 0 0 {name=l103 lab=encks_q}
C {lab_pin.sym} 2210 5150 2 0 {name=l104 lab=encks_q_n}
C {lab_pin.sym} 2390 5150 0 0 {name=l105 lab=encks_q_n}
C {lab_pin.sym} 2810 5150 2 0 {name=l106 lab=encks_q_n}
C {lab_pin.sym} 860 3900 2 0 {name=l107 lab=first_next}
C {lab_pin.sym} 1140 3880 0 0 {name=l108 lab=first_next}
C {lab_pin.sym} -60 4180 0 0 {name=l109 lab=fsel}
C {lab_pin.sym} 60 4200 2 0 {name=l110 lab=fsel_r}
C {lab_pin.sym} 340 4200 0 0 {name=l111 lab=fsel_r}
C {lab_pin.sym} 900 4140 0 0 {name=l112 lab=fsel_r}
C {lab_pin.sym} 1300 4260 0 0 {name=l113 lab=fsel_r}
C {lab_pin.sym} 740 4480 0 0 {name=l114 lab=fsel_r}
C {lab_pin.sym} 460 4200 2 0 {name=l115 lab=fsel_rn}
C {lab_pin.sym} 900 4260 0 0 {name=l116 lab=fsel_rn}
C {lab_pin.sym} 1300 4140 0 0 {name=l117 lab=fsel_rn}
C {lab_pin.sym} 60 1300 2 0 {name=l118 lab=k0}
C {lab_pin.sym} 240 1300 0 0 {name=l119 lab=k0}
C {lab_pin.sym} 2090 4610 0 0 {name=l120 lab=k0}
C {lab_pin.sym} 2690 4690 0 0 {name=l121 lab=k0}
C {lab_pin.sym} 2090 4860 0 0 {name=l122 lab=k0}
C {lab_pin.sym} 2690 4940 0 0 {name=l123 lab=k0}
C {lab_pin.sym} 2090 5110 0 0 {name=l124 lab=k0}
C {lab_pin.sym} 2690 5190 0 0 {name=l125 lab=k0}
C {lab_pin.sym} 360 1300 2 0 {name=l126 lab=k180}
C {lab_pin.sym} 940 3580 0 0 {name=l127 lab=k180}
C {lab_pin.sym} 2090 4690 0 0 {name=l128 lab=k180}
C {lab_pin.sym} 2690 4610 0 0 {name=l129 lab=k180}
C {lab_pin.sym} 2090 4940 0 0 {name=l130 lab=k180}
C {lab_pin.sym} 2690 4860 0 0 {name=l131 lab=k180}
C {lab_pin.sym} 2090 5190 0 0 {name=l132 lab=k180}
C {lab_pin.sym} 2690 5110 0 0 {name=l133 lab=k180}
C {lab_pin.sym} 60 1100 2 0 {name=l134 lab=k270}
C {lab_pin.sym} 240 1100 0 0 {name=l135 lab=k270}
C {lab_pin.sym} 2090 3860 0 0 {name=l136 lab=k270}
C {lab_pin.sym} 2690 3940 0 0 {name=l137 lab=k270}
C {lab_pin.sym} 2090 4110 0 0 {name=l138 lab=k270}
C {lab_pin.sym} 2690 4190 0 0 {name=l139 lab=k270}
C {lab_pin.sym} 2090 4360 0 0 {name=l140 lab=k270}
C {lab_pin.sym} 2690 4440 0 0 {name=l141 lab=k270}
C {lab_pin.sym} 360 1100 2 0 {name=l142 lab=k90}
C {lab_pin.sym} 940 2780 0 0 {name=l143 lab=k90}
C {lab_pin.sym} 2090 3940 0 0 {name=l144 lab=k90}
C {lab_pin.sym} 2690 3860 0 0 {name=l145 lab=k90}
C {lab_pin.sym} 2090 4190 0 0 {name=l146 lab=k90}
C {lab_pin.sym} 2690 4110 0 0 {name=l147 lab=k90}
C {lab_pin.sym} 2090 4440 0 0 {name=l148 lab=k90}
C {lab_pin.sym} 2690 4360 0 0 {name=l149 lab=k90}
C {lab_pin.sym} -60 0 0 0 {name=l150 lab=lo_i}
C {lab_pin.sym} 240 200 0 0 {name=l151 lab=lo_i}
C {lab_pin.sym} 360 200 2 0 {name=l152 lab=lo_i_c}
C {lab_pin.sym} 660 100 2 0 {name=l153 lab=lo_i_c}
C {lab_pin.sym} 540 300 0 0 {name=l154 lab=lo_i_c}
C {lab_pin.sym} 940 230 0 0 {name=l155 lab=lo_i_c}
C {lab_pin.sym} 940 1880 0 0 {name=l156 lab=lo_i_c}
C {lab_pin.sym} -60 1300 0 0 {name=l157 lab=lo_i_c}
N 60 0 240 0 {lab=lo_i_n}
C {lab_wire.sym} 150 0 0 0 {name=l158 lab=lo_i_n}
C {lab_pin.sym} 360 0 2 0 {name=l159 lab=lo_i_t}
C {lab_pin.sym} 540 100 0 0 {name=l160 lab=lo_i_t}
C {lab_pin.sym} 660 300 2 0 {name=l161 lab=lo_i_t}
C {lab_pin.sym} 940 -20 0 0 {name=l162 lab=lo_i_t}
C {lab_pin.sym} 940 1630 0 0 {name=l163 lab=lo_i_t}
C {lab_pin.sym} -60 1700 0 0 {name=l164 lab=lo_i_t}
C {lab_pin.sym} -60 450 0 0 {name=l165 lab=lo_q}
C {lab_pin.sym} 240 650 0 0 {name=l166 lab=lo_q}
C {lab_pin.sym} 360 650 2 0 {name=l167 lab=lo_q_c}
C {lab_pin.sym} 660 550 2 0 {name=l168 lab=lo_q_c}
C {lab_pin.sym} 540 750 0 0 {name=l169 lab=lo_q_c}
C {lab_pin.sym} 940 530 0 0 {name=l170 lab=lo_q_c}
C {lab_pin.sym} 940 1330 0 0 {name=l171 lab=lo_q_c}
C {lab_pin.sym} -60 1500 0 0 {name=l172 lab=lo_q_c}
N 60 450 240 450 {lab=lo_q_n}
C {lab_wire.sym} 150 450 0 0 {name=l173 lab=lo_q_n}
C {lab_pin.sym} 360 450 2 0 {name=l174 lab=lo_q_t}
C {lab_pin.sym} 540 550 0 0 {name=l175 lab=lo_q_t}
C {lab_pin.sym} 660 750 2 0 {name=l176 lab=lo_q_t}
C {lab_pin.sym} 940 780 0 0 {name=l177 lab=lo_q_t}
C {lab_pin.sym} 940 1080 0 0 {name=l178 lab=lo_q_t}
C {lab_pin.sym} -60 1100 0 0 {name=l179 lab=lo_q_t}
C {lab_pin.sym} 2060 4200 2 0 {name=l180 lab=load}
C {lab_pin.sym} 2090 4150 0 0 {name=l181 lab=load}
C {lab_pin.sym} 960 4200 2 0 {name=l182 lab=load_next}
C {lab_pin.sym} 1360 4200 2 0 {name=l183 lab=load_next}
C {lab_pin.sym} 1940 4180 0 0 {name=l184 lab=load_next}
N 1410 675 1590 675 {lab=mux_close_i}
C {lab_wire.sym} 1500 675 0 0 {name=l185 lab=mux_close_i}
N 1410 1775 1590 1775 {lab=mux_close_q}
C {lab_wire.sym} 1500 1775 0 0 {name=l186 lab=mux_close_q}
N 1410 125 1590 125 {lab=mux_open_i}
C {lab_wire.sym} 1500 125 0 0 {name=l187 lab=mux_open_i}
N 1410 1225 1590 1225 {lab=mux_open_q}
C {lab_wire.sym} 1500 1225 0 0 {name=l188 lab=mux_open_q}
C {lab_pin.sym} 940 270 0 0 {name=l189 lab=neg_i}
C {lab_pin.sym} 940 820 0 0 {name=l190 lab=neg_i}
C {lab_pin.sym} 3860 3900 2 0 {name=l191 lab=neg_i}
C {lab_pin.sym} 940 1370 0 0 {name=l192 lab=neg_q}
C {lab_pin.sym} 940 1920 0 0 {name=l193 lab=neg_q}
C {lab_pin.sym} 3860 4150 2 0 {name=l194 lab=neg_q}
C {lab_pin.sym} 2010 675 2 0 {name=l195 lab=phase_close_i}
C {lab_pin.sym} 2940 20 0 0 {name=l196 lab=phase_close_i}
N 1710 675 1890 675 {lab=phase_close_i_n}
C {lab_wire.sym} 1800 675 0 0 {name=l197 lab=phase_close_i_n}
C {lab_pin.sym} 2010 1775 2 0 {name=l198 lab=phase_close_q}
C {lab_pin.sym} 2940 1120 0 0 {name=l199 lab=phase_close_q}
N 1710 1775 1890 1775 {lab=phase_close_q_n}
C {lab_wire.sym} 1800 1775 0 0 {name=l200 lab=phase_close_q_n}
C {lab_pin.sym} 2010 125 2 0 {name=l201 lab=phase_open_i}
C {lab_pin.sym} 2940 -20 0 0 {name=l202 lab=phase_open_i}
N 1710 125 1890 125 {lab=phase_open_i_n}
C {lab_wire.sym} 1800 125 0 0 {name=l203 lab=phase_open_i_n}
C {lab_pin.sym} 2010 1225 2 0 {name=l204 lab=phase_open_q}
C {lab_pin.sym} 2940 1080 0 0 {name=l205 lab=phase_open_q}
N 1710 1225 1890 1225 {lab=phase_open_q_n}
C {lab_wire.sym} 1800 1225 0 0 {name=l206 lab=phase_open_q_n}
C {lab_pin.sym} 940 20 0 0 {name=l207 lab=pos_i}
C {lab_pin.sym} 940 570 0 0 {name=l208 lab=pos_i}
C {lab_pin.sym} 3560 3900 2 0 {name=l209 lab=pos_i}
C {lab_pin.sym} 3740 3900 0 0 {name=l210 lab=pos_i}
C {lab_pin.sym} 940 1120 0 0 {name=l211 lab=pos_q}
C {lab_pin.sym} 940 1670 0 0 {name=l212 lab=pos_q}
C {lab_pin.sym} 3560 4150 2 0 {name=l213 lab=pos_q}
C {lab_pin.sym} 3740 4150 0 0 {name=l214 lab=pos_q}
C {lab_pin.sym} 460 3900 2 0 {name=l215 lab=r1}
C {lab_pin.sym} 740 3920 0 0 {name=l216 lab=r1}
C {lab_pin.sym} -60 3900 0 0 {name=l217 lab=sclk}
C {lab_pin.sym} 340 3880 0 0 {name=l218 lab=sclk}
C {lab_pin.sym} 60 3900 2 0 {name=l219 lab=sclk_n}
C {lab_pin.sym} 740 3880 0 0 {name=l220 lab=sclk_n}
C {lab_pin.sym} 1060 800 2 0 {name=l221 lab=select_neg_close_i}
C {lab_pin.sym} 1290 695 0 0 {name=l222 lab=select_neg_close_i}
C {lab_pin.sym} 1060 1900 2 0 {name=l223 lab=select_neg_close_q}
C {lab_pin.sym} 1290 1795 0 0 {name=l224 lab=select_neg_close_q}
C {lab_pin.sym} 1060 250 2 0 {name=l225 lab=select_neg_open_i}
C {lab_pin.sym} 1290 145 0 0 {name=l226 lab=select_neg_open_i}
C {lab_pin.sym} 1060 1350 2 0 {name=l227 lab=select_neg_open_q}
C {lab_pin.sym} 1290 1245 0 0 {name=l228 lab=select_neg_open_q}
C {lab_pin.sym} 1060 550 2 0 {name=l229 lab=select_pos_close_i}
C {lab_pin.sym} 1290 655 0 0 {name=l230 lab=select_pos_close_i}
C {lab_pin.sym} 1060 1650 2 0 {name=l231 lab=select_pos_close_q}
C {lab_pin.sym} 1290 1755 0 0 {name=l232 lab=select_pos_close_q}
C {lab_pin.sym} 1060 0 2 0 {name=l233 lab=select_pos_open_i}
C {lab_pin.sym} 1290 105 0 0 {name=l234 lab=select_pos_open_i}
C {lab_pin.sym} 1060 1100 2 0 {name=l235 lab=select_pos_open_q}
C {lab_pin.sym} 1290 1205 0 0 {name=l236 lab=select_pos_open_q}
C {lab_pin.sym} 3140 3880 0 0 {name=l237 lab=sign_i}
N 3260 3900 3440 3900 {lab=sign_i_r}
C {lab_wire.sym} 3350 3900 0 0 {name=l238 lab=sign_i_r}
C {lab_pin.sym} 3140 4130 0 0 {name=l239 lab=sign_q}
N 3260 4150 3440 4150 {lab=sign_q_r}
C {lab_wire.sym} 3350 4150 0 0 {name=l240 lab=sign_q_r}
C {lab_pin.sym} 1660 3900 2 0 {name=l241 lab=sign_strobe}
C {lab_pin.sym} 1940 3880 0 0 {name=l242 lab=sign_strobe}
C {lab_pin.sym} 840 4200 0 0 {name=l243 lab=sign_strobe}
C {lab_pin.sym} 2090 4400 0 0 {name=l244 lab=sign_strobe}
C {lab_pin.sym} 2060 3900 2 0 {name=l245 lab=strobe3}
C {lab_pin.sym} 1240 4200 0 0 {name=l246 lab=strobe3}
C {lab_pin.sym} 0 -80 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 300 -80 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 300 120 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 600 20 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 600 220 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 0 370 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 300 370 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 300 570 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 600 470 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 600 670 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 1000 -80 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1000 170 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 1350 45 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1650 45 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 1950 45 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1000 470 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 1000 720 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1350 595 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 1650 595 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1950 595 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 1000 1020 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1000 1270 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 1350 1145 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 1650 1145 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 1950 1145 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1000 1570 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1000 1820 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1350 1695 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 1650 1695 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1950 1695 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 3000 -80 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 3300 -80 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 3000 1020 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 3300 1020 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 0 1020 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 300 1020 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 0 1220 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 300 1220 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 0 1420 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 0 1620 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 300 1620 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1000 2220 0 0 {name=l288 lab=vdd}
C {lab_pin.sym} 1300 2220 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1600 2220 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 1900 2220 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1000 2470 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 1300 2470 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 1600 2470 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 1900 2470 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1000 2720 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 1300 2720 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1600 2720 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 1900 2720 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1000 3020 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 1300 3020 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1600 3020 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 1900 3020 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1000 3270 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 1300 3270 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1600 3270 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 1900 3270 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1000 3520 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 1300 3520 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1600 3520 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 1900 3520 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 0 3820 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 400 3840 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 800 3820 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 1200 3840 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1600 3840 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 2000 3840 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 0 4140 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 400 4120 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 980 4160 2 0 {name=l320 lab=vdd}
C {lab_pin.sym} 1380 4160 2 0 {name=l321 lab=vdd}
C {lab_pin.sym} 2000 4140 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 800 4420 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1200 4420 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 1600 4440 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 2150 3800 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 2450 3820 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 2750 3800 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} 2150 4050 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 2450 4070 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 2750 4050 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 2150 4300 0 0 {name=l332 lab=vdd}
C {lab_pin.sym} 2450 4320 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 2750 4300 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 2150 4550 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 2450 4570 0 0 {name=l336 lab=vdd}
C {lab_pin.sym} 2750 4550 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 2150 4800 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 2450 4820 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2750 4800 0 0 {name=l340 lab=vdd}
C {lab_pin.sym} 2150 5050 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 2450 5070 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 2750 5050 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 3200 3840 0 0 {name=l344 lab=vdd}
C {lab_pin.sym} 3500 3820 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 3800 3820 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 3200 4090 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 3500 4070 0 0 {name=l348 lab=vdd}
C {lab_pin.sym} 3800 4070 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 300 80 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 300 280 0 0 {name=l352 lab=vss}
C {lab_pin.sym} 600 180 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 600 380 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 0 530 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 300 530 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 300 730 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 600 630 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 600 830 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1000 80 0 0 {name=l360 lab=vss}
C {lab_pin.sym} 1000 330 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 1350 205 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 1650 205 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1950 205 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 1000 630 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1000 880 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 1350 755 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1650 755 0 0 {name=l368 lab=vss}
C {lab_pin.sym} 1950 755 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1000 1180 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 1000 1430 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1350 1305 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 1650 1305 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 1950 1305 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 1000 1730 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1000 1980 0 0 {name=l376 lab=vss}
C {lab_pin.sym} 1350 1855 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 1650 1855 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 1950 1855 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 3000 80 0 0 {name=l380 lab=vss}
C {lab_pin.sym} 3300 80 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 3000 1180 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 3300 1180 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 0 1180 0 0 {name=l384 lab=vss}
C {lab_pin.sym} 300 1180 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 0 1380 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 300 1380 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 0 1580 0 0 {name=l388 lab=vss}
C {lab_pin.sym} 0 1780 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 300 1780 0 0 {name=l390 lab=vss}
C {lab_pin.sym} 1000 2380 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 1300 2380 0 0 {name=l392 lab=vss}
C {lab_pin.sym} 1600 2380 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 1900 2380 0 0 {name=l394 lab=vss}
C {lab_pin.sym} 1000 2630 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 1300 2630 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 1600 2630 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 1900 2630 0 0 {name=l398 lab=vss}
C {lab_pin.sym} 1000 2880 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 1300 2880 0 0 {name=l400 lab=vss}
C {lab_pin.sym} 1600 2880 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 1900 2880 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 1000 3180 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 1300 3180 0 0 {name=l404 lab=vss}
C {lab_pin.sym} 1600 3180 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1900 3180 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 1000 3430 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 1300 3430 0 0 {name=l408 lab=vss}
C {lab_pin.sym} 1600 3430 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 1900 3430 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 1000 3680 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 1300 3680 0 0 {name=l412 lab=vss}
C {lab_pin.sym} 1600 3680 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 1900 3680 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 0 3980 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 400 3960 0 0 {name=l416 lab=vss}
C {lab_pin.sym} 800 3980 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 1200 3960 0 0 {name=l418 lab=vss}
C {lab_pin.sym} 1600 3960 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 2000 3960 0 0 {name=l420 lab=vss}
C {lab_pin.sym} 0 4260 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 400 4280 0 0 {name=l422 lab=vss}
C {lab_pin.sym} 980 4240 2 0 {name=l423 lab=vss}
C {lab_pin.sym} 1380 4240 2 0 {name=l424 lab=vss}
C {lab_pin.sym} 2000 4260 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 800 4580 0 0 {name=l426 lab=vss}
C {lab_pin.sym} 1200 4580 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 1600 4560 0 0 {name=l428 lab=vss}
C {lab_pin.sym} 2150 4000 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 2450 3980 0 0 {name=l430 lab=vss}
C {lab_pin.sym} 2750 4000 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 2150 4250 0 0 {name=l432 lab=vss}
C {lab_pin.sym} 2450 4230 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 2750 4250 0 0 {name=l434 lab=vss}
C {lab_pin.sym} 2150 4500 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 2450 4480 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 2750 4500 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 2150 4750 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 2450 4730 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 2750 4750 0 0 {name=l440 lab=vss}
C {lab_pin.sym} 2150 5000 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 2450 4980 0 0 {name=l442 lab=vss}
C {lab_pin.sym} 2750 5000 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 2150 5250 0 0 {name=l444 lab=vss}
C {lab_pin.sym} 2450 5230 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 2750 5250 0 0 {name=l446 lab=vss}
C {lab_pin.sym} 3200 3960 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 3500 3980 0 0 {name=l448 lab=vss}
C {lab_pin.sym} 3800 3980 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 3200 4210 0 0 {name=l450 lab=vss}
C {lab_pin.sym} 3500 4230 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 3800 4230 0 0 {name=l452 lab=vss}
N 3060 0 3240 0 {lab=window_i_n}
C {lab_wire.sym} 3150 0 0 0 {name=l453 lab=window_i_n}
N 3060 1100 3240 1100 {lab=window_q_n}
C {lab_wire.sym} 3150 1100 0 0 {name=l454 lab=window_q_n}
T {Drawn by xschem/quadgen_gen.tcl, edit the script and rerun it} -600 -400 0 0 0.3 0.3 {}
