v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 0 0 0 {name=p1 lab=key}
C {ipin.sym} -520 30 0 0 {name=p2 lab=care}
C {ipin.sym} -520 60 0 0 {name=p3 lab=men}
C {ipin.sym} -520 90 0 0 {name=p4 lab=menb}
C {opin.sym} -520 120 0 0 {name=p5 lab=sl}
C {opin.sym} -520 150 0 0 {name=p6 lab=slb}
C {iopin.sym} -520 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -520 210 0 0 {name=p8 lab=vddl}
C {iopin.sym} -520 240 0 0 {name=p9 lab=vss}
T {key latch, open while men is high; it drives the line gates directly, so a key reaches its line in the low half of clk} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 90 0 0 {name=M1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 60 0 1 {name=l_M1_D lab=key}
C {lab_pin.sym} 60 90 0 0 {name=l_M1_G lab=men}
C {lab_pin.sym} 100 120 0 1 {name=l_M1_S lab=key_master}
C {lab_pin.sym} 100 90 0 1 {name=l_M1_B lab=vss}
T {key at its setup time to the line before eval at slow_cold} 57.5 130.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 90 0 0 {name=M2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 60 0 1 {name=l_M2_S lab=key_master}
C {lab_pin.sym} 440 90 0 0 {name=l_M2_G lab=menb}
C {lab_pin.sym} 480 120 0 1 {name=l_M2_D lab=key}
C {lab_pin.sym} 480 90 0 1 {name=l_M2_B lab=vddl}
T {key at its setup time to the line before eval at slow_cold} 437.5 130.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 90 0 0 {name=M3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 60 0 1 {name=l_M3_D lab=key_master_b}
C {lab_pin.sym} 820 90 0 0 {name=l_M3_G lab=key_master}
C {lab_pin.sym} 860 120 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 860 90 0 1 {name=l_M3_B lab=vss}
T {the slb nand's input, in the slower path} 817.5 130.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 90 0 0 {name=M4
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 60 0 1 {name=l_M4_S lab=vddl}
C {lab_pin.sym} 1200 90 0 0 {name=l_M4_G lab=key_master}
C {lab_pin.sym} 1240 120 0 1 {name=l_M4_D lab=key_master_b}
C {lab_pin.sym} 1240 90 0 1 {name=l_M4_B lab=vddl}
T {the slb nand's input, in the slower path} 1197.5 130.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 90 0 0 {name=M5
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 60 0 1 {name=l_M5_D lab=key_master}
C {lab_pin.sym} 1580 90 0 0 {name=l_M5_G lab=key_master_b}
C {lab_pin.sym} 1620 120 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 1620 90 0 1 {name=l_M5_B lab=vss}
T {weak keeper, pass gate overrides} 1577.5 130.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 90 0 0 {name=M6
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 60 0 1 {name=l_M6_S lab=vddl}
C {lab_pin.sym} 1960 90 0 0 {name=l_M6_G lab=key_master_b}
C {lab_pin.sym} 2000 120 0 1 {name=l_M6_D lab=key_master}
C {lab_pin.sym} 2000 90 0 1 {name=l_M6_B lab=vddl}
T {weak keeper, pass gate overrides} 1957.5 130.5 0 0 0.25 0.25 {}
T {care latch, open while men is high; it drives the line gates directly, so a key reaches its line in the low half of clk} 0 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=M7
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 270 0 1 {name=l_M7_D lab=care}
C {lab_pin.sym} 60 300 0 0 {name=l_M7_G lab=men}
C {lab_pin.sym} 100 330 0 1 {name=l_M7_S lab=care_master}
C {lab_pin.sym} 100 300 0 1 {name=l_M7_B lab=vss}
T {key at its setup time to the line before eval at slow_cold} 57.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=M8
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 270 0 1 {name=l_M8_S lab=care_master}
C {lab_pin.sym} 440 300 0 0 {name=l_M8_G lab=menb}
C {lab_pin.sym} 480 330 0 1 {name=l_M8_D lab=care}
C {lab_pin.sym} 480 300 0 1 {name=l_M8_B lab=vddl}
T {key at its setup time to the line before eval at slow_cold} 437.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M9
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 270 0 1 {name=l_M9_D lab=care_master_b}
C {lab_pin.sym} 820 300 0 0 {name=l_M9_G lab=care_master}
C {lab_pin.sym} 860 330 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l_M9_B lab=vss}
T {keeper} 817.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 300 0 0 {name=M10
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 270 0 1 {name=l_M10_S lab=vddl}
C {lab_pin.sym} 1200 300 0 0 {name=l_M10_G lab=care_master}
C {lab_pin.sym} 1240 330 0 1 {name=l_M10_D lab=care_master_b}
C {lab_pin.sym} 1240 300 0 1 {name=l_M10_B lab=vddl}
T {keeper} 1197.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 270 0 1 {name=l_M11_D lab=care_master}
C {lab_pin.sym} 1580 300 0 0 {name=l_M11_G lab=care_master_b}
C {lab_pin.sym} 1620 330 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l_M11_B lab=vss}
T {weak keeper, pass gate overrides} 1577.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 300 0 0 {name=M12
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 270 0 1 {name=l_M12_S lab=vddl}
C {lab_pin.sym} 1960 300 0 0 {name=l_M12_G lab=care_master_b}
C {lab_pin.sym} 2000 330 0 1 {name=l_M12_D lab=care_master}
C {lab_pin.sym} 2000 300 0 1 {name=l_M12_B lab=vddl}
T {weak keeper, pass gate overrides} 1957.5 340.5 0 0 0.25 0.25 {}
T {sl = key & care, slb = !key & care} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 510 0 0 {name=M13
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 480 0 1 {name=l_M13_D lab=sl_nand}
C {lab_pin.sym} 60 510 0 0 {name=l_M13_G lab=key_master}
C {lab_pin.sym} 100 540 0 1 {name=l_M13_S lab=sl_stack}
C {lab_pin.sym} 100 510 0 1 {name=l_M13_B lab=vss}
T {series pair into 3.6 um of driver gate} 57.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 510 0 0 {name=M14
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 480 480 0 1 {name=l_M14_D lab=sl_stack}
C {lab_pin.sym} 440 510 0 0 {name=l_M14_G lab=care_master}
C {lab_pin.sym} 480 540 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 480 510 0 1 {name=l_M14_B lab=vss}
T {series pair into 3.6 um of driver gate} 437.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 510 0 0 {name=M15
w=0.45u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 860 480 0 1 {name=l_M15_S lab=vddl}
C {lab_pin.sym} 820 510 0 0 {name=l_M15_G lab=key_master}
C {lab_pin.sym} 860 540 0 1 {name=l_M15_D lab=sl_nand}
C {lab_pin.sym} 860 510 0 1 {name=l_M15_B lab=vddl}
T {3.6 um of driver gate} 817.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 510 0 0 {name=M16
w=0.45u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 480 0 1 {name=l_M16_S lab=vddl}
C {lab_pin.sym} 1200 510 0 0 {name=l_M16_G lab=care_master}
C {lab_pin.sym} 1240 540 0 1 {name=l_M16_D lab=sl_nand}
C {lab_pin.sym} 1240 510 0 1 {name=l_M16_B lab=vddl}
T {3.6 um of driver gate} 1197.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 510 0 0 {name=M17
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 480 0 1 {name=l_M17_D lab=slb_nand}
C {lab_pin.sym} 1580 510 0 0 {name=l_M17_G lab=key_master_b}
C {lab_pin.sym} 1620 540 0 1 {name=l_M17_S lab=slb_stack}
C {lab_pin.sym} 1620 510 0 1 {name=l_M17_B lab=vss}
T {series pair into 3.6 um of driver gate} 1577.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 510 0 0 {name=M18
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2000 480 0 1 {name=l_M18_D lab=slb_stack}
C {lab_pin.sym} 1960 510 0 0 {name=l_M18_G lab=care_master}
C {lab_pin.sym} 2000 540 0 1 {name=l_M18_S lab=vss}
C {lab_pin.sym} 2000 510 0 1 {name=l_M18_B lab=vss}
T {series pair into 3.6 um of driver gate} 1957.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 510 0 0 {name=M19
w=0.45u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2380 480 0 1 {name=l_M19_S lab=vddl}
C {lab_pin.sym} 2340 510 0 0 {name=l_M19_G lab=key_master_b}
C {lab_pin.sym} 2380 540 0 1 {name=l_M19_D lab=slb_nand}
C {lab_pin.sym} 2380 510 0 1 {name=l_M19_B lab=vddl}
T {3.6 um of driver gate} 2337.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 510 0 0 {name=M20
w=0.45u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2760 480 0 1 {name=l_M20_S lab=vddl}
C {lab_pin.sym} 2720 510 0 0 {name=l_M20_G lab=care_master}
C {lab_pin.sym} 2760 540 0 1 {name=l_M20_D lab=slb_nand}
C {lab_pin.sym} 2760 510 0 1 {name=l_M20_B lab=vddl}
T {3.6 um of driver gate} 2717.5 550.5 0 0 0.25 0.25 {}
T {line drivers, 17 rows and 30 um of wire, about 35 fF} 0 550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 720 0 0 {name=M21
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 690 0 1 {name=l_M21_D lab=sl}
C {lab_pin.sym} 60 720 0 0 {name=l_M21_G lab=sl_nand}
C {lab_pin.sym} 100 750 0 1 {name=l_M21_S lab=vss}
C {lab_pin.sym} 100 720 0 1 {name=l_M21_B lab=vss}
T {line settles well before eval at slow_cold} 57.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 720 0 0 {name=M22
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 690 0 1 {name=l_M22_S lab=vdd}
C {lab_pin.sym} 440 720 0 0 {name=l_M22_G lab=sl_nand}
C {lab_pin.sym} 480 750 0 1 {name=l_M22_D lab=sl}
C {lab_pin.sym} 480 720 0 1 {name=l_M22_B lab=vdd}
T {twice the nmos} 437.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=M23
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 690 0 1 {name=l_M23_D lab=slb}
C {lab_pin.sym} 820 720 0 0 {name=l_M23_G lab=slb_nand}
C {lab_pin.sym} 860 750 0 1 {name=l_M23_S lab=vss}
C {lab_pin.sym} 860 720 0 1 {name=l_M23_B lab=vss}
T {line settles well before eval at slow_cold} 817.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 720 0 0 {name=M24
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 690 0 1 {name=l_M24_S lab=vdd}
C {lab_pin.sym} 1200 720 0 0 {name=l_M24_G lab=slb_nand}
C {lab_pin.sym} 1240 750 0 1 {name=l_M24_D lab=slb}
C {lab_pin.sym} 1240 720 0 1 {name=l_M24_B lab=vdd}
T {twice the nmos} 1197.5 760.5 0 0 0.25 0.25 {}
