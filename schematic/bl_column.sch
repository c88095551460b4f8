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
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=MPC1
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 130 0 1 {name=l_MPC1_D lab=bl1}
C {lab_pin.sym} 60 100 0 0 {name=l_MPC1_G lab=preb}
C {lab_pin.sym} 100 70 0 1 {name=l_MPC1_S lab=vddc}
C {lab_pin.sym} 100 100 0 1 {name=l_MPC1_B lab=vddc}
T {restores a written bit line in 1.2 ns at slow_cold} 57.5 140.5 0 0 0.25 0.25 {}
T {precharge and equalize} 57.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 100 0 0 {name=MPC1B
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 130 0 1 {name=l_MPC1B_D lab=bl1b}
C {lab_pin.sym} 1200 100 0 0 {name=l_MPC1B_G lab=preb}
C {lab_pin.sym} 1240 70 0 1 {name=l_MPC1B_S lab=vddc}
C {lab_pin.sym} 1240 100 0 1 {name=l_MPC1B_B lab=vddc}
T {restores a written bit line in 1.2 ns at slow_cold} 1197.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 100 0 0 {name=MPE1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1560 130 0 1 {name=l_MPE1_D lab=bl1}
C {lab_pin.sym} 1520 100 0 0 {name=l_MPE1_G lab=preb}
C {lab_pin.sym} 1560 70 0 1 {name=l_MPE1_S lab=bl1b}
C {lab_pin.sym} 1560 100 0 1 {name=l_MPE1_B lab=vddc}
T {equalizer, small to keep bit-line load down} 1517.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1890 100 0 0 {name=MPC0
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1910 130 0 1 {name=l_MPC0_D lab=bl0}
C {lab_pin.sym} 1870 100 0 0 {name=l_MPC0_G lab=preb}
C {lab_pin.sym} 1910 70 0 1 {name=l_MPC0_S lab=vddc}
C {lab_pin.sym} 1910 100 0 1 {name=l_MPC0_B lab=vddc}
T {restores a written bit line in 1.2 ns at slow_cold} 1867.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 100 0 0 {name=MPC0B
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2270 130 0 1 {name=l_MPC0B_D lab=bl0b}
C {lab_pin.sym} 2230 100 0 0 {name=l_MPC0B_G lab=preb}
C {lab_pin.sym} 2270 70 0 1 {name=l_MPC0B_S lab=vddc}
C {lab_pin.sym} 2270 100 0 1 {name=l_MPC0B_B lab=vddc}
T {restores a written bit line in 1.2 ns at slow_cold} 2227.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2570 100 0 0 {name=MPE0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2590 130 0 1 {name=l_MPE0_D lab=bl0}
C {lab_pin.sym} 2550 100 0 0 {name=l_MPE0_G lab=preb}
C {lab_pin.sym} 2590 70 0 1 {name=l_MPE0_S lab=bl0b}
C {lab_pin.sym} 2590 100 0 1 {name=l_MPE0_B lab=vddc}
T {equalizer, small to keep bit-line load down} 2547.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 100 0 0 {name=MPWD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3470 130 0 1 {name=l_MPWD_D lab=wdatab}
C {lab_pin.sym} 3430 100 0 0 {name=l_MPWD_G lab=wdata}
C {lab_pin.sym} 3470 70 0 1 {name=l_MPWD_S lab=vdd}
C {lab_pin.sym} 3470 100 0 1 {name=l_MPWD_B lab=vdd}
T {settles before clk rise, small} 3427.5 140.5 0 0 0.25 0.25 {}
T {write data} 3427.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 100 0 0 {name=MNWD
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3800 70 0 1 {name=l_MNWD_D lab=wdatab}
C {lab_pin.sym} 3760 100 0 0 {name=l_MNWD_G lab=wdata}
C {lab_pin.sym} 3800 130 0 1 {name=l_MNWD_S lab=vss}
C {lab_pin.sym} 3800 100 0 1 {name=l_MNWD_B lab=vss}
T {settles before clk rise, small} 3757.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4110 100 0 0 {name=MPS1A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4130 130 0 1 {name=l_MPS1A_D lab=set1b}
C {lab_pin.sym} 4090 100 0 0 {name=l_MPS1A_G lab=wdata}
C {lab_pin.sym} 4130 70 0 1 {name=l_MPS1A_S lab=vdd}
C {lab_pin.sym} 4130 100 0 1 {name=l_MPS1A_B lab=vdd}
T {settles before clk rise, small} 4087.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5810 100 0 0 {name=MPS1B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5830 130 0 1 {name=l_MPS1B_D lab=set1b}
C {lab_pin.sym} 5790 100 0 0 {name=l_MPS1B_G lab=wcare}
C {lab_pin.sym} 5830 70 0 1 {name=l_MPS1B_S lab=vdd}
C {lab_pin.sym} 5830 100 0 1 {name=l_MPS1B_B lab=vdd}
T {settles before clk rise, small} 5787.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 100 0 0 {name=MNS1A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6180 70 0 1 {name=l_MNS1A_D lab=set1b}
C {lab_pin.sym} 6140 100 0 0 {name=l_MNS1A_G lab=wdata}
C {lab_pin.sym} 6180 130 0 1 {name=l_MNS1A_S lab=ns1}
C {lab_pin.sym} 6180 100 0 1 {name=l_MNS1A_B lab=vss}
T {settles before clk rise, small} 6137.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 90 310 0 0 {name=MNS1B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 110 280 0 1 {name=l_MNS1B_D lab=ns1}
C {lab_pin.sym} 70 310 0 0 {name=l_MNS1B_G lab=wcare}
C {lab_pin.sym} 110 340 0 1 {name=l_MNS1B_S lab=vss}
C {lab_pin.sym} 110 310 0 1 {name=l_MNS1B_B lab=vss}
T {settles before clk rise, small} 67.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 310 0 0 {name=MPS0A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1250 340 0 1 {name=l_MPS0A_D lab=set0b}
C {lab_pin.sym} 1210 310 0 0 {name=l_MPS0A_G lab=wdatab}
C {lab_pin.sym} 1250 280 0 1 {name=l_MPS0A_S lab=vdd}
C {lab_pin.sym} 1250 310 0 1 {name=l_MPS0A_B lab=vdd}
T {settles before clk rise, small} 1207.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 310 0 0 {name=MPS0B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1570 340 0 1 {name=l_MPS0B_D lab=set0b}
C {lab_pin.sym} 1530 310 0 0 {name=l_MPS0B_G lab=wcare}
C {lab_pin.sym} 1570 280 0 1 {name=l_MPS0B_S lab=vdd}
C {lab_pin.sym} 1570 310 0 1 {name=l_MPS0B_B lab=vdd}
T {settles before clk rise, small} 1527.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 310 0 0 {name=MNS0A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1930 280 0 1 {name=l_MNS0A_D lab=set0b}
C {lab_pin.sym} 1890 310 0 0 {name=l_MNS0A_G lab=wdatab}
C {lab_pin.sym} 1930 340 0 1 {name=l_MNS0A_S lab=ns0}
C {lab_pin.sym} 1930 310 0 1 {name=l_MNS0A_B lab=vss}
T {settles before clk rise, small} 1887.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 310 0 0 {name=MNS0B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2280 280 0 1 {name=l_MNS0B_D lab=ns0}
C {lab_pin.sym} 2240 310 0 0 {name=l_MNS0B_G lab=wcare}
C {lab_pin.sym} 2280 340 0 1 {name=l_MNS0B_S lab=vss}
C {lab_pin.sym} 2280 310 0 1 {name=l_MNS0B_B lab=vss}
T {settles before clk rise, small} 2237.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 310 0 0 {name=MPU1A
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2580 340 0 1 {name=l_MPU1A_D lab=p_bl1}
C {lab_pin.sym} 2540 310 0 0 {name=l_MPU1A_G lab=wen}
C {lab_pin.sym} 2580 280 0 1 {name=l_MPU1A_S lab=vdd}
C {lab_pin.sym} 2580 310 0 1 {name=l_MPU1A_B lab=vdd}
T {drives 2 um of driver gates} 2537.5 350.5 0 0 0.25 0.25 {}
T {write enables, p_x low pulls x up and n_x high pulls x down} 2537.5 227.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 310 0 0 {name=MPU1B
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3470 340 0 1 {name=l_MPU1B_D lab=p_bl1}
C {lab_pin.sym} 3430 310 0 0 {name=l_MPU1B_G lab=wdata}
C {lab_pin.sym} 3470 280 0 1 {name=l_MPU1B_S lab=vdd}
C {lab_pin.sym} 3470 310 0 1 {name=l_MPU1B_B lab=vdd}
T {drives 2 um of driver gates} 3427.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 310 0 0 {name=MPU1C
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3800 340 0 1 {name=l_MPU1C_D lab=p_bl1}
C {lab_pin.sym} 3760 310 0 0 {name=l_MPU1C_G lab=wcare}
C {lab_pin.sym} 3800 280 0 1 {name=l_MPU1C_S lab=vdd}
C {lab_pin.sym} 3800 310 0 1 {name=l_MPU1C_B lab=vdd}
T {drives 2 um of driver gates} 3757.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4090 310 0 0 {name=MNU1A
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4110 280 0 1 {name=l_MNU1A_D lab=p_bl1}
C {lab_pin.sym} 4070 310 0 0 {name=l_MNU1A_G lab=wen}
C {lab_pin.sym} 4110 340 0 1 {name=l_MNU1A_S lab=nu1a}
C {lab_pin.sym} 4110 310 0 1 {name=l_MNU1A_B lab=vss}
T {triple stack, 3x} 4067.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5810 310 0 0 {name=MNU1B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5830 280 0 1 {name=l_MNU1B_D lab=nu1a}
C {lab_pin.sym} 5790 310 0 0 {name=l_MNU1B_G lab=wdata}
C {lab_pin.sym} 5830 340 0 1 {name=l_MNU1B_S lab=nu1b}
C {lab_pin.sym} 5830 310 0 1 {name=l_MNU1B_B lab=vss}
T {triple stack, 3x} 5787.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 310 0 0 {name=MNU1C
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6180 280 0 1 {name=l_MNU1C_D lab=nu1b}
C {lab_pin.sym} 6140 310 0 0 {name=l_MNU1C_G lab=wcare}
C {lab_pin.sym} 6180 340 0 1 {name=l_MNU1C_S lab=vss}
C {lab_pin.sym} 6180 310 0 1 {name=l_MNU1C_B lab=vss}
T {triple stack, 3x} 6137.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 470 0 0 {name=MPU1D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 500 0 1 {name=l_MPU1D_D lab=p_bl1b}
C {lab_pin.sym} 50 470 0 0 {name=l_MPU1D_G lab=wen}
C {lab_pin.sym} 90 440 0 1 {name=l_MPU1D_S lab=vdd}
C {lab_pin.sym} 90 470 0 1 {name=l_MPU1D_B lab=vdd}
T {drives 2 um of driver gates} 47.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 470 0 0 {name=MPU1E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 500 0 1 {name=l_MPU1E_D lab=p_bl1b}
C {lab_pin.sym} 1200 470 0 0 {name=l_MPU1E_G lab=set1b}
C {lab_pin.sym} 1240 440 0 1 {name=l_MPU1E_S lab=vdd}
C {lab_pin.sym} 1240 470 0 1 {name=l_MPU1E_B lab=vdd}
T {drives 2 um of driver gates} 1197.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 470 0 0 {name=MNU1D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1550 440 0 1 {name=l_MNU1D_D lab=p_bl1b}
C {lab_pin.sym} 1510 470 0 0 {name=l_MNU1D_G lab=wen}
C {lab_pin.sym} 1550 500 0 1 {name=l_MNU1D_S lab=nu1d}
C {lab_pin.sym} 1550 470 0 1 {name=l_MNU1D_B lab=vss}
T {double stack, 2x} 1507.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 470 0 0 {name=MNU1E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1920 440 0 1 {name=l_MNU1E_D lab=nu1d}
C {lab_pin.sym} 1880 470 0 0 {name=l_MNU1E_G lab=set1b}
C {lab_pin.sym} 1920 500 0 1 {name=l_MNU1E_S lab=vss}
C {lab_pin.sym} 1920 470 0 1 {name=l_MNU1E_B lab=vss}
T {double stack, 2x} 1877.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 470 0 0 {name=MPU0A
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2270 500 0 1 {name=l_MPU0A_D lab=p_bl0}
C {lab_pin.sym} 2230 470 0 0 {name=l_MPU0A_G lab=wen}
C {lab_pin.sym} 2270 440 0 1 {name=l_MPU0A_S lab=vdd}
C {lab_pin.sym} 2270 470 0 1 {name=l_MPU0A_B lab=vdd}
T {drives 2 um of driver gates} 2227.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2590 470 0 0 {name=MPU0B
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2610 500 0 1 {name=l_MPU0B_D lab=p_bl0}
C {lab_pin.sym} 2570 470 0 0 {name=l_MPU0B_G lab=wdatab}
C {lab_pin.sym} 2610 440 0 1 {name=l_MPU0B_S lab=vdd}
C {lab_pin.sym} 2610 470 0 1 {name=l_MPU0B_B lab=vdd}
T {drives 2 um of driver gates} 2567.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 470 0 0 {name=MPU0C
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3470 500 0 1 {name=l_MPU0C_D lab=p_bl0}
C {lab_pin.sym} 3430 470 0 0 {name=l_MPU0C_G lab=wcare}
C {lab_pin.sym} 3470 440 0 1 {name=l_MPU0C_S lab=vdd}
C {lab_pin.sym} 3470 470 0 1 {name=l_MPU0C_B lab=vdd}
T {drives 2 um of driver gates} 3427.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 470 0 0 {name=MNU0A
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3780 440 0 1 {name=l_MNU0A_D lab=p_bl0}
C {lab_pin.sym} 3740 470 0 0 {name=l_MNU0A_G lab=wen}
C {lab_pin.sym} 3780 500 0 1 {name=l_MNU0A_S lab=nu0a}
C {lab_pin.sym} 3780 470 0 1 {name=l_MNU0A_B lab=vss}
T {triple stack, 3x} 3737.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 470 0 0 {name=MNU0B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4140 440 0 1 {name=l_MNU0B_D lab=nu0a}
C {lab_pin.sym} 4100 470 0 0 {name=l_MNU0B_G lab=wdatab}
C {lab_pin.sym} 4140 500 0 1 {name=l_MNU0B_S lab=nu0b}
C {lab_pin.sym} 4140 470 0 1 {name=l_MNU0B_B lab=vss}
T {triple stack, 3x} 4097.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5810 470 0 0 {name=MNU0C
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5830 440 0 1 {name=l_MNU0C_D lab=nu0b}
C {lab_pin.sym} 5790 470 0 0 {name=l_MNU0C_G lab=wcare}
C {lab_pin.sym} 5830 500 0 1 {name=l_MNU0C_S lab=vss}
C {lab_pin.sym} 5830 470 0 1 {name=l_MNU0C_B lab=vss}
T {triple stack, 3x} 5787.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6140 470 0 0 {name=MPU0D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6160 500 0 1 {name=l_MPU0D_D lab=p_bl0b}
C {lab_pin.sym} 6120 470 0 0 {name=l_MPU0D_G lab=wen}
C {lab_pin.sym} 6160 440 0 1 {name=l_MPU0D_S lab=vdd}
C {lab_pin.sym} 6160 470 0 1 {name=l_MPU0D_B lab=vdd}
T {drives 2 um of driver gates} 6117.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 630 0 0 {name=MPU0E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 660 0 1 {name=l_MPU0E_D lab=p_bl0b}
C {lab_pin.sym} 70 630 0 0 {name=l_MPU0E_G lab=set0b}
C {lab_pin.sym} 110 600 0 1 {name=l_MPU0E_S lab=vdd}
C {lab_pin.sym} 110 630 0 1 {name=l_MPU0E_B lab=vdd}
T {drives 2 um of driver gates} 67.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 630 0 0 {name=MNU0D
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1230 600 0 1 {name=l_MNU0D_D lab=p_bl0b}
C {lab_pin.sym} 1190 630 0 0 {name=l_MNU0D_G lab=wen}
C {lab_pin.sym} 1230 660 0 1 {name=l_MNU0D_S lab=nu0d}
C {lab_pin.sym} 1230 630 0 1 {name=l_MNU0D_B lab=vss}
T {double stack, 2x} 1187.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 630 0 0 {name=MNU0E
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1570 600 0 1 {name=l_MNU0E_D lab=nu0d}
C {lab_pin.sym} 1530 630 0 0 {name=l_MNU0E_G lab=set0b}
C {lab_pin.sym} 1570 660 0 1 {name=l_MNU0E_S lab=vss}
C {lab_pin.sym} 1570 630 0 1 {name=l_MNU0E_B lab=vss}
T {double stack, 2x} 1527.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 630 0 0 {name=MPN1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1920 660 0 1 {name=l_MPN1_D lab=n_bl1b}
C {lab_pin.sym} 1880 630 0 0 {name=l_MPN1_G lab=p_bl1}
C {lab_pin.sym} 1920 600 0 1 {name=l_MPN1_S lab=vdd}
C {lab_pin.sym} 1920 630 0 1 {name=l_MPN1_B lab=vdd}
T {drives the 1 um pull-down} 1877.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 630 0 0 {name=MNN1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2280 600 0 1 {name=l_MNN1_D lab=n_bl1b}
C {lab_pin.sym} 2240 630 0 0 {name=l_MNN1_G lab=p_bl1}
C {lab_pin.sym} 2280 660 0 1 {name=l_MNN1_S lab=vss}
C {lab_pin.sym} 2280 630 0 1 {name=l_MNN1_B lab=vss}
T {drives the 1 um pull-down} 2237.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2590 630 0 0 {name=MPN1B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2610 660 0 1 {name=l_MPN1B_D lab=n_bl1}
C {lab_pin.sym} 2570 630 0 0 {name=l_MPN1B_G lab=p_bl1b}
C {lab_pin.sym} 2610 600 0 1 {name=l_MPN1B_S lab=vdd}
C {lab_pin.sym} 2610 630 0 1 {name=l_MPN1B_B lab=vdd}
T {drives the 1 um pull-down} 2567.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 630 0 0 {name=MNN1B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3480 600 0 1 {name=l_MNN1B_D lab=n_bl1}
C {lab_pin.sym} 3440 630 0 0 {name=l_MNN1B_G lab=p_bl1b}
C {lab_pin.sym} 3480 660 0 1 {name=l_MNN1B_S lab=vss}
C {lab_pin.sym} 3480 630 0 1 {name=l_MNN1B_B lab=vss}
T {drives the 1 um pull-down} 3437.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 630 0 0 {name=MPN0
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3800 660 0 1 {name=l_MPN0_D lab=n_bl0b}
C {lab_pin.sym} 3760 630 0 0 {name=l_MPN0_G lab=p_bl0}
C {lab_pin.sym} 3800 600 0 1 {name=l_MPN0_S lab=vdd}
C {lab_pin.sym} 3800 630 0 1 {name=l_MPN0_B lab=vdd}
T {drives the 1 um pull-down} 3757.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4110 630 0 0 {name=MNN0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4130 600 0 1 {name=l_MNN0_D lab=n_bl0b}
C {lab_pin.sym} 4090 630 0 0 {name=l_MNN0_G lab=p_bl0}
C {lab_pin.sym} 4130 660 0 1 {name=l_MNN0_S lab=vss}
C {lab_pin.sym} 4130 630 0 1 {name=l_MNN0_B lab=vss}
T {drives the 1 um pull-down} 4087.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 630 0 0 {name=MPN0B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5840 660 0 1 {name=l_MPN0B_D lab=n_bl0}
C {lab_pin.sym} 5800 630 0 0 {name=l_MPN0B_G lab=p_bl0b}
C {lab_pin.sym} 5840 600 0 1 {name=l_MPN0B_S lab=vdd}
C {lab_pin.sym} 5840 630 0 1 {name=l_MPN0B_B lab=vdd}
T {drives the 1 um pull-down} 5797.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6170 630 0 0 {name=MNN0B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6190 600 0 1 {name=l_MNN0B_D lab=n_bl0}
C {lab_pin.sym} 6150 630 0 0 {name=l_MNN0B_G lab=p_bl0b}
C {lab_pin.sym} 6190 660 0 1 {name=l_MNN0B_S lab=vss}
C {lab_pin.sym} 6190 630 0 1 {name=l_MNN0B_B lab=vss}
T {drives the 1 um pull-down} 6147.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 840 0 0 {name=MWP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 870 0 1 {name=l_MWP1_D lab=bl1}
C {lab_pin.sym} 70 840 0 0 {name=l_MWP1_G lab=p_bl1}
C {lab_pin.sym} 110 810 0 1 {name=l_MWP1_S lab=vddc}
C {lab_pin.sym} 110 840 0 1 {name=l_MWP1_B lab=vddc}
T {holds the high side against 16 cells} 67.5 880.5 0 0 0.25 0.25 {}
T {write drivers on vddc pull-up gates swing to vdd, so they stay off with vddc below vdd} 67.5 757.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 840 0 0 {name=MWN1
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1240 810 0 1 {name=l_MWN1_D lab=bl1}
C {lab_pin.sym} 1200 840 0 0 {name=l_MWN1_G lab=n_bl1}
C {lab_pin.sym} 1240 870 0 1 {name=l_MWN1_S lab=vss}
C {lab_pin.sym} 1240 840 0 1 {name=l_MWN1_B lab=vss}
T {2x access, bit line low within 0.1 ns} 1197.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 840 0 0 {name=MWP1B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1580 870 0 1 {name=l_MWP1B_D lab=bl1b}
C {lab_pin.sym} 1540 840 0 0 {name=l_MWP1B_G lab=p_bl1b}
C {lab_pin.sym} 1580 810 0 1 {name=l_MWP1B_S lab=vddc}
C {lab_pin.sym} 1580 840 0 1 {name=l_MWP1B_B lab=vddc}
T {holds the high side against 16 cells} 1537.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 840 0 0 {name=MWN1B
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1930 810 0 1 {name=l_MWN1B_D lab=bl1b}
C {lab_pin.sym} 1890 840 0 0 {name=l_MWN1B_G lab=n_bl1b}
C {lab_pin.sym} 1930 870 0 1 {name=l_MWN1B_S lab=vss}
C {lab_pin.sym} 1930 840 0 1 {name=l_MWN1B_B lab=vss}
T {2x access, bit line low within 0.1 ns} 1887.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 840 0 0 {name=MWP0
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2280 870 0 1 {name=l_MWP0_D lab=bl0}
C {lab_pin.sym} 2240 840 0 0 {name=l_MWP0_G lab=p_bl0}
C {lab_pin.sym} 2280 810 0 1 {name=l_MWP0_S lab=vddc}
C {lab_pin.sym} 2280 840 0 1 {name=l_MWP0_B lab=vddc}
T {holds the high side against 16 cells} 2237.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 840 0 0 {name=MWN0
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2600 810 0 1 {name=l_MWN0_D lab=bl0}
C {lab_pin.sym} 2560 840 0 0 {name=l_MWN0_G lab=n_bl0}
C {lab_pin.sym} 2600 870 0 1 {name=l_MWN0_S lab=vss}
C {lab_pin.sym} 2600 840 0 1 {name=l_MWN0_B lab=vss}
T {2x access, bit line low within 0.1 ns} 2557.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 840 0 0 {name=MWP0B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3480 870 0 1 {name=l_MWP0B_D lab=bl0b}
C {lab_pin.sym} 3440 840 0 0 {name=l_MWP0B_G lab=p_bl0b}
C {lab_pin.sym} 3480 810 0 1 {name=l_MWP0B_S lab=vddc}
C {lab_pin.sym} 3480 840 0 1 {name=l_MWP0B_B lab=vddc}
T {holds the high side against 16 cells} 3437.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3790 840 0 0 {name=MWN0B
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3810 810 0 1 {name=l_MWN0B_D lab=bl0b}
C {lab_pin.sym} 3770 840 0 0 {name=l_MWN0B_G lab=n_bl0b}
C {lab_pin.sym} 3810 870 0 1 {name=l_MWN0B_S lab=vss}
C {lab_pin.sym} 3810 840 0 1 {name=l_MWN0B_B lab=vss}
T {2x access, bit line low within 0.1 ns} 3767.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 840 0 0 {name=MRH1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4120 870 0 1 {name=l_MRH1_D lab=head1}
C {lab_pin.sym} 4080 840 0 0 {name=l_MRH1_G lab=renb}
C {lab_pin.sym} 4120 810 0 1 {name=l_MRH1_S lab=vdd}
C {lab_pin.sym} 4120 840 0 1 {name=l_MRH1_B lab=vdd}
T {header, 2x the input pmos} 4077.5 880.5 0 0 0.25 0.25 {}
T {read inverters on vdd, clocked by ren the bit line high level is only vddc, so the header and foot cut the pull-up leak outside a read} 4077.5 757.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 840 0 0 {name=MRP1
w=1u
l=0.4u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5820 870 0 1 {name=l_MRP1_D lab=read1b}
C {lab_pin.sym} 5780 840 0 0 {name=l_MRP1_G lab=bl1b}
C {lab_pin.sym} 5820 810 0 1 {name=l_MRP1_S lab=head1}
C {lab_pin.sym} 5820 840 0 1 {name=l_MRP1_B lab=vdd}
T {trip 0.39 to 0.57 v over the corners} 5777.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 840 0 0 {name=MRN1
w=2.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6170 810 0 1 {name=l_MRN1_D lab=read1b}
C {lab_pin.sym} 6130 840 0 0 {name=l_MRN1_G lab=bl1b}
C {lab_pin.sym} 6170 870 0 1 {name=l_MRN1_S lab=foot1}
C {lab_pin.sym} 6170 840 0 1 {name=l_MRN1_B lab=vss}
T {2x for a fast output at slow_cold} 6127.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 1050 0 0 {name=MRF1
w=2.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 1020 0 1 {name=l_MRF1_D lab=foot1}
C {lab_pin.sym} 50 1050 0 0 {name=l_MRF1_G lab=ren}
C {lab_pin.sym} 90 1080 0 1 {name=l_MRF1_S lab=vss}
C {lab_pin.sym} 90 1050 0 1 {name=l_MRF1_B lab=vss}
T {foot, matches the input nmos} 47.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1050 0 0 {name=MRH0
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 1080 0 1 {name=l_MRH0_D lab=head0}
C {lab_pin.sym} 1200 1050 0 0 {name=l_MRH0_G lab=renb}
C {lab_pin.sym} 1240 1020 0 1 {name=l_MRH0_S lab=vdd}
C {lab_pin.sym} 1240 1050 0 1 {name=l_MRH0_B lab=vdd}
T {header, 2x the input pmos} 1197.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1050 0 0 {name=MRP0
w=1u
l=0.4u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1560 1080 0 1 {name=l_MRP0_D lab=read0b}
C {lab_pin.sym} 1520 1050 0 0 {name=l_MRP0_G lab=bl0b}
C {lab_pin.sym} 1560 1020 0 1 {name=l_MRP0_S lab=head0}
C {lab_pin.sym} 1560 1050 0 1 {name=l_MRP0_B lab=vdd}
T {trip 0.39 to 0.57 v over the corners} 1517.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 1050 0 0 {name=MRN0
w=2.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1910 1020 0 1 {name=l_MRN0_D lab=read0b}
C {lab_pin.sym} 1870 1050 0 0 {name=l_MRN0_G lab=bl0b}
C {lab_pin.sym} 1910 1080 0 1 {name=l_MRN0_S lab=foot0}
C {lab_pin.sym} 1910 1050 0 1 {name=l_MRN0_B lab=vss}
T {2x for a fast output at slow_cold} 1867.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1050 0 0 {name=MRF0
w=2.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2270 1020 0 1 {name=l_MRF0_D lab=foot0}
C {lab_pin.sym} 2230 1050 0 0 {name=l_MRF0_G lab=ren}
C {lab_pin.sym} 2270 1080 0 1 {name=l_MRF0_S lab=vss}
C {lab_pin.sym} 2270 1050 0 1 {name=l_MRF0_B lab=vss}
T {foot, matches the input nmos} 2227.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2590 1050 0 0 {name=MLP1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2610 1080 0 1 {name=l_MLP1_D lab=read1}
C {lab_pin.sym} 2570 1050 0 0 {name=l_MLP1_G lab=read1b}
C {lab_pin.sym} 2610 1020 0 1 {name=l_MLP1_S lab=vdd}
C {lab_pin.sym} 2610 1050 0 1 {name=l_MLP1_B lab=vdd}
T {small load on the sense node} 2567.5 1090.5 0 0 0.25 0.25 {}
T {read latches, read1 and read0 hold the complements of s1 and s0} 2567.5 967.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 1050 0 0 {name=MLN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3480 1020 0 1 {name=l_MLN1_D lab=read1}
C {lab_pin.sym} 3440 1050 0 0 {name=l_MLN1_G lab=read1b}
C {lab_pin.sym} 3480 1080 0 1 {name=l_MLN1_S lab=vss}
C {lab_pin.sym} 3480 1050 0 1 {name=l_MLN1_B lab=vss}
T {small load on the sense node} 3437.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1050 0 0 {name=MKP1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3800 1080 0 1 {name=l_MKP1_D lab=keep1p}
C {lab_pin.sym} 3760 1050 0 0 {name=l_MKP1_G lab=read1}
C {lab_pin.sym} 3800 1020 0 1 {name=l_MKP1_S lab=vdd}
C {lab_pin.sym} 3800 1050 0 1 {name=l_MKP1_B lab=vdd}
T {minimum keeper} 3757.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4090 1050 0 0 {name=MKP1E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4110 1080 0 1 {name=l_MKP1E_D lab=read1b}
C {lab_pin.sym} 4070 1050 0 0 {name=l_MKP1E_G lab=ren}
C {lab_pin.sym} 4110 1020 0 1 {name=l_MKP1E_S lab=keep1p}
C {lab_pin.sym} 4110 1050 0 1 {name=l_MKP1E_B lab=vdd}
T {minimum keeper} 4067.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 1050 0 0 {name=MKN1E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5820 1020 0 1 {name=l_MKN1E_D lab=read1b}
C {lab_pin.sym} 5780 1050 0 0 {name=l_MKN1E_G lab=renb}
C {lab_pin.sym} 5820 1080 0 1 {name=l_MKN1E_S lab=keep1n}
C {lab_pin.sym} 5820 1050 0 1 {name=l_MKN1E_B lab=vss}
T {minimum keeper} 5777.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 1050 0 0 {name=MKN1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6180 1020 0 1 {name=l_MKN1_D lab=keep1n}
C {lab_pin.sym} 6140 1050 0 0 {name=l_MKN1_G lab=read1}
C {lab_pin.sym} 6180 1080 0 1 {name=l_MKN1_S lab=vss}
C {lab_pin.sym} 6180 1050 0 1 {name=l_MKN1_B lab=vss}
T {minimum keeper} 6137.5 1090.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1260 0 0 {name=MLP0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 120 1290 0 1 {name=l_MLP0_D lab=read0}
C {lab_pin.sym} 80 1260 0 0 {name=l_MLP0_G lab=read0b}
C {lab_pin.sym} 120 1230 0 1 {name=l_MLP0_S lab=vdd}
C {lab_pin.sym} 120 1260 0 1 {name=l_MLP0_B lab=vdd}
T {small load on the sense node} 77.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 1260 0 0 {name=MLN0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1250 1230 0 1 {name=l_MLN0_D lab=read0}
C {lab_pin.sym} 1210 1260 0 0 {name=l_MLN0_G lab=read0b}
C {lab_pin.sym} 1250 1290 0 1 {name=l_MLN0_S lab=vss}
C {lab_pin.sym} 1250 1260 0 1 {name=l_MLN0_B lab=vss}
T {small load on the sense node} 1207.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1260 0 0 {name=MKP0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1570 1290 0 1 {name=l_MKP0_D lab=keep0p}
C {lab_pin.sym} 1530 1260 0 0 {name=l_MKP0_G lab=read0}
C {lab_pin.sym} 1570 1230 0 1 {name=l_MKP0_S lab=vdd}
C {lab_pin.sym} 1570 1260 0 1 {name=l_MKP0_B lab=vdd}
T {minimum keeper} 1527.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1260 0 0 {name=MKP0E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1900 1290 0 1 {name=l_MKP0E_D lab=read0b}
C {lab_pin.sym} 1860 1260 0 0 {name=l_MKP0E_G lab=ren}
C {lab_pin.sym} 1900 1230 0 1 {name=l_MKP0E_S lab=keep0p}
C {lab_pin.sym} 1900 1260 0 1 {name=l_MKP0E_B lab=vdd}
T {minimum keeper} 1857.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1260 0 0 {name=MKN0E
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2270 1230 0 1 {name=l_MKN0E_D lab=read0b}
C {lab_pin.sym} 2230 1260 0 0 {name=l_MKN0E_G lab=renb}
C {lab_pin.sym} 2270 1290 0 1 {name=l_MKN0E_S lab=keep0n}
C {lab_pin.sym} 2270 1260 0 1 {name=l_MKN0E_B lab=vss}
T {minimum keeper} 2227.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1260 0 0 {name=MKN0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2600 1230 0 1 {name=l_MKN0_D lab=keep0n}
C {lab_pin.sym} 2560 1260 0 0 {name=l_MKN0_G lab=read0}
C {lab_pin.sym} 2600 1290 0 1 {name=l_MKN0_S lab=vss}
C {lab_pin.sym} 2600 1260 0 1 {name=l_MKN0_B lab=vss}
T {minimum keeper} 2557.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 1260 0 0 {name=MOP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3470 1290 0 1 {name=l_MOP1_D lab=rdata}
C {lab_pin.sym} 3430 1260 0 0 {name=l_MOP1_G lab=read1}
C {lab_pin.sym} 3470 1230 0 1 {name=l_MOP1_S lab=vdd}
C {lab_pin.sym} 3470 1260 0 1 {name=l_MOP1_B lab=vdd}
T {about 10 ff of output wire} 3427.5 1300.5 0 0 0.25 0.25 {}
T {outputs} 3427.5 1177.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1260 0 0 {name=MON1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3800 1230 0 1 {name=l_MON1_D lab=rdata}
C {lab_pin.sym} 3760 1260 0 0 {name=l_MON1_G lab=read1}
C {lab_pin.sym} 3800 1290 0 1 {name=l_MON1_S lab=vss}
C {lab_pin.sym} 3800 1260 0 1 {name=l_MON1_B lab=vss}
T {about 10 ff of output wire} 3757.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4110 1260 0 0 {name=MOPA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4130 1290 0 1 {name=l_MOPA_D lab=rcare}
C {lab_pin.sym} 4090 1260 0 0 {name=l_MOPA_G lab=read1}
C {lab_pin.sym} 4130 1230 0 1 {name=l_MOPA_S lab=carea}
C {lab_pin.sym} 4130 1260 0 1 {name=l_MOPA_B lab=vdd}
T {series pair, about 10 ff of output wire} 4087.5 1300.5 0 0 0.25 0.25 {}
T {rcare is s1 xor s0, so that both cells read back bit-exact, a (1,1) code included} 4087.5 1177.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 1260 0 0 {name=MOPB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5840 1290 0 1 {name=l_MOPB_D lab=carea}
C {lab_pin.sym} 5800 1260 0 0 {name=l_MOPB_G lab=read0b}
C {lab_pin.sym} 5840 1230 0 1 {name=l_MOPB_S lab=vdd}
C {lab_pin.sym} 5840 1260 0 1 {name=l_MOPB_B lab=vdd}
T {series pair, about 10 ff of output wire} 5797.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6170 1260 0 0 {name=MOPC
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6190 1290 0 1 {name=l_MOPC_D lab=rcare}
C {lab_pin.sym} 6150 1260 0 0 {name=l_MOPC_G lab=read1b}
C {lab_pin.sym} 6190 1230 0 1 {name=l_MOPC_S lab=careb}
C {lab_pin.sym} 6190 1260 0 1 {name=l_MOPC_B lab=vdd}
T {series pair, about 10 ff of output wire} 6147.5 1300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 1420 0 0 {name=MOPD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 1450 0 1 {name=l_MOPD_D lab=careb}
C {lab_pin.sym} 70 1420 0 0 {name=l_MOPD_G lab=read0}
C {lab_pin.sym} 110 1390 0 1 {name=l_MOPD_S lab=vdd}
C {lab_pin.sym} 110 1420 0 1 {name=l_MOPD_B lab=vdd}
T {series pair, about 10 ff of output wire} 67.5 1460.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 1420 0 0 {name=MONA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1250 1390 0 1 {name=l_MONA_D lab=rcare}
C {lab_pin.sym} 1210 1420 0 0 {name=l_MONA_G lab=read1b}
C {lab_pin.sym} 1250 1450 0 1 {name=l_MONA_S lab=carec}
C {lab_pin.sym} 1250 1420 0 1 {name=l_MONA_B lab=vss}
T {series pair, 2x} 1207.5 1460.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1420 0 0 {name=MONB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1580 1390 0 1 {name=l_MONB_D lab=carec}
C {lab_pin.sym} 1540 1420 0 0 {name=l_MONB_G lab=read0b}
C {lab_pin.sym} 1580 1450 0 1 {name=l_MONB_S lab=vss}
C {lab_pin.sym} 1580 1420 0 1 {name=l_MONB_B lab=vss}
T {series pair, 2x} 1537.5 1460.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1420 0 0 {name=MONC
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1920 1390 0 1 {name=l_MONC_D lab=rcare}
C {lab_pin.sym} 1880 1420 0 0 {name=l_MONC_G lab=read1}
C {lab_pin.sym} 1920 1450 0 1 {name=l_MONC_S lab=cared}
C {lab_pin.sym} 1920 1420 0 1 {name=l_MONC_B lab=vss}
T {series pair, 2x} 1877.5 1460.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1420 0 0 {name=MOND
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2280 1390 0 1 {name=l_MOND_D lab=cared}
C {lab_pin.sym} 2240 1420 0 0 {name=l_MOND_G lab=read0}
C {lab_pin.sym} 2280 1450 0 1 {name=l_MOND_S lab=vss}
C {lab_pin.sym} 2280 1420 0 1 {name=l_MOND_B lab=vss}
T {series pair, 2x} 2237.5 1460.5 0 0 0.25 0.25 {}
