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
P 4 5 -40 -70 40 -70 40 70 -40 70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=key dir=in}
T {key} -35 -54 0 0 0.2 0.2 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=care dir=in}
T {care} -35 -34 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=men dir=in}
T {men} -35 -14 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=menb dir=in}
T {menb} -35 6 0 0 0.2 0.2 {}
L 4 40 -50 60 -50 {}
B 5 57.5 -52.5 62.5 -47.5 {name=sl dir=out}
T {sl} 35 -54 0 1 0.2 0.2 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=slb dir=out}
T {slb} 35 -34 0 1 0.2 0.2 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=vdd dir=inout}
T {vdd} 35 -14 0 1 0.2 0.2 {}
L 4 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=vddl dir=inout}
T {vddl} 35 6 0 1 0.2 0.2 {}
L 4 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=vss dir=inout}
T {vss} 35 26 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
