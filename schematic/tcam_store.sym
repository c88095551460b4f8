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
P 4 5 -30 -90 30 -90 30 110 -30 110 -30 -90 {}
L 4 30 -70 50 -70 {}
B 5 47.5 -72.5 52.5 -67.5 {name=bl1 dir=inout}
T {bl1} 25 -76 0 1 0.2 0.2 {}
L 4 30 -50 50 -50 {}
B 5 47.5 -52.5 52.5 -47.5 {name=bl1b dir=inout}
T {bl1b} 25 -56 0 1 0.2 0.2 {}
L 4 30 -30 50 -30 {}
B 5 47.5 -32.5 52.5 -27.5 {name=bl0 dir=inout}
T {bl0} 25 -36 0 1 0.2 0.2 {}
L 4 30 -10 50 -10 {}
B 5 47.5 -12.5 52.5 -7.5 {name=bl0b dir=inout}
T {bl0b} 25 -16 0 1 0.2 0.2 {}
L 4 -50 -70 -30 -70 {}
B 5 -52.5 -72.5 -47.5 -67.5 {name=wl dir=in}
T {wl} -25 -76 0 0 0.2 0.2 {}
L 4 30 10 50 10 {}
B 5 47.5 7.5 52.5 12.5 {name=s1 dir=inout}
T {s1} 25 4 0 1 0.2 0.2 {}
L 4 30 30 50 30 {}
B 5 47.5 27.5 52.5 32.5 {name=s0 dir=inout}
T {s0} 25 24 0 1 0.2 0.2 {}
L 4 30 50 50 50 {}
B 5 47.5 47.5 52.5 52.5 {name=vdd dir=inout}
T {vdd} 25 44 0 1 0.2 0.2 {}
L 4 30 70 50 70 {}
B 5 47.5 67.5 52.5 72.5 {name=vddc dir=inout}
T {vddc} 25 64 0 1 0.2 0.2 {}
L 4 30 90 50 90 {}
B 5 47.5 87.5 52.5 92.5 {name=vss dir=inout}
T {vss} 25 84 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.3 0.3 {}
T {@name} -30 115 0 0 0.2 0.2 {}
