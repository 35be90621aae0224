v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=Mp1 l=0.13u w='1.5u*s' ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -140 2 0 {name=l1 lab=vdd}
T {stage 1 pull-up, lets a late falling d through at slow_hot} 150 -148 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mp2 l=0.13u w='1.5u*s' ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 2 0 {name=l2 lab=vdd}
T {stage 1 clock, as Mp1} 150 -68 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mn1 l=0.13u w='0.42u*s' ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 2 0 {name=l3 lab=vss}
T {stage 1 pull-down, minimum d load} 150 52 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 0 {name=Mp3 l=0.13u w='1.2u*s' ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -140 2 0 {name=l4 lab=vdd}
T {precharge, must finish in the 200 ps low phase at slow_hot} 710 -148 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -20 0 0 {name=Mn2 l=0.13u w='3u*s' ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -20 2 0 {name=l5 lab=vss}
T {evaluate stack, a falling q waits for b} 710 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=Mn3 l=0.13u w='3u*s' ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 80 2 0 {name=l6 lab=vss}
T {evaluate stack, as Mn2} 710 72 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -140 0 0 {name=Mp4 l=0.13u w='3.5u*s' ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -140 2 0 {name=l7 lab=vdd}
T {qb pull-up, sets clock-to-q of a falling q} 1270 -148 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -20 0 0 {name=Mn4 l=0.13u w='1.5u*s' ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -20 2 0 {name=l8 lab=vss}
T {qb stack, sets clock-to-q of a rising q} 1270 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 80 0 0 {name=Mn5 l=0.13u w='1.5u*s' ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 80 2 0 {name=l9 lab=vss}
T {qb stack, as Mn4} 1270 72 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -60 0 0 {name=Mp6 l=0.13u w='4u*s' ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -60 2 0 {name=l10 lab=vdd}
T {output, pmos 1.3x the nmos, whose edge ends the falling path} 1830 -68 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=Mn6 l=0.13u w='3u*s' ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 60 2 0 {name=l11 lab=vss}
T {output, next d and one modulator or latch input} 1830 52 0 0 0.12 0.12 {}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=d}
C {ipin.sym} -200 260 0 0 {name=p2 lab=ck}
C {opin.sym} 1880 0 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 220 0 0 {name=p5 lab=vss}
N -200 -220 1700 -220 {lab=vdd}
N -200 220 1700 220 {lab=vss}
N 20 -220 20 -170 {lab=vdd}
N 580 -220 580 -170 {lab=vdd}
N 1140 -220 1140 -170 {lab=vdd}
N 1700 -220 1700 -90 {lab=vdd}
N 20 90 20 220 {lab=vss}
N 580 110 580 220 {lab=vss}
N 1140 110 1140 220 {lab=vss}
N 1700 90 1700 220 {lab=vss}
N 20 -110 20 -90 {lab=s1}
N 20 -30 20 30 {lab=a}
N -200 -40 -100 -40 {lab=d}
N -100 -140 -100 60 {lab=d}
N -100 -140 -20 -140 {lab=d}
N -100 60 -20 60 {lab=d}
C {lab_pin.sym} -20 -60 0 0 {name=l12 lab=ck}
N 20 0 480 0 {lab=a}
N 480 0 480 -20 {lab=a}
N 480 -20 540 -20 {lab=a}
N 580 -110 580 -50 {lab=b}
N 580 10 580 50 {lab=s2}
C {lab_pin.sym} 540 -140 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 540 80 0 0 {name=l14 lab=ck}
N 580 -80 1040 -80 {lab=b}
N 1040 -140 1040 80 {lab=b}
N 1040 -140 1100 -140 {lab=b}
N 1040 80 1100 80 {lab=b}
N 1140 -110 1140 -50 {lab=qb}
N 1140 10 1140 50 {lab=s3}
C {lab_pin.sym} 1100 -20 0 0 {name=l15 lab=ck}
N 1140 -80 1320 -80 {lab=qb}
N 1320 -80 1320 0 {lab=qb}
N 1320 0 1620 0 {lab=qb}
N 1620 -60 1620 60 {lab=qb}
N 1620 -60 1660 -60 {lab=qb}
N 1620 60 1660 60 {lab=qb}
N 1700 -30 1700 30 {lab=q}
N 1700 0 1880 0 {lab=q}
T {tspc_dff: positive-edge true-single-phase-clock flop, stage 1, precharged stage 2, stage 3, output inverter} -200 -330 0 0 0.25 0.25 {}
T {L = 0.13 um throughout, widths scaled by s (1 in the chains, 2 for the strobe flops)} -200 320 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -100 0 0 {name=w0 lab=s1}
C {lab_wire.sym} 250 0 0 0 {name=w1 lab=a}
C {lab_wire.sym} 580 -70 0 0 {name=w2 lab=b}
C {lab_wire.sym} 580 30 0 0 {name=w3 lab=s2}
C {lab_wire.sym} 880 -80 0 0 {name=w4 lab=b}
C {lab_wire.sym} 1240 -80 0 0 {name=w5 lab=qb}
C {lab_wire.sym} 1140 30 0 0 {name=w6 lab=s3}
