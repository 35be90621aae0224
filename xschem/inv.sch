v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=a}
C {opin.sym} 160 0 0 0 {name=p2 lab=y}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -160 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -60 0 0 {name=Mp l=0.13u w='wp' ng='ng' m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 0 {name=Mn l=0.13u w='wn' ng='ng' m='m' model=sg13_lv_nmos spiceprefix=X}
N -160 -160 40 -160 {lab=vdd}
N 40 -160 40 -90 {lab=vdd}
N -160 160 40 160 {lab=vss}
N 40 90 40 160 {lab=vss}
N 40 -30 40 30 {lab=y}
N 40 0 160 0 {lab=y}
N 0 -60 0 60 {lab=a}
N -160 0 0 0 {lab=a}
C {lab_pin.sym} 40 -60 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 60 2 0 {name=l2 lab=vss}
T {sizes from the instance, L = 0.13 um} -160 200 0 0 0.2 0.2 {}
