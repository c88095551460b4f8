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
C {iopin.sym} -120 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -120 240 0 0 {name=p9 lab=vddc}
C {iopin.sym} -120 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 100 0 0 {name=MU1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 130 0 1 {name=l_MU1_D lab=s1}
C {lab_pin.sym} 50 100 0 0 {name=l_MU1_G lab=s1b}
C {lab_pin.sym} 90 70 0 1 {name=l_MU1_S lab=vddc}
C {lab_pin.sym} 90 100 0 1 {name=l_MU1_B lab=vdd}
T {minimum, weakest against access for write} 47.5 140.5 0 0 0.25 0.25 {}
T {cell 1} 47.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 100 0 0 {name=MU1B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 430 130 0 1 {name=l_MU1B_D lab=s1b}
C {lab_pin.sym} 390 100 0 0 {name=l_MU1B_G lab=s1}
C {lab_pin.sym} 430 70 0 1 {name=l_MU1B_S lab=vddc}
C {lab_pin.sym} 430 100 0 1 {name=l_MU1B_B lab=vdd}
T {minimum, weakest against access for write} 387.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MD1
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 780 70 0 1 {name=l_MD1_D lab=s1}
C {lab_pin.sym} 740 100 0 0 {name=l_MD1_G lab=s1b}
C {lab_pin.sym} 780 130 0 1 {name=l_MD1_S lab=vss}
C {lab_pin.sym} 780 100 0 1 {name=l_MD1_B lab=vss}
T {1.5x access for read stability} 737.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MD1B
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1120 70 0 1 {name=l_MD1B_D lab=s1b}
C {lab_pin.sym} 1080 100 0 0 {name=l_MD1B_G lab=s1}
C {lab_pin.sym} 1120 130 0 1 {name=l_MD1B_S lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l_MD1B_B lab=vss}
T {1.5x access for read stability} 1077.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 310 0 0 {name=MA1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 80 280 0 1 {name=l_MA1_D lab=bl1}
C {lab_pin.sym} 40 310 0 0 {name=l_MA1_G lab=wl}
C {lab_pin.sym} 80 340 0 1 {name=l_MA1_S lab=s1}
C {lab_pin.sym} 80 310 0 1 {name=l_MA1_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 37.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 310 0 0 {name=MA1B
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 430 280 0 1 {name=l_MA1B_D lab=bl1b}
C {lab_pin.sym} 390 310 0 0 {name=l_MA1B_G lab=wl}
C {lab_pin.sym} 430 340 0 1 {name=l_MA1B_S lab=s1b}
C {lab_pin.sym} 430 310 0 1 {name=l_MA1B_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 387.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 310 0 0 {name=MU0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 780 340 0 1 {name=l_MU0_D lab=s0}
C {lab_pin.sym} 740 310 0 0 {name=l_MU0_G lab=s0b}
C {lab_pin.sym} 780 280 0 1 {name=l_MU0_S lab=vddc}
C {lab_pin.sym} 780 310 0 1 {name=l_MU0_B lab=vdd}
T {minimum, weakest against access for write} 737.5 350.5 0 0 0.25 0.25 {}
T {cell 0} 737.5 227.5 0 0 0.4 0.4 {}
T {pmos n-wells on vdd, 0.4 v of reverse body bias at 0.8 v storage} 37.5 567.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 310 0 0 {name=MU0B
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1120 340 0 1 {name=l_MU0B_D lab=s0b}
C {lab_pin.sym} 1080 310 0 0 {name=l_MU0B_G lab=s0}
C {lab_pin.sym} 1120 280 0 1 {name=l_MU0B_S lab=vddc}
C {lab_pin.sym} 1120 310 0 1 {name=l_MU0B_B lab=vdd}
T {minimum, weakest against access for write} 1077.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 470 0 0 {name=MD0
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 440 0 1 {name=l_MD0_D lab=s0}
C {lab_pin.sym} 50 470 0 0 {name=l_MD0_G lab=s0b}
C {lab_pin.sym} 90 500 0 1 {name=l_MD0_S lab=vss}
C {lab_pin.sym} 90 470 0 1 {name=l_MD0_B lab=vss}
T {1.5x access for read stability} 47.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 470 0 0 {name=MD0B
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 430 440 0 1 {name=l_MD0B_D lab=s0b}
C {lab_pin.sym} 390 470 0 0 {name=l_MD0B_G lab=s0}
C {lab_pin.sym} 430 500 0 1 {name=l_MD0B_S lab=vss}
C {lab_pin.sym} 430 470 0 1 {name=l_MD0B_B lab=vss}
T {1.5x access for read stability} 387.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 470 0 0 {name=MA0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 770 440 0 1 {name=l_MA0_D lab=bl0}
C {lab_pin.sym} 730 470 0 0 {name=l_MA0_G lab=wl}
C {lab_pin.sym} 770 500 0 1 {name=l_MA0_S lab=s0}
C {lab_pin.sym} 770 470 0 1 {name=l_MA0_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 727.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 470 0 0 {name=MA0B
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1120 440 0 1 {name=l_MA0B_D lab=bl0b}
C {lab_pin.sym} 1080 470 0 0 {name=l_MA0B_G lab=wl}
C {lab_pin.sym} 1120 500 0 1 {name=l_MA0B_S lab=s0b}
C {lab_pin.sym} 1120 470 0 1 {name=l_MA0B_B lab=vss}
T {18 ua read current at slow_cold, 6.7x pull-up} 1077.5 510.5 0 0 0.25 0.25 {}
