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
P 4 5 -40 -670 40 -670 40 690 -40 690 -40 -670 {}
L 4 40 -650 60 -650 {}
B 5 57.5 -652.5 62.5 -647.5 {name=ml dir=inout}
T {ml} 35 -654 0 1 0.2 0.2 {}
L 4 40 -630 60 -630 {}
B 5 57.5 -632.5 62.5 -627.5 {name=match dir=out}
T {match} 35 -634 0 1 0.2 0.2 {}
L 4 40 -610 60 -610 {}
B 5 57.5 -612.5 62.5 -607.5 {name=hit dir=out}
T {hit} 35 -614 0 1 0.2 0.2 {}
L 4 -60 -650 -40 -650 {}
B 5 -62.5 -652.5 -57.5 -647.5 {name=sl0 dir=in}
T {sl0} -35 -654 0 0 0.2 0.2 {}
L 4 -60 -630 -40 -630 {}
B 5 -62.5 -632.5 -57.5 -627.5 {name=sl1 dir=in}
T {sl1} -35 -634 0 0 0.2 0.2 {}
L 4 -60 -610 -40 -610 {}
B 5 -62.5 -612.5 -57.5 -607.5 {name=sl2 dir=in}
T {sl2} -35 -614 0 0 0.2 0.2 {}
L 4 -60 -590 -40 -590 {}
B 5 -62.5 -592.5 -57.5 -587.5 {name=sl3 dir=in}
T {sl3} -35 -594 0 0 0.2 0.2 {}
L 4 -60 -570 -40 -570 {}
B 5 -62.5 -572.5 -57.5 -567.5 {name=sl4 dir=in}
T {sl4} -35 -574 0 0 0.2 0.2 {}
L 4 -60 -550 -40 -550 {}
B 5 -62.5 -552.5 -57.5 -547.5 {name=sl5 dir=in}
T {sl5} -35 -554 0 0 0.2 0.2 {}
L 4 -60 -530 -40 -530 {}
B 5 -62.5 -532.5 -57.5 -527.5 {name=sl6 dir=in}
T {sl6} -35 -534 0 0 0.2 0.2 {}
L 4 -60 -510 -40 -510 {}
B 5 -62.5 -512.5 -57.5 -507.5 {name=sl7 dir=in}
T {sl7} -35 -514 0 0 0.2 0.2 {}
L 4 -60 -490 -40 -490 {}
B 5 -62.5 -492.5 -57.5 -487.5 {name=sl8 dir=in}
T {sl8} -35 -494 0 0 0.2 0.2 {}
L 4 -60 -470 -40 -470 {}
B 5 -62.5 -472.5 -57.5 -467.5 {name=sl9 dir=in}
T {sl9} -35 -474 0 0 0.2 0.2 {}
L 4 -60 -450 -40 -450 {}
B 5 -62.5 -452.5 -57.5 -447.5 {name=sl10 dir=in}
T {sl10} -35 -454 0 0 0.2 0.2 {}
L 4 -60 -430 -40 -430 {}
B 5 -62.5 -432.5 -57.5 -427.5 {name=sl11 dir=in}
T {sl11} -35 -434 0 0 0.2 0.2 {}
L 4 -60 -410 -40 -410 {}
B 5 -62.5 -412.5 -57.5 -407.5 {name=sl12 dir=in}
T {sl12} -35 -414 0 0 0.2 0.2 {}
L 4 -60 -390 -40 -390 {}
B 5 -62.5 -392.5 -57.5 -387.5 {name=sl13 dir=in}
T {sl13} -35 -394 0 0 0.2 0.2 {}
L 4 -60 -370 -40 -370 {}
B 5 -62.5 -372.5 -57.5 -367.5 {name=sl14 dir=in}
T {sl14} -35 -374 0 0 0.2 0.2 {}
L 4 -60 -350 -40 -350 {}
B 5 -62.5 -352.5 -57.5 -347.5 {name=sl15 dir=in}
T {sl15} -35 -354 0 0 0.2 0.2 {}
L 4 -60 -330 -40 -330 {}
B 5 -62.5 -332.5 -57.5 -327.5 {name=slb0 dir=in}
T {slb0} -35 -334 0 0 0.2 0.2 {}
L 4 -60 -310 -40 -310 {}
B 5 -62.5 -312.5 -57.5 -307.5 {name=slb1 dir=in}
T {slb1} -35 -314 0 0 0.2 0.2 {}
L 4 -60 -290 -40 -290 {}
B 5 -62.5 -292.5 -57.5 -287.5 {name=slb2 dir=in}
T {slb2} -35 -294 0 0 0.2 0.2 {}
L 4 -60 -270 -40 -270 {}
B 5 -62.5 -272.5 -57.5 -267.5 {name=slb3 dir=in}
T {slb3} -35 -274 0 0 0.2 0.2 {}
L 4 -60 -250 -40 -250 {}
B 5 -62.5 -252.5 -57.5 -247.5 {name=slb4 dir=in}
T {slb4} -35 -254 0 0 0.2 0.2 {}
L 4 -60 -230 -40 -230 {}
B 5 -62.5 -232.5 -57.5 -227.5 {name=slb5 dir=in}
T {slb5} -35 -234 0 0 0.2 0.2 {}
L 4 -60 -210 -40 -210 {}
B 5 -62.5 -212.5 -57.5 -207.5 {name=slb6 dir=in}
T {slb6} -35 -214 0 0 0.2 0.2 {}
L 4 -60 -190 -40 -190 {}
B 5 -62.5 -192.5 -57.5 -187.5 {name=slb7 dir=in}
T {slb7} -35 -194 0 0 0.2 0.2 {}
L 4 -60 -170 -40 -170 {}
B 5 -62.5 -172.5 -57.5 -167.5 {name=slb8 dir=in}
T {slb8} -35 -174 0 0 0.2 0.2 {}
L 4 -60 -150 -40 -150 {}
B 5 -62.5 -152.5 -57.5 -147.5 {name=slb9 dir=in}
T {slb9} -35 -154 0 0 0.2 0.2 {}
L 4 -60 -130 -40 -130 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=slb10 dir=in}
T {slb10} -35 -134 0 0 0.2 0.2 {}
L 4 -60 -110 -40 -110 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=slb11 dir=in}
T {slb11} -35 -114 0 0 0.2 0.2 {}
L 4 -60 -90 -40 -90 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=slb12 dir=in}
T {slb12} -35 -94 0 0 0.2 0.2 {}
L 4 -60 -70 -40 -70 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=slb13 dir=in}
T {slb13} -35 -74 0 0 0.2 0.2 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=slb14 dir=in}
T {slb14} -35 -54 0 0 0.2 0.2 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=slb15 dir=in}
T {slb15} -35 -34 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=s1_0 dir=in}
T {s1_0} -35 -14 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=s1_1 dir=in}
T {s1_1} -35 6 0 0 0.2 0.2 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=s1_2 dir=in}
T {s1_2} -35 26 0 0 0.2 0.2 {}
L 4 -60 50 -40 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=s1_3 dir=in}
T {s1_3} -35 46 0 0 0.2 0.2 {}
L 4 -60 70 -40 70 {}
B 5 -62.5 67.5 -57.5 72.5 {name=s1_4 dir=in}
T {s1_4} -35 66 0 0 0.2 0.2 {}
L 4 -60 90 -40 90 {}
B 5 -62.5 87.5 -57.5 92.5 {name=s1_5 dir=in}
T {s1_5} -35 86 0 0 0.2 0.2 {}
L 4 -60 110 -40 110 {}
B 5 -62.5 107.5 -57.5 112.5 {name=s1_6 dir=in}
T {s1_6} -35 106 0 0 0.2 0.2 {}
L 4 -60 130 -40 130 {}
B 5 -62.5 127.5 -57.5 132.5 {name=s1_7 dir=in}
T {s1_7} -35 126 0 0 0.2 0.2 {}
L 4 -60 150 -40 150 {}
B 5 -62.5 147.5 -57.5 152.5 {name=s1_8 dir=in}
T {s1_8} -35 146 0 0 0.2 0.2 {}
L 4 -60 170 -40 170 {}
B 5 -62.5 167.5 -57.5 172.5 {name=s1_9 dir=in}
T {s1_9} -35 166 0 0 0.2 0.2 {}
L 4 -60 190 -40 190 {}
B 5 -62.5 187.5 -57.5 192.5 {name=s1_10 dir=in}
T {s1_10} -35 186 0 0 0.2 0.2 {}
L 4 -60 210 -40 210 {}
B 5 -62.5 207.5 -57.5 212.5 {name=s1_11 dir=in}
T {s1_11} -35 206 0 0 0.2 0.2 {}
L 4 -60 230 -40 230 {}
B 5 -62.5 227.5 -57.5 232.5 {name=s1_12 dir=in}
T {s1_12} -35 226 0 0 0.2 0.2 {}
L 4 -60 250 -40 250 {}
B 5 -62.5 247.5 -57.5 252.5 {name=s1_13 dir=in}
T {s1_13} -35 246 0 0 0.2 0.2 {}
L 4 -60 270 -40 270 {}
B 5 -62.5 267.5 -57.5 272.5 {name=s1_14 dir=in}
T {s1_14} -35 266 0 0 0.2 0.2 {}
L 4 -60 290 -40 290 {}
B 5 -62.5 287.5 -57.5 292.5 {name=s1_15 dir=in}
T {s1_15} -35 286 0 0 0.2 0.2 {}
L 4 -60 310 -40 310 {}
B 5 -62.5 307.5 -57.5 312.5 {name=s0_0 dir=in}
T {s0_0} -35 306 0 0 0.2 0.2 {}
L 4 -60 330 -40 330 {}
B 5 -62.5 327.5 -57.5 332.5 {name=s0_1 dir=in}
T {s0_1} -35 326 0 0 0.2 0.2 {}
L 4 -60 350 -40 350 {}
B 5 -62.5 347.5 -57.5 352.5 {name=s0_2 dir=in}
T {s0_2} -35 346 0 0 0.2 0.2 {}
L 4 -60 370 -40 370 {}
B 5 -62.5 367.5 -57.5 372.5 {name=s0_3 dir=in}
T {s0_3} -35 366 0 0 0.2 0.2 {}
L 4 -60 390 -40 390 {}
B 5 -62.5 387.5 -57.5 392.5 {name=s0_4 dir=in}
T {s0_4} -35 386 0 0 0.2 0.2 {}
L 4 -60 410 -40 410 {}
B 5 -62.5 407.5 -57.5 412.5 {name=s0_5 dir=in}
T {s0_5} -35 406 0 0 0.2 0.2 {}
L 4 -60 430 -40 430 {}
B 5 -62.5 427.5 -57.5 432.5 {name=s0_6 dir=in}
T {s0_6} -35 426 0 0 0.2 0.2 {}
L 4 -60 450 -40 450 {}
B 5 -62.5 447.5 -57.5 452.5 {name=s0_7 dir=in}
T {s0_7} -35 446 0 0 0.2 0.2 {}
L 4 -60 470 -40 470 {}
B 5 -62.5 467.5 -57.5 472.5 {name=s0_8 dir=in}
T {s0_8} -35 466 0 0 0.2 0.2 {}
L 4 -60 490 -40 490 {}
B 5 -62.5 487.5 -57.5 492.5 {name=s0_9 dir=in}
T {s0_9} -35 486 0 0 0.2 0.2 {}
L 4 -60 510 -40 510 {}
B 5 -62.5 507.5 -57.5 512.5 {name=s0_10 dir=in}
T {s0_10} -35 506 0 0 0.2 0.2 {}
L 4 -60 530 -40 530 {}
B 5 -62.5 527.5 -57.5 532.5 {name=s0_11 dir=in}
T {s0_11} -35 526 0 0 0.2 0.2 {}
L 4 -60 550 -40 550 {}
B 5 -62.5 547.5 -57.5 552.5 {name=s0_12 dir=in}
T {s0_12} -35 546 0 0 0.2 0.2 {}
L 4 -60 570 -40 570 {}
B 5 -62.5 567.5 -57.5 572.5 {name=s0_13 dir=in}
T {s0_13} -35 566 0 0 0.2 0.2 {}
L 4 -60 590 -40 590 {}
B 5 -62.5 587.5 -57.5 592.5 {name=s0_14 dir=in}
T {s0_14} -35 586 0 0 0.2 0.2 {}
L 4 -60 610 -40 610 {}
B 5 -62.5 607.5 -57.5 612.5 {name=s0_15 dir=in}
T {s0_15} -35 606 0 0 0.2 0.2 {}
L 4 -60 630 -40 630 {}
B 5 -62.5 627.5 -57.5 632.5 {name=vbp dir=in}
T {vbp} -35 626 0 0 0.2 0.2 {}
L 4 -60 650 -40 650 {}
B 5 -62.5 647.5 -57.5 652.5 {name=mloff dir=in}
T {mloff} -35 646 0 0 0.2 0.2 {}
L 4 -60 670 -40 670 {}
B 5 -62.5 667.5 -57.5 672.5 {name=en dir=in}
T {en} -35 666 0 0 0.2 0.2 {}
L 4 40 -590 60 -590 {}
B 5 57.5 -592.5 62.5 -587.5 {name=vdds dir=inout}
T {vdds} 35 -594 0 1 0.2 0.2 {}
L 4 40 -570 60 -570 {}
B 5 57.5 -572.5 62.5 -567.5 {name=vdd dir=inout}
T {vdd} 35 -574 0 1 0.2 0.2 {}
L 4 40 -550 60 -550 {}
B 5 57.5 -552.5 62.5 -547.5 {name=vss dir=inout}
T {vss} 35 -554 0 1 0.2 0.2 {}
T {@symname} -40 -700 0 0 0.3 0.3 {}
T {@name} -40 695 0 0 0.2 0.2 {}
