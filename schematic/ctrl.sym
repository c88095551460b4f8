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
P 4 5 -40 -210 40 -210 40 210 -40 210 -40 -210 {}
L 4 -60 -190 -40 -190 {}
B 5 -62.5 -192.5 -57.5 -187.5 {name=clk dir=in}
T {clk} -35 -194 0 0 0.2 0.2 {}
L 4 -60 -170 -40 -170 {}
B 5 -62.5 -172.5 -57.5 -167.5 {name=search dir=in}
T {search} -35 -174 0 0 0.2 0.2 {}
L 4 -60 -150 -40 -150 {}
B 5 -62.5 -152.5 -57.5 -147.5 {name=write dir=in}
T {write} -35 -154 0 0 0.2 0.2 {}
L 4 -60 -130 -40 -130 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=read dir=in}
T {read} -35 -134 0 0 0.2 0.2 {}
L 4 -60 -110 -40 -110 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=done dir=in}
T {done} -35 -114 0 0 0.2 0.2 {}
L 4 -60 -90 -40 -90 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=addr0 dir=in}
T {addr0} -35 -94 0 0 0.2 0.2 {}
L 4 -60 -70 -40 -70 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=addr1 dir=in}
T {addr1} -35 -74 0 0 0.2 0.2 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=addr2 dir=in}
T {addr2} -35 -54 0 0 0.2 0.2 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=addr3 dir=in}
T {addr3} -35 -34 0 0 0.2 0.2 {}
L 4 40 -190 60 -190 {}
B 5 57.5 -192.5 62.5 -187.5 {name=men dir=out}
T {men} 35 -194 0 1 0.2 0.2 {}
L 4 40 -170 60 -170 {}
B 5 57.5 -172.5 62.5 -167.5 {name=menb dir=out}
T {menb} 35 -174 0 1 0.2 0.2 {}
L 4 40 -150 60 -150 {}
B 5 57.5 -152.5 62.5 -147.5 {name=evalb dir=out}
T {evalb} 35 -154 0 1 0.2 0.2 {}
L 4 40 -130 60 -130 {}
B 5 57.5 -132.5 62.5 -127.5 {name=wlen dir=out}
T {wlen} 35 -134 0 1 0.2 0.2 {}
L 4 40 -110 60 -110 {}
B 5 57.5 -112.5 62.5 -107.5 {name=preb dir=out}
T {preb} 35 -114 0 1 0.2 0.2 {}
L 4 40 -90 60 -90 {}
B 5 57.5 -92.5 62.5 -87.5 {name=wen dir=out}
T {wen} 35 -94 0 1 0.2 0.2 {}
L 4 40 -70 60 -70 {}
B 5 57.5 -72.5 62.5 -67.5 {name=ren dir=out}
T {ren} 35 -74 0 1 0.2 0.2 {}
L 4 40 -50 60 -50 {}
B 5 57.5 -52.5 62.5 -47.5 {name=renb dir=out}
T {renb} 35 -54 0 1 0.2 0.2 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=at0 dir=out}
T {at0} 35 -34 0 1 0.2 0.2 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=at1 dir=out}
T {at1} 35 -14 0 1 0.2 0.2 {}
L 4 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=at2 dir=out}
T {at2} 35 6 0 1 0.2 0.2 {}
L 4 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=at3 dir=out}
T {at3} 35 26 0 1 0.2 0.2 {}
L 4 40 50 60 50 {}
B 5 57.5 47.5 62.5 52.5 {name=ab0 dir=out}
T {ab0} 35 46 0 1 0.2 0.2 {}
L 4 40 70 60 70 {}
B 5 57.5 67.5 62.5 72.5 {name=ab1 dir=out}
T {ab1} 35 66 0 1 0.2 0.2 {}
L 4 40 90 60 90 {}
B 5 57.5 87.5 62.5 92.5 {name=ab2 dir=out}
T {ab2} 35 86 0 1 0.2 0.2 {}
L 4 40 110 60 110 {}
B 5 57.5 107.5 62.5 112.5 {name=ab3 dir=out}
T {ab3} 35 106 0 1 0.2 0.2 {}
L 4 40 130 60 130 {}
B 5 57.5 127.5 62.5 132.5 {name=vddn dir=inout}
T {vddn} 35 126 0 1 0.2 0.2 {}
L 4 40 150 60 150 {}
B 5 57.5 147.5 62.5 152.5 {name=vdd dir=inout}
T {vdd} 35 146 0 1 0.2 0.2 {}
L 4 40 170 60 170 {}
B 5 57.5 167.5 62.5 172.5 {name=vss dir=inout}
T {vss} 35 166 0 1 0.2 0.2 {}
T {@symname} -40 -240 0 0 0.3 0.3 {}
T {@name} -40 215 0 0 0.2 0.2 {}
