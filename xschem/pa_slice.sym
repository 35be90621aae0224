v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=g dir=in}
L 4 -80 0 -60 0 {}
T {g} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcas dir=in}
L 4 -80 20 -60 20 {}
T {vcas} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=drain dir=inout}
L 4 60 0 80 0 {}
T {drain} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
