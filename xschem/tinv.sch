v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=enb}
C {ipin.sym} -200 200 0 0 {name=p3 lab=en}
C {opin.sym} 200 0 0 0 {name=p4 lab=y}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -160 0 0 {name=Mpa l=0.13u w='wp' ng='ng' m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -60 0 0 {name=Mpe l=0.13u w='wp' ng='ng' m='m' model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 0 {name=Mne l=0.13u w='wn' ng='ng' m='m' model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 160 0 0 {name=Mna l=0.13u w='wn' ng='ng' m='m' model=sg13_lv_nmos spiceprefix=X}
N -200 -280 40 -280 {lab=vdd}
N 40 -280 40 -190 {lab=vdd}
N 40 -130 40 -90 {lab=up}
N 40 -30 40 30 {lab=y}
N 40 0 200 0 {lab=y}
N 40 90 40 130 {lab=down}
N 40 190 40 280 {lab=vss}
N -200 280 40 280 {lab=vss}
N -200 0 -80 0 {lab=a}
N -80 -160 -80 160 {lab=a}
N -80 -160 0 -160 {lab=a}
N -80 160 0 160 {lab=a}
N -200 -200 -120 -200 {lab=enb}
N -120 -200 -120 -60 {lab=enb}
N -120 -60 0 -60 {lab=enb}
N -200 200 -120 200 {lab=en}
N -120 200 -120 60 {lab=en}
N -120 60 0 60 {lab=en}
C {lab_pin.sym} 40 -160 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -60 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 40 60 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 40 160 2 0 {name=l4 lab=vss}
T {enable devices next to y, so a disabled branch hides its data node} -200 320 0 0 0.2 0.2 {}
T {sizes from the instance, each device W, L = 0.13 um} -200 350 0 0 0.2 0.2 {}
