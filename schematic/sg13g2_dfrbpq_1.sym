v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist sg13g2_dfrbpq_1"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -70 40 -70 40 70 -40 70 -40 -70 {}
L 4 40 -50 60 -50 {}
B 5 57.5 -52.5 62.5 -47.5 {name=Q dir=inout}
T {Q} 35 -56 0 1 0.2 0.2 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=CLK dir=inout}
T {CLK} 35 -36 0 1 0.2 0.2 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=D dir=inout}
T {D} 35 -16 0 1 0.2 0.2 {}
L 4 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=RESET_B dir=inout}
T {RESET_B} 35 4 0 1 0.2 0.2 {}
L 4 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=VDD dir=inout}
T {VDD} 35 24 0 1 0.2 0.2 {}
L 4 40 50 60 50 {}
B 5 57.5 47.5 62.5 52.5 {name=VSS dir=inout}
T {VSS} 35 44 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
