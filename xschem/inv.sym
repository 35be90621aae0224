v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp ng=@ng m=@m"
template="name=x1 wn=1u wp=2u ng=1 M=1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 30 0 {}
L 4 -40 40 30 0 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
L 4 -60 0 -40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 40 0 60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -20 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 20 0 80 {}

T {@wn/@wp} -40 44 0 0 0.12 0.12 {}
T {@name} 4 64 0 0 0.15 0.15 {}
