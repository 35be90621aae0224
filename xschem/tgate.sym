v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp m=@m"
template="name=x1 wn=1u wp=1u M=1"
}
V {}
S {}
E {}
L 4 -40 -20 -40 20 {}
L 4 -40 -20 0 0 {}
L 4 -40 20 0 0 {}
L 4 40 -20 40 20 {}
L 4 40 -20 0 0 {}
L 4 40 20 0 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
L 4 -60 0 -40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=inout}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=en dir=in}
L 4 0 -60 0 -10 {}
B 5 -2.5 57.5 2.5 62.5 {name=enb dir=in}
L 4 0 60 0 15 {}
A 4 0 10 5 0 360 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {en} 5 -56 0 0 0.12 0.12 {}
T {enb} 5 44 0 0 0.12 0.12 {}
T {vdd} 60 -56 0 0 0.1 0.1 {}
T {vss} 60 44 0 0 0.1 0.1 {}
T {@wn/@wp} -40 24 0 0 0.12 0.12 {}
T {@name} -40 -36 0 0 0.15 0.15 {}
