v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=g}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=vcas}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=drain}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=60u ng=12 m='m' model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} 20 -70 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {cascode: 30 um2 of gate for slice matching, L 0.5 um and W/L 120 for the current at slow_cold, 12 fingers of 5 um} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.3u w=5u ng=2 m='m' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 90 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {switch: L 0.3 um keeps the 2 nm length draw small, W 5 um gives gm*Rs near 0.9 alone at slow_cold and enough current at slow_hot} 90 50 0 0 0.2 0.2 {}
