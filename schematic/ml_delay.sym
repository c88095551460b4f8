v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -50 40 -50 40 70 -40 70 -40 -50 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=dhit dir=in}
T {dhit} -35 -36 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=evalb dir=in}
T {evalb} -35 -16 0 0 0.2 0.2 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=mloff dir=inout}
T {mloff} 35 -36 0 1 0.2 0.2 {}
L 4 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=en dir=out}
T {en} 35 24 0 1 0.2 0.2 {}
L 4 40 50 60 50 {}
B 5 57.5 47.5 62.5 52.5 {name=enb dir=out}
T {enb} 35 44 0 1 0.2 0.2 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=vdd dir=inout}
T {vdd} 35 -16 0 1 0.2 0.2 {}
L 4 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=vss dir=inout}
T {vss} 35 4 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
