v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=a}
C {opin.sym} 260 80 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -160 0 0 {name=Mpb l=0.13u w='wp' ng='ng' m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -40 0 0 {name=Mpa l=0.13u w='wp' ng='ng' m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 140 0 0 {name=Mna l=0.13u w='wn' ng='ng' m='m' model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 140 0 0 {name=Mnb l=0.13u w='wn' ng='ng' m='m' model=sg13_lv_nmos spiceprefix=X}
N -200 -240 40 -240 {lab=vdd}
N 40 -240 40 -190 {lab=vdd}
N 40 -130 40 -70 {lab=mid}
N 40 -10 40 110 {lab=y}
N 40 80 260 80 {lab=y}
N 40 100 160 100 {lab=y}
N 160 100 160 110 {lab=y}
N 40 170 40 240 {lab=vss}
N 160 170 160 240 {lab=vss}
N -200 240 160 240 {lab=vss}
N -200 -160 0 -160 {lab=b}
N -200 -40 -80 -40 {lab=a}
N -80 -40 -80 140 {lab=a}
N -80 -40 0 -40 {lab=a}
N -80 140 0 140 {lab=a}
C {lab_pin.sym} 120 140 0 0 {name=l1 lab=b}
C {lab_pin.sym} 40 -160 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 40 -40 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 40 140 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 160 140 2 0 {name=l5 lab=vss}
T {a is the stack input next to y} -200 280 0 0 0.2 0.2 {}
T {sizes from the instance, each device W, L = 0.13 um} -200 310 0 0 0.2 0.2 {}
