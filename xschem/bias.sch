v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 900 -60 0 0 {name=p2 lab=vcas}
C {iopin.sym} -400 200 0 0 {name=p3 lab=vss}
T {bias: cascode gate from vdd} -400 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R1 w=2u l=2.4u model=rppd body=vss spiceprefix=X b=0 m='m'}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R2 w=1u l=120u model=rppd body=vss spiceprefix=X b=0 m='m'}
N -400 -300 0 -300 {lab=vdd}
N 0 -300 0 -190 {lab=vdd}
N 0 -130 0 -60 {lab=vcas}
N 0 -60 0 10 {lab=vcas}
N 0 70 0 200 {lab=vss}
N 0 200 -400 200 {lab=vss}
T {R1 2 x 2.4 um, about 0.35 kohm} -360 -200 0 0 0.25 0.25 {}
T {ratio 0.989 keeps the cascode current up at slow_cold} -360 -175 0 0 0.2 0.2 {}
T {R2 1 x 120 um, about 31 kohm} -360 0 0 0 0.25 0.25 {}
T {31 to 47 uA from vdd over the corners} -360 25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 40 0 0 {name=C1 model=cap_cmim w=40u l=40u m='128*m' spiceprefix=X}
N 0 -60 400 -60 {lab=vcas}
N 400 -60 400 10 {lab=vcas}
N 900 -60 400 -60 {lab=vcas}
N 400 70 400 200 {lab=vss}
N 400 200 0 200 {lab=vss}
T {C1 128 x 40 x 40 um, about 310 pF} 560 60 0 0 0.25 0.25 {}
T {35 times the gate capacitance of the 120 cascodes,} 560 85 0 0 0.2 0.2 {}
T {so their turn-on charge barely moves vcas} 560 105 0 0 0.2 0.2 {}
