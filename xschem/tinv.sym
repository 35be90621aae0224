v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp ng=@ng m=@m"
template="name=x1 wn=1u wp=2u ng=1 M=1"
}
V {}
S {}
E {}
B 4 -40 -80 40 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=a dir=in}
L 4 -60 -40 -40 -40 {}
T {a} -37 -46 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=in}
L 4 -60 0 -40 0 {}
T {en} -37 -6 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=enb dir=in}
L 4 -60 40 -40 40 {}
T {enb} -37 34 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 40 0 60 0 {}
T {y} 37 -6 0 1 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {tinv} -30 -76 0 0 0.2 0.2 {}
T {@wn/@wp} -30 64 0 0 0.12 0.12 {}
T {@name} 4 84 0 0 0.15 0.15 {}
