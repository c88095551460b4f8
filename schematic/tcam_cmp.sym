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
P 4 5 -30 -50 30 -50 30 50 -30 50 -30 -50 {}
L 4 30 -30 50 -30 {}
B 5 47.5 -32.5 52.5 -27.5 {name=ml dir=inout}
T {ml} 25 -36 0 1 0.2 0.2 {}
L 4 -50 -30 -30 -30 {}
B 5 -52.5 -32.5 -47.5 -27.5 {name=sl dir=in}
T {sl} -25 -36 0 0 0.2 0.2 {}
L 4 -50 -10 -30 -10 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=slb dir=in}
T {slb} -25 -16 0 0 0.2 0.2 {}
L 4 -50 10 -30 10 {}
B 5 -52.5 7.5 -47.5 12.5 {name=s1 dir=in}
T {s1} -25 4 0 0 0.2 0.2 {}
L 4 -50 30 -30 30 {}
B 5 -52.5 27.5 -47.5 32.5 {name=s0 dir=in}
T {s0} -25 24 0 0 0.2 0.2 {}
L 4 30 -10 50 -10 {}
B 5 47.5 -12.5 52.5 -7.5 {name=vss dir=inout}
T {vss} 25 -16 0 1 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.3 0.3 {}
T {@name} -30 55 0 0 0.2 0.2 {}
