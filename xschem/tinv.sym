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
T {a} -78 -16 0 0 0.12 0.12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=en dir=in}
L 4 -60 -40 -50 -40 {}
L 4 -50 -40 -50 -50 {}
L 4 -50 -50 -5 -50 {}
L 4 -5 -50 -5 -20 {}
T {en} -82 -56 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=enb dir=in}
L 4 -60 40 -50 40 {}
L 4 -50 40 -50 60 {}
L 4 -50 60 -5 60 {}
L 4 -5 60 -5 30 {}
A 4 -5 25 5 0 360 {}
T {enb} -86 24 0 0 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 40 0 60 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {@wn/@wp} 10 30 0 0 0.12 0.12 {}
T {@name} 4 84 0 0 0.15 0.15 {}
