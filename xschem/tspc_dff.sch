v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -70 0 0 {name=p2 lab=ck}
C {opin.sym} -600 -40 0 0 {name=p3 lab=q}
C {iopin.sym} -600 -10 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp1 l=0.13u w=1.5u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {stage 1 pull-up, lets a late falling d through at slow_hot} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mp2 l=0.13u w=1.5u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l5 lab=s1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 440 30 2 0 {name=l7 lab=a}
C {lab_pin.sym} 440 0 2 0 {name=l8 lab=vdd}
T {stage 1 clock, as mp1} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mn1 l=0.13u w=0.42u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l9 lab=a}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 860 30 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 2 0 {name=l12 lab=vss}
T {stage 1 pull-down, minimum d load} 900 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mp3 l=0.13u w=1.2u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1280 30 2 0 {name=l15 lab=b}
C {lab_pin.sym} 1280 0 2 0 {name=l16 lab=vdd}
T {precharge, must finish in the 200 ps low phase at slow_hot} 1320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mn2 l=0.13u w=2u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 2 0 {name=l17 lab=b}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1700 30 2 0 {name=l19 lab=s2}
C {lab_pin.sym} 1700 0 2 0 {name=l20 lab=vss}
T {evaluate stack, 2x: a falling q waits for b} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mn3 l=0.13u w=2u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l21 lab=s2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 2120 30 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 2 0 {name=l24 lab=vss}
T {evaluate stack, as n2} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=Mp4 l=0.13u w=2.4u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 2540 30 2 0 {name=l27 lab=qb}
C {lab_pin.sym} 2540 0 2 0 {name=l28 lab=vdd}
T {qb pull-up, wins over n4/n5 while b falls} 2580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=Mn4 l=0.13u w=1u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 2 0 {name=l29 lab=qb}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 2960 30 2 0 {name=l31 lab=s3}
C {lab_pin.sym} 2960 0 2 0 {name=l32 lab=vss}
T {qb stack, sets clock-to-q of a rising q} 3000 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mn5 l=0.13u w=1u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l33 lab=s3}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 250 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 220 2 0 {name=l36 lab=vss}
T {qb stack, as n4} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=Mn6 l=0.13u w=2.5u ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 2 0 {name=l37 lab=q}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 440 250 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 220 2 0 {name=l40 lab=vss}
T {output, next d and one modulator or latch input} 480 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=Mp6 l=0.13u w=4u ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 860 250 2 0 {name=l43 lab=q}
C {lab_pin.sym} 860 220 2 0 {name=l44 lab=vdd}
T {output, 1.6x nmos for equal edges} 900 210 0 0 0.2 0.2 {}
