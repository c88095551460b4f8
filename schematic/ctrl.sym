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
P 4 5 -50 -310 50 -310 50 290 -50 290 -50 -310 {}
L 4 50 -290 70 -290 {}
B 5 67.5 -292.5 72.5 -287.5 {name=clk dir=inout}
T {clk} 45 -296 0 1 0.2 0.2 {}
L 4 50 -270 70 -270 {}
B 5 67.5 -272.5 72.5 -267.5 {name=search dir=inout}
T {search} 45 -276 0 1 0.2 0.2 {}
L 4 50 -250 70 -250 {}
B 5 67.5 -252.5 72.5 -247.5 {name=write dir=inout}
T {write} 45 -256 0 1 0.2 0.2 {}
L 4 50 -230 70 -230 {}
B 5 67.5 -232.5 72.5 -227.5 {name=read dir=inout}
T {read} 45 -236 0 1 0.2 0.2 {}
L 4 -70 -290 -50 -290 {}
B 5 -72.5 -292.5 -67.5 -287.5 {name=mloff dir=in}
T {mloff} -45 -296 0 0 0.2 0.2 {}
L 4 50 -210 70 -210 {}
B 5 67.5 -212.5 72.5 -207.5 {name=addr0 dir=inout}
T {addr0} 45 -216 0 1 0.2 0.2 {}
L 4 50 -190 70 -190 {}
B 5 67.5 -192.5 72.5 -187.5 {name=addr1 dir=inout}
T {addr1} 45 -196 0 1 0.2 0.2 {}
L 4 50 -170 70 -170 {}
B 5 67.5 -172.5 72.5 -167.5 {name=addr2 dir=inout}
T {addr2} 45 -176 0 1 0.2 0.2 {}
L 4 50 -150 70 -150 {}
B 5 67.5 -152.5 72.5 -147.5 {name=addr3 dir=inout}
T {addr3} 45 -156 0 1 0.2 0.2 {}
L 4 50 -130 70 -130 {}
B 5 67.5 -132.5 72.5 -127.5 {name=men dir=inout}
T {men} 45 -136 0 1 0.2 0.2 {}
L 4 50 -110 70 -110 {}
B 5 67.5 -112.5 72.5 -107.5 {name=menb dir=inout}
T {menb} 45 -116 0 1 0.2 0.2 {}
L 4 50 -90 70 -90 {}
B 5 67.5 -92.5 72.5 -87.5 {name=lp dir=inout}
T {lp} 45 -96 0 1 0.2 0.2 {}
L 4 50 -70 70 -70 {}
B 5 67.5 -72.5 72.5 -67.5 {name=lpb dir=inout}
T {lpb} 45 -76 0 1 0.2 0.2 {}
L 4 50 -30 70 -30 {}
B 5 67.5 -32.5 72.5 -27.5 {name=evalb dir=inout}
T {evalb} 45 -36 0 1 0.2 0.2 {}
L 4 50 -10 70 -10 {}
B 5 67.5 -12.5 72.5 -7.5 {name=wlen dir=inout}
T {wlen} 45 -16 0 1 0.2 0.2 {}
L 4 50 10 70 10 {}
B 5 67.5 7.5 72.5 12.5 {name=preb dir=inout}
T {preb} 45 4 0 1 0.2 0.2 {}
L 4 50 30 70 30 {}
B 5 67.5 27.5 72.5 32.5 {name=wen dir=inout}
T {wen} 45 24 0 1 0.2 0.2 {}
L 4 50 50 70 50 {}
B 5 67.5 47.5 72.5 52.5 {name=ren dir=inout}
T {ren} 45 44 0 1 0.2 0.2 {}
L 4 50 70 70 70 {}
B 5 67.5 67.5 72.5 72.5 {name=renb dir=inout}
T {renb} 45 64 0 1 0.2 0.2 {}
L 4 50 90 70 90 {}
B 5 67.5 87.5 72.5 92.5 {name=at0 dir=inout}
T {at0} 45 84 0 1 0.2 0.2 {}
L 4 50 110 70 110 {}
B 5 67.5 107.5 72.5 112.5 {name=at1 dir=inout}
T {at1} 45 104 0 1 0.2 0.2 {}
L 4 50 130 70 130 {}
B 5 67.5 127.5 72.5 132.5 {name=at2 dir=inout}
T {at2} 45 124 0 1 0.2 0.2 {}
L 4 50 150 70 150 {}
B 5 67.5 147.5 72.5 152.5 {name=at3 dir=inout}
T {at3} 45 144 0 1 0.2 0.2 {}
L 4 50 170 70 170 {}
B 5 67.5 167.5 72.5 172.5 {name=ab0 dir=inout}
T {ab0} 45 164 0 1 0.2 0.2 {}
L 4 50 190 70 190 {}
B 5 67.5 187.5 72.5 192.5 {name=ab1 dir=inout}
T {ab1} 45 184 0 1 0.2 0.2 {}
L 4 50 210 70 210 {}
B 5 67.5 207.5 72.5 212.5 {name=ab2 dir=inout}
T {ab2} 45 204 0 1 0.2 0.2 {}
L 4 50 230 70 230 {}
B 5 67.5 227.5 72.5 232.5 {name=ab3 dir=inout}
T {ab3} 45 224 0 1 0.2 0.2 {}
L 4 50 250 70 250 {}
B 5 67.5 247.5 72.5 252.5 {name=vdd dir=inout}
T {vdd} 45 244 0 1 0.2 0.2 {}
L 4 50 270 70 270 {}
B 5 67.5 267.5 72.5 272.5 {name=vss dir=inout}
T {vss} 45 264 0 1 0.2 0.2 {}
T {@symname} -50 -340 0 0 0.3 0.3 {}
T {@name} -50 295 0 0 0.2 0.2 {}
