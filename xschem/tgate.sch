v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} 240 0 0 1 {name=p2 lab=y}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 80 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=Mn l=0.13u w='wn' ng=1 m='m' model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=Mp l=0.13u w='wp' ng=1 m='m' model=sg13_lv_pmos spiceprefix=X}
N -200 0 20 0 {lab=a}
N 20 -50 20 0 {lab=a}
N 20 0 20 50 {lab=a}
N 20 -110 120 -110 {lab=y}
N 120 -110 120 0 {lab=y}
N 120 0 120 110 {lab=y}
N 20 110 120 110 {lab=y}
N 120 0 240 0 {lab=y}
N -200 -80 -20 -80 {lab=en}
N -200 80 -20 80 {lab=enb}
C {lab_pin.sym} 20 -80 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 80 2 0 {name=l2 lab=vdd}
T {nmos passes while en is high, pmos while enb is low} -200 250 0 0 0.2 0.2 {}
T {sizes from the instance, L = 0.13 um} -200 280 0 0 0.2 0.2 {}
