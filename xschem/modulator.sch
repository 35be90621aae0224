v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {modulator: g = di.cki + dq.ckq as NAND-NAND-NAND} -700 -620 0 0 0.4 0.4 {}
C {ipin.sym} -700 -190 0 0 {name=p1 lab=di}
C {ipin.sym} -700 410 0 0 {name=p2 lab=dq}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=cki}
C {ipin.sym} -700 180 0 0 {name=p4 lab=ckq}
C {opin.sym} 1100 0 0 0 {name=p5 lab=g}
C {iopin.sym} -700 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 560 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -420 0 0 {name=M1 l=0.13u w=2u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -420 0 0 {name=M2 l=0.13u w=1u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -290 0 0 {name=M3 l=0.13u w=3u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -190 0 0 {name=M4 l=0.13u w=6u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
N -480 -450 -480 -480 {lab=vdd}
N -480 -480 -320 -480 {lab=vdd}
N -320 -480 -320 -450 {lab=vdd}
C {lab_pin.sym} -480 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -480 -420 -450 -420 {lab=vdd}
C {lab_pin.sym} -450 -420 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -320 -420 -290 -420 {lab=vdd}
C {lab_pin.sym} -290 -420 0 1 {name=l3 sig_type=std_logic lab=vdd}
N -480 -290 -450 -290 {lab=vss}
C {lab_pin.sym} -450 -290 0 1 {name=l4 sig_type=std_logic lab=vss}
N -480 -190 -450 -190 {lab=vss}
C {lab_pin.sym} -450 -190 0 1 {name=l5 sig_type=std_logic lab=vss}
N -480 -160 -480 -130 {lab=vss}
C {lab_pin.sym} -480 -130 0 0 {name=l6 sig_type=std_logic lab=vss}
N -480 -390 -480 -355 {lab=a}
N -480 -355 -480 -320 {lab=a}
N -320 -390 -320 -355 {lab=a}
N -320 -355 -480 -355 {lab=a}
N -320 -355 -200 -355 {lab=a}
N -480 -260 -480 -220 {lab=a_mid}
C {lab_pin.sym} -480 -240 0 1 {name=l7 sig_type=std_logic lab=a_mid}
N -620 -420 -520 -420 {lab=cki}
N -560 -420 -560 -290 {lab=cki}
N -560 -290 -520 -290 {lab=cki}
N -620 -190 -520 -190 {lab=di}
N -590 -190 -590 -520 {lab=di}
N -590 -520 -380 -520 {lab=di}
N -380 -520 -380 -420 {lab=di}
N -380 -420 -360 -420 {lab=di}
N -700 -420 -620 -420 {lab=cki}
N -700 -190 -620 -190 {lab=di}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 180 0 0 {name=M5 l=0.13u w=2u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 180 0 0 {name=M6 l=0.13u w=1u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 310 0 0 {name=M7 l=0.13u w=3u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 410 0 0 {name=M8 l=0.13u w=6u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
N -480 150 -480 120 {lab=vdd}
N -480 120 -320 120 {lab=vdd}
N -320 120 -320 150 {lab=vdd}
C {lab_pin.sym} -480 120 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -480 180 -450 180 {lab=vdd}
C {lab_pin.sym} -450 180 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -320 180 -290 180 {lab=vdd}
C {lab_pin.sym} -290 180 0 1 {name=l10 sig_type=std_logic lab=vdd}
N -480 310 -450 310 {lab=vss}
C {lab_pin.sym} -450 310 0 1 {name=l11 sig_type=std_logic lab=vss}
N -480 410 -450 410 {lab=vss}
C {lab_pin.sym} -450 410 0 1 {name=l12 sig_type=std_logic lab=vss}
N -480 440 -480 470 {lab=vss}
C {lab_pin.sym} -480 470 0 0 {name=l13 sig_type=std_logic lab=vss}
N -480 210 -480 245 {lab=b}
N -480 245 -480 280 {lab=b}
N -320 210 -320 245 {lab=b}
N -320 245 -480 245 {lab=b}
N -320 245 -200 245 {lab=b}
N -480 340 -480 380 {lab=b_mid}
C {lab_pin.sym} -480 360 0 1 {name=l14 sig_type=std_logic lab=b_mid}
N -620 180 -520 180 {lab=ckq}
N -560 180 -560 310 {lab=ckq}
N -560 310 -520 310 {lab=ckq}
N -620 410 -520 410 {lab=dq}
N -590 410 -590 80 {lab=dq}
N -590 80 -380 80 {lab=dq}
N -380 80 -380 180 {lab=dq}
N -380 180 -360 180 {lab=dq}
N -700 180 -620 180 {lab=ckq}
N -700 410 -620 410 {lab=dq}
T {a = nand(di, cki): window nmos 3u, pmos 2u; data nmos 6u in 2, pmos 1u; L 0.13 um} -500 -490 0 0 0.25 0.25 {}
T {b = nand(dq, ckq), as M1 to M4} -500 520 0 0 0.25 0.25 {}
T {Window nmos 3 um on top of the stack, since it arrives last.} 250 -610 0 0 0.2 0.2 {}
T {At 2 um the gate pulse was a runt at slow_hot, and its} 250 -588 0 0 0.2 0.2 {}
T {drive set the slice spread. Data nmos 6 um in two fingers} 250 -566 0 0 0.2 0.2 {}
T {speed the fall at no cost, since a_mid holds still. Data pmos} 250 -544 0 0 0.2 0.2 {}
T {1 um only holds a high, so node a carries less.} 250 -522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M9 l=0.13u w=3u ng=2 m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -120 0 0 {name=M10 l=0.13u w=3u ng=2 m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 10 0 0 {name=M11 l=0.13u w=3u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 110 0 0 {name=M12 l=0.13u w=3u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
N 520 -150 520 -180 {lab=vdd}
N 520 -180 680 -180 {lab=vdd}
N 680 -180 680 -150 {lab=vdd}
C {lab_pin.sym} 520 -180 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 520 -120 550 -120 {lab=vdd}
C {lab_pin.sym} 550 -120 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 680 -120 710 -120 {lab=vdd}
C {lab_pin.sym} 710 -120 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 520 10 550 10 {lab=vss}
C {lab_pin.sym} 550 10 0 1 {name=l18 sig_type=std_logic lab=vss}
N 520 110 550 110 {lab=vss}
C {lab_pin.sym} 550 110 0 1 {name=l19 sig_type=std_logic lab=vss}
N 520 140 520 170 {lab=vss}
C {lab_pin.sym} 520 170 0 0 {name=l20 sig_type=std_logic lab=vss}
N 520 -90 520 -55 {lab=g}
N 520 -55 520 -20 {lab=g}
N 680 -90 680 -55 {lab=g}
N 680 -55 520 -55 {lab=g}
N 680 -55 800 -55 {lab=g}
N 520 40 520 80 {lab=g_mid}
C {lab_pin.sym} 520 60 0 1 {name=l21 sig_type=std_logic lab=g_mid}
N 380 -120 480 -120 {lab=a}
N 440 -120 440 10 {lab=a}
N 440 10 480 10 {lab=a}
N 380 110 480 110 {lab=b}
N 410 110 410 -220 {lab=b}
N 410 -220 620 -220 {lab=b}
N 620 -220 620 -120 {lab=b}
N 620 -120 640 -120 {lab=b}
N -200 -355 300 -355 {lab=a}
N 300 -355 300 -120 {lab=a}
N 300 -120 380 -120 {lab=a}
N -200 245 330 245 {lab=b}
N 330 245 330 110 {lab=b}
N 330 110 380 110 {lab=b}
C {lab_pin.sym} 300 -120 0 1 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 330 110 0 1 {name=l23 sig_type=std_logic lab=b}
N 800 -55 1000 -55 {lab=g}
N 1000 -55 1000 0 {lab=g}
N 1000 0 1100 0 {lab=g}
T {g = nand(a, b): pmos 3u in 2 fingers, nmos 3u in 2} 500 -280 0 0 0.25 0.25 {}
T {3 um in two fingers: the slow_hot output power is the} 500 230 0 0 0.2 0.2 {}
T {same as with 4 um, and the gate power is 4 mW lower at tt} 500 252 0 0 0.2 0.2 {}
