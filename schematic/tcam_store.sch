v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 0 {name=p1 lab=bl1}
C {iopin.sym} -120 30 0 0 {name=p2 lab=bl1b}
C {iopin.sym} -120 60 0 0 {name=p3 lab=bl0}
C {iopin.sym} -120 90 0 0 {name=p4 lab=bl0b}
C {ipin.sym} -120 120 0 0 {name=p5 lab=wl}
C {iopin.sym} -120 150 0 0 {name=p6 lab=s1}
C {iopin.sym} -120 180 0 0 {name=p7 lab=s0}
C {iopin.sym} -120 210 0 0 {name=p8 lab=vddc}
C {iopin.sym} -120 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 50 0 0 {name=MU1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 80 0 1 {name=l_MU1_D lab=s1}
C {lab_pin.sym} 50 50 0 0 {name=l_MU1_G lab=s1b}
C {lab_pin.sym} 90 20 0 1 {name=l_MU1_S lab=vddc}
C {lab_pin.sym} 90 50 0 1 {name=l_MU1_B lab=vddc}
T {cell 1 minimum, weakest against access for write} 47.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 50 0 0 {name=MU1B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 460 80 0 1 {name=l_MU1B_D lab=s1b}
C {lab_pin.sym} 420 50 0 0 {name=l_MU1B_G lab=s1}
C {lab_pin.sym} 460 20 0 1 {name=l_MU1B_S lab=vddc}
C {lab_pin.sym} 460 50 0 1 {name=l_MU1B_B lab=vddc}
T {minimum, weakest against access for write} 417.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 50 0 0 {name=MD1
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 810 20 0 1 {name=l_MD1_D lab=s1}
C {lab_pin.sym} 770 50 0 0 {name=l_MD1_G lab=s1b}
C {lab_pin.sym} 810 80 0 1 {name=l_MD1_S lab=vss}
C {lab_pin.sym} 810 50 0 1 {name=l_MD1_B lab=vss}
T {1.5x access for read stability} 767.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 50 0 0 {name=MD1B
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1170 20 0 1 {name=l_MD1B_D lab=s1b}
C {lab_pin.sym} 1130 50 0 0 {name=l_MD1B_G lab=s1}
C {lab_pin.sym} 1170 80 0 1 {name=l_MD1B_S lab=vss}
C {lab_pin.sym} 1170 50 0 1 {name=l_MD1B_B lab=vss}
T {1.5x access for read stability} 1127.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 210 0 0 {name=MA1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 80 180 0 1 {name=l_MA1_D lab=bl1}
C {lab_pin.sym} 40 210 0 0 {name=l_MA1_G lab=wl}
C {lab_pin.sym} 80 240 0 1 {name=l_MA1_S lab=s1}
C {lab_pin.sym} 80 210 0 1 {name=l_MA1_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 37.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 210 0 0 {name=MA1B
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 460 180 0 1 {name=l_MA1B_D lab=bl1b}
C {lab_pin.sym} 420 210 0 0 {name=l_MA1B_G lab=wl}
C {lab_pin.sym} 460 240 0 1 {name=l_MA1B_S lab=s1b}
C {lab_pin.sym} 460 210 0 1 {name=l_MA1B_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 417.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 210 0 0 {name=MU0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 810 240 0 1 {name=l_MU0_D lab=s0}
C {lab_pin.sym} 770 210 0 0 {name=l_MU0_G lab=s0b}
C {lab_pin.sym} 810 180 0 1 {name=l_MU0_S lab=vddc}
C {lab_pin.sym} 810 210 0 1 {name=l_MU0_B lab=vddc}
T {cell 0 minimum, weakest against access for write} 767.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 210 0 0 {name=MU0B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1170 240 0 1 {name=l_MU0B_D lab=s0b}
C {lab_pin.sym} 1130 210 0 0 {name=l_MU0B_G lab=s0}
C {lab_pin.sym} 1170 180 0 1 {name=l_MU0B_S lab=vddc}
C {lab_pin.sym} 1170 210 0 1 {name=l_MU0B_B lab=vddc}
T {minimum, weakest against access for write} 1127.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 370 0 0 {name=MD0
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 340 0 1 {name=l_MD0_D lab=s0}
C {lab_pin.sym} 50 370 0 0 {name=l_MD0_G lab=s0b}
C {lab_pin.sym} 90 400 0 1 {name=l_MD0_S lab=vss}
C {lab_pin.sym} 90 370 0 1 {name=l_MD0_B lab=vss}
T {1.5x access for read stability} 47.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 370 0 0 {name=MD0B
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 460 340 0 1 {name=l_MD0B_D lab=s0b}
C {lab_pin.sym} 420 370 0 0 {name=l_MD0B_G lab=s0}
C {lab_pin.sym} 460 400 0 1 {name=l_MD0B_S lab=vss}
C {lab_pin.sym} 460 370 0 1 {name=l_MD0B_B lab=vss}
T {1.5x access for read stability} 417.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 370 0 0 {name=MA0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 800 340 0 1 {name=l_MA0_D lab=bl0}
C {lab_pin.sym} 760 370 0 0 {name=l_MA0_G lab=wl}
C {lab_pin.sym} 800 400 0 1 {name=l_MA0_S lab=s0}
C {lab_pin.sym} 800 370 0 1 {name=l_MA0_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 757.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 370 0 0 {name=MA0B
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1170 340 0 1 {name=l_MA0B_D lab=bl0b}
C {lab_pin.sym} 1130 370 0 0 {name=l_MA0B_G lab=wl}
C {lab_pin.sym} 1170 400 0 1 {name=l_MA0B_S lab=s0b}
C {lab_pin.sym} 1170 370 0 1 {name=l_MA0B_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 1127.5 410.5 0 0 0.25 0.25 {}
