v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: cascode gate from vdd} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 1000 -150 0 0 {name=p2 lab=vcas}
C {iopin.sym} -600 300 0 1 {name=p3 lab=vss}
N -600 -400 300 -400 {lab=vdd}
N -600 300 800 300 {lab=vss}
T {supply sense} -420 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=R3 w=0.5u l=104u model=rppd body=vss spiceprefix=X b=0 m='m'}
C {sg13g2_pr/rppd.sym} -300 150 0 0 {name=R4 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m='m'}
N -300 -400 -300 -280 {lab=vdd}
N -300 -220 -300 120 {lab=tap}
N -300 180 -300 300 {lab=vss}
C {lab_pin.sym} -300 -100 0 0 {name=l1 sig_type=std_logic lab=tap}
T {R3 0.5 x 104 um, R4 0.5 x 96 um, about 100 kohm} -580 -180 0 0 0.25 0.25 {}
T {tap at 0.48 of vdd, 13 uA at 1.32 V} -580 -155 0 0 0.2 0.2 {}
T {shunt} 130 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 0 0 0 {name=M1 l=0.5u w=64u ng=8 m='m' model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R5 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m='m'}
N -300 0 160 0 {lab=tap}
N 200 -150 200 -30 {lab=vcas}
N 200 30 200 70 {lab=src}
N 200 130 200 300 {lab=vss}
N 200 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 50 0 1 {name=l3 sig_type=std_logic lab=source}
T {M1 sg13_hv 64u / 0.5u, 8 fingers} -250 -120 0 0 0.25 0.25 {}
T {an hv threshold, so the pull-down follows the cascode's corner} -250 -95 0 0 0.2 0.2 {}
T {off at 1.08 V, at 1.32 V it takes vcas down to 1.12 V (ff, 85 C)} -250 -75 0 0 0.2 0.2 {}
T {R5 2 x 2 um, about 0.3 kohm, stops ff hot from pulling harder} -250 -55 0 0 0.2 0.2 {}
T {divider} 330 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=R1 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m='m'}
C {sg13g2_pr/rppd.sym} 450 150 0 0 {name=R2 w=0.5u l=850u model=rppd body=vss spiceprefix=X b=0 m='m'}
N 300 -400 300 -280 {lab=vdd}
N 300 -220 300 -150 {lab=vcas}
N 200 -150 1000 -150 {lab=vcas}
N 450 -150 450 120 {lab=vcas}
N 450 180 450 300 {lab=vss}
T {R1 1 x 10 um, about 2.6 kohm, turns M1's current into the drop} 340 -330 0 0 0.2 0.2 {}
T {R2 0.5 x 850 um, about 430 kohm} 480 20 0 0 0.25 0.25 {}
T {ratio 0.994 makes up for M1's leakage at slow_hot} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=C1 model=cap_cmim w=40u l=40u m='128*m' spiceprefix=X}
N 800 -150 800 120 {lab=vcas}
N 800 180 800 300 {lab=vss}
T {C1 128 x 40 x 40 um, about 310 pF} 830 210 0 0 0.25 0.25 {}
T {35 times the gate capacitance of the 120 cascodes,} 830 235 0 0 0.2 0.2 {}
T {so their turn-on charge barely moves vcas} 830 255 0 0 0.2 0.2 {}
