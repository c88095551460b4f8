v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -130 0 0 0 {name=p1 lab=bl1}
C {iopin.sym} -130 30 0 0 {name=p2 lab=bl1b}
C {iopin.sym} -130 60 0 0 {name=p3 lab=bl0}
C {iopin.sym} -130 90 0 0 {name=p4 lab=bl0b}
C {ipin.sym} -130 120 0 0 {name=p5 lab=wdata}
C {ipin.sym} -130 150 0 0 {name=p6 lab=wcare}
C {ipin.sym} -130 180 0 0 {name=p7 lab=wen}
C {ipin.sym} -130 210 0 0 {name=p8 lab=preb}
C {ipin.sym} -130 240 0 0 {name=p9 lab=ren}
C {ipin.sym} -130 270 0 0 {name=p10 lab=renb}
C {iopin.sym} -130 300 0 0 {name=p11 lab=rdata}
C {iopin.sym} -130 330 0 0 {name=p12 lab=rcare}
C {iopin.sym} -130 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -130 390 0 0 {name=p14 lab=vddc}
C {iopin.sym} -130 420 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 50 0 0 {name=MPC1
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 80 0 1 {name=l_MPC1_D lab=bl1}
C {lab_pin.sym} 60 50 0 0 {name=l_MPC1_G lab=preb}
C {lab_pin.sym} 100 20 0 1 {name=l_MPC1_S lab=vddc}
C {lab_pin.sym} 100 50 0 1 {name=l_MPC1_B lab=vddc}
T {precharge and equalize restores 35 ff within 0.3 ns} 57.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 50 0 0 {name=MPC1B
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 940 80 0 1 {name=l_MPC1B_D lab=bl1b}
C {lab_pin.sym} 900 50 0 0 {name=l_MPC1B_G lab=preb}
C {lab_pin.sym} 940 20 0 1 {name=l_MPC1B_S lab=vddc}
C {lab_pin.sym} 940 50 0 1 {name=l_MPC1B_B lab=vddc}
T {restores 35 ff within 0.3 ns} 897.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 50 0 0 {name=MPE1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1270 80 0 1 {name=l_MPE1_D lab=bl1}
C {lab_pin.sym} 1230 50 0 0 {name=l_MPE1_G lab=preb}
C {lab_pin.sym} 1270 20 0 1 {name=l_MPE1_S lab=bl1b}
C {lab_pin.sym} 1270 50 0 1 {name=l_MPE1_B lab=vddc}
T {equalizer, small to keep bit-line load down} 1227.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 50 0 0 {name=MPC0
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1620 80 0 1 {name=l_MPC0_D lab=bl0}
C {lab_pin.sym} 1580 50 0 0 {name=l_MPC0_G lab=preb}
C {lab_pin.sym} 1620 20 0 1 {name=l_MPC0_S lab=vddc}
C {lab_pin.sym} 1620 50 0 1 {name=l_MPC0_B lab=vddc}
T {restores 35 ff within 0.3 ns} 1577.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 50 0 0 {name=MPC0B
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1980 80 0 1 {name=l_MPC0B_D lab=bl0b}
C {lab_pin.sym} 1940 50 0 0 {name=l_MPC0B_G lab=preb}
C {lab_pin.sym} 1980 20 0 1 {name=l_MPC0B_S lab=vddc}
C {lab_pin.sym} 1980 50 0 1 {name=l_MPC0B_B lab=vddc}
T {restores 35 ff within 0.3 ns} 1937.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 50 0 0 {name=MPE0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2300 80 0 1 {name=l_MPE0_D lab=bl0}
C {lab_pin.sym} 2260 50 0 0 {name=l_MPE0_G lab=preb}
C {lab_pin.sym} 2300 20 0 1 {name=l_MPE0_S lab=bl0b}
C {lab_pin.sym} 2300 50 0 1 {name=l_MPE0_B lab=vddc}
T {equalizer, small to keep bit-line load down} 2257.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 50 0 0 {name=MPWD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2970 80 0 1 {name=l_MPWD_D lab=wdatab}
C {lab_pin.sym} 2930 50 0 0 {name=l_MPWD_G lab=wdata}
C {lab_pin.sym} 2970 20 0 1 {name=l_MPWD_S lab=vdd}
C {lab_pin.sym} 2970 50 0 1 {name=l_MPWD_B lab=vdd}
T {write data settles before clk rise, small} 2927.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 50 0 0 {name=MNWD
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3320 20 0 1 {name=l_MNWD_D lab=wdatab}
C {lab_pin.sym} 3280 50 0 0 {name=l_MNWD_G lab=wdata}
C {lab_pin.sym} 3320 80 0 1 {name=l_MNWD_S lab=vss}
C {lab_pin.sym} 3320 50 0 1 {name=l_MNWD_B lab=vss}
T {settles before clk rise, small} 3277.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3630 50 0 0 {name=MPS1A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3650 80 0 1 {name=l_MPS1A_D lab=set1b}
C {lab_pin.sym} 3610 50 0 0 {name=l_MPS1A_G lab=wdata}
C {lab_pin.sym} 3650 20 0 1 {name=l_MPS1A_S lab=vdd}
C {lab_pin.sym} 3650 50 0 1 {name=l_MPS1A_B lab=vdd}
T {settles before clk rise, small} 3607.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4690 50 0 0 {name=MPS1B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4710 80 0 1 {name=l_MPS1B_D lab=set1b}
C {lab_pin.sym} 4670 50 0 0 {name=l_MPS1B_G lab=wcare}
C {lab_pin.sym} 4710 20 0 1 {name=l_MPS1B_S lab=vdd}
C {lab_pin.sym} 4710 50 0 1 {name=l_MPS1B_B lab=vdd}
T {settles before clk rise, small} 4667.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5030 50 0 0 {name=MNS1A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5050 20 0 1 {name=l_MNS1A_D lab=set1b}
C {lab_pin.sym} 5010 50 0 0 {name=l_MNS1A_G lab=wdata}
C {lab_pin.sym} 5050 80 0 1 {name=l_MNS1A_S lab=ns1}
C {lab_pin.sym} 5050 50 0 1 {name=l_MNS1A_B lab=vss}
T {settles before clk rise, small} 5007.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 90 210 0 0 {name=MNS1B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 110 180 0 1 {name=l_MNS1B_D lab=ns1}
C {lab_pin.sym} 70 210 0 0 {name=l_MNS1B_G lab=wcare}
C {lab_pin.sym} 110 240 0 1 {name=l_MNS1B_S lab=vss}
C {lab_pin.sym} 110 210 0 1 {name=l_MNS1B_B lab=vss}
T {settles before clk rise, small} 67.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 210 0 0 {name=MPS0A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 960 240 0 1 {name=l_MPS0A_D lab=set0b}
C {lab_pin.sym} 920 210 0 0 {name=l_MPS0A_G lab=wdatab}
C {lab_pin.sym} 960 180 0 1 {name=l_MPS0A_S lab=vdd}
C {lab_pin.sym} 960 210 0 1 {name=l_MPS0A_B lab=vdd}
T {settles before clk rise, small} 917.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 210 0 0 {name=MPS0B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1270 240 0 1 {name=l_MPS0B_D lab=set0b}
C {lab_pin.sym} 1230 210 0 0 {name=l_MPS0B_G lab=wcare}
C {lab_pin.sym} 1270 180 0 1 {name=l_MPS0B_S lab=vdd}
C {lab_pin.sym} 1270 210 0 1 {name=l_MPS0B_B lab=vdd}
T {settles before clk rise, small} 1227.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 210 0 0 {name=MNS0A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1640 180 0 1 {name=l_MNS0A_D lab=set0b}
C {lab_pin.sym} 1600 210 0 0 {name=l_MNS0A_G lab=wdatab}
C {lab_pin.sym} 1640 240 0 1 {name=l_MNS0A_S lab=ns0}
C {lab_pin.sym} 1640 210 0 1 {name=l_MNS0A_B lab=vss}
T {settles before clk rise, small} 1597.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 210 0 0 {name=MNS0B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1990 180 0 1 {name=l_MNS0B_D lab=ns0}
C {lab_pin.sym} 1950 210 0 0 {name=l_MNS0B_G lab=wcare}
C {lab_pin.sym} 1990 240 0 1 {name=l_MNS0B_S lab=vss}
C {lab_pin.sym} 1990 210 0 1 {name=l_MNS0B_B lab=vss}
T {settles before clk rise, small} 1947.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2270 210 0 0 {name=MPU1A
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2290 240 0 1 {name=l_MPU1A_D lab=p_bl1}
C {lab_pin.sym} 2250 210 0 0 {name=l_MPU1A_G lab=wen}
C {lab_pin.sym} 2290 180 0 1 {name=l_MPU1A_S lab=vdd}
C {lab_pin.sym} 2290 210 0 1 {name=l_MPU1A_B lab=vdd}
T {write enables, p_x low pulls x up and n_x high pulls x down drives 2 um of driver gates} 2247.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 210 0 0 {name=MPU1B
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2970 240 0 1 {name=l_MPU1B_D lab=p_bl1}
C {lab_pin.sym} 2930 210 0 0 {name=l_MPU1B_G lab=wdata}
C {lab_pin.sym} 2970 180 0 1 {name=l_MPU1B_S lab=vdd}
C {lab_pin.sym} 2970 210 0 1 {name=l_MPU1B_B lab=vdd}
T {drives 2 um of driver gates} 2927.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 210 0 0 {name=MPU1C
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3320 240 0 1 {name=l_MPU1C_D lab=p_bl1}
C {lab_pin.sym} 3280 210 0 0 {name=l_MPU1C_G lab=wcare}
C {lab_pin.sym} 3320 180 0 1 {name=l_MPU1C_S lab=vdd}
C {lab_pin.sym} 3320 210 0 1 {name=l_MPU1C_B lab=vdd}
T {drives 2 um of driver gates} 3277.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 210 0 0 {name=MNU1A
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3640 180 0 1 {name=l_MNU1A_D lab=p_bl1}
C {lab_pin.sym} 3600 210 0 0 {name=l_MNU1A_G lab=wen}
C {lab_pin.sym} 3640 240 0 1 {name=l_MNU1A_S lab=nu1a}
C {lab_pin.sym} 3640 210 0 1 {name=l_MNU1A_B lab=vss}
T {triple stack, 3x} 3597.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4690 210 0 0 {name=MNU1B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4710 180 0 1 {name=l_MNU1B_D lab=nu1a}
C {lab_pin.sym} 4670 210 0 0 {name=l_MNU1B_G lab=wdata}
C {lab_pin.sym} 4710 240 0 1 {name=l_MNU1B_S lab=nu1b}
C {lab_pin.sym} 4710 210 0 1 {name=l_MNU1B_B lab=vss}
T {triple stack, 3x} 4667.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5030 210 0 0 {name=MNU1C
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5050 180 0 1 {name=l_MNU1C_D lab=nu1b}
C {lab_pin.sym} 5010 210 0 0 {name=l_MNU1C_G lab=wcare}
C {lab_pin.sym} 5050 240 0 1 {name=l_MNU1C_S lab=vss}
C {lab_pin.sym} 5050 210 0 1 {name=l_MNU1C_B lab=vss}
T {triple stack, 3x} 5007.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 370 0 0 {name=MPU1D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 400 0 1 {name=l_MPU1D_D lab=p_bl1b}
C {lab_pin.sym} 50 370 0 0 {name=l_MPU1D_G lab=wen}
C {lab_pin.sym} 90 340 0 1 {name=l_MPU1D_S lab=vdd}
C {lab_pin.sym} 90 370 0 1 {name=l_MPU1D_B lab=vdd}
T {drives 2 um of driver gates} 47.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 370 0 0 {name=MPU1E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 950 400 0 1 {name=l_MPU1E_D lab=p_bl1b}
C {lab_pin.sym} 910 370 0 0 {name=l_MPU1E_G lab=set1b}
C {lab_pin.sym} 950 340 0 1 {name=l_MPU1E_S lab=vdd}
C {lab_pin.sym} 950 370 0 1 {name=l_MPU1E_B lab=vdd}
T {drives 2 um of driver gates} 907.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 370 0 0 {name=MNU1D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1260 340 0 1 {name=l_MNU1D_D lab=p_bl1b}
C {lab_pin.sym} 1220 370 0 0 {name=l_MNU1D_G lab=wen}
C {lab_pin.sym} 1260 400 0 1 {name=l_MNU1D_S lab=nu1d}
C {lab_pin.sym} 1260 370 0 1 {name=l_MNU1D_B lab=vss}
T {double stack, 2x} 1217.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 370 0 0 {name=MNU1E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1630 340 0 1 {name=l_MNU1E_D lab=nu1d}
C {lab_pin.sym} 1590 370 0 0 {name=l_MNU1E_G lab=set1b}
C {lab_pin.sym} 1630 400 0 1 {name=l_MNU1E_S lab=vss}
C {lab_pin.sym} 1630 370 0 1 {name=l_MNU1E_B lab=vss}
T {double stack, 2x} 1587.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 370 0 0 {name=MPU0A
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1970 400 0 1 {name=l_MPU0A_D lab=p_bl0}
C {lab_pin.sym} 1930 370 0 0 {name=l_MPU0A_G lab=wen}
C {lab_pin.sym} 1970 340 0 1 {name=l_MPU0A_S lab=vdd}
C {lab_pin.sym} 1970 370 0 1 {name=l_MPU0A_B lab=vdd}
T {drives 2 um of driver gates} 1927.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 370 0 0 {name=MPU0B
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2320 400 0 1 {name=l_MPU0B_D lab=p_bl0}
C {lab_pin.sym} 2280 370 0 0 {name=l_MPU0B_G lab=wdatab}
C {lab_pin.sym} 2320 340 0 1 {name=l_MPU0B_S lab=vdd}
C {lab_pin.sym} 2320 370 0 1 {name=l_MPU0B_B lab=vdd}
T {drives 2 um of driver gates} 2277.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 370 0 0 {name=MPU0C
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2970 400 0 1 {name=l_MPU0C_D lab=p_bl0}
C {lab_pin.sym} 2930 370 0 0 {name=l_MPU0C_G lab=wcare}
C {lab_pin.sym} 2970 340 0 1 {name=l_MPU0C_S lab=vdd}
C {lab_pin.sym} 2970 370 0 1 {name=l_MPU0C_B lab=vdd}
T {drives 2 um of driver gates} 2927.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 370 0 0 {name=MNU0A
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3300 340 0 1 {name=l_MNU0A_D lab=p_bl0}
C {lab_pin.sym} 3260 370 0 0 {name=l_MNU0A_G lab=wen}
C {lab_pin.sym} 3300 400 0 1 {name=l_MNU0A_S lab=nu0a}
C {lab_pin.sym} 3300 370 0 1 {name=l_MNU0A_B lab=vss}
T {triple stack, 3x} 3257.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 370 0 0 {name=MNU0B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3660 340 0 1 {name=l_MNU0B_D lab=nu0a}
C {lab_pin.sym} 3620 370 0 0 {name=l_MNU0B_G lab=wdatab}
C {lab_pin.sym} 3660 400 0 1 {name=l_MNU0B_S lab=nu0b}
C {lab_pin.sym} 3660 370 0 1 {name=l_MNU0B_B lab=vss}
T {triple stack, 3x} 3617.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4690 370 0 0 {name=MNU0C
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4710 340 0 1 {name=l_MNU0C_D lab=nu0b}
C {lab_pin.sym} 4670 370 0 0 {name=l_MNU0C_G lab=wcare}
C {lab_pin.sym} 4710 400 0 1 {name=l_MNU0C_S lab=vss}
C {lab_pin.sym} 4710 370 0 1 {name=l_MNU0C_B lab=vss}
T {triple stack, 3x} 4667.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5010 370 0 0 {name=MPU0D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5030 400 0 1 {name=l_MPU0D_D lab=p_bl0b}
C {lab_pin.sym} 4990 370 0 0 {name=l_MPU0D_G lab=wen}
C {lab_pin.sym} 5030 340 0 1 {name=l_MPU0D_S lab=vdd}
C {lab_pin.sym} 5030 370 0 1 {name=l_MPU0D_B lab=vdd}
T {drives 2 um of driver gates} 4987.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 530 0 0 {name=MPU0E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 560 0 1 {name=l_MPU0E_D lab=p_bl0b}
C {lab_pin.sym} 70 530 0 0 {name=l_MPU0E_G lab=set0b}
C {lab_pin.sym} 110 500 0 1 {name=l_MPU0E_S lab=vdd}
C {lab_pin.sym} 110 530 0 1 {name=l_MPU0E_B lab=vdd}
T {drives 2 um of driver gates} 67.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 530 0 0 {name=MNU0D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 930 500 0 1 {name=l_MNU0D_D lab=p_bl0b}
C {lab_pin.sym} 890 530 0 0 {name=l_MNU0D_G lab=wen}
C {lab_pin.sym} 930 560 0 1 {name=l_MNU0D_S lab=nu0d}
C {lab_pin.sym} 930 530 0 1 {name=l_MNU0D_B lab=vss}
T {double stack, 2x} 887.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 530 0 0 {name=MNU0E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1270 500 0 1 {name=l_MNU0E_D lab=nu0d}
C {lab_pin.sym} 1230 530 0 0 {name=l_MNU0E_G lab=set0b}
C {lab_pin.sym} 1270 560 0 1 {name=l_MNU0E_S lab=vss}
C {lab_pin.sym} 1270 530 0 1 {name=l_MNU0E_B lab=vss}
T {double stack, 2x} 1227.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1610 530 0 0 {name=MPN1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1630 560 0 1 {name=l_MPN1_D lab=n_bl1b}
C {lab_pin.sym} 1590 530 0 0 {name=l_MPN1_G lab=p_bl1}
C {lab_pin.sym} 1630 500 0 1 {name=l_MPN1_S lab=vdd}
C {lab_pin.sym} 1630 530 0 1 {name=l_MPN1_B lab=vdd}
T {drives the 1 um pull-down} 1587.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 530 0 0 {name=MNN1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1990 500 0 1 {name=l_MNN1_D lab=n_bl1b}
C {lab_pin.sym} 1950 530 0 0 {name=l_MNN1_G lab=p_bl1}
C {lab_pin.sym} 1990 560 0 1 {name=l_MNN1_S lab=vss}
C {lab_pin.sym} 1990 530 0 1 {name=l_MNN1_B lab=vss}
T {drives the 1 um pull-down} 1947.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 530 0 0 {name=MPN1B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2320 560 0 1 {name=l_MPN1B_D lab=n_bl1}
C {lab_pin.sym} 2280 530 0 0 {name=l_MPN1B_G lab=p_bl1b}
C {lab_pin.sym} 2320 500 0 1 {name=l_MPN1B_S lab=vdd}
C {lab_pin.sym} 2320 530 0 1 {name=l_MPN1B_B lab=vdd}
T {drives the 1 um pull-down} 2277.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 530 0 0 {name=MNN1B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2980 500 0 1 {name=l_MNN1B_D lab=n_bl1}
C {lab_pin.sym} 2940 530 0 0 {name=l_MNN1B_G lab=p_bl1b}
C {lab_pin.sym} 2980 560 0 1 {name=l_MNN1B_S lab=vss}
C {lab_pin.sym} 2980 530 0 1 {name=l_MNN1B_B lab=vss}
T {drives the 1 um pull-down} 2937.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 530 0 0 {name=MPN0
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3320 560 0 1 {name=l_MPN0_D lab=n_bl0b}
C {lab_pin.sym} 3280 530 0 0 {name=l_MPN0_G lab=p_bl0}
C {lab_pin.sym} 3320 500 0 1 {name=l_MPN0_S lab=vdd}
C {lab_pin.sym} 3320 530 0 1 {name=l_MPN0_B lab=vdd}
T {drives the 1 um pull-down} 3277.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 530 0 0 {name=MNN0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3650 500 0 1 {name=l_MNN0_D lab=n_bl0b}
C {lab_pin.sym} 3610 530 0 0 {name=l_MNN0_G lab=p_bl0}
C {lab_pin.sym} 3650 560 0 1 {name=l_MNN0_S lab=vss}
C {lab_pin.sym} 3650 530 0 1 {name=l_MNN0_B lab=vss}
T {drives the 1 um pull-down} 3607.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 530 0 0 {name=MPN0B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4720 560 0 1 {name=l_MPN0B_D lab=n_bl0}
C {lab_pin.sym} 4680 530 0 0 {name=l_MPN0B_G lab=p_bl0b}
C {lab_pin.sym} 4720 500 0 1 {name=l_MPN0B_S lab=vdd}
C {lab_pin.sym} 4720 530 0 1 {name=l_MPN0B_B lab=vdd}
T {drives the 1 um pull-down} 4677.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 530 0 0 {name=MNN0B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5060 500 0 1 {name=l_MNN0B_D lab=n_bl0}
C {lab_pin.sym} 5020 530 0 0 {name=l_MNN0B_G lab=p_bl0b}
C {lab_pin.sym} 5060 560 0 1 {name=l_MNN0B_S lab=vss}
C {lab_pin.sym} 5060 530 0 1 {name=l_MNN0B_B lab=vss}
T {drives the 1 um pull-down} 5017.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 690 0 0 {name=MWP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 720 0 1 {name=l_MWP1_D lab=bl1}
C {lab_pin.sym} 70 690 0 0 {name=l_MWP1_G lab=p_bl1}
C {lab_pin.sym} 110 660 0 1 {name=l_MWP1_S lab=vddc}
C {lab_pin.sym} 110 690 0 1 {name=l_MWP1_B lab=vddc}
T {write drivers on vddc pull-up gates swing to vdd, so they stay off with vddc below vdd holds the high side against 16 cells} 67.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 690 0 0 {name=MWN1
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 950 660 0 1 {name=l_MWN1_D lab=bl1}
C {lab_pin.sym} 910 690 0 0 {name=l_MWN1_G lab=n_bl1}
C {lab_pin.sym} 950 720 0 1 {name=l_MWN1_S lab=vss}
C {lab_pin.sym} 950 690 0 1 {name=l_MWN1_B lab=vss}
T {2x access, bit line low within 0.1 ns} 907.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 690 0 0 {name=MWP1B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1280 720 0 1 {name=l_MWP1B_D lab=bl1b}
C {lab_pin.sym} 1240 690 0 0 {name=l_MWP1B_G lab=p_bl1b}
C {lab_pin.sym} 1280 660 0 1 {name=l_MWP1B_S lab=vddc}
C {lab_pin.sym} 1280 690 0 1 {name=l_MWP1B_B lab=vddc}
T {holds the high side against 16 cells} 1237.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 690 0 0 {name=MWN1B
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1640 660 0 1 {name=l_MWN1B_D lab=bl1b}
C {lab_pin.sym} 1600 690 0 0 {name=l_MWN1B_G lab=n_bl1b}
C {lab_pin.sym} 1640 720 0 1 {name=l_MWN1B_S lab=vss}
C {lab_pin.sym} 1640 690 0 1 {name=l_MWN1B_B lab=vss}
T {2x access, bit line low within 0.1 ns} 1597.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1970 690 0 0 {name=MWP0
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1990 720 0 1 {name=l_MWP0_D lab=bl0}
C {lab_pin.sym} 1950 690 0 0 {name=l_MWP0_G lab=p_bl0}
C {lab_pin.sym} 1990 660 0 1 {name=l_MWP0_S lab=vddc}
C {lab_pin.sym} 1990 690 0 1 {name=l_MWP0_B lab=vddc}
T {holds the high side against 16 cells} 1947.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2290 690 0 0 {name=MWN0
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2310 660 0 1 {name=l_MWN0_D lab=bl0}
C {lab_pin.sym} 2270 690 0 0 {name=l_MWN0_G lab=n_bl0}
C {lab_pin.sym} 2310 720 0 1 {name=l_MWN0_S lab=vss}
C {lab_pin.sym} 2310 690 0 1 {name=l_MWN0_B lab=vss}
T {2x access, bit line low within 0.1 ns} 2267.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 690 0 0 {name=MWP0B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2980 720 0 1 {name=l_MWP0B_D lab=bl0b}
C {lab_pin.sym} 2940 690 0 0 {name=l_MWP0B_G lab=p_bl0b}
C {lab_pin.sym} 2980 660 0 1 {name=l_MWP0B_S lab=vddc}
C {lab_pin.sym} 2980 690 0 1 {name=l_MWP0B_B lab=vddc}
T {holds the high side against 16 cells} 2937.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3310 690 0 0 {name=MWN0B
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3330 660 0 1 {name=l_MWN0B_D lab=bl0b}
C {lab_pin.sym} 3290 690 0 0 {name=l_MWN0B_G lab=n_bl0b}
C {lab_pin.sym} 3330 720 0 1 {name=l_MWN0B_S lab=vss}
C {lab_pin.sym} 3330 690 0 1 {name=l_MWN0B_B lab=vss}
T {2x access, bit line low within 0.1 ns} 3287.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 690 0 0 {name=MRH1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3640 720 0 1 {name=l_MRH1_D lab=head1}
C {lab_pin.sym} 3600 690 0 0 {name=l_MRH1_G lab=renb}
C {lab_pin.sym} 3640 660 0 1 {name=l_MRH1_S lab=vdd}
C {lab_pin.sym} 3640 690 0 1 {name=l_MRH1_B lab=vdd}
T {read inverters on vdd, clocked by ren the bit line high level is only vddc, so the header and foot cut the pull-up leak outside a read header, 2x the input pmos} 3597.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 690 0 0 {name=MRP1
w=0.3u
l=0.6u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4700 720 0 1 {name=l_MRP1_D lab=read1b}
C {lab_pin.sym} 4660 690 0 0 {name=l_MRP1_G lab=bl1b}
C {lab_pin.sym} 4700 660 0 1 {name=l_MRP1_S lab=head1}
C {lab_pin.sym} 4700 690 0 1 {name=l_MRP1_B lab=vdd}
T {long, trip near 0.5 v against the nmos} 4657.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 690 0 0 {name=MRN1
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5040 660 0 1 {name=l_MRN1_D lab=read1b}
C {lab_pin.sym} 5000 690 0 0 {name=l_MRN1_G lab=bl1b}
C {lab_pin.sym} 5040 720 0 1 {name=l_MRN1_S lab=foot1}
C {lab_pin.sym} 5040 690 0 1 {name=l_MRN1_B lab=vss}
T {holds the output low at vddc against the pmos} 4997.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 850 0 0 {name=MRF1
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 820 0 1 {name=l_MRF1_D lab=foot1}
C {lab_pin.sym} 50 850 0 0 {name=l_MRF1_G lab=ren}
C {lab_pin.sym} 90 880 0 1 {name=l_MRF1_S lab=vss}
C {lab_pin.sym} 90 850 0 1 {name=l_MRF1_B lab=vss}
T {foot, matches the input nmos} 47.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 850 0 0 {name=MRH0
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 940 880 0 1 {name=l_MRH0_D lab=head0}
C {lab_pin.sym} 900 850 0 0 {name=l_MRH0_G lab=renb}
C {lab_pin.sym} 940 820 0 1 {name=l_MRH0_S lab=vdd}
C {lab_pin.sym} 940 850 0 1 {name=l_MRH0_B lab=vdd}
T {header, 2x the input pmos} 897.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 850 0 0 {name=MRP0
w=0.3u
l=0.6u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1270 880 0 1 {name=l_MRP0_D lab=read0b}
C {lab_pin.sym} 1230 850 0 0 {name=l_MRP0_G lab=bl0b}
C {lab_pin.sym} 1270 820 0 1 {name=l_MRP0_S lab=head0}
C {lab_pin.sym} 1270 850 0 1 {name=l_MRP0_B lab=vdd}
T {long, trip near 0.5 v against the nmos} 1227.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 850 0 0 {name=MRN0
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 820 0 1 {name=l_MRN0_D lab=read0b}
C {lab_pin.sym} 1580 850 0 0 {name=l_MRN0_G lab=bl0b}
C {lab_pin.sym} 1620 880 0 1 {name=l_MRN0_S lab=foot0}
C {lab_pin.sym} 1620 850 0 1 {name=l_MRN0_B lab=vss}
T {holds the output low at vddc against the pmos} 1577.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 850 0 0 {name=MRF0
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1970 820 0 1 {name=l_MRF0_D lab=foot0}
C {lab_pin.sym} 1930 850 0 0 {name=l_MRF0_G lab=ren}
C {lab_pin.sym} 1970 880 0 1 {name=l_MRF0_S lab=vss}
C {lab_pin.sym} 1970 850 0 1 {name=l_MRF0_B lab=vss}
T {foot, matches the input nmos} 1927.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 850 0 0 {name=MLP1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2320 880 0 1 {name=l_MLP1_D lab=read1}
C {lab_pin.sym} 2280 850 0 0 {name=l_MLP1_G lab=read1b}
C {lab_pin.sym} 2320 820 0 1 {name=l_MLP1_S lab=vdd}
C {lab_pin.sym} 2320 850 0 1 {name=l_MLP1_B lab=vdd}
T {read latches, read1 and read0 hold the complements of s1 and s0 small load on the sense node} 2277.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 850 0 0 {name=MLN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2980 820 0 1 {name=l_MLN1_D lab=read1}
C {lab_pin.sym} 2940 850 0 0 {name=l_MLN1_G lab=read1b}
C {lab_pin.sym} 2980 880 0 1 {name=l_MLN1_S lab=vss}
C {lab_pin.sym} 2980 850 0 1 {name=l_MLN1_B lab=vss}
T {small load on the sense node} 2937.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 850 0 0 {name=MKP1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3320 880 0 1 {name=l_MKP1_D lab=keep1p}
C {lab_pin.sym} 3280 850 0 0 {name=l_MKP1_G lab=read1}
C {lab_pin.sym} 3320 820 0 1 {name=l_MKP1_S lab=vdd}
C {lab_pin.sym} 3320 850 0 1 {name=l_MKP1_B lab=vdd}
T {minimum keeper} 3277.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 850 0 0 {name=MKP1E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3640 880 0 1 {name=l_MKP1E_D lab=read1b}
C {lab_pin.sym} 3600 850 0 0 {name=l_MKP1E_G lab=ren}
C {lab_pin.sym} 3640 820 0 1 {name=l_MKP1E_S lab=keep1p}
C {lab_pin.sym} 3640 850 0 1 {name=l_MKP1E_B lab=vdd}
T {minimum keeper} 3597.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 850 0 0 {name=MKN1E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4700 820 0 1 {name=l_MKN1E_D lab=read1b}
C {lab_pin.sym} 4660 850 0 0 {name=l_MKN1E_G lab=renb}
C {lab_pin.sym} 4700 880 0 1 {name=l_MKN1E_S lab=keep1n}
C {lab_pin.sym} 4700 850 0 1 {name=l_MKN1E_B lab=vss}
T {minimum keeper} 4657.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5030 850 0 0 {name=MKN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5050 820 0 1 {name=l_MKN1_D lab=keep1n}
C {lab_pin.sym} 5010 850 0 0 {name=l_MKN1_G lab=read1}
C {lab_pin.sym} 5050 880 0 1 {name=l_MKN1_S lab=vss}
C {lab_pin.sym} 5050 850 0 1 {name=l_MKN1_B lab=vss}
T {minimum keeper} 5007.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1010 0 0 {name=MLP0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 120 1040 0 1 {name=l_MLP0_D lab=read0}
C {lab_pin.sym} 80 1010 0 0 {name=l_MLP0_G lab=read0b}
C {lab_pin.sym} 120 980 0 1 {name=l_MLP0_S lab=vdd}
C {lab_pin.sym} 120 1010 0 1 {name=l_MLP0_B lab=vdd}
T {small load on the sense node} 77.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1010 0 0 {name=MLN0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 960 980 0 1 {name=l_MLN0_D lab=read0}
C {lab_pin.sym} 920 1010 0 0 {name=l_MLN0_G lab=read0b}
C {lab_pin.sym} 960 1040 0 1 {name=l_MLN0_S lab=vss}
C {lab_pin.sym} 960 1010 0 1 {name=l_MLN0_B lab=vss}
T {small load on the sense node} 917.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1010 0 0 {name=MKP0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1270 1040 0 1 {name=l_MKP0_D lab=keep0p}
C {lab_pin.sym} 1230 1010 0 0 {name=l_MKP0_G lab=read0}
C {lab_pin.sym} 1270 980 0 1 {name=l_MKP0_S lab=vdd}
C {lab_pin.sym} 1270 1010 0 1 {name=l_MKP0_B lab=vdd}
T {minimum keeper} 1227.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 1010 0 0 {name=MKP0E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1610 1040 0 1 {name=l_MKP0E_D lab=read0b}
C {lab_pin.sym} 1570 1010 0 0 {name=l_MKP0E_G lab=ren}
C {lab_pin.sym} 1610 980 0 1 {name=l_MKP0E_S lab=keep0p}
C {lab_pin.sym} 1610 1010 0 1 {name=l_MKP0E_B lab=vdd}
T {minimum keeper} 1567.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1010 0 0 {name=MKN0E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1980 980 0 1 {name=l_MKN0E_D lab=read0b}
C {lab_pin.sym} 1940 1010 0 0 {name=l_MKN0E_G lab=renb}
C {lab_pin.sym} 1980 1040 0 1 {name=l_MKN0E_S lab=keep0n}
C {lab_pin.sym} 1980 1010 0 1 {name=l_MKN0E_B lab=vss}
T {minimum keeper} 1937.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2290 1010 0 0 {name=MKN0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2310 980 0 1 {name=l_MKN0_D lab=keep0n}
C {lab_pin.sym} 2270 1010 0 0 {name=l_MKN0_G lab=read0}
C {lab_pin.sym} 2310 1040 0 1 {name=l_MKN0_S lab=vss}
C {lab_pin.sym} 2310 1010 0 1 {name=l_MKN0_B lab=vss}
T {minimum keeper} 2267.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 1010 0 0 {name=MOP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2970 1040 0 1 {name=l_MOP1_D lab=rdata}
C {lab_pin.sym} 2930 1010 0 0 {name=l_MOP1_G lab=read1}
C {lab_pin.sym} 2970 980 0 1 {name=l_MOP1_S lab=vdd}
C {lab_pin.sym} 2970 1010 0 1 {name=l_MOP1_B lab=vdd}
T {outputs about 10 ff of output wire} 2927.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1010 0 0 {name=MON1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3320 980 0 1 {name=l_MON1_D lab=rdata}
C {lab_pin.sym} 3280 1010 0 0 {name=l_MON1_G lab=read1}
C {lab_pin.sym} 3320 1040 0 1 {name=l_MON1_S lab=vss}
C {lab_pin.sym} 3320 1010 0 1 {name=l_MON1_B lab=vss}
T {about 10 ff of output wire} 3277.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3630 1010 0 0 {name=MOPA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3650 1040 0 1 {name=l_MOPA_D lab=rcare}
C {lab_pin.sym} 3610 1010 0 0 {name=l_MOPA_G lab=read1}
C {lab_pin.sym} 3650 980 0 1 {name=l_MOPA_S lab=carea}
C {lab_pin.sym} 3650 1010 0 1 {name=l_MOPA_B lab=vdd}
T {rcare is s1 xor s0, so that both cells read back bit-exact, a (1,1) code included series pair, about 10 ff of output wire} 3607.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1010 0 0 {name=MOPB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4720 1040 0 1 {name=l_MOPB_D lab=carea}
C {lab_pin.sym} 4680 1010 0 0 {name=l_MOPB_G lab=read0b}
C {lab_pin.sym} 4720 980 0 1 {name=l_MOPB_S lab=vdd}
C {lab_pin.sym} 4720 1010 0 1 {name=l_MOPB_B lab=vdd}
T {series pair, about 10 ff of output wire} 4677.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1010 0 0 {name=MOPC
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5060 1040 0 1 {name=l_MOPC_D lab=rcare}
C {lab_pin.sym} 5020 1010 0 0 {name=l_MOPC_G lab=read1b}
C {lab_pin.sym} 5060 980 0 1 {name=l_MOPC_S lab=careb}
C {lab_pin.sym} 5060 1010 0 1 {name=l_MOPC_B lab=vdd}
T {series pair, about 10 ff of output wire} 5017.5 1050.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 1170 0 0 {name=MOPD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 1200 0 1 {name=l_MOPD_D lab=careb}
C {lab_pin.sym} 70 1170 0 0 {name=l_MOPD_G lab=read0}
C {lab_pin.sym} 110 1140 0 1 {name=l_MOPD_S lab=vdd}
C {lab_pin.sym} 110 1170 0 1 {name=l_MOPD_B lab=vdd}
T {series pair, about 10 ff of output wire} 67.5 1210.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1170 0 0 {name=MONA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 960 1140 0 1 {name=l_MONA_D lab=rcare}
C {lab_pin.sym} 920 1170 0 0 {name=l_MONA_G lab=read1b}
C {lab_pin.sym} 960 1200 0 1 {name=l_MONA_S lab=carec}
C {lab_pin.sym} 960 1170 0 1 {name=l_MONA_B lab=vss}
T {series pair, 2x} 917.5 1210.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1170 0 0 {name=MONB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1280 1140 0 1 {name=l_MONB_D lab=carec}
C {lab_pin.sym} 1240 1170 0 0 {name=l_MONB_G lab=read0b}
C {lab_pin.sym} 1280 1200 0 1 {name=l_MONB_S lab=vss}
C {lab_pin.sym} 1280 1170 0 1 {name=l_MONB_B lab=vss}
T {series pair, 2x} 1237.5 1210.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 1170 0 0 {name=MONC
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1630 1140 0 1 {name=l_MONC_D lab=rcare}
C {lab_pin.sym} 1590 1170 0 0 {name=l_MONC_G lab=read1}
C {lab_pin.sym} 1630 1200 0 1 {name=l_MONC_S lab=cared}
C {lab_pin.sym} 1630 1170 0 1 {name=l_MONC_B lab=vss}
T {series pair, 2x} 1587.5 1210.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 1170 0 0 {name=MOND
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1990 1140 0 1 {name=l_MOND_D lab=cared}
C {lab_pin.sym} 1950 1170 0 0 {name=l_MOND_G lab=read0}
C {lab_pin.sym} 1990 1200 0 1 {name=l_MOND_S lab=vss}
C {lab_pin.sym} 1990 1170 0 1 {name=l_MOND_B lab=vss}
T {series pair, 2x} 1947.5 1210.5 0 0 0.25 0.25 {}
