v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -70 0 0 {name=p2 lab=ck}
C {opin.sym} -600 -40 0 0 {name=p3 lab=q[7:0]}
C {iopin.sym} -600 -10 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 20 0 0 {name=p5 lab=vss}
C {tspc_dff.sym} 0 0 0 0 {name=x0 m='m'}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=d}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 60 0 2 0 {name=l3 lab=q[0]}
C {lab_pin.sym} 0 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l5 lab=vss}
C {tspc_dff.sym} 420 0 0 0 {name=x1 m='m'}
C {lab_pin.sym} 360 -20 0 0 {name=l6 lab=q[0]}
C {lab_pin.sym} 360 20 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 480 0 2 0 {name=l8 lab=q[1]}
C {lab_pin.sym} 420 -60 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 60 0 0 {name=l10 lab=vss}
C {tspc_dff.sym} 840 0 0 0 {name=x2 m='m'}
C {lab_pin.sym} 780 -20 0 0 {name=l11 lab=q[1]}
C {lab_pin.sym} 780 20 0 0 {name=l12 lab=ck}
C {lab_pin.sym} 900 0 2 0 {name=l13 lab=q[2]}
C {lab_pin.sym} 840 -60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 840 60 0 0 {name=l15 lab=vss}
C {tspc_dff.sym} 1260 0 0 0 {name=x3 m='m'}
C {lab_pin.sym} 1200 -20 0 0 {name=l16 lab=q[2]}
C {lab_pin.sym} 1200 20 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 1320 0 2 0 {name=l18 lab=q[3]}
C {lab_pin.sym} 1260 -60 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 60 0 0 {name=l20 lab=vss}
C {tspc_dff.sym} 1680 0 0 0 {name=x4 m='m'}
C {lab_pin.sym} 1620 -20 0 0 {name=l21 lab=q[3]}
C {lab_pin.sym} 1620 20 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1740 0 2 0 {name=l23 lab=q[4]}
C {lab_pin.sym} 1680 -60 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1680 60 0 0 {name=l25 lab=vss}
C {tspc_dff.sym} 2100 0 0 0 {name=x5 m='m'}
C {lab_pin.sym} 2040 -20 0 0 {name=l26 lab=q[4]}
C {lab_pin.sym} 2040 20 0 0 {name=l27 lab=ck}
C {lab_pin.sym} 2160 0 2 0 {name=l28 lab=q[5]}
C {lab_pin.sym} 2100 -60 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2100 60 0 0 {name=l30 lab=vss}
C {tspc_dff.sym} 2520 0 0 0 {name=x6 m='m'}
C {lab_pin.sym} 2460 -20 0 0 {name=l31 lab=q[5]}
C {lab_pin.sym} 2460 20 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 2580 0 2 0 {name=l33 lab=q[6]}
C {lab_pin.sym} 2520 -60 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2520 60 0 0 {name=l35 lab=vss}
C {tspc_dff.sym} 2940 0 0 0 {name=x7 m='m'}
C {lab_pin.sym} 2880 -20 0 0 {name=l36 lab=q[6]}
C {lab_pin.sym} 2880 20 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 3000 0 2 0 {name=l38 lab=q[7]}
C {lab_pin.sym} 2940 -60 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2940 60 0 0 {name=l40 lab=vss}
