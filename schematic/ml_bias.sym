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
P 4 5 -40 -30 40 -30 40 50 -40 50 -40 -30 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=vbp dir=inout}
T {vbp} 35 -14 0 1 0.2 0.2 {}
L 4 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=vdd dir=inout}
T {vdd} 35 6 0 1 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vddc dir=in}
T {vddc} -35 -14 0 0 0.2 0.2 {}
L 4 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=vss dir=inout}
T {vss} 35 26 0 1 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.3 0.3 {}
T {@name} -40 55 0 0 0.2 0.2 {}
