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
C {sg13g2_pr/sg13_lv_pmos.sym} 60 50 0 0 {name=MP32A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 80 80 0 1 {name=l_MP32A_D lab=high32}
C {lab_pin.sym} 40 50 0 0 {name=l_MP32A_G lab=a3}
C {lab_pin.sym} 80 20 0 1 {name=l_MP32A_S lab=vdd}
C {lab_pin.sym} 80 50 0 1 {name=l_MP32A_B lab=vdd}
T {predecode off the wlen path, small} 37.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MP32B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 420 80 0 1 {name=l_MP32B_D lab=high32}
C {lab_pin.sym} 380 50 0 0 {name=l_MP32B_G lab=a2}
C {lab_pin.sym} 420 20 0 1 {name=l_MP32B_S lab=vdd}
C {lab_pin.sym} 420 50 0 1 {name=l_MP32B_B lab=vdd}
T {off the wlen path, small} 377.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 50 0 0 {name=MN32A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1290 20 0 1 {name=l_MN32A_D lab=high32}
C {lab_pin.sym} 1250 50 0 0 {name=l_MN32A_G lab=a3}
C {lab_pin.sym} 1290 80 0 1 {name=l_MN32A_S lab=mid32}
C {lab_pin.sym} 1290 50 0 1 {name=l_MN32A_B lab=vss}
T {off the wlen path, small} 1247.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 50 0 0 {name=MN32B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1710 20 0 1 {name=l_MN32B_D lab=mid32}
C {lab_pin.sym} 1670 50 0 0 {name=l_MN32B_G lab=a2}
C {lab_pin.sym} 1710 80 0 1 {name=l_MN32B_S lab=vss}
C {lab_pin.sym} 1710 50 0 1 {name=l_MN32B_B lab=vss}
T {off the wlen path, small} 1667.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 50 0 0 {name=MP10A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2030 80 0 1 {name=l_MP10A_D lab=high10}
C {lab_pin.sym} 1990 50 0 0 {name=l_MP10A_G lab=a1}
C {lab_pin.sym} 2030 20 0 1 {name=l_MP10A_S lab=vdd}
C {lab_pin.sym} 2030 50 0 1 {name=l_MP10A_B lab=vdd}
T {off the wlen path, small} 1987.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 210 0 0 {name=MP10B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 80 240 0 1 {name=l_MP10B_D lab=high10}
C {lab_pin.sym} 40 210 0 0 {name=l_MP10B_G lab=a0}
C {lab_pin.sym} 80 180 0 1 {name=l_MP10B_S lab=vdd}
C {lab_pin.sym} 80 210 0 1 {name=l_MP10B_B lab=vdd}
T {off the wlen path, small} 37.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 210 0 0 {name=MN10A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 420 180 0 1 {name=l_MN10A_D lab=high10}
C {lab_pin.sym} 380 210 0 0 {name=l_MN10A_G lab=a1}
C {lab_pin.sym} 420 240 0 1 {name=l_MN10A_S lab=mid10}
C {lab_pin.sym} 420 210 0 1 {name=l_MN10A_B lab=vss}
T {off the wlen path, small} 377.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 210 0 0 {name=MN10B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1290 180 0 1 {name=l_MN10B_D lab=mid10}
C {lab_pin.sym} 1250 210 0 0 {name=l_MN10B_G lab=a0}
C {lab_pin.sym} 1290 240 0 1 {name=l_MN10B_S lab=vss}
C {lab_pin.sym} 1290 210 0 1 {name=l_MN10B_B lab=vss}
T {off the wlen path, small} 1247.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 210 0 0 {name=MPSA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1750 240 0 1 {name=l_MPSA_D lab=selectp}
C {lab_pin.sym} 1710 210 0 0 {name=l_MPSA_G lab=high32}
C {lab_pin.sym} 1750 180 0 1 {name=l_MPSA_S lab=vdd}
C {lab_pin.sym} 1750 210 0 1 {name=l_MPSA_B lab=vdd}
T {row select series pair, 2x for rise} 1707.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 210 0 0 {name=MPSB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2070 240 0 1 {name=l_MPSB_D lab=select}
C {lab_pin.sym} 2030 210 0 0 {name=l_MPSB_G lab=high10}
C {lab_pin.sym} 2070 180 0 1 {name=l_MPSB_S lab=selectp}
C {lab_pin.sym} 2070 210 0 1 {name=l_MPSB_B lab=vdd}
T {series pair, 2x for rise} 2027.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 370 0 0 {name=MNSA
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 120 340 0 1 {name=l_MNSA_D lab=select}
C {lab_pin.sym} 80 370 0 0 {name=l_MNSA_G lab=high32}
C {lab_pin.sym} 120 400 0 1 {name=l_MNSA_S lab=vss}
C {lab_pin.sym} 120 370 0 1 {name=l_MNSA_B lab=vss}
T {off the wlen path, small} 77.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 370 0 0 {name=MNSB
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 450 340 0 1 {name=l_MNSB_D lab=select}
C {lab_pin.sym} 410 370 0 0 {name=l_MNSB_G lab=high10}
C {lab_pin.sym} 450 400 0 1 {name=l_MNSB_S lab=vss}
C {lab_pin.sym} 450 370 0 1 {name=l_MNSB_B lab=vss}
T {off the wlen path, small} 407.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 370 0 0 {name=MPGA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1330 400 0 1 {name=l_MPGA_D lab=gate}
C {lab_pin.sym} 1290 370 0 0 {name=l_MPGA_G lab=select}
C {lab_pin.sym} 1330 340 0 1 {name=l_MPGA_S lab=vdd}
C {lab_pin.sym} 1330 370 0 1 {name=l_MPGA_B lab=vdd}
T {gate with wlen lets the word line fall within 0.1 ns} 1287.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 370 0 0 {name=MPGB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1730 400 0 1 {name=l_MPGB_D lab=gate}
C {lab_pin.sym} 1690 370 0 0 {name=l_MPGB_G lab=wlen}
C {lab_pin.sym} 1730 340 0 1 {name=l_MPGB_S lab=vdd}
C {lab_pin.sym} 1730 370 0 1 {name=l_MPGB_B lab=vdd}
T {lets the word line fall within 0.1 ns} 1687.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 370 0 0 {name=MNGA
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2050 340 0 1 {name=l_MNGA_D lab=gate}
C {lab_pin.sym} 2010 370 0 0 {name=l_MNGA_G lab=wlen}
C {lab_pin.sym} 2050 400 0 1 {name=l_MNGA_S lab=gatemid}
C {lab_pin.sym} 2050 370 0 1 {name=l_MNGA_B lab=vss}
T {series pair into 11 ff of final gates} 2007.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 530 0 0 {name=MNGB
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 120 500 0 1 {name=l_MNGB_D lab=gatemid}
C {lab_pin.sym} 80 530 0 0 {name=l_MNGB_G lab=select}
C {lab_pin.sym} 120 560 0 1 {name=l_MNGB_S lab=vss}
C {lab_pin.sym} 120 530 0 1 {name=l_MNGB_B lab=vss}
T {series pair into 11 ff of final gates} 77.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 530 0 0 {name=MPW
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 430 560 0 1 {name=l_MPW_D lab=wl}
C {lab_pin.sym} 390 530 0 0 {name=l_MPW_G lab=gate}
C {lab_pin.sym} 430 500 0 1 {name=l_MPW_S lab=vddc}
C {lab_pin.sym} 430 530 0 1 {name=l_MPW_B lab=vddc}
T {word line on vddc the gate swings to vdd, so the pull-up is held off with 0.4 v to spare 60 ff word line in about 0.1 ns at 0.76 v} 387.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 530 0 0 {name=MNW
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1310 500 0 1 {name=l_MNW_D lab=wl}
C {lab_pin.sym} 1270 530 0 0 {name=l_MNW_G lab=gate}
C {lab_pin.sym} 1310 560 0 1 {name=l_MNW_S lab=vss}
C {lab_pin.sym} 1310 530 0 1 {name=l_MNW_B lab=vss}
T {holds unselected rows low against coupling} 1267.5 570.5 0 0 0.25 0.25 {}
