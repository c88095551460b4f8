v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 0 {name=p1 lab=key}
C {iopin.sym} -120 30 0 0 {name=p2 lab=care}
C {ipin.sym} -120 60 0 0 {name=p3 lab=men}
C {ipin.sym} -120 90 0 0 {name=p4 lab=menb}
C {ipin.sym} -120 120 0 0 {name=p5 lab=lp}
C {ipin.sym} -120 150 0 0 {name=p6 lab=lpb}
C {iopin.sym} -120 180 0 0 {name=p7 lab=sl}
C {iopin.sym} -120 210 0 0 {name=p8 lab=slb}
C {iopin.sym} -120 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -120 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 50 0 0 {name=M1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 20 0 1 {name=l_M1_D lab=key}
C {lab_pin.sym} 50 50 0 0 {name=l_M1_G lab=men}
C {lab_pin.sym} 90 80 0 1 {name=l_M1_S lab=key_master}
C {lab_pin.sym} 90 50 0 1 {name=l_M1_B lab=vss}
T {key master minimum pass, clock load} 47.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 50 0 0 {name=M2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 470 80 0 1 {name=l_M2_D lab=key}
C {lab_pin.sym} 430 50 0 0 {name=l_M2_G lab=menb}
C {lab_pin.sym} 470 20 0 1 {name=l_M2_S lab=key_master}
C {lab_pin.sym} 470 50 0 1 {name=l_M2_B lab=vdd}
T {minimum pass, clock load} 427.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 50 0 0 {name=M3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 20 0 1 {name=l_M3_D lab=key_master_b}
C {lab_pin.sym} 820 50 0 0 {name=l_M3_G lab=key_master}
C {lab_pin.sym} 860 80 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 860 50 0 1 {name=l_M3_B lab=vss}
T {keeper and one nand} 817.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 50 0 0 {name=M4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1280 80 0 1 {name=l_M4_D lab=key_master_b}
C {lab_pin.sym} 1240 50 0 0 {name=l_M4_G lab=key_master}
C {lab_pin.sym} 1280 20 0 1 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 1280 50 0 1 {name=l_M4_B lab=vdd}
T {keeper and one nand} 1237.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 50 0 0 {name=M5
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1660 20 0 1 {name=l_M5_D lab=key_master}
C {lab_pin.sym} 1620 50 0 0 {name=l_M5_G lab=key_master_b}
C {lab_pin.sym} 1660 80 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 1660 50 0 1 {name=l_M5_B lab=vss}
T {weak keeper, pass gate overrides} 1617.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 50 0 0 {name=M6
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2100 80 0 1 {name=l_M6_D lab=key_master}
C {lab_pin.sym} 2060 50 0 0 {name=l_M6_G lab=key_master_b}
C {lab_pin.sym} 2100 20 0 1 {name=l_M6_S lab=vdd}
C {lab_pin.sym} 2100 50 0 1 {name=l_M6_B lab=vdd}
T {weak keeper, pass gate overrides} 2057.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 50 0 0 {name=M7
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2380 20 0 1 {name=l_M7_D lab=care}
C {lab_pin.sym} 2340 50 0 0 {name=l_M7_G lab=men}
C {lab_pin.sym} 2380 80 0 1 {name=l_M7_S lab=care_master}
C {lab_pin.sym} 2380 50 0 1 {name=l_M7_B lab=vss}
T {care master minimum pass, clock load} 2337.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 50 0 0 {name=M8
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2760 80 0 1 {name=l_M8_D lab=care}
C {lab_pin.sym} 2720 50 0 0 {name=l_M8_G lab=menb}
C {lab_pin.sym} 2760 20 0 1 {name=l_M8_S lab=care_master}
C {lab_pin.sym} 2760 50 0 1 {name=l_M8_B lab=vdd}
T {minimum pass, clock load} 2717.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 210 0 0 {name=M9
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 160 180 0 1 {name=l_M9_D lab=care_master_b}
C {lab_pin.sym} 120 210 0 0 {name=l_M9_G lab=care_master}
C {lab_pin.sym} 160 240 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 160 210 0 1 {name=l_M9_B lab=vss}
T {keeper only} 117.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 210 0 0 {name=M10
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 540 240 0 1 {name=l_M10_D lab=care_master_b}
C {lab_pin.sym} 500 210 0 0 {name=l_M10_G lab=care_master}
C {lab_pin.sym} 540 180 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 540 210 0 1 {name=l_M10_B lab=vdd}
T {keeper only} 497.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 210 0 0 {name=M11
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 890 180 0 1 {name=l_M11_D lab=care_master}
C {lab_pin.sym} 850 210 0 0 {name=l_M11_G lab=care_master_b}
C {lab_pin.sym} 890 240 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 890 210 0 1 {name=l_M11_B lab=vss}
T {weak keeper, pass gate overrides} 847.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 210 0 0 {name=M12
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1300 240 0 1 {name=l_M12_D lab=care_master}
C {lab_pin.sym} 1260 210 0 0 {name=l_M12_G lab=care_master_b}
C {lab_pin.sym} 1300 180 0 1 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 1300 210 0 1 {name=l_M12_B lab=vdd}
T {weak keeper, pass gate overrides} 1257.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 210 0 0 {name=M13
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1640 180 0 1 {name=l_M13_D lab=sl_nand}
C {lab_pin.sym} 1600 210 0 0 {name=l_M13_G lab=key_master}
C {lab_pin.sym} 1640 240 0 1 {name=l_M13_S lab=sl_stack}
C {lab_pin.sym} 1640 210 0 1 {name=l_M13_B lab=vss}
T {sl = key & care series pair, off the lp path} 1597.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 210 0 0 {name=M14
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2090 180 0 1 {name=l_M14_D lab=sl_stack}
C {lab_pin.sym} 2050 210 0 0 {name=l_M14_G lab=care_master}
C {lab_pin.sym} 2090 240 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 2090 210 0 1 {name=l_M14_B lab=vss}
T {series pair, off the lp path} 2047.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 210 0 0 {name=M15
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2440 240 0 1 {name=l_M15_D lab=sl_nand}
C {lab_pin.sym} 2400 210 0 0 {name=l_M15_G lab=key_master}
C {lab_pin.sym} 2440 180 0 1 {name=l_M15_S lab=vdd}
C {lab_pin.sym} 2440 210 0 1 {name=l_M15_B lab=vdd}
T {off the lp path} 2397.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 210 0 0 {name=M16
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2820 240 0 1 {name=l_M16_D lab=sl_nand}
C {lab_pin.sym} 2780 210 0 0 {name=l_M16_G lab=care_master}
C {lab_pin.sym} 2820 180 0 1 {name=l_M16_S lab=vdd}
C {lab_pin.sym} 2820 210 0 1 {name=l_M16_B lab=vdd}
T {off the lp path} 2777.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 370 0 0 {name=M17
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 130 340 0 1 {name=l_M17_D lab=sl_next}
C {lab_pin.sym} 90 370 0 0 {name=l_M17_G lab=sl_nand}
C {lab_pin.sym} 130 400 0 1 {name=l_M17_S lab=vss}
C {lab_pin.sym} 130 370 0 1 {name=l_M17_B lab=vss}
T {sources the slave pass gate} 87.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 370 0 0 {name=M18
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 500 400 0 1 {name=l_M18_D lab=sl_next}
C {lab_pin.sym} 460 370 0 0 {name=l_M18_G lab=sl_nand}
C {lab_pin.sym} 500 340 0 1 {name=l_M18_S lab=vdd}
C {lab_pin.sym} 500 370 0 1 {name=l_M18_B lab=vdd}
T {sources the slave pass gate} 457.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 370 0 0 {name=M19
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 790 340 0 1 {name=l_M19_D lab=sl_next}
C {lab_pin.sym} 750 370 0 0 {name=l_M19_G lab=lp}
C {lab_pin.sym} 790 400 0 1 {name=l_M19_S lab=sl_slave}
C {lab_pin.sym} 790 370 0 1 {name=l_M19_B lab=vss}
T {sl slave pass gate, clock load} 747.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 370 0 0 {name=M20
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1210 400 0 1 {name=l_M20_D lab=sl_next}
C {lab_pin.sym} 1170 370 0 0 {name=l_M20_G lab=lpb}
C {lab_pin.sym} 1210 340 0 1 {name=l_M20_S lab=sl_slave}
C {lab_pin.sym} 1210 370 0 1 {name=l_M20_B lab=vdd}
T {pass gate, clock load} 1167.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 370 0 0 {name=M21
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1630 340 0 1 {name=l_M21_D lab=sl_slave_b}
C {lab_pin.sym} 1590 370 0 0 {name=l_M21_G lab=sl_slave}
C {lab_pin.sym} 1630 400 0 1 {name=l_M21_S lab=vss}
C {lab_pin.sym} 1630 370 0 1 {name=l_M21_B lab=vss}
T {fanout about 4 into the last stage} 1587.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 370 0 0 {name=M22
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2070 400 0 1 {name=l_M22_D lab=sl_slave_b}
C {lab_pin.sym} 2030 370 0 0 {name=l_M22_G lab=sl_slave}
C {lab_pin.sym} 2070 340 0 1 {name=l_M22_S lab=vdd}
C {lab_pin.sym} 2070 370 0 1 {name=l_M22_B lab=vdd}
T {fanout about 4 into the last stage} 2027.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 370 0 0 {name=M23
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2440 340 0 1 {name=l_M23_D lab=sl_slave}
C {lab_pin.sym} 2400 370 0 0 {name=l_M23_G lab=sl_slave_b}
C {lab_pin.sym} 2440 400 0 1 {name=l_M23_S lab=sl_hold_n}
C {lab_pin.sym} 2440 370 0 1 {name=l_M23_B lab=vss}
T {clocked keeper, off while lp is high} 2397.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 370 0 0 {name=M24
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2750 340 0 1 {name=l_M24_D lab=sl_hold_n}
C {lab_pin.sym} 2710 370 0 0 {name=l_M24_G lab=lpb}
C {lab_pin.sym} 2750 400 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 2750 370 0 1 {name=l_M24_B lab=vss}
T {minimum clock load} 2707.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 530 0 0 {name=M25
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 150 560 0 1 {name=l_M25_D lab=sl_slave}
C {lab_pin.sym} 110 530 0 0 {name=l_M25_G lab=sl_slave_b}
C {lab_pin.sym} 150 500 0 1 {name=l_M25_S lab=sl_hold_p}
C {lab_pin.sym} 150 530 0 1 {name=l_M25_B lab=vdd}
T {clocked keeper, off while lp is high} 107.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 530 0 0 {name=M26
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 460 560 0 1 {name=l_M26_D lab=sl_hold_p}
C {lab_pin.sym} 420 530 0 0 {name=l_M26_G lab=lp}
C {lab_pin.sym} 460 500 0 1 {name=l_M26_S lab=vdd}
C {lab_pin.sym} 460 530 0 1 {name=l_M26_B lab=vdd}
T {minimum clock load} 417.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 530 0 0 {name=M27
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 500 0 1 {name=l_M27_D lab=sl}
C {lab_pin.sym} 820 530 0 0 {name=l_M27_G lab=sl_slave_b}
C {lab_pin.sym} 860 560 0 1 {name=l_M27_S lab=vss}
C {lab_pin.sym} 860 530 0 1 {name=l_M27_B lab=vss}
T {sl driver search line of 17 gates and wire} 817.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 530 0 0 {name=M28
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1280 560 0 1 {name=l_M28_D lab=sl}
C {lab_pin.sym} 1240 530 0 0 {name=l_M28_G lab=sl_slave_b}
C {lab_pin.sym} 1280 500 0 1 {name=l_M28_S lab=vdd}
C {lab_pin.sym} 1280 530 0 1 {name=l_M28_B lab=vdd}
T {search line of 17 gates and wire} 1237.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 530 0 0 {name=M29
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1660 500 0 1 {name=l_M29_D lab=slb_nand}
C {lab_pin.sym} 1620 530 0 0 {name=l_M29_G lab=key_master_b}
C {lab_pin.sym} 1660 560 0 1 {name=l_M29_S lab=slb_stack}
C {lab_pin.sym} 1660 530 0 1 {name=l_M29_B lab=vss}
T {slb = !key & care series pair, off the lp path} 1617.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 530 0 0 {name=M30
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2090 500 0 1 {name=l_M30_D lab=slb_stack}
C {lab_pin.sym} 2050 530 0 0 {name=l_M30_G lab=care_master}
C {lab_pin.sym} 2090 560 0 1 {name=l_M30_S lab=vss}
C {lab_pin.sym} 2090 530 0 1 {name=l_M30_B lab=vss}
T {series pair, off the lp path} 2047.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 530 0 0 {name=M31
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2460 560 0 1 {name=l_M31_D lab=slb_nand}
C {lab_pin.sym} 2420 530 0 0 {name=l_M31_G lab=key_master_b}
C {lab_pin.sym} 2460 500 0 1 {name=l_M31_S lab=vdd}
C {lab_pin.sym} 2460 530 0 1 {name=l_M31_B lab=vdd}
T {off the lp path} 2417.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 530 0 0 {name=M32
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2820 560 0 1 {name=l_M32_D lab=slb_nand}
C {lab_pin.sym} 2780 530 0 0 {name=l_M32_G lab=care_master}
C {lab_pin.sym} 2820 500 0 1 {name=l_M32_S lab=vdd}
C {lab_pin.sym} 2820 530 0 1 {name=l_M32_B lab=vdd}
T {off the lp path} 2777.5 570.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 690 0 0 {name=M33
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 140 660 0 1 {name=l_M33_D lab=slb_next}
C {lab_pin.sym} 100 690 0 0 {name=l_M33_G lab=slb_nand}
C {lab_pin.sym} 140 720 0 1 {name=l_M33_S lab=vss}
C {lab_pin.sym} 140 690 0 1 {name=l_M33_B lab=vss}
T {sources the slave pass gate} 97.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 690 0 0 {name=M34
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 510 720 0 1 {name=l_M34_D lab=slb_next}
C {lab_pin.sym} 470 690 0 0 {name=l_M34_G lab=slb_nand}
C {lab_pin.sym} 510 660 0 1 {name=l_M34_S lab=vdd}
C {lab_pin.sym} 510 690 0 1 {name=l_M34_B lab=vdd}
T {sources the slave pass gate} 467.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 690 0 0 {name=M35
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 790 660 0 1 {name=l_M35_D lab=slb_next}
C {lab_pin.sym} 750 690 0 0 {name=l_M35_G lab=lp}
C {lab_pin.sym} 790 720 0 1 {name=l_M35_S lab=slb_slave}
C {lab_pin.sym} 790 690 0 1 {name=l_M35_B lab=vss}
T {slb slave pass gate, clock load} 747.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 690 0 0 {name=M36
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1210 720 0 1 {name=l_M36_D lab=slb_next}
C {lab_pin.sym} 1170 690 0 0 {name=l_M36_G lab=lpb}
C {lab_pin.sym} 1210 660 0 1 {name=l_M36_S lab=slb_slave}
C {lab_pin.sym} 1210 690 0 1 {name=l_M36_B lab=vdd}
T {pass gate, clock load} 1167.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 690 0 0 {name=M37
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1640 660 0 1 {name=l_M37_D lab=slb_slave_b}
C {lab_pin.sym} 1600 690 0 0 {name=l_M37_G lab=slb_slave}
C {lab_pin.sym} 1640 720 0 1 {name=l_M37_S lab=vss}
C {lab_pin.sym} 1640 690 0 1 {name=l_M37_B lab=vss}
T {fanout about 4 into the last stage} 1597.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 690 0 0 {name=M38
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2080 720 0 1 {name=l_M38_D lab=slb_slave_b}
C {lab_pin.sym} 2040 690 0 0 {name=l_M38_G lab=slb_slave}
C {lab_pin.sym} 2080 660 0 1 {name=l_M38_S lab=vdd}
C {lab_pin.sym} 2080 690 0 1 {name=l_M38_B lab=vdd}
T {fanout about 4 into the last stage} 2037.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 690 0 0 {name=M39
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2450 660 0 1 {name=l_M39_D lab=slb_slave}
C {lab_pin.sym} 2410 690 0 0 {name=l_M39_G lab=slb_slave_b}
C {lab_pin.sym} 2450 720 0 1 {name=l_M39_S lab=slb_hold_n}
C {lab_pin.sym} 2450 690 0 1 {name=l_M39_B lab=vss}
T {clocked keeper, off while lp is high} 2407.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 690 0 0 {name=M40
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2750 660 0 1 {name=l_M40_D lab=slb_hold_n}
C {lab_pin.sym} 2710 690 0 0 {name=l_M40_G lab=lpb}
C {lab_pin.sym} 2750 720 0 1 {name=l_M40_S lab=vss}
C {lab_pin.sym} 2750 690 0 1 {name=l_M40_B lab=vss}
T {minimum clock load} 2707.5 730.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 850 0 0 {name=M41
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 160 880 0 1 {name=l_M41_D lab=slb_slave}
C {lab_pin.sym} 120 850 0 0 {name=l_M41_G lab=slb_slave_b}
C {lab_pin.sym} 160 820 0 1 {name=l_M41_S lab=slb_hold_p}
C {lab_pin.sym} 160 850 0 1 {name=l_M41_B lab=vdd}
T {clocked keeper, off while lp is high} 117.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 850 0 0 {name=M42
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 460 880 0 1 {name=l_M42_D lab=slb_hold_p}
C {lab_pin.sym} 420 850 0 0 {name=l_M42_G lab=lp}
C {lab_pin.sym} 460 820 0 1 {name=l_M42_S lab=vdd}
C {lab_pin.sym} 460 850 0 1 {name=l_M42_B lab=vdd}
T {minimum clock load} 417.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 850 0 0 {name=M43
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 870 820 0 1 {name=l_M43_D lab=slb}
C {lab_pin.sym} 830 850 0 0 {name=l_M43_G lab=slb_slave_b}
C {lab_pin.sym} 870 880 0 1 {name=l_M43_S lab=vss}
C {lab_pin.sym} 870 850 0 1 {name=l_M43_B lab=vss}
T {slb driver search line of 17 gates and wire} 827.5 890.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 850 0 0 {name=M44
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1290 880 0 1 {name=l_M44_D lab=slb}
C {lab_pin.sym} 1250 850 0 0 {name=l_M44_G lab=slb_slave_b}
C {lab_pin.sym} 1290 820 0 1 {name=l_M44_S lab=vdd}
C {lab_pin.sym} 1290 850 0 1 {name=l_M44_B lab=vdd}
T {search line of 17 gates and wire} 1247.5 890.5 0 0 0.25 0.25 {}
