v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp ng=@ng m=@m"
template="name=x1 wn=1u wp=2u ng=1 M=1"
}
V {}
S {}
E {}
A 4 -64 0 45 -62.7 125.4 {}
A 4 -40 40 80 270 60 {}
A 4 -40 -40 80 30 60 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
L 4 -60 -20 -24 -20 {}
T {a} -20 -30 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
L 4 -60 20 -24 20 {}
T {b} -20 10 0 0 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 40 0 60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -40 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 40 0 80 {}

T {@wn/@wp} -40 44 0 0 0.12 0.12 {}
T {@name} 4 64 0 0 0.15 0.15 {}
