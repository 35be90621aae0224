v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=g}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=vcas}
C {iopin.sym} 700 -300 0 0 {name=p3 lab=drain}
C {iopin.sym} 700 300 0 0 {name=p4 lab=vss}
T {pa_slice: one class-E slice, switch under cascode} -400 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=60u ng=12 m='m' model=sg13_hv_nmos spiceprefix=X}
N -400 -100 -20 -100 {lab=vcas}
N 700 -300 20 -300 {lab=drain}
N 20 -300 20 -130 {lab=drain}
C {lab_pin.sym} 60 -100 0 1 {name=l1 sig_type=std_logic lab=vss}
N 20 -100 60 -100 {lab=vss}
T {cascode 60u / 0.5u, 12 fingers} 230 -190 0 0 0.25 0.25 {}
T {sg13_hv holds the drain swing (2.5 V peak at fast_cold)} 230 -165 0 0 0.2 0.2 {}
T {30 um2 of gate for matching, W/L for current at the slow corners} 230 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.3u w=5u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
N 20 -70 20 70 {lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=mid}
N -400 100 -20 100 {lab=g}
N 20 130 20 300 {lab=vss}
N 20 300 700 300 {lab=vss}
N 20 100 60 100 {lab=vss}
C {lab_pin.sym} 60 100 0 1 {name=l3 sig_type=std_logic lab=vss}
T {switch 5u / 0.3u, 2 fingers} 230 140 0 0 0.25 0.25 {}
T {L 0.3 um keeps the 2 nm length draw small} 230 165 0 0 0.2 0.2 {}
T {W sets the output power at slow_hot} 230 185 0 0 0.2 0.2 {}
