v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=a}
C {ipin.sym} -200 80 0 0 {name=p2 lab=b}
C {opin.sym} 260 0 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -120 0 0 {name=Mpa l=0.13u w='wp' ng='ng' m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -120 0 0 {name=Mpb l=0.13u w='wp' ng='ng' m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 0 {name=Mna l=0.13u w='wn' ng='ng' m='m' model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 160 0 0 {name=Mnb l=0.13u w='wn' ng='ng' m='m' model=sg13_lv_nmos spiceprefix=X}
N -200 -200 160 -200 {lab=vdd}
N 40 -200 40 -150 {lab=vdd}
N 160 -200 160 -150 {lab=vdd}
N 40 -90 40 30 {lab=y}
N 40 -60 160 -60 {lab=y}
N 160 -90 160 -60 {lab=y}
N 40 0 260 0 {lab=y}
N 40 90 40 130 {lab=mid}
N 40 190 40 240 {lab=vss}
N -200 240 40 240 {lab=vss}
N -200 -80 -80 -80 {lab=a}
N -80 -120 -80 60 {lab=a}
N -80 -120 0 -120 {lab=a}
N -80 60 0 60 {lab=a}
N -200 80 -120 80 {lab=b}
N -120 80 -120 160 {lab=b}
N -120 160 0 160 {lab=b}
C {lab_pin.sym} 120 -120 0 0 {name=l1 lab=b}
C {lab_pin.sym} 40 -120 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 160 -120 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 40 60 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 40 160 2 0 {name=l5 lab=vss}
T {a is the stack input next to y} -200 280 0 0 0.2 0.2 {}
T {sizes from the instance, each device W, L = 0.13 um} -200 310 0 0 0.2 0.2 {}
