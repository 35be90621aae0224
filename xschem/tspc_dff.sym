v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname s=@s m=@m"
template="name=x1 s=1 M=1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
L 4 -60 -20 -40 -20 {}
T {d} -37 -26 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ck dir=in}
L 4 -60 20 -40 20 {}
T {ck} -37 14 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
L 4 40 0 60 0 {}
T {q} 37 -6 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 4 -54 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
T {vss} 4 42 0 0 0.15 0.15 {}
T {tspc_dff} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 44 0 0 0.15 0.15 {}
