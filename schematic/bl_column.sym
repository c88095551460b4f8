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
P 4 5 -40 -110 40 -110 40 90 -40 90 -40 -110 {}
L 4 40 -90 60 -90 {}
B 5 57.5 -92.5 62.5 -87.5 {name=bl1 dir=inout}
T {bl1} 35 -96 0 1 0.2 0.2 {}
L 4 40 -70 60 -70 {}
B 5 57.5 -72.5 62.5 -67.5 {name=bl1b dir=inout}
T {bl1b} 35 -76 0 1 0.2 0.2 {}
L 4 40 -50 60 -50 {}
B 5 57.5 -52.5 62.5 -47.5 {name=bl0 dir=inout}
T {bl0} 35 -56 0 1 0.2 0.2 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=bl0b dir=inout}
T {bl0b} 35 -36 0 1 0.2 0.2 {}
L 4 -60 -90 -40 -90 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=wdata dir=in}
T {wdata} -35 -96 0 0 0.2 0.2 {}
L 4 -60 -70 -40 -70 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=wcare dir=in}
T {wcare} -35 -76 0 0 0.2 0.2 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=wen dir=in}
T {wen} -35 -56 0 0 0.2 0.2 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=preb dir=in}
T {preb} -35 -36 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ren dir=in}
T {ren} -35 -16 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=renb dir=in}
T {renb} -35 4 0 0 0.2 0.2 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=rdata dir=inout}
T {rdata} 35 -16 0 1 0.2 0.2 {}
L 4 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=rcare dir=inout}
T {rcare} 35 4 0 1 0.2 0.2 {}
L 4 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=vdd dir=inout}
T {vdd} 35 24 0 1 0.2 0.2 {}
L 4 40 50 60 50 {}
B 5 57.5 47.5 62.5 52.5 {name=vddc dir=inout}
T {vddc} 35 44 0 1 0.2 0.2 {}
L 4 40 70 60 70 {}
B 5 57.5 67.5 62.5 72.5 {name=vss dir=inout}
T {vss} 35 64 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.3 0.3 {}
T {@name} -40 95 0 0 0.2 0.2 {}
