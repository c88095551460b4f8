v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=a3}
C {ipin.sym} -120 30 0 0 {name=p2 lab=a2}
C {ipin.sym} -120 60 0 0 {name=p3 lab=a1}
C {ipin.sym} -120 90 0 0 {name=p4 lab=a0}
C {ipin.sym} -120 120 0 0 {name=p5 lab=wlen}
C {iopin.sym} -120 150 0 0 {name=p6 lab=wl}
C {iopin.sym} -120 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -120 210 0 0 {name=p8 lab=vddc}
C {iopin.sym} -120 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 100 0 0 {name=MP32A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 80 130 0 1 {name=l_MP32A_D lab=high32}
C {lab_pin.sym} 40 100 0 0 {name=l_MP32A_G lab=a3}
C {lab_pin.sym} 80 70 0 1 {name=l_MP32A_S lab=vdd}
C {lab_pin.sym} 80 100 0 1 {name=l_MP32A_B lab=vdd}
T {off the wlen path, small} 37.5 140.5 0 0 0.25 0.25 {}
T {predecode} 37.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP32B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 420 130 0 1 {name=l_MP32B_D lab=high32}
C {lab_pin.sym} 380 100 0 0 {name=l_MP32B_G lab=a2}
C {lab_pin.sym} 420 70 0 1 {name=l_MP32B_S lab=vdd}
C {lab_pin.sym} 420 100 0 1 {name=l_MP32B_B lab=vdd}
T {off the wlen path, small} 377.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 100 0 0 {name=MN32A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1570 70 0 1 {name=l_MN32A_D lab=high32}
C {lab_pin.sym} 1530 100 0 0 {name=l_MN32A_G lab=a3}
C {lab_pin.sym} 1570 130 0 1 {name=l_MN32A_S lab=mid32}
C {lab_pin.sym} 1570 100 0 1 {name=l_MN32A_B lab=vss}
T {off the wlen path, small} 1527.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 100 0 0 {name=MN32B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1910 70 0 1 {name=l_MN32B_D lab=mid32}
C {lab_pin.sym} 1870 100 0 0 {name=l_MN32B_G lab=a2}
C {lab_pin.sym} 1910 130 0 1 {name=l_MN32B_S lab=vss}
C {lab_pin.sym} 1910 100 0 1 {name=l_MN32B_B lab=vss}
T {off the wlen path, small} 1867.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 100 0 0 {name=MP10A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2230 130 0 1 {name=l_MP10A_D lab=high10}
C {lab_pin.sym} 2190 100 0 0 {name=l_MP10A_G lab=a1}
C {lab_pin.sym} 2230 70 0 1 {name=l_MP10A_S lab=vdd}
C {lab_pin.sym} 2230 100 0 1 {name=l_MP10A_B lab=vdd}
T {off the wlen path, small} 2187.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 310 0 0 {name=MP10B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 80 340 0 1 {name=l_MP10B_D lab=high10}
C {lab_pin.sym} 40 310 0 0 {name=l_MP10B_G lab=a0}
C {lab_pin.sym} 80 280 0 1 {name=l_MP10B_S lab=vdd}
C {lab_pin.sym} 80 310 0 1 {name=l_MP10B_B lab=vdd}
T {off the wlen path, small} 37.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 310 0 0 {name=MN10A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 420 280 0 1 {name=l_MN10A_D lab=high10}
C {lab_pin.sym} 380 310 0 0 {name=l_MN10A_G lab=a1}
C {lab_pin.sym} 420 340 0 1 {name=l_MN10A_S lab=mid10}
C {lab_pin.sym} 420 310 0 1 {name=l_MN10A_B lab=vss}
T {off the wlen path, small} 377.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 310 0 0 {name=MN10B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1570 280 0 1 {name=l_MN10B_D lab=mid10}
C {lab_pin.sym} 1530 310 0 0 {name=l_MN10B_G lab=a0}
C {lab_pin.sym} 1570 340 0 1 {name=l_MN10B_S lab=vss}
C {lab_pin.sym} 1570 310 0 1 {name=l_MN10B_B lab=vss}
T {off the wlen path, small} 1527.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 310 0 0 {name=MPSA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1950 340 0 1 {name=l_MPSA_D lab=selectp}
C {lab_pin.sym} 1910 310 0 0 {name=l_MPSA_G lab=high32}
C {lab_pin.sym} 1950 280 0 1 {name=l_MPSA_S lab=vdd}
C {lab_pin.sym} 1950 310 0 1 {name=l_MPSA_B lab=vdd}
T {series pair, 2x for rise} 1907.5 350.5 0 0 0.25 0.25 {}
T {row select} 1907.5 227.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 310 0 0 {name=MPSB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2260 340 0 1 {name=l_MPSB_D lab=select}
C {lab_pin.sym} 2220 310 0 0 {name=l_MPSB_G lab=high10}
C {lab_pin.sym} 2260 280 0 1 {name=l_MPSB_S lab=selectp}
C {lab_pin.sym} 2260 310 0 1 {name=l_MPSB_B lab=vdd}
T {series pair, 2x for rise} 2217.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MNSA
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 120 490 0 1 {name=l_MNSA_D lab=select}
C {lab_pin.sym} 80 520 0 0 {name=l_MNSA_G lab=high32}
C {lab_pin.sym} 120 550 0 1 {name=l_MNSA_S lab=vss}
C {lab_pin.sym} 120 520 0 1 {name=l_MNSA_B lab=vss}
T {off the wlen path, small} 77.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 520 0 0 {name=MNSB
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 450 490 0 1 {name=l_MNSB_D lab=select}
C {lab_pin.sym} 410 520 0 0 {name=l_MNSB_G lab=high10}
C {lab_pin.sym} 450 550 0 1 {name=l_MNSB_S lab=vss}
C {lab_pin.sym} 450 520 0 1 {name=l_MNSB_B lab=vss}
T {off the wlen path, small} 407.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 520 0 0 {name=MPGA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1600 550 0 1 {name=l_MPGA_D lab=gate}
C {lab_pin.sym} 1560 520 0 0 {name=l_MPGA_G lab=select}
C {lab_pin.sym} 1600 490 0 1 {name=l_MPGA_S lab=vdd}
C {lab_pin.sym} 1600 520 0 1 {name=l_MPGA_B lab=vdd}
T {gate up within 0.12 ns at slow_cold} 1557.5 560.5 0 0 0.25 0.25 {}
T {gate with wlen} 1557.5 437.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1910 520 0 0 {name=MPGB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1930 550 0 1 {name=l_MPGB_D lab=gate}
C {lab_pin.sym} 1890 520 0 0 {name=l_MPGB_G lab=wlen}
C {lab_pin.sym} 1930 490 0 1 {name=l_MPGB_S lab=vdd}
C {lab_pin.sym} 1930 520 0 1 {name=l_MPGB_B lab=vdd}
T {gate up within 0.12 ns at slow_cold} 1887.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 520 0 0 {name=MNGA
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2240 490 0 1 {name=l_MNGA_D lab=gate}
C {lab_pin.sym} 2200 520 0 0 {name=l_MNGA_G lab=wlen}
C {lab_pin.sym} 2240 550 0 1 {name=l_MNGA_S lab=gatemid}
C {lab_pin.sym} 2240 520 0 1 {name=l_MNGA_B lab=vss}
T {series pair into 26 ff of final gates} 2197.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 730 0 0 {name=MNGB
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 120 700 0 1 {name=l_MNGB_D lab=gatemid}
C {lab_pin.sym} 80 730 0 0 {name=l_MNGB_G lab=select}
C {lab_pin.sym} 120 760 0 1 {name=l_MNGB_S lab=vss}
C {lab_pin.sym} 120 730 0 1 {name=l_MNGB_B lab=vss}
T {series pair into 26 ff of final gates} 77.5 770.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 730 0 0 {name=MPW
w=10u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 430 760 0 1 {name=l_MPW_D lab=wl}
C {lab_pin.sym} 390 730 0 0 {name=l_MPW_G lab=gate}
C {lab_pin.sym} 430 700 0 1 {name=l_MPW_S lab=vddc}
C {lab_pin.sym} 430 730 0 1 {name=l_MPW_B lab=vddc}
T {word line rises in 0.35 ns at slow_cold} 387.5 770.5 0 0 0.25 0.25 {}
T {word line on vddc the gate swings to vdd, so the pull-up is held off with 0.4 v to spare} 387.5 647.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 730 0 0 {name=MNW
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1580 700 0 1 {name=l_MNW_D lab=wl}
C {lab_pin.sym} 1540 730 0 0 {name=l_MNW_G lab=gate}
C {lab_pin.sym} 1580 760 0 1 {name=l_MNW_S lab=vss}
C {lab_pin.sym} 1580 730 0 1 {name=l_MNW_B lab=vss}
T {word line off within 0.22 ns at slow_cold} 1537.5 770.5 0 0 0.25 0.25 {}
