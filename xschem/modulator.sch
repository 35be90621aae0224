v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=di}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=dq}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=cki}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=ckq}
C {opin.sym} -300 -220 0 0 {name=p5 lab=g}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=3u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=cki}
C {lab_pin.sym} 20 -200 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {window pull-up: 3 um, equal to the stack so the pulse keeps its width} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2 l=0.13u w=3u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=di}
C {lab_pin.sym} 620 -200 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {data pull-up: matches M1 for a symmetric gate} 690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=3u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l16 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l17 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=cki}
C {lab_pin.sym} 20 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
T {window on the top device, since it arrives last; 3 um passes an 85 ps window at slow_cold} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M4 l=0.13u w=3u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l20 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 620 -70 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l22 sig_type=std_logic lab=di}
C {lab_pin.sym} 620 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
T {data at the bottom, held for a whole cycle; matches M3} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M5 l=0.13u w=3u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=ckq}
C {lab_pin.sym} 20 160 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {Q window pull-up: as M1} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=M6 l=0.13u w=3u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 190 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 160 0 0 {name=l30 sig_type=std_logic lab=dq}
C {lab_pin.sym} 620 160 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {Q data pull-up: as M2} 690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=3u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l32 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=ckq}
C {lab_pin.sym} 20 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {Q window pull-down: as M3} 90 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M8 l=0.13u w=3u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l36 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} 620 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 0 {name=l38 sig_type=std_logic lab=dq}
C {lab_pin.sym} 620 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {Q data pull-down: as M4} 690 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M9 l=0.13u w=4u ng=2 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 520 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {gate pull-up: 4 um in two fingers, 37 ps rise (20 to 80%) into the 5 um switch at tt} 90 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M10 l=0.13u w=4u ng=2 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 550 0 0 {name=l45 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 520 0 0 {name=l46 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 520 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {gate pull-up: as M9} 690 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=M11 l=0.13u w=4u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l48 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 650 0 0 {name=l49 sig_type=std_logic lab=g_mid}
C {lab_pin.sym} -20 620 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 620 0 0 {name=l51 sig_type=std_logic lab=vss}
T {gate pull-down: 4 um in two fingers, 29 ps fall (20 to 80%) at tt, the switch turn-off edge} 90 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=M12 l=0.13u w=4u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l52 sig_type=std_logic lab=g_mid}
C {lab_pin.sym} 620 650 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 620 0 0 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 620 0 0 {name=l55 sig_type=std_logic lab=vss}
T {gate pull-down: as M11} 690 610 0 0 0.2 0.2 {}
