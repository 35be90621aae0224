v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vcas}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R1 w=2u l=2.4u model=rppd body=vss spiceprefix=X b=0 m='m'}
C {lab_pin.sym} 0 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -90 0 0 {name=l5 sig_type=std_logic lab=vcas}
T {top leg, about 0.35 kohm: ratio 0.989 at every corner keeps the cascode current up at slow_cold} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R2 w=1u l=120u model=rppd body=vss spiceprefix=X b=0 m='m'}
C {lab_pin.sym} 0 -10 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 0 50 0 0 {name=l7 sig_type=std_logic lab=vss}
T {bottom leg, about 31 kohm: 31 to 47 uA from vdd} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=40u l=40u m='128*m' spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 0 230 0 0 {name=l9 sig_type=std_logic lab=vss}
T {about 310 pF: 35 times the 120 cascodes' gate capacitance, so turn-on charge barely moves vcas} 40 180 0 0 0.2 0.2 {}
