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
C {inv.sym} 0 0 0 0 {name=xsplit_first_i wn=6u wp=14u ng=1 m='m'}
C {lab_pin.sym} -60 0 0 0 {name=l15 lab=lo_i}
C {lab_pin.sym} 60 0 2 0 {name=l16 lab=lo_i_n}
C {lab_pin.sym} 0 -80 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l18 lab=vss}
T {t side, first stage} -60 110 0 0 0.16 0.16 {}
C {inv.sym} 300 0 0 0 {name=xsplit_second_i wn=10u wp=24u ng=2 m='m'}
C {lab_pin.sym} 240 0 0 0 {name=l19 lab=lo_i_n}
C {lab_pin.sym} 360 0 2 0 {name=l20 lab=lo_i_t}
C {lab_pin.sym} 300 -80 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 300 80 0 0 {name=l22 lab=vss}
T {two muxes and a tap} 240 110 0 0 0.16 0.16 {}
C {inv.sym} 300 200 0 0 {name=xsplit_single_i wn=4u wp=13u ng=1 m='m'}
C {lab_pin.sym} 240 200 0 0 {name=l23 lab=lo_i}
C {lab_pin.sym} 360 200 2 0 {name=l24 lab=lo_i_c}
C {lab_pin.sym} 300 120 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 300 280 0 0 {name=l26 lab=vss}
T {c side, one stage, pmos sized so that c rises with t} 240 310 0 0 0.16 0.16 {}
C {inv.sym} 600 100 0 0 {name=xcouple_tc_i wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 540 100 0 0 {name=l27 lab=lo_i_t}
C {lab_pin.sym} 660 100 2 0 {name=l28 lab=lo_i_c}
C {lab_pin.sym} 600 20 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 600 180 0 0 {name=l30 lab=vss}
T {aligns c to t} 540 210 0 0 0.16 0.16 {}
C {inv.sym} 600 300 0 0 {name=xcouple_ct_i wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 540 300 0 0 {name=l31 lab=lo_i_c}
C {lab_pin.sym} 660 300 2 0 {name=l32 lab=lo_i_t}
C {lab_pin.sym} 600 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 600 380 0 0 {name=l34 lab=vss}
T {aligns t to c} 540 410 0 0 0.16 0.16 {}
C {inv.sym} 0 450 0 0 {name=xsplit_first_q wn=6u wp=14u ng=1 m='m'}
C {lab_pin.sym} -60 450 0 0 {name=l35 lab=lo_q}
C {lab_pin.sym} 60 450 2 0 {name=l36 lab=lo_q_n}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 0 530 0 0 {name=l38 lab=vss}
T {t side, first stage} -60 560 0 0 0.16 0.16 {}
C {inv.sym} 300 450 0 0 {name=xsplit_second_q wn=10u wp=24u ng=2 m='m'}
C {lab_pin.sym} 240 450 0 0 {name=l39 lab=lo_q_n}
C {lab_pin.sym} 360 450 2 0 {name=l40 lab=lo_q_t}
C {lab_pin.sym} 300 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 300 530 0 0 {name=l42 lab=vss}
T {two muxes and a tap} 240 560 0 0 0.16 0.16 {}
C {inv.sym} 300 650 0 0 {name=xsplit_single_q wn=4u wp=13u ng=1 m='m'}
C {lab_pin.sym} 240 650 0 0 {name=l43 lab=lo_q}
C {lab_pin.sym} 360 650 2 0 {name=l44 lab=lo_q_c}
C {lab_pin.sym} 300 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 300 730 0 0 {name=l46 lab=vss}
T {c side, one stage, pmos sized so that c rises with t} 240 760 0 0 0.16 0.16 {}
C {inv.sym} 600 550 0 0 {name=xcouple_tc_q wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 540 550 0 0 {name=l47 lab=lo_q_t}
C {lab_pin.sym} 660 550 2 0 {name=l48 lab=lo_q_c}
C {lab_pin.sym} 600 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l50 lab=vss}
T {aligns c to t} 540 660 0 0 0.16 0.16 {}
C {inv.sym} 600 750 0 0 {name=xcouple_ct_q wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 540 750 0 0 {name=l51 lab=lo_q_c}
C {lab_pin.sym} 660 750 2 0 {name=l52 lab=lo_q_t}
C {lab_pin.sym} 600 670 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 600 830 0 0 {name=l54 lab=vss}
T {aligns t to c} 540 860 0 0 0.16 0.16 {}
T {sign selection: NAND2 muxes, 50% phases only} 1000 -300 0 0 0.3 0.3 {}
C {nand2.sym} 1000 0 0 0 {name=xselect_pos_open_i wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 -20 0 0 {name=l55 lab=lo_i_t}
C {lab_pin.sym} 940 20 0 0 {name=l56 lab=pos_i}
C {lab_pin.sym} 1060 0 2 0 {name=l57 lab=select_pos_open_i}
C {lab_pin.sym} 1000 -80 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1000 80 0 0 {name=l59 lab=vss}
T {passes for a positive sign} 940 110 0 0 0.16 0.16 {}
C {nand2.sym} 1000 250 0 0 {name=xselect_neg_open_i wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 230 0 0 {name=l60 lab=lo_i_c}
C {lab_pin.sym} 940 270 0 0 {name=l61 lab=neg_i}
C {lab_pin.sym} 1060 250 2 0 {name=l62 lab=select_neg_open_i}
C {lab_pin.sym} 1000 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1000 330 0 0 {name=l64 lab=vss}
T {passes for a negative sign} 940 360 0 0 0.16 0.16 {}
C {nand2.sym} 1300 125 0 0 {name=xmerge_open_i wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1240 105 0 0 {name=l65 lab=select_pos_open_i}
C {lab_pin.sym} 1240 145 0 0 {name=l66 lab=select_neg_open_i}
C {lab_pin.sym} 1360 125 2 0 {name=l67 lab=mux_open_i}
C {lab_pin.sym} 1300 45 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1300 205 0 0 {name=l69 lab=vss}
T {merges the two} 1240 235 0 0 0.16 0.16 {}
C {inv.sym} 1600 250 0 0 {name=xdelay_first_open_i wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1540 250 0 0 {name=l70 lab=mux_open_i}
C {lab_pin.sym} 1660 250 2 0 {name=l71 lab=delay_open_i_n}
C {lab_pin.sym} 1600 170 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1600 330 0 0 {name=l73 lab=vss}
T {window delay against the chain clocks} 1540 360 0 0 0.16 0.16 {}
C {inv.sym} 1900 250 0 0 {name=xdelay_second_open_i wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 1840 250 0 0 {name=l74 lab=delay_open_i_n}
C {lab_pin.sym} 1960 250 2 0 {name=l75 lab=delay_open_i}
C {lab_pin.sym} 1900 170 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1900 330 0 0 {name=l77 lab=vss}
T {an even count keeps the width} 1840 360 0 0 0.16 0.16 {}
C {inv.sym} 1600 0 0 0 {name=xphase_small_open_i wn=10u wp=20u ng=2 m='m'}
C {lab_pin.sym} 1540 0 0 0 {name=l78 lab=delay_open_i}
C {lab_pin.sym} 1660 0 2 0 {name=l79 lab=phase_open_i_n}
C {lab_pin.sym} 1600 -80 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1600 80 0 0 {name=l81 lab=vss}
T {taper of four} 1540 110 0 0 0.16 0.16 {}
C {inv.sym} 1900 0 0 0 {name=xphase_large_open_i wn=44u wp=88u ng=8 m='m'}
C {lab_pin.sym} 1840 0 0 0 {name=l82 lab=phase_open_i_n}
C {lab_pin.sym} 1960 0 2 0 {name=l83 lab=phase_open_i}
C {lab_pin.sym} 1900 -80 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1900 80 0 0 {name=l85 lab=vss}
T {drives one window gate input} 1840 110 0 0 0.16 0.16 {}
C {nand2.sym} 1000 550 0 0 {name=xselect_pos_close_i wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 530 0 0 {name=l86 lab=lo_q_c}
C {lab_pin.sym} 940 570 0 0 {name=l87 lab=pos_i}
C {lab_pin.sym} 1060 550 2 0 {name=l88 lab=select_pos_close_i}
C {lab_pin.sym} 1000 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1000 630 0 0 {name=l90 lab=vss}
T {passes for a positive sign} 940 660 0 0 0.16 0.16 {}
C {nand2.sym} 1000 800 0 0 {name=xselect_neg_close_i wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 780 0 0 {name=l91 lab=lo_q_t}
C {lab_pin.sym} 940 820 0 0 {name=l92 lab=neg_i}
C {lab_pin.sym} 1060 800 2 0 {name=l93 lab=select_neg_close_i}
C {lab_pin.sym} 1000 720 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1000 880 0 0 {name=l95 lab=vss}
T {passes for a negative sign} 940 910 0 0 0.16 0.16 {}
C {nand2.sym} 1300 675 0 0 {name=xmerge_close_i wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1240 655 0 0 {name=l96 lab=select_pos_close_i}
C {lab_pin.sym} 1240 695 0 0 {name=l97 lab=select_neg_close_i}
C {lab_pin.sym} 1360 675 2 0 {name=l98 lab=mux_close_i}
C {lab_pin.sym} 1300 595 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1300 755 0 0 {name=l100 lab=vss}
T {merges the two} 1240 785 0 0 0.16 0.16 {}
C {inv.sym} 1600 800 0 0 {name=xdelay_first_close_i wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1540 800 0 0 {name=l101 lab=mux_close_i}
C {lab_pin.sym} 1660 800 2 0 {name=l102 lab=delay_close_i_n}
C {lab_pin.sym} 1600 720 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1600 880 0 0 {name=l104 lab=vss}
T {window delay against the chain clocks} 1540 910 0 0 0.16 0.16 {}
C {inv.sym} 1900 800 0 0 {name=xdelay_second_close_i wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 1840 800 0 0 {name=l105 lab=delay_close_i_n}
C {lab_pin.sym} 1960 800 2 0 {name=l106 lab=delay_close_i}
C {lab_pin.sym} 1900 720 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1900 880 0 0 {name=l108 lab=vss}
T {an even count keeps the width} 1840 910 0 0 0.16 0.16 {}
C {inv.sym} 1600 550 0 0 {name=xphase_small_close_i wn=10u wp=20u ng=2 m='m'}
C {lab_pin.sym} 1540 550 0 0 {name=l109 lab=delay_close_i}
C {lab_pin.sym} 1660 550 2 0 {name=l110 lab=phase_close_i_n}
C {lab_pin.sym} 1600 470 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l112 lab=vss}
T {taper of four} 1540 660 0 0 0.16 0.16 {}
C {inv.sym} 1900 550 0 0 {name=xphase_large_close_i wn=44u wp=88u ng=8 m='m'}
C {lab_pin.sym} 1840 550 0 0 {name=l113 lab=phase_close_i_n}
C {lab_pin.sym} 1960 550 2 0 {name=l114 lab=phase_close_i}
C {lab_pin.sym} 1900 470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1900 630 0 0 {name=l116 lab=vss}
T {drives one window gate input} 1840 660 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1100 0 0 {name=xselect_pos_open_q wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 1080 0 0 {name=l117 lab=lo_q_t}
C {lab_pin.sym} 940 1120 0 0 {name=l118 lab=pos_q}
C {lab_pin.sym} 1060 1100 2 0 {name=l119 lab=select_pos_open_q}
C {lab_pin.sym} 1000 1020 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1000 1180 0 0 {name=l121 lab=vss}
T {passes for a positive sign} 940 1210 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1350 0 0 {name=xselect_neg_open_q wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 1330 0 0 {name=l122 lab=lo_q_c}
C {lab_pin.sym} 940 1370 0 0 {name=l123 lab=neg_q}
C {lab_pin.sym} 1060 1350 2 0 {name=l124 lab=select_neg_open_q}
C {lab_pin.sym} 1000 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1000 1430 0 0 {name=l126 lab=vss}
T {passes for a negative sign} 940 1460 0 0 0.16 0.16 {}
C {nand2.sym} 1300 1225 0 0 {name=xmerge_open_q wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1240 1205 0 0 {name=l127 lab=select_pos_open_q}
C {lab_pin.sym} 1240 1245 0 0 {name=l128 lab=select_neg_open_q}
C {lab_pin.sym} 1360 1225 2 0 {name=l129 lab=mux_open_q}
C {lab_pin.sym} 1300 1145 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1300 1305 0 0 {name=l131 lab=vss}
T {merges the two} 1240 1335 0 0 0.16 0.16 {}
C {inv.sym} 1600 1350 0 0 {name=xdelay_first_open_q wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1540 1350 0 0 {name=l132 lab=mux_open_q}
C {lab_pin.sym} 1660 1350 2 0 {name=l133 lab=delay_open_q_n}
C {lab_pin.sym} 1600 1270 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1600 1430 0 0 {name=l135 lab=vss}
T {window delay against the chain clocks} 1540 1460 0 0 0.16 0.16 {}
C {inv.sym} 1900 1350 0 0 {name=xdelay_second_open_q wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 1840 1350 0 0 {name=l136 lab=delay_open_q_n}
C {lab_pin.sym} 1960 1350 2 0 {name=l137 lab=delay_open_q}
C {lab_pin.sym} 1900 1270 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1900 1430 0 0 {name=l139 lab=vss}
T {an even count keeps the width} 1840 1460 0 0 0.16 0.16 {}
C {inv.sym} 1600 1100 0 0 {name=xphase_small_open_q wn=10u wp=20u ng=2 m='m'}
C {lab_pin.sym} 1540 1100 0 0 {name=l140 lab=delay_open_q}
C {lab_pin.sym} 1660 1100 2 0 {name=l141 lab=phase_open_q_n}
C {lab_pin.sym} 1600 1020 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1600 1180 0 0 {name=l143 lab=vss}
T {taper of four} 1540 1210 0 0 0.16 0.16 {}
C {inv.sym} 1900 1100 0 0 {name=xphase_large_open_q wn=44u wp=88u ng=8 m='m'}
C {lab_pin.sym} 1840 1100 0 0 {name=l144 lab=phase_open_q_n}
C {lab_pin.sym} 1960 1100 2 0 {name=l145 lab=phase_open_q}
C {lab_pin.sym} 1900 1020 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1900 1180 0 0 {name=l147 lab=vss}
T {drives one window gate input} 1840 1210 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1650 0 0 {name=xselect_pos_close_q wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 1630 0 0 {name=l148 lab=lo_i_t}
C {lab_pin.sym} 940 1670 0 0 {name=l149 lab=pos_q}
C {lab_pin.sym} 1060 1650 2 0 {name=l150 lab=select_pos_close_q}
C {lab_pin.sym} 1000 1570 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1000 1730 0 0 {name=l152 lab=vss}
T {passes for a positive sign} 940 1760 0 0 0.16 0.16 {}
C {nand2.sym} 1000 1900 0 0 {name=xselect_neg_close_q wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 940 1880 0 0 {name=l153 lab=lo_i_c}
C {lab_pin.sym} 940 1920 0 0 {name=l154 lab=neg_q}
C {lab_pin.sym} 1060 1900 2 0 {name=l155 lab=select_neg_close_q}
C {lab_pin.sym} 1000 1820 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 1000 1980 0 0 {name=l157 lab=vss}
T {passes for a negative sign} 940 2010 0 0 0.16 0.16 {}
C {nand2.sym} 1300 1775 0 0 {name=xmerge_close_q wn=3u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1240 1755 0 0 {name=l158 lab=select_pos_close_q}
C {lab_pin.sym} 1240 1795 0 0 {name=l159 lab=select_neg_close_q}
C {lab_pin.sym} 1360 1775 2 0 {name=l160 lab=mux_close_q}
C {lab_pin.sym} 1300 1695 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1300 1855 0 0 {name=l162 lab=vss}
T {merges the two} 1240 1885 0 0 0.16 0.16 {}
C {inv.sym} 1600 1900 0 0 {name=xdelay_first_close_q wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1540 1900 0 0 {name=l163 lab=mux_close_q}
C {lab_pin.sym} 1660 1900 2 0 {name=l164 lab=delay_close_q_n}
C {lab_pin.sym} 1600 1820 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1600 1980 0 0 {name=l166 lab=vss}
T {window delay against the chain clocks} 1540 2010 0 0 0.16 0.16 {}
C {inv.sym} 1900 1900 0 0 {name=xdelay_second_close_q wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 1840 1900 0 0 {name=l167 lab=delay_close_q_n}
C {lab_pin.sym} 1960 1900 2 0 {name=l168 lab=delay_close_q}
C {lab_pin.sym} 1900 1820 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1900 1980 0 0 {name=l170 lab=vss}
T {an even count keeps the width} 1840 2010 0 0 0.16 0.16 {}
C {inv.sym} 1600 1650 0 0 {name=xphase_small_close_q wn=10u wp=20u ng=2 m='m'}
C {lab_pin.sym} 1540 1650 0 0 {name=l171 lab=delay_close_q}
C {lab_pin.sym} 1660 1650 2 0 {name=l172 lab=phase_close_q_n}
C {lab_pin.sym} 1600 1570 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1600 1730 0 0 {name=l174 lab=vss}
T {taper of four} 1540 1760 0 0 0.16 0.16 {}
C {inv.sym} 1900 1650 0 0 {name=xphase_large_close_q wn=44u wp=88u ng=8 m='m'}
C {lab_pin.sym} 1840 1650 0 0 {name=l175 lab=phase_close_q_n}
C {lab_pin.sym} 1960 1650 2 0 {name=l176 lab=phase_close_q}
C {lab_pin.sym} 1900 1570 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1900 1730 0 0 {name=l178 lab=vss}
T {drives one window gate input} 1840 1760 0 0 0.16 0.16 {}
T {windows: NAND2 of the two phases, then the spine driver} 2250 -300 0 0 0.3 0.3 {}
C {nand2.sym} 2300 0 0 0 {name=xwindow_i wn=140u wp=175u ng=14 m='m'}
C {lab_pin.sym} 2240 -20 0 0 {name=l179 lab=phase_open_i}
C {lab_pin.sym} 2240 20 0 0 {name=l180 lab=phase_close_i}
C {lab_pin.sym} 2360 0 2 0 {name=l181 lab=window_i_n}
C {lab_pin.sym} 2300 -80 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 2300 80 0 0 {name=l183 lab=vss}
T {opening phase on the input next to y} 2240 110 0 0 0.16 0.16 {}
C {inv.sym} 2600 0 0 0 {name=xspine_i wn=175u wp=350u ng=35 m='m'}
C {lab_pin.sym} 2540 0 0 0 {name=l184 lab=window_i_n}
C {lab_pin.sym} 2660 0 2 0 {name=l185 lab=ck_i}
C {lab_pin.sym} 2600 -80 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 2600 80 0 0 {name=l187 lab=vss}
T {120 window inputs and their wire, fanout of three} 2540 110 0 0 0.16 0.16 {}
C {nand2.sym} 2300 1100 0 0 {name=xwindow_q wn=140u wp=175u ng=14 m='m'}
C {lab_pin.sym} 2240 1080 0 0 {name=l188 lab=phase_open_q}
C {lab_pin.sym} 2240 1120 0 0 {name=l189 lab=phase_close_q}
C {lab_pin.sym} 2360 1100 2 0 {name=l190 lab=window_q_n}
C {lab_pin.sym} 2300 1020 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2300 1180 0 0 {name=l192 lab=vss}
T {opening phase on the input next to y} 2240 1210 0 0 0.16 0.16 {}
C {inv.sym} 2600 1100 0 0 {name=xspine_q wn=175u wp=350u ng=35 m='m'}
C {lab_pin.sym} 2540 1100 0 0 {name=l193 lab=window_q_n}
C {lab_pin.sym} 2660 1100 2 0 {name=l194 lab=ck_q}
C {lab_pin.sym} 2600 1020 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 2600 1180 0 0 {name=l196 lab=vss}
T {120 window inputs and their wire, fanout of three} 2540 1210 0 0 0.16 0.16 {}
T {clock taps: k90 and k180 time the enable latches, ck90 and ck180 the gates} 0 1000 0 0 0.3 0.3 {}
C {inv.sym} 0 1100 0 0 {name=xtap_first_q wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} -60 1100 0 0 {name=l197 lab=lo_q_t}
C {lab_pin.sym} 60 1100 2 0 {name=l198 lab=k270}
C {lab_pin.sym} 0 1020 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 0 1180 0 0 {name=l200 lab=vss}
T {one tap on each splitter output} -60 1210 0 0 0.16 0.16 {}
C {inv.sym} 300 1100 0 0 {name=xtap_second_q wn=14u wp=28u ng=2 m='m'}
C {lab_pin.sym} 240 1100 0 0 {name=l201 lab=k270}
C {lab_pin.sym} 360 1100 2 0 {name=l202 lab=k90}
C {lab_pin.sym} 300 1020 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 300 1180 0 0 {name=l204 lab=vss}
T {three gates and the latches} 240 1210 0 0 0.16 0.16 {}
C {inv.sym} 0 1300 0 0 {name=xtap_first_i wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} -60 1300 0 0 {name=l205 lab=lo_i_c}
C {lab_pin.sym} 60 1300 2 0 {name=l206 lab=k0}
C {lab_pin.sym} 0 1220 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 0 1380 0 0 {name=l208 lab=vss}
T {one tap on each splitter output} -60 1410 0 0 0.16 0.16 {}
C {inv.sym} 300 1300 0 0 {name=xtap_second_i wn=14u wp=28u ng=2 m='m'}
C {lab_pin.sym} 240 1300 0 0 {name=l209 lab=k0}
C {lab_pin.sym} 360 1300 2 0 {name=l210 lab=k180}
C {lab_pin.sym} 300 1220 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 300 1380 0 0 {name=l212 lab=vss}
T {three gates and the latches} 240 1410 0 0 0.16 0.16 {}
C {inv.sym} 0 1500 0 0 {name=xflop_clock wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} -60 1500 0 0 {name=l213 lab=lo_q_c}
C {lab_pin.sym} 60 1500 2 0 {name=l214 lab=ck90}
C {lab_pin.sym} 0 1420 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 0 1580 0 0 {name=l216 lab=vss}
T {seven flop clocks and the I gates, two stages ahead of k90} -60 1610 0 0 0.16 0.16 {}
C {inv.sym} 0 1700 0 0 {name=xgate_clock_q wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} -60 1700 0 0 {name=l217 lab=lo_i_t}
C {lab_pin.sym} 60 1700 2 0 {name=l218 lab=ck180}
C {lab_pin.sym} 0 1620 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 0 1780 0 0 {name=l220 lab=vss}
T {the Q gates, two stages ahead of k180} -60 1810 0 0 0.16 0.16 {}
C {inv.sym} 300 1700 0 0 {name=xgate_clock_load wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} 240 1700 0 0 {name=l221 lab=ck180}
C {lab_pin.sym} 360 1700 2 0 {name=l222 lab=ck180_n}
C {lab_pin.sym} 300 1620 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 300 1780 0 0 {name=l224 lab=vss}
T {as the seven flop clocks on ck90} 240 1810 0 0 0.16 0.16 {}
T {chain clock gates and drivers, the ckl drivers are scaled to the same delay} 1000 2200 0 0 0.3 0.3 {}
C {nand2.sym} 1000 2300 0 0 {name=xgate_cka_i wn=8u wp=8u ng=1 m='m'}
C {lab_pin.sym} 940 2280 0 0 {name=l225 lab=ck90}
C {lab_pin.sym} 940 2320 0 0 {name=l226 lab=encka_i}
C {lab_pin.sym} 1060 2300 2 0 {name=l227 lab=cka_i_g}
C {lab_pin.sym} 1000 2220 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 1000 2380 0 0 {name=l229 lab=vss}
T {like the other chain gate} 940 2410 0 0 0.16 0.16 {}
C {inv.sym} 1300 2300 0 0 {name=xcka_1_i wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1240 2300 0 0 {name=l230 lab=cka_i_g}
C {lab_pin.sym} 1360 2300 2 0 {name=l231 lab=cka_i_1}
C {lab_pin.sym} 1300 2220 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 1300 2380 0 0 {name=l233 lab=vss}
C {inv.sym} 1600 2300 0 0 {name=xcka_2_i wn=18u wp=36u ng=4 m='m'}
C {lab_pin.sym} 1540 2300 0 0 {name=l234 lab=cka_i_1}
C {lab_pin.sym} 1660 2300 2 0 {name=l235 lab=cka_i_2}
C {lab_pin.sym} 1600 2220 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 1600 2380 0 0 {name=l237 lab=vss}
C {inv.sym} 1900 2300 0 0 {name=xcka_3_i wn=50u wp=100u ng=10 m='m'}
C {lab_pin.sym} 1840 2300 0 0 {name=l238 lab=cka_i_2}
C {lab_pin.sym} 1960 2300 2 0 {name=l239 lab=cka_i}
C {lab_pin.sym} 1900 2220 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 1900 2380 0 0 {name=l241 lab=vss}
T {105 flop clocks and wire} 1840 2410 0 0 0.16 0.16 {}
C {nand2.sym} 1000 2550 0 0 {name=xgate_ckl_i wn=8u wp=8u ng=1 m='m'}
C {lab_pin.sym} 940 2530 0 0 {name=l242 lab=ck90}
C {lab_pin.sym} 940 2570 0 0 {name=l243 lab=enckl_i}
C {lab_pin.sym} 1060 2550 2 0 {name=l244 lab=ckl_i_g}
C {lab_pin.sym} 1000 2470 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1000 2630 0 0 {name=l246 lab=vss}
T {like the other chain gate} 940 2660 0 0 0.16 0.16 {}
C {inv.sym} 1300 2550 0 0 {name=xckl_1_i wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1240 2550 0 0 {name=l247 lab=ckl_i_g}
C {lab_pin.sym} 1360 2550 2 0 {name=l248 lab=ckl_i_1}
C {lab_pin.sym} 1300 2470 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1300 2630 0 0 {name=l250 lab=vss}
C {inv.sym} 1600 2550 0 0 {name=xckl_2_i wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 2550 0 0 {name=l251 lab=ckl_i_1}
C {lab_pin.sym} 1660 2550 2 0 {name=l252 lab=ckl_i_2}
C {lab_pin.sym} 1600 2470 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1600 2630 0 0 {name=l254 lab=vss}
C {inv.sym} 1900 2550 0 0 {name=xckl_3_i wn=14u wp=28u ng=2 m='m'}
C {lab_pin.sym} 1840 2550 0 0 {name=l255 lab=ckl_i_2}
C {lab_pin.sym} 1960 2550 2 0 {name=l256 lab=ckl_i}
C {lab_pin.sym} 1900 2470 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1900 2630 0 0 {name=l258 lab=vss}
T {15 flop clocks and wire} 1840 2660 0 0 0.16 0.16 {}
C {nand2.sym} 1000 2800 0 0 {name=xgate_cks_i wn=8u wp=8u ng=1 m='m'}
C {lab_pin.sym} 940 2780 0 0 {name=l259 lab=ck90}
C {lab_pin.sym} 940 2820 0 0 {name=l260 lab=encks_i}
C {lab_pin.sym} 1060 2800 2 0 {name=l261 lab=cks_i_g}
C {lab_pin.sym} 1000 2720 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 1000 2880 0 0 {name=l263 lab=vss}
T {like the chain gates} 940 2910 0 0 0.16 0.16 {}
C {inv.sym} 1300 2800 0 0 {name=xcks_i wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1240 2800 0 0 {name=l264 lab=cks_i_g}
C {lab_pin.sym} 1360 2800 2 0 {name=l265 lab=cks_i}
C {lab_pin.sym} 1300 2720 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 1300 2880 0 0 {name=l267 lab=vss}
T {one flop clock} 1240 2910 0 0 0.16 0.16 {}
C {nand2.sym} 1000 3100 0 0 {name=xgate_cka_q wn=8u wp=8u ng=1 m='m'}
C {lab_pin.sym} 940 3080 0 0 {name=l268 lab=ck180}
C {lab_pin.sym} 940 3120 0 0 {name=l269 lab=encka_q}
C {lab_pin.sym} 1060 3100 2 0 {name=l270 lab=cka_q_g}
C {lab_pin.sym} 1000 3020 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1000 3180 0 0 {name=l272 lab=vss}
T {like the other chain gate} 940 3210 0 0 0.16 0.16 {}
C {inv.sym} 1300 3100 0 0 {name=xcka_1_q wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1240 3100 0 0 {name=l273 lab=cka_q_g}
C {lab_pin.sym} 1360 3100 2 0 {name=l274 lab=cka_q_1}
C {lab_pin.sym} 1300 3020 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1300 3180 0 0 {name=l276 lab=vss}
C {inv.sym} 1600 3100 0 0 {name=xcka_2_q wn=18u wp=36u ng=4 m='m'}
C {lab_pin.sym} 1540 3100 0 0 {name=l277 lab=cka_q_1}
C {lab_pin.sym} 1660 3100 2 0 {name=l278 lab=cka_q_2}
C {lab_pin.sym} 1600 3020 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1600 3180 0 0 {name=l280 lab=vss}
C {inv.sym} 1900 3100 0 0 {name=xcka_3_q wn=50u wp=100u ng=10 m='m'}
C {lab_pin.sym} 1840 3100 0 0 {name=l281 lab=cka_q_2}
C {lab_pin.sym} 1960 3100 2 0 {name=l282 lab=cka_q}
C {lab_pin.sym} 1900 3020 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1900 3180 0 0 {name=l284 lab=vss}
T {105 flop clocks and wire} 1840 3210 0 0 0.16 0.16 {}
C {nand2.sym} 1000 3350 0 0 {name=xgate_ckl_q wn=8u wp=8u ng=1 m='m'}
C {lab_pin.sym} 940 3330 0 0 {name=l285 lab=ck180}
C {lab_pin.sym} 940 3370 0 0 {name=l286 lab=enckl_q}
C {lab_pin.sym} 1060 3350 2 0 {name=l287 lab=ckl_q_g}
C {lab_pin.sym} 1000 3270 0 0 {name=l288 lab=vdd}
C {lab_pin.sym} 1000 3430 0 0 {name=l289 lab=vss}
T {like the other chain gate} 940 3460 0 0 0.16 0.16 {}
C {inv.sym} 1300 3350 0 0 {name=xckl_1_q wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1240 3350 0 0 {name=l290 lab=ckl_q_g}
C {lab_pin.sym} 1360 3350 2 0 {name=l291 lab=ckl_q_1}
C {lab_pin.sym} 1300 3270 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 1300 3430 0 0 {name=l293 lab=vss}
C {inv.sym} 1600 3350 0 0 {name=xckl_2_q wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 3350 0 0 {name=l294 lab=ckl_q_1}
C {lab_pin.sym} 1660 3350 2 0 {name=l295 lab=ckl_q_2}
C {lab_pin.sym} 1600 3270 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 1600 3430 0 0 {name=l297 lab=vss}
C {inv.sym} 1900 3350 0 0 {name=xckl_3_q wn=14u wp=28u ng=2 m='m'}
C {lab_pin.sym} 1840 3350 0 0 {name=l298 lab=ckl_q_2}
C {lab_pin.sym} 1960 3350 2 0 {name=l299 lab=ckl_q}
C {lab_pin.sym} 1900 3270 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 1900 3430 0 0 {name=l301 lab=vss}
T {15 flop clocks and wire} 1840 3460 0 0 0.16 0.16 {}
C {nand2.sym} 1000 3600 0 0 {name=xgate_cks_q wn=8u wp=8u ng=1 m='m'}
C {lab_pin.sym} 940 3580 0 0 {name=l302 lab=ck180}
C {lab_pin.sym} 940 3620 0 0 {name=l303 lab=encks_q}
C {lab_pin.sym} 1060 3600 2 0 {name=l304 lab=cks_q_g}
C {lab_pin.sym} 1000 3520 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1000 3680 0 0 {name=l306 lab=vss}
T {like the chain gates} 940 3710 0 0 0.16 0.16 {}
C {inv.sym} 1300 3600 0 0 {name=xcks_q wn=2u wp=4u ng=1 m='m'}
C {lab_pin.sym} 1240 3600 0 0 {name=l307 lab=cks_q_g}
C {lab_pin.sym} 1360 3600 2 0 {name=l308 lab=cks_q}
C {lab_pin.sym} 1300 3520 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1300 3680 0 0 {name=l310 lab=vss}
T {one flop clock} 1240 3710 0 0 0.16 0.16 {}
T {sclk detection, divider and strobes, flops on ck90} 0 3800 0 0 0.3 0.3 {}
C {inv.sym} 0 3900 0 0 {name=xsclk_n wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} -60 3900 0 0 {name=l311 lab=sclk}
C {lab_pin.sym} 60 3900 2 0 {name=l312 lab=sclk_n}
C {lab_pin.sym} 0 3820 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 0 3980 0 0 {name=l314 lab=vss}
C {tspc_dff.sym} 300 3900 0 0 {name=xsample m='m'}
C {lab_pin.sym} 240 3880 0 0 {name=l315 lab=sclk}
C {lab_pin.sym} 240 3920 0 0 {name=l316 lab=ck90}
C {lab_pin.sym} 360 3900 2 0 {name=l317 lab=r1}
C {lab_pin.sym} 300 3840 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 300 3960 0 0 {name=l319 lab=vss}
T {sclk sampled} 240 4010 0 0 0.16 0.16 {}
C {nor2.sym} 600 3900 0 0 {name=xfirst wn=2u wp=6u ng=1 m='m'}
C {lab_pin.sym} 540 3880 0 0 {name=l320 lab=sclk_n}
C {lab_pin.sym} 540 3920 0 0 {name=l321 lab=r1}
C {lab_pin.sym} 660 3900 2 0 {name=l322 lab=first_next}
C {lab_pin.sym} 600 3820 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 600 3980 0 0 {name=l324 lab=vss}
T {sclk high, not yet sampled} 540 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 900 3900 0 0 {name=xcycle1_flop m='m'}
C {lab_pin.sym} 840 3880 0 0 {name=l325 lab=first_next}
C {lab_pin.sym} 840 3920 0 0 {name=l326 lab=ck90}
C {lab_pin.sym} 960 3900 2 0 {name=l327 lab=cycle1}
C {lab_pin.sym} 900 3840 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} 900 3960 0 0 {name=l329 lab=vss}
T {high in cycle 1} 840 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 1200 3900 0 0 {name=xstrobe_2 m='m'}
C {lab_pin.sym} 1140 3880 0 0 {name=l330 lab=cycle1}
C {lab_pin.sym} 1140 3920 0 0 {name=l331 lab=ck90}
C {lab_pin.sym} 1260 3900 2 0 {name=l332 lab=sign_strobe}
C {lab_pin.sym} 1200 3840 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1200 3960 0 0 {name=l334 lab=vss}
T {cycle 2, sign edge} 1140 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 1500 3900 0 0 {name=xstrobe_3 m='m'}
C {lab_pin.sym} 1440 3880 0 0 {name=l335 lab=sign_strobe}
C {lab_pin.sym} 1440 3920 0 0 {name=l336 lab=ck90}
C {lab_pin.sym} 1560 3900 2 0 {name=l337 lab=strobe3}
C {lab_pin.sym} 1500 3840 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 1500 3960 0 0 {name=l339 lab=vss}
T {cycle 3} 1440 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 0 4200 0 0 {name=xfsel_flop m='m'}
C {lab_pin.sym} -60 4180 0 0 {name=l340 lab=fsel}
C {lab_pin.sym} -60 4220 0 0 {name=l341 lab=ck90}
C {lab_pin.sym} 60 4200 2 0 {name=l342 lab=fsel_r}
C {lab_pin.sym} 0 4140 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 0 4260 0 0 {name=l344 lab=vss}
T {fsel retimed} -60 4310 0 0 0.16 0.16 {}
C {inv.sym} 300 4200 0 0 {name=xfsel_n wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 240 4200 0 0 {name=l345 lab=fsel_r}
C {lab_pin.sym} 360 4200 2 0 {name=l346 lab=fsel_rn}
C {lab_pin.sym} 300 4120 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 300 4280 0 0 {name=l348 lab=vss}
C {nand2.sym} 600 4200 0 0 {name=xload_fast wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 540 4180 0 0 {name=l349 lab=sign_strobe}
C {lab_pin.sym} 540 4220 0 0 {name=l350 lab=fsel_r}
C {lab_pin.sym} 660 4200 2 0 {name=l351 lab=load_fast_n}
C {lab_pin.sym} 600 4120 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} 600 4280 0 0 {name=l353 lab=vss}
C {nand2.sym} 900 4200 0 0 {name=xload_slow wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 840 4180 0 0 {name=l354 lab=strobe3}
C {lab_pin.sym} 840 4220 0 0 {name=l355 lab=fsel_rn}
C {lab_pin.sym} 960 4200 2 0 {name=l356 lab=load_slow_n}
C {lab_pin.sym} 900 4120 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 900 4280 0 0 {name=l358 lab=vss}
C {nand2.sym} 1200 4200 0 0 {name=xload_select wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 1140 4180 0 0 {name=l359 lab=load_fast_n}
C {lab_pin.sym} 1140 4220 0 0 {name=l360 lab=load_slow_n}
C {lab_pin.sym} 1260 4200 2 0 {name=l361 lab=load_next}
C {lab_pin.sym} 1200 4120 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} 1200 4280 0 0 {name=l363 lab=vss}
C {tspc_dff.sym} 1500 4200 0 0 {name=xload_flop m='m'}
C {lab_pin.sym} 1440 4180 0 0 {name=l364 lab=load_next}
C {lab_pin.sym} 1440 4220 0 0 {name=l365 lab=ck90}
C {lab_pin.sym} 1560 4200 2 0 {name=l366 lab=load}
C {lab_pin.sym} 1500 4140 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1500 4260 0 0 {name=l368 lab=vss}
T {cycle 3 at fsel = 1, 4 at fsel = 0} 1440 4310 0 0 0.16 0.16 {}
C {nor2.sym} 600 4500 0 0 {name=xdivider_hold wn=2u wp=6u ng=1 m='m'}
C {lab_pin.sym} 540 4480 0 0 {name=l369 lab=fsel_r}
C {lab_pin.sym} 540 4520 0 0 {name=l370 lab=cycle1}
C {lab_pin.sym} 660 4500 2 0 {name=l371 lab=divider_hold}
C {lab_pin.sym} 600 4420 0 0 {name=l372 lab=vdd}
C {lab_pin.sym} 600 4580 0 0 {name=l373 lab=vss}
T {neither fsel nor cycle 1} 540 4610 0 0 0.16 0.16 {}
C {nand2.sym} 900 4500 0 0 {name=xdivider_next wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 840 4480 0 0 {name=l374 lab=enable}
C {lab_pin.sym} 840 4520 0 0 {name=l375 lab=divider_hold}
C {lab_pin.sym} 960 4500 2 0 {name=l376 lab=enable_next}
C {lab_pin.sym} 900 4420 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 900 4580 0 0 {name=l378 lab=vss}
T {toggles unless held} 840 4610 0 0 0.16 0.16 {}
C {tspc_dff.sym} 1200 4500 0 0 {name=xdivider m='m'}
C {lab_pin.sym} 1140 4480 0 0 {name=l379 lab=enable_next}
C {lab_pin.sym} 1140 4520 0 0 {name=l380 lab=ck90}
C {lab_pin.sym} 1260 4500 2 0 {name=l381 lab=enable}
C {lab_pin.sym} 1200 4440 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 1200 4560 0 0 {name=l383 lab=vss}
T {divide-by-two, set in cycle 2} 1140 4610 0 0 0.16 0.16 {}
T {enable latches: I while k90 is low, Q while k180 is low, Q after I} 1600 3800 0 0 0.3 0.3 {}
C {tinv.sym} 1600 3900 0 0 {name=xlatch_in_encka_i wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 3860 0 0 {name=l384 lab=enable}
C {lab_pin.sym} 1540 3900 0 0 {name=l385 lab=k270}
C {lab_pin.sym} 1540 3940 0 0 {name=l386 lab=k90}
C {lab_pin.sym} 1660 3900 2 0 {name=l387 lab=encka_i_n}
C {lab_pin.sym} 1600 3800 0 0 {name=l388 lab=vdd}
C {lab_pin.sym} 1600 4000 0 0 {name=l389 lab=vss}
C {inv.sym} 1900 3900 0 0 {name=xlatch_out_encka_i wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} 1840 3900 0 0 {name=l390 lab=encka_i_n}
C {lab_pin.sym} 1960 3900 2 0 {name=l391 lab=encka_i}
C {lab_pin.sym} 1900 3820 0 0 {name=l392 lab=vdd}
C {lab_pin.sym} 1900 3980 0 0 {name=l393 lab=vss}
T {drives one gate} 1840 4010 0 0 0.16 0.16 {}
C {tinv.sym} 2200 3900 0 0 {name=xlatch_hold_encka_i wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 2140 3860 0 0 {name=l394 lab=encka_i}
C {lab_pin.sym} 2140 3900 0 0 {name=l395 lab=k90}
C {lab_pin.sym} 2140 3940 0 0 {name=l396 lab=k270}
C {lab_pin.sym} 2260 3900 2 0 {name=l397 lab=encka_i_n}
C {lab_pin.sym} 2200 3800 0 0 {name=l398 lab=vdd}
C {lab_pin.sym} 2200 4000 0 0 {name=l399 lab=vss}
T {keeper} 2140 4010 0 0 0.16 0.16 {}
C {tinv.sym} 1600 4150 0 0 {name=xlatch_in_enckl_i wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 4110 0 0 {name=l400 lab=load}
C {lab_pin.sym} 1540 4150 0 0 {name=l401 lab=k270}
C {lab_pin.sym} 1540 4190 0 0 {name=l402 lab=k90}
C {lab_pin.sym} 1660 4150 2 0 {name=l403 lab=enckl_i_n}
C {lab_pin.sym} 1600 4050 0 0 {name=l404 lab=vdd}
C {lab_pin.sym} 1600 4250 0 0 {name=l405 lab=vss}
C {inv.sym} 1900 4150 0 0 {name=xlatch_out_enckl_i wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} 1840 4150 0 0 {name=l406 lab=enckl_i_n}
C {lab_pin.sym} 1960 4150 2 0 {name=l407 lab=enckl_i}
C {lab_pin.sym} 1900 4070 0 0 {name=l408 lab=vdd}
C {lab_pin.sym} 1900 4230 0 0 {name=l409 lab=vss}
T {drives one gate} 1840 4260 0 0 0.16 0.16 {}
C {tinv.sym} 2200 4150 0 0 {name=xlatch_hold_enckl_i wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 2140 4110 0 0 {name=l410 lab=enckl_i}
C {lab_pin.sym} 2140 4150 0 0 {name=l411 lab=k90}
C {lab_pin.sym} 2140 4190 0 0 {name=l412 lab=k270}
C {lab_pin.sym} 2260 4150 2 0 {name=l413 lab=enckl_i_n}
C {lab_pin.sym} 2200 4050 0 0 {name=l414 lab=vdd}
C {lab_pin.sym} 2200 4250 0 0 {name=l415 lab=vss}
T {keeper} 2140 4260 0 0 0.16 0.16 {}
C {tinv.sym} 1600 4400 0 0 {name=xlatch_in_encks_i wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 4360 0 0 {name=l416 lab=sign_strobe}
C {lab_pin.sym} 1540 4400 0 0 {name=l417 lab=k270}
C {lab_pin.sym} 1540 4440 0 0 {name=l418 lab=k90}
C {lab_pin.sym} 1660 4400 2 0 {name=l419 lab=encks_i_n}
C {lab_pin.sym} 1600 4300 0 0 {name=l420 lab=vdd}
C {lab_pin.sym} 1600 4500 0 0 {name=l421 lab=vss}
C {inv.sym} 1900 4400 0 0 {name=xlatch_out_encks_i wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} 1840 4400 0 0 {name=l422 lab=encks_i_n}
C {lab_pin.sym} 1960 4400 2 0 {name=l423 lab=encks_i}
C {lab_pin.sym} 1900 4320 0 0 {name=l424 lab=vdd}
C {lab_pin.sym} 1900 4480 0 0 {name=l425 lab=vss}
T {drives one gate} 1840 4510 0 0 0.16 0.16 {}
C {tinv.sym} 2200 4400 0 0 {name=xlatch_hold_encks_i wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 2140 4360 0 0 {name=l426 lab=encks_i}
C {lab_pin.sym} 2140 4400 0 0 {name=l427 lab=k90}
C {lab_pin.sym} 2140 4440 0 0 {name=l428 lab=k270}
C {lab_pin.sym} 2260 4400 2 0 {name=l429 lab=encks_i_n}
C {lab_pin.sym} 2200 4300 0 0 {name=l430 lab=vdd}
C {lab_pin.sym} 2200 4500 0 0 {name=l431 lab=vss}
T {keeper} 2140 4510 0 0 0.16 0.16 {}
C {tinv.sym} 1600 4650 0 0 {name=xlatch_in_encka_q wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 4610 0 0 {name=l432 lab=encka_i}
C {lab_pin.sym} 1540 4650 0 0 {name=l433 lab=k0}
C {lab_pin.sym} 1540 4690 0 0 {name=l434 lab=k180}
C {lab_pin.sym} 1660 4650 2 0 {name=l435 lab=encka_q_n}
C {lab_pin.sym} 1600 4550 0 0 {name=l436 lab=vdd}
C {lab_pin.sym} 1600 4750 0 0 {name=l437 lab=vss}
C {inv.sym} 1900 4650 0 0 {name=xlatch_out_encka_q wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} 1840 4650 0 0 {name=l438 lab=encka_q_n}
C {lab_pin.sym} 1960 4650 2 0 {name=l439 lab=encka_q}
C {lab_pin.sym} 1900 4570 0 0 {name=l440 lab=vdd}
C {lab_pin.sym} 1900 4730 0 0 {name=l441 lab=vss}
T {drives one gate} 1840 4760 0 0 0.16 0.16 {}
C {tinv.sym} 2200 4650 0 0 {name=xlatch_hold_encka_q wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 2140 4610 0 0 {name=l442 lab=encka_q}
C {lab_pin.sym} 2140 4650 0 0 {name=l443 lab=k180}
C {lab_pin.sym} 2140 4690 0 0 {name=l444 lab=k0}
C {lab_pin.sym} 2260 4650 2 0 {name=l445 lab=encka_q_n}
C {lab_pin.sym} 2200 4550 0 0 {name=l446 lab=vdd}
C {lab_pin.sym} 2200 4750 0 0 {name=l447 lab=vss}
T {keeper} 2140 4760 0 0 0.16 0.16 {}
C {tinv.sym} 1600 4900 0 0 {name=xlatch_in_enckl_q wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 4860 0 0 {name=l448 lab=enckl_i}
C {lab_pin.sym} 1540 4900 0 0 {name=l449 lab=k0}
C {lab_pin.sym} 1540 4940 0 0 {name=l450 lab=k180}
C {lab_pin.sym} 1660 4900 2 0 {name=l451 lab=enckl_q_n}
C {lab_pin.sym} 1600 4800 0 0 {name=l452 lab=vdd}
C {lab_pin.sym} 1600 5000 0 0 {name=l453 lab=vss}
C {inv.sym} 1900 4900 0 0 {name=xlatch_out_enckl_q wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} 1840 4900 0 0 {name=l454 lab=enckl_q_n}
C {lab_pin.sym} 1960 4900 2 0 {name=l455 lab=enckl_q}
C {lab_pin.sym} 1900 4820 0 0 {name=l456 lab=vdd}
C {lab_pin.sym} 1900 4980 0 0 {name=l457 lab=vss}
T {drives one gate} 1840 5010 0 0 0.16 0.16 {}
C {tinv.sym} 2200 4900 0 0 {name=xlatch_hold_enckl_q wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 2140 4860 0 0 {name=l458 lab=enckl_q}
C {lab_pin.sym} 2140 4900 0 0 {name=l459 lab=k180}
C {lab_pin.sym} 2140 4940 0 0 {name=l460 lab=k0}
C {lab_pin.sym} 2260 4900 2 0 {name=l461 lab=enckl_q_n}
C {lab_pin.sym} 2200 4800 0 0 {name=l462 lab=vdd}
C {lab_pin.sym} 2200 5000 0 0 {name=l463 lab=vss}
T {keeper} 2140 5010 0 0 0.16 0.16 {}
C {tinv.sym} 1600 5150 0 0 {name=xlatch_in_encks_q wn=6u wp=12u ng=1 m='m'}
C {lab_pin.sym} 1540 5110 0 0 {name=l464 lab=encks_i}
C {lab_pin.sym} 1540 5150 0 0 {name=l465 lab=k0}
C {lab_pin.sym} 1540 5190 0 0 {name=l466 lab=k180}
C {lab_pin.sym} 1660 5150 2 0 {name=l467 lab=encks_q_n}
C {lab_pin.sym} 1600 5050 0 0 {name=l468 lab=vdd}
C {lab_pin.sym} 1600 5250 0 0 {name=l469 lab=vss}
C {inv.sym} 1900 5150 0 0 {name=xlatch_out_encks_q wn=8u wp=16u ng=2 m='m'}
C {lab_pin.sym} 1840 5150 0 0 {name=l470 lab=encks_q_n}
C {lab_pin.sym} 1960 5150 2 0 {name=l471 lab=encks_q}
C {lab_pin.sym} 1900 5070 0 0 {name=l472 lab=vdd}
C {lab_pin.sym} 1900 5230 0 0 {name=l473 lab=vss}
T {drives one gate} 1840 5260 0 0 0.16 0.16 {}
C {tinv.sym} 2200 5150 0 0 {name=xlatch_hold_encks_q wn=1u wp=2u ng=1 m='m'}
C {lab_pin.sym} 2140 5110 0 0 {name=l474 lab=encks_q}
C {lab_pin.sym} 2140 5150 0 0 {name=l475 lab=k180}
C {lab_pin.sym} 2140 5190 0 0 {name=l476 lab=k0}
C {lab_pin.sym} 2260 5150 2 0 {name=l477 lab=encks_q_n}
C {lab_pin.sym} 2200 5050 0 0 {name=l478 lab=vdd}
C {lab_pin.sym} 2200 5250 0 0 {name=l479 lab=vss}
T {keeper} 2140 5260 0 0 0.16 0.16 {}
T {sign flops and select buffers} 2600 3800 0 0 0.3 0.3 {}
C {tspc_dff.sym} 2600 3900 0 0 {name=xsign_flop_i m='m'}
C {lab_pin.sym} 2540 3880 0 0 {name=l480 lab=sign_i}
C {lab_pin.sym} 2540 3920 0 0 {name=l481 lab=cks_i}
C {lab_pin.sym} 2660 3900 2 0 {name=l482 lab=sign_i_r}
C {lab_pin.sym} 2600 3840 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 2600 3960 0 0 {name=l484 lab=vss}
T {clocked one step before ckl_i} 2540 4010 0 0 0.16 0.16 {}
C {inv.sym} 2900 3900 0 0 {name=xselect_pos_i wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 2840 3900 0 0 {name=l485 lab=sign_i_r}
C {lab_pin.sym} 2960 3900 2 0 {name=l486 lab=pos_i}
C {lab_pin.sym} 2900 3820 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 2900 3980 0 0 {name=l488 lab=vss}
T {enables of four muxes} 2840 4010 0 0 0.16 0.16 {}
C {inv.sym} 3200 3900 0 0 {name=xselect_neg_i wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 3140 3900 0 0 {name=l489 lab=pos_i}
C {lab_pin.sym} 3260 3900 2 0 {name=l490 lab=neg_i}
C {lab_pin.sym} 3200 3820 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 3200 3980 0 0 {name=l492 lab=vss}
T {enables of four muxes} 3140 4010 0 0 0.16 0.16 {}
C {tspc_dff.sym} 2600 4150 0 0 {name=xsign_flop_q m='m'}
C {lab_pin.sym} 2540 4130 0 0 {name=l493 lab=sign_q}
C {lab_pin.sym} 2540 4170 0 0 {name=l494 lab=cks_q}
C {lab_pin.sym} 2660 4150 2 0 {name=l495 lab=sign_q_r}
C {lab_pin.sym} 2600 4090 0 0 {name=l496 lab=vdd}
C {lab_pin.sym} 2600 4210 0 0 {name=l497 lab=vss}
T {clocked one step before ckl_q} 2540 4260 0 0 0.16 0.16 {}
C {inv.sym} 2900 4150 0 0 {name=xselect_pos_q wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 2840 4150 0 0 {name=l498 lab=sign_q_r}
C {lab_pin.sym} 2960 4150 2 0 {name=l499 lab=pos_q}
C {lab_pin.sym} 2900 4070 0 0 {name=l500 lab=vdd}
C {lab_pin.sym} 2900 4230 0 0 {name=l501 lab=vss}
T {enables of four muxes} 2840 4260 0 0 0.16 0.16 {}
C {inv.sym} 3200 4150 0 0 {name=xselect_neg_q wn=4u wp=8u ng=1 m='m'}
C {lab_pin.sym} 3140 4150 0 0 {name=l502 lab=pos_q}
C {lab_pin.sym} 3260 4150 2 0 {name=l503 lab=neg_q}
C {lab_pin.sym} 3200 4070 0 0 {name=l504 lab=vdd}
C {lab_pin.sym} 3200 4230 0 0 {name=l505 lab=vss}
T {enables of four muxes} 3140 4260 0 0 0.16 0.16 {}
T {Drawn by xschem/quadgen_gen.tcl, edit the script and rerun it} -600 -400 0 0 0.3 0.3 {}
