v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist sg13g2_or2_1"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -70 30 -70 30 50 -30 50 -30 -70 {}
L 4 30 -50 50 -50 {}
B 5 47.5 -52.5 52.5 -47.5 {name=X dir=inout}
T {X} 25 -56 0 1 0.2 0.2 {}
L 4 30 -30 50 -30 {}
B 5 47.5 -32.5 52.5 -27.5 {name=A dir=inout}
T {A} 25 -36 0 1 0.2 0.2 {}
L 4 30 -10 50 -10 {}
B 5 47.5 -12.5 52.5 -7.5 {name=B dir=inout}
T {B} 25 -16 0 1 0.2 0.2 {}
L 4 30 10 50 10 {}
B 5 47.5 7.5 52.5 12.5 {name=VDD dir=inout}
T {VDD} 25 4 0 1 0.2 0.2 {}
L 4 30 30 50 30 {}
B 5 47.5 27.5 52.5 32.5 {name=VSS dir=inout}
T {VSS} 25 24 0 1 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} -30 55 0 0 0.2 0.2 {}
