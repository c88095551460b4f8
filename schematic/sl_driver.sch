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
C {sg13g2_pr/sg13_lv_nmos.sym} 70 100 0 0 {name=M1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 70 0 1 {name=l_M1_D lab=key}
C {lab_pin.sym} 50 100 0 0 {name=l_M1_G lab=men}
C {lab_pin.sym} 90 130 0 1 {name=l_M1_S lab=key_master}
C {lab_pin.sym} 90 100 0 1 {name=l_M1_B lab=vss}
T {minimum pass, clock load} 47.5 140.5 0 0 0.25 0.25 {}
T {key master} 47.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=M2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 470 130 0 1 {name=l_M2_D lab=key}
C {lab_pin.sym} 430 100 0 0 {name=l_M2_G lab=menb}
C {lab_pin.sym} 470 70 0 1 {name=l_M2_S lab=key_master}
C {lab_pin.sym} 470 100 0 1 {name=l_M2_B lab=vdd}
T {minimum pass, clock load} 427.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 70 0 1 {name=l_M3_D lab=key_master_b}
C {lab_pin.sym} 820 100 0 0 {name=l_M3_G lab=key_master}
C {lab_pin.sym} 860 130 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=l_M3_B lab=vss}
T {keeper and one nand} 817.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 100 0 0 {name=M4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1230 130 0 1 {name=l_M4_D lab=key_master_b}
C {lab_pin.sym} 1190 100 0 0 {name=l_M4_G lab=key_master}
C {lab_pin.sym} 1230 70 0 1 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 1230 100 0 1 {name=l_M4_B lab=vdd}
T {keeper and one nand} 1187.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 100 0 0 {name=M5
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1610 70 0 1 {name=l_M5_D lab=key_master}
C {lab_pin.sym} 1570 100 0 0 {name=l_M5_G lab=key_master_b}
C {lab_pin.sym} 1610 130 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 1610 100 0 1 {name=l_M5_B lab=vss}
T {weak keeper, pass gate overrides} 1567.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 100 0 0 {name=M6
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1980 130 0 1 {name=l_M6_D lab=key_master}
C {lab_pin.sym} 1940 100 0 0 {name=l_M6_G lab=key_master_b}
C {lab_pin.sym} 1980 70 0 1 {name=l_M6_S lab=vdd}
C {lab_pin.sym} 1980 100 0 1 {name=l_M6_B lab=vdd}
T {weak keeper, pass gate overrides} 1937.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 100 0 0 {name=M7
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2260 70 0 1 {name=l_M7_D lab=care}
C {lab_pin.sym} 2220 100 0 0 {name=l_M7_G lab=men}
C {lab_pin.sym} 2260 130 0 1 {name=l_M7_S lab=care_master}
C {lab_pin.sym} 2260 100 0 1 {name=l_M7_B lab=vss}
T {minimum pass, clock load} 2217.5 140.5 0 0 0.25 0.25 {}
T {care master} 2217.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 100 0 0 {name=M8
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2640 130 0 1 {name=l_M8_D lab=care}
C {lab_pin.sym} 2600 100 0 0 {name=l_M8_G lab=menb}
C {lab_pin.sym} 2640 70 0 1 {name=l_M8_S lab=care_master}
C {lab_pin.sym} 2640 100 0 1 {name=l_M8_B lab=vdd}
T {minimum pass, clock load} 2597.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 310 0 0 {name=M9
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 160 280 0 1 {name=l_M9_D lab=care_master_b}
C {lab_pin.sym} 120 310 0 0 {name=l_M9_G lab=care_master}
C {lab_pin.sym} 160 340 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 160 310 0 1 {name=l_M9_B lab=vss}
T {keeper only} 117.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 310 0 0 {name=M10
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 540 340 0 1 {name=l_M10_D lab=care_master_b}
C {lab_pin.sym} 500 310 0 0 {name=l_M10_G lab=care_master}
C {lab_pin.sym} 540 280 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 540 310 0 1 {name=l_M10_B lab=vdd}
T {keeper only} 497.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 310 0 0 {name=M11
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 890 280 0 1 {name=l_M11_D lab=care_master}
C {lab_pin.sym} 850 310 0 0 {name=l_M11_G lab=care_master_b}
C {lab_pin.sym} 890 340 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 890 310 0 1 {name=l_M11_B lab=vss}
T {weak keeper, pass gate overrides} 847.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 310 0 0 {name=M12
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1260 340 0 1 {name=l_M12_D lab=care_master}
C {lab_pin.sym} 1220 310 0 0 {name=l_M12_G lab=care_master_b}
C {lab_pin.sym} 1260 280 0 1 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 1260 310 0 1 {name=l_M12_B lab=vdd}
T {weak keeper, pass gate overrides} 1217.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 310 0 0 {name=M13
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1600 280 0 1 {name=l_M13_D lab=sl_nand}
C {lab_pin.sym} 1560 310 0 0 {name=l_M13_G lab=key_master}
C {lab_pin.sym} 1600 340 0 1 {name=l_M13_S lab=sl_stack}
C {lab_pin.sym} 1600 310 0 1 {name=l_M13_B lab=vss}
T {series pair, off the lp path} 1557.5 350.5 0 0 0.25 0.25 {}
T {sl = key & care} 1557.5 227.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 310 0 0 {name=M14
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1970 280 0 1 {name=l_M14_D lab=sl_stack}
C {lab_pin.sym} 1930 310 0 0 {name=l_M14_G lab=care_master}
C {lab_pin.sym} 1970 340 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 1970 310 0 1 {name=l_M14_B lab=vss}
T {series pair, off the lp path} 1927.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 310 0 0 {name=M15
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2320 340 0 1 {name=l_M15_D lab=sl_nand}
C {lab_pin.sym} 2280 310 0 0 {name=l_M15_G lab=key_master}
C {lab_pin.sym} 2320 280 0 1 {name=l_M15_S lab=vdd}
C {lab_pin.sym} 2320 310 0 1 {name=l_M15_B lab=vdd}
T {off the lp path} 2277.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 310 0 0 {name=M16
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2700 340 0 1 {name=l_M16_D lab=sl_nand}
C {lab_pin.sym} 2660 310 0 0 {name=l_M16_G lab=care_master}
C {lab_pin.sym} 2700 280 0 1 {name=l_M16_S lab=vdd}
C {lab_pin.sym} 2700 310 0 1 {name=l_M16_B lab=vdd}
T {off the lp path} 2657.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 520 0 0 {name=M17
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 130 490 0 1 {name=l_M17_D lab=sl_next}
C {lab_pin.sym} 90 520 0 0 {name=l_M17_G lab=sl_nand}
C {lab_pin.sym} 130 550 0 1 {name=l_M17_S lab=vss}
C {lab_pin.sym} 130 520 0 1 {name=l_M17_B lab=vss}
T {sources the slave pass gate} 87.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 520 0 0 {name=M18
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 500 550 0 1 {name=l_M18_D lab=sl_next}
C {lab_pin.sym} 460 520 0 0 {name=l_M18_G lab=sl_nand}
C {lab_pin.sym} 500 490 0 1 {name=l_M18_S lab=vdd}
C {lab_pin.sym} 500 520 0 1 {name=l_M18_B lab=vdd}
T {sources the slave pass gate} 457.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 520 0 0 {name=M19
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 790 490 0 1 {name=l_M19_D lab=sl_next}
C {lab_pin.sym} 750 520 0 0 {name=l_M19_G lab=lp}
C {lab_pin.sym} 790 550 0 1 {name=l_M19_S lab=sl_slave}
C {lab_pin.sym} 790 520 0 1 {name=l_M19_B lab=vss}
T {pass gate, clock load} 747.5 560.5 0 0 0.25 0.25 {}
T {sl slave} 747.5 437.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 520 0 0 {name=M20
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1170 550 0 1 {name=l_M20_D lab=sl_next}
C {lab_pin.sym} 1130 520 0 0 {name=l_M20_G lab=lpb}
C {lab_pin.sym} 1170 490 0 1 {name=l_M20_S lab=sl_slave}
C {lab_pin.sym} 1170 520 0 1 {name=l_M20_B lab=vdd}
T {pass gate, clock load} 1127.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=M21
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1580 490 0 1 {name=l_M21_D lab=sl_slave_b}
C {lab_pin.sym} 1540 520 0 0 {name=l_M21_G lab=sl_slave}
C {lab_pin.sym} 1580 550 0 1 {name=l_M21_S lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l_M21_B lab=vss}
T {fanout about 4 into the last stage} 1537.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 520 0 0 {name=M22
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1950 550 0 1 {name=l_M22_D lab=sl_slave_b}
C {lab_pin.sym} 1910 520 0 0 {name=l_M22_G lab=sl_slave}
C {lab_pin.sym} 1950 490 0 1 {name=l_M22_S lab=vdd}
C {lab_pin.sym} 1950 520 0 1 {name=l_M22_B lab=vdd}
T {fanout about 4 into the last stage} 1907.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=M23
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2320 490 0 1 {name=l_M23_D lab=sl_slave}
C {lab_pin.sym} 2280 520 0 0 {name=l_M23_G lab=sl_slave_b}
C {lab_pin.sym} 2320 550 0 1 {name=l_M23_S lab=sl_hold_n}
C {lab_pin.sym} 2320 520 0 1 {name=l_M23_B lab=vss}
T {clocked keeper, off while lp is high} 2277.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 520 0 0 {name=M24
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2630 490 0 1 {name=l_M24_D lab=sl_hold_n}
C {lab_pin.sym} 2590 520 0 0 {name=l_M24_G lab=lpb}
C {lab_pin.sym} 2630 550 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 2630 520 0 1 {name=l_M24_B lab=vss}
T {minimum clock load} 2587.5 560.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 730 0 0 {name=M25
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 150 760 0 1 {name=l_M25_D lab=sl_slave}
C {lab_pin.sym} 110 730 0 0 {name=l_M25_G lab=sl_slave_b}
C {lab_pin.sym} 150 700 0 1 {name=l_M25_S lab=sl_hold_p}
C {lab_pin.sym} 150 730 0 1 {name=l_M25_B lab=vdd}
T {clocked keeper, off while lp is high} 107.5 770.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 730 0 0 {name=M26
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 460 760 0 1 {name=l_M26_D lab=sl_hold_p}
C {lab_pin.sym} 420 730 0 0 {name=l_M26_G lab=lp}
C {lab_pin.sym} 460 700 0 1 {name=l_M26_S lab=vdd}
C {lab_pin.sym} 460 730 0 1 {name=l_M26_B lab=vdd}
T {minimum clock load} 417.5 770.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 730 0 0 {name=M27
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 700 0 1 {name=l_M27_D lab=sl}
C {lab_pin.sym} 820 730 0 0 {name=l_M27_G lab=sl_slave_b}
C {lab_pin.sym} 860 760 0 1 {name=l_M27_S lab=vss}
C {lab_pin.sym} 860 730 0 1 {name=l_M27_B lab=vss}
T {search line of 17 gates and wire} 817.5 770.5 0 0 0.25 0.25 {}
T {sl driver} 817.5 647.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 730 0 0 {name=M28
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1230 760 0 1 {name=l_M28_D lab=sl}
C {lab_pin.sym} 1190 730 0 0 {name=l_M28_G lab=sl_slave_b}
C {lab_pin.sym} 1230 700 0 1 {name=l_M28_S lab=vdd}
C {lab_pin.sym} 1230 730 0 1 {name=l_M28_B lab=vdd}
T {search line of 17 gates and wire} 1187.5 770.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 730 0 0 {name=M29
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1610 700 0 1 {name=l_M29_D lab=slb_nand}
C {lab_pin.sym} 1570 730 0 0 {name=l_M29_G lab=key_master_b}
C {lab_pin.sym} 1610 760 0 1 {name=l_M29_S lab=slb_stack}
C {lab_pin.sym} 1610 730 0 1 {name=l_M29_B lab=vss}
T {series pair, off the lp path} 1567.5 770.5 0 0 0.25 0.25 {}
T {slb = !key & care} 1567.5 647.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 730 0 0 {name=M30
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1970 700 0 1 {name=l_M30_D lab=slb_stack}
C {lab_pin.sym} 1930 730 0 0 {name=l_M30_G lab=care_master}
C {lab_pin.sym} 1970 760 0 1 {name=l_M30_S lab=vss}
C {lab_pin.sym} 1970 730 0 1 {name=l_M30_B lab=vss}
T {series pair, off the lp path} 1927.5 770.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 730 0 0 {name=M31
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2340 760 0 1 {name=l_M31_D lab=slb_nand}
C {lab_pin.sym} 2300 730 0 0 {name=l_M31_G lab=key_master_b}
C {lab_pin.sym} 2340 700 0 1 {name=l_M31_S lab=vdd}
C {lab_pin.sym} 2340 730 0 1 {name=l_M31_B lab=vdd}
T {off the lp path} 2297.5 770.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 730 0 0 {name=M32
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2700 760 0 1 {name=l_M32_D lab=slb_nand}
C {lab_pin.sym} 2660 730 0 0 {name=l_M32_G lab=care_master}
C {lab_pin.sym} 2700 700 0 1 {name=l_M32_S lab=vdd}
C {lab_pin.sym} 2700 730 0 1 {name=l_M32_B lab=vdd}
T {off the lp path} 2657.5 770.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 940 0 0 {name=M33
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 140 910 0 1 {name=l_M33_D lab=slb_next}
C {lab_pin.sym} 100 940 0 0 {name=l_M33_G lab=slb_nand}
C {lab_pin.sym} 140 970 0 1 {name=l_M33_S lab=vss}
C {lab_pin.sym} 140 940 0 1 {name=l_M33_B lab=vss}
T {sources the slave pass gate} 97.5 980.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 940 0 0 {name=M34
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 510 970 0 1 {name=l_M34_D lab=slb_next}
C {lab_pin.sym} 470 940 0 0 {name=l_M34_G lab=slb_nand}
C {lab_pin.sym} 510 910 0 1 {name=l_M34_S lab=vdd}
C {lab_pin.sym} 510 940 0 1 {name=l_M34_B lab=vdd}
T {sources the slave pass gate} 467.5 980.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 940 0 0 {name=M35
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 790 910 0 1 {name=l_M35_D lab=slb_next}
C {lab_pin.sym} 750 940 0 0 {name=l_M35_G lab=lp}
C {lab_pin.sym} 790 970 0 1 {name=l_M35_S lab=slb_slave}
C {lab_pin.sym} 790 940 0 1 {name=l_M35_B lab=vss}
T {pass gate, clock load} 747.5 980.5 0 0 0.25 0.25 {}
T {slb slave} 747.5 857.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 940 0 0 {name=M36
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1170 970 0 1 {name=l_M36_D lab=slb_next}
C {lab_pin.sym} 1130 940 0 0 {name=l_M36_G lab=lpb}
C {lab_pin.sym} 1170 910 0 1 {name=l_M36_S lab=slb_slave}
C {lab_pin.sym} 1170 940 0 1 {name=l_M36_B lab=vdd}
T {pass gate, clock load} 1127.5 980.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 940 0 0 {name=M37
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1590 910 0 1 {name=l_M37_D lab=slb_slave_b}
C {lab_pin.sym} 1550 940 0 0 {name=l_M37_G lab=slb_slave}
C {lab_pin.sym} 1590 970 0 1 {name=l_M37_S lab=vss}
C {lab_pin.sym} 1590 940 0 1 {name=l_M37_B lab=vss}
T {fanout about 4 into the last stage} 1547.5 980.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 940 0 0 {name=M38
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1960 970 0 1 {name=l_M38_D lab=slb_slave_b}
C {lab_pin.sym} 1920 940 0 0 {name=l_M38_G lab=slb_slave}
C {lab_pin.sym} 1960 910 0 1 {name=l_M38_S lab=vdd}
C {lab_pin.sym} 1960 940 0 1 {name=l_M38_B lab=vdd}
T {fanout about 4 into the last stage} 1917.5 980.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 940 0 0 {name=M39
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2330 910 0 1 {name=l_M39_D lab=slb_slave}
C {lab_pin.sym} 2290 940 0 0 {name=l_M39_G lab=slb_slave_b}
C {lab_pin.sym} 2330 970 0 1 {name=l_M39_S lab=slb_hold_n}
C {lab_pin.sym} 2330 940 0 1 {name=l_M39_B lab=vss}
T {clocked keeper, off while lp is high} 2287.5 980.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 940 0 0 {name=M40
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2630 910 0 1 {name=l_M40_D lab=slb_hold_n}
C {lab_pin.sym} 2590 940 0 0 {name=l_M40_G lab=lpb}
C {lab_pin.sym} 2630 970 0 1 {name=l_M40_S lab=vss}
C {lab_pin.sym} 2630 940 0 1 {name=l_M40_B lab=vss}
T {minimum clock load} 2587.5 980.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1150 0 0 {name=M41
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 160 1180 0 1 {name=l_M41_D lab=slb_slave}
C {lab_pin.sym} 120 1150 0 0 {name=l_M41_G lab=slb_slave_b}
C {lab_pin.sym} 160 1120 0 1 {name=l_M41_S lab=slb_hold_p}
C {lab_pin.sym} 160 1150 0 1 {name=l_M41_B lab=vdd}
T {clocked keeper, off while lp is high} 117.5 1190.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1150 0 0 {name=M42
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 460 1180 0 1 {name=l_M42_D lab=slb_hold_p}
C {lab_pin.sym} 420 1150 0 0 {name=l_M42_G lab=lp}
C {lab_pin.sym} 460 1120 0 1 {name=l_M42_S lab=vdd}
C {lab_pin.sym} 460 1150 0 1 {name=l_M42_B lab=vdd}
T {minimum clock load} 417.5 1190.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1150 0 0 {name=M43
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 870 1120 0 1 {name=l_M43_D lab=slb}
C {lab_pin.sym} 830 1150 0 0 {name=l_M43_G lab=slb_slave_b}
C {lab_pin.sym} 870 1180 0 1 {name=l_M43_S lab=vss}
C {lab_pin.sym} 870 1150 0 1 {name=l_M43_B lab=vss}
T {search line of 17 gates and wire} 827.5 1190.5 0 0 0.25 0.25 {}
T {slb driver} 827.5 1067.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1150 0 0 {name=M44
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 1180 0 1 {name=l_M44_D lab=slb}
C {lab_pin.sym} 1200 1150 0 0 {name=l_M44_G lab=slb_slave_b}
C {lab_pin.sym} 1240 1120 0 1 {name=l_M44_S lab=vdd}
C {lab_pin.sym} 1240 1150 0 1 {name=l_M44_B lab=vdd}
T {search line of 17 gates and wire} 1197.5 1190.5 0 0 0.25 0.25 {}
