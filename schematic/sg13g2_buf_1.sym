v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist sg13g2_buf_1"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -50 30 -50 30 50 -30 50 -30 -50 {}
L 4 30 -30 50 -30 {}
B 5 47.5 -32.5 52.5 -27.5 {name=X dir=inout}
T {X} 25 -36 0 1 0.2 0.2 {}
L 4 30 -10 50 -10 {}
B 5 47.5 -12.5 52.5 -7.5 {name=A dir=inout}
T {A} 25 -16 0 1 0.2 0.2 {}
L 4 30 10 50 10 {}
B 5 47.5 7.5 52.5 12.5 {name=VDD dir=inout}
T {VDD} 25 4 0 1 0.2 0.2 {}
L 4 30 30 50 30 {}
B 5 47.5 27.5 52.5 32.5 {name=VSS dir=inout}
T {VSS} 25 24 0 1 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.3 0.3 {}
T {@name} -30 55 0 0 0.2 0.2 {}
