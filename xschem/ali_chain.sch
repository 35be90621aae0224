v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=d}
C {ipin.sym} -300 120 0 0 {name=p2 lab=ckl}
C {ipin.sym} -300 180 0 0 {name=p3 lab=cka}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p6 lab=vss}
C {opin.sym} 2700 -260 0 0 {name=p4 lab=q[7:0]}
N -300 -20 -60 -20 {lab=d}
N -300 120 -100 120 {lab=ckl}
N -300 180 2500 180 {lab=cka}
N -300 -200 2600 -200 {lab=vdd}
N -300 260 2600 260 {lab=vss}
C {tspc_dff.sym} 0 0 0 0 {name=x0 m='m'}
N -100 120 -100 20 {lab=ckl}
N -100 20 -60 20 {lab=ckl}
N 0 -200 0 -60 {lab=vdd}
N 0 60 0 260 {lab=vss}
N 60 0 120 0 {lab=q[0]}
N 120 0 120 -20 {lab=q[0]}
N 120 -20 260 -20 {lab=q[0]}
C {lab_pin.sym} 120 -20 3 0 {name=l0 lab=q[0]}
C {tspc_dff.sym} 320 0 0 0 {name=x1 m='m'}
N 240 180 240 20 {lab=cka}
N 240 20 260 20 {lab=cka}
N 320 -200 320 -60 {lab=vdd}
N 320 60 320 260 {lab=vss}
N 380 0 440 0 {lab=q[1]}
N 440 0 440 -20 {lab=q[1]}
N 440 -20 580 -20 {lab=q[1]}
C {lab_pin.sym} 440 -20 3 0 {name=l1 lab=q[1]}
C {tspc_dff.sym} 640 0 0 0 {name=x2 m='m'}
N 560 180 560 20 {lab=cka}
N 560 20 580 20 {lab=cka}
N 640 -200 640 -60 {lab=vdd}
N 640 60 640 260 {lab=vss}
N 700 0 760 0 {lab=q[2]}
N 760 0 760 -20 {lab=q[2]}
N 760 -20 900 -20 {lab=q[2]}
C {lab_pin.sym} 760 -20 3 0 {name=l2 lab=q[2]}
C {tspc_dff.sym} 960 0 0 0 {name=x3 m='m'}
N 880 180 880 20 {lab=cka}
N 880 20 900 20 {lab=cka}
N 960 -200 960 -60 {lab=vdd}
N 960 60 960 260 {lab=vss}
N 1020 0 1080 0 {lab=q[3]}
N 1080 0 1080 -20 {lab=q[3]}
N 1080 -20 1220 -20 {lab=q[3]}
C {lab_pin.sym} 1080 -20 3 0 {name=l3 lab=q[3]}
C {tspc_dff.sym} 1280 0 0 0 {name=x4 m='m'}
N 1200 180 1200 20 {lab=cka}
N 1200 20 1220 20 {lab=cka}
N 1280 -200 1280 -60 {lab=vdd}
N 1280 60 1280 260 {lab=vss}
N 1340 0 1400 0 {lab=q[4]}
N 1400 0 1400 -20 {lab=q[4]}
N 1400 -20 1540 -20 {lab=q[4]}
C {lab_pin.sym} 1400 -20 3 0 {name=l4 lab=q[4]}
C {tspc_dff.sym} 1600 0 0 0 {name=x5 m='m'}
N 1520 180 1520 20 {lab=cka}
N 1520 20 1540 20 {lab=cka}
N 1600 -200 1600 -60 {lab=vdd}
N 1600 60 1600 260 {lab=vss}
N 1660 0 1720 0 {lab=q[5]}
N 1720 0 1720 -20 {lab=q[5]}
N 1720 -20 1860 -20 {lab=q[5]}
C {lab_pin.sym} 1720 -20 3 0 {name=l5 lab=q[5]}
C {tspc_dff.sym} 1920 0 0 0 {name=x6 m='m'}
N 1840 180 1840 20 {lab=cka}
N 1840 20 1860 20 {lab=cka}
N 1920 -200 1920 -60 {lab=vdd}
N 1920 60 1920 260 {lab=vss}
N 1980 0 2040 0 {lab=q[6]}
N 2040 0 2040 -20 {lab=q[6]}
N 2040 -20 2180 -20 {lab=q[6]}
C {lab_pin.sym} 2040 -20 3 0 {name=l6 lab=q[6]}
C {tspc_dff.sym} 2240 0 0 0 {name=x7 m='m'}
N 2160 180 2160 20 {lab=cka}
N 2160 20 2180 20 {lab=cka}
N 2240 -200 2240 -60 {lab=vdd}
N 2240 60 2240 260 {lab=vss}
C {lab_pin.sym} 2300 0 2 0 {name=l7 lab=q[7]}
T {Eight tspc_dff in series. Stage 0 takes the sample on the load clock ckl,} -300 340 0 0 0.25 0.25 {}
T {stages 1 to 7 step on the ALI clock cka, so tap k rises k steps after the load edge.} -300 380 0 0 0.25 0.25 {}
T {Each tap q[k] drives the next stage and the I or Q input of slice k (about 10 fF with wire).} -300 420 0 0 0.25 0.25 {}
T {Flop sizes and their reasons are on the tspc_dff page.} -300 460 0 0 0.25 0.25 {}
