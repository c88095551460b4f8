v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -280 0 0 0 {name=p1 lab=clk}
C {iopin.sym} -280 30 0 0 {name=p2 lab=search}
C {iopin.sym} -280 60 0 0 {name=p3 lab=write}
C {iopin.sym} -280 90 0 0 {name=p4 lab=read}
C {ipin.sym} -280 120 0 0 {name=p5 lab=mloff}
C {iopin.sym} -280 150 0 0 {name=p6 lab=addr0}
C {iopin.sym} -280 180 0 0 {name=p7 lab=addr1}
C {iopin.sym} -280 210 0 0 {name=p8 lab=addr2}
C {iopin.sym} -280 240 0 0 {name=p9 lab=addr3}
C {iopin.sym} -280 270 0 0 {name=p10 lab=men}
C {iopin.sym} -280 300 0 0 {name=p11 lab=menb}
C {iopin.sym} -280 330 0 0 {name=p12 lab=lp}
C {iopin.sym} -280 360 0 0 {name=p13 lab=lpb}
C {iopin.sym} -280 420 0 0 {name=p15 lab=evalb}
C {iopin.sym} -280 450 0 0 {name=p16 lab=wlen}
C {iopin.sym} -280 480 0 0 {name=p17 lab=preb}
C {iopin.sym} -280 510 0 0 {name=p18 lab=wen}
C {iopin.sym} -280 540 0 0 {name=p19 lab=ren}
C {iopin.sym} -280 570 0 0 {name=p20 lab=renb}
C {iopin.sym} -140 0 0 0 {name=p21 lab=at0}
C {iopin.sym} -140 30 0 0 {name=p22 lab=at1}
C {iopin.sym} -140 60 0 0 {name=p23 lab=at2}
C {iopin.sym} -140 90 0 0 {name=p24 lab=at3}
C {iopin.sym} -140 120 0 0 {name=p25 lab=ab0}
C {iopin.sym} -140 150 0 0 {name=p26 lab=ab1}
C {iopin.sym} -140 180 0 0 {name=p27 lab=ab2}
C {iopin.sym} -140 210 0 0 {name=p28 lab=ab3}
C {iopin.sym} -140 240 0 0 {name=p29 lab=vdd}
C {iopin.sym} -140 270 0 0 {name=p30 lab=vss}
C {sg13g2_dfrbpq_1.sym} 40 130 0 0 {name=XFS}
C {lab_pin.sym} 100 80 0 1 {name=l_XFS_Q lab=search_pending}
C {lab_pin.sym} 100 100 0 1 {name=l_XFS_CLK lab=clk}
C {lab_pin.sym} 100 120 0 1 {name=l_XFS_D lab=search}
C {lab_pin.sym} 100 140 0 1 {name=l_XFS_RESET_B lab=search_clear_b}
C {lab_pin.sym} 100 160 0 1 {name=l_XFS_VDD lab=vdd}
C {lab_pin.sym} 100 180 0 1 {name=l_XFS_VSS lab=vss}
T {operation sampling} 0 10 0 0 0.4 0.4 {}
C {sg13g2_dfrbpq_1.sym} 450 130 0 0 {name=XFW}
C {lab_pin.sym} 510 80 0 1 {name=l_XFW_Q lab=write_pending}
C {lab_pin.sym} 510 100 0 1 {name=l_XFW_CLK lab=clk}
C {lab_pin.sym} 510 120 0 1 {name=l_XFW_D lab=write}
C {lab_pin.sym} 510 140 0 1 {name=l_XFW_RESET_B lab=access_clear_b}
C {lab_pin.sym} 510 160 0 1 {name=l_XFW_VDD lab=vdd}
C {lab_pin.sym} 510 180 0 1 {name=l_XFW_VSS lab=vss}
C {sg13g2_dfrbpq_1.sym} 1210 130 0 0 {name=XFR}
C {lab_pin.sym} 1270 80 0 1 {name=l_XFR_Q lab=read_pending}
C {lab_pin.sym} 1270 100 0 1 {name=l_XFR_CLK lab=clk}
C {lab_pin.sym} 1270 120 0 1 {name=l_XFR_D lab=read}
C {lab_pin.sym} 1270 140 0 1 {name=l_XFR_RESET_B lab=access_clear_b}
C {lab_pin.sym} 1270 160 0 1 {name=l_XFR_VDD lab=vdd}
C {lab_pin.sym} 1270 180 0 1 {name=l_XFR_VSS lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 130 0 0 {name=M1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1700 100 0 1 {name=l_M1_D lab=search_b}
C {lab_pin.sym} 1660 130 0 0 {name=l_M1_G lab=search}
C {lab_pin.sym} 1700 160 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 1700 130 0 1 {name=l_M1_B lab=vss}
T {one gate input} 1657.5 170.5 0 0 0.25 0.25 {}
T {master enable men = !clk & search, held low while a search is pending or lp is high. A search held off past clk fall would otherwise open the masters while its slaves are still transparent.} 1657.5 47.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 130 0 0 {name=M2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4080 160 0 1 {name=l_M2_D lab=search_b}
C {lab_pin.sym} 4040 130 0 0 {name=l_M2_G lab=search}
C {lab_pin.sym} 4080 100 0 1 {name=l_M2_S lab=vdd}
C {lab_pin.sym} 4080 130 0 1 {name=l_M2_B lab=vdd}
T {one gate input} 4037.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4390 130 0 0 {name=M3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4410 100 0 1 {name=l_M3_D lab=clk_b}
C {lab_pin.sym} 4370 130 0 0 {name=l_M3_G lab=clk}
C {lab_pin.sym} 4410 160 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 4410 130 0 1 {name=l_M3_B lab=vss}
T {one nand input} 4367.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 130 0 0 {name=M4
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5800 160 0 1 {name=l_M4_D lab=clk_b}
C {lab_pin.sym} 5760 130 0 0 {name=l_M4_G lab=clk}
C {lab_pin.sym} 5800 100 0 1 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 5800 130 0 1 {name=l_M4_B lab=vdd}
T {one nand input} 5757.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6450 130 0 0 {name=M5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6470 100 0 1 {name=l_M5_D lab=busy_b}
C {lab_pin.sym} 6430 130 0 0 {name=l_M5_G lab=search_pending}
C {lab_pin.sym} 6470 160 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 6470 130 0 1 {name=l_M5_B lab=vss}
T {two gate loads} 6427.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 130 0 0 {name=M6
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 7020 100 0 1 {name=l_M6_D lab=busy_b}
C {lab_pin.sym} 6980 130 0 0 {name=l_M6_G lab=lp_int}
C {lab_pin.sym} 7020 160 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 7020 130 0 1 {name=l_M6_B lab=vss}
T {two gate loads} 6977.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7450 130 0 0 {name=M7
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 7470 160 0 1 {name=l_M7_D lab=busy_stack}
C {lab_pin.sym} 7430 130 0 0 {name=l_M7_G lab=search_pending}
C {lab_pin.sym} 7470 100 0 1 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 7470 130 0 1 {name=l_M7_B lab=vdd}
T {series pair, two gate loads} 7427.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8110 130 0 0 {name=M8
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 8130 160 0 1 {name=l_M8_D lab=busy_b}
C {lab_pin.sym} 8090 130 0 0 {name=l_M8_G lab=lp_int}
C {lab_pin.sym} 8130 100 0 1 {name=l_M8_S lab=busy_stack}
C {lab_pin.sym} 8130 130 0 1 {name=l_M8_B lab=vdd}
T {series pair, two gate loads} 8087.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10610 130 0 0 {name=M9
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 10630 100 0 1 {name=l_M9_D lab=busy}
C {lab_pin.sym} 10590 130 0 0 {name=l_M9_G lab=busy_b}
C {lab_pin.sym} 10630 160 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 10630 130 0 1 {name=l_M9_B lab=vss}
T {one gate load} 10587.5 170.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M10
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 120 330 0 1 {name=l_M10_D lab=busy}
C {lab_pin.sym} 80 300 0 0 {name=l_M10_G lab=busy_b}
C {lab_pin.sym} 120 270 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l_M10_B lab=vdd}
T {one gate load} 77.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M11
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 500 270 0 1 {name=l_M11_D lab=men}
C {lab_pin.sym} 460 300 0 0 {name=l_M11_G lab=clk}
C {lab_pin.sym} 500 330 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 500 300 0 1 {name=l_M11_B lab=vss}
T {closes 32 master pass gates fast after clk rise} 457.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=M12
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1300 270 0 1 {name=l_M12_D lab=men}
C {lab_pin.sym} 1260 300 0 0 {name=l_M12_G lab=search_b}
C {lab_pin.sym} 1300 330 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 1300 300 0 1 {name=l_M12_B lab=vss}
T {off the closing edge} 1257.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 300 0 0 {name=M13
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1680 270 0 1 {name=l_M13_D lab=men}
C {lab_pin.sym} 1640 300 0 0 {name=l_M13_G lab=busy}
C {lab_pin.sym} 1680 330 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l_M13_B lab=vss}
T {off the closing edge} 1637.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 300 0 0 {name=M14
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4060 330 0 1 {name=l_M14_D lab=men_stack1}
C {lab_pin.sym} 4020 300 0 0 {name=l_M14_G lab=busy}
C {lab_pin.sym} 4060 270 0 1 {name=l_M14_S lab=vdd}
C {lab_pin.sym} 4060 300 0 1 {name=l_M14_B lab=vdd}
T {series three into 32 gates, opening not timed} 4017.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 300 0 0 {name=M15
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4460 330 0 1 {name=l_M15_D lab=men_stack2}
C {lab_pin.sym} 4420 300 0 0 {name=l_M15_G lab=search_b}
C {lab_pin.sym} 4460 270 0 1 {name=l_M15_S lab=men_stack1}
C {lab_pin.sym} 4460 300 0 1 {name=l_M15_B lab=vdd}
T {series three into 32 gates, opening not timed} 4417.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 300 0 0 {name=M16
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5800 330 0 1 {name=l_M16_D lab=men}
C {lab_pin.sym} 5760 300 0 0 {name=l_M16_G lab=clk}
C {lab_pin.sym} 5800 270 0 1 {name=l_M16_S lab=men_stack2}
C {lab_pin.sym} 5800 300 0 1 {name=l_M16_B lab=vdd}
T {series three into 32 gates, opening not timed} 5757.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6370 300 0 0 {name=M17
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6390 270 0 1 {name=l_M17_D lab=menb}
C {lab_pin.sym} 6350 300 0 0 {name=l_M17_G lab=clk_b}
C {lab_pin.sym} 6390 330 0 1 {name=l_M17_S lab=menb_stack1}
C {lab_pin.sym} 6390 300 0 1 {name=l_M17_B lab=vss}
T {series three into 32 gates, opening not timed} 6347.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 300 0 0 {name=M18
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 7020 270 0 1 {name=l_M18_D lab=menb_stack1}
C {lab_pin.sym} 6980 300 0 0 {name=l_M18_G lab=search}
C {lab_pin.sym} 7020 330 0 1 {name=l_M18_S lab=menb_stack2}
C {lab_pin.sym} 7020 300 0 1 {name=l_M18_B lab=vss}
T {series three into 32 gates, opening not timed} 6977.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7380 300 0 0 {name=M19
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 7400 270 0 1 {name=l_M19_D lab=menb_stack2}
C {lab_pin.sym} 7360 300 0 0 {name=l_M19_G lab=busy_b}
C {lab_pin.sym} 7400 330 0 1 {name=l_M19_S lab=vss}
C {lab_pin.sym} 7400 300 0 1 {name=l_M19_B lab=vss}
T {series three into 32 gates, opening not timed} 7357.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 300 0 0 {name=M20
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 8120 330 0 1 {name=l_M20_D lab=menb}
C {lab_pin.sym} 8080 300 0 0 {name=l_M20_G lab=clk_b}
C {lab_pin.sym} 8120 270 0 1 {name=l_M20_S lab=vdd}
C {lab_pin.sym} 8120 300 0 1 {name=l_M20_B lab=vdd}
T {closes 32 master pass gates fast after clk rise} 8077.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10610 300 0 0 {name=M21
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 10630 330 0 1 {name=l_M21_D lab=menb}
C {lab_pin.sym} 10590 300 0 0 {name=l_M21_G lab=search}
C {lab_pin.sym} 10630 270 0 1 {name=l_M21_S lab=vdd}
C {lab_pin.sym} 10630 300 0 1 {name=l_M21_B lab=vdd}
T {off the closing edge} 10587.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 510 0 0 {name=M22
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 120 540 0 1 {name=l_M22_D lab=menb}
C {lab_pin.sym} 80 510 0 0 {name=l_M22_G lab=busy_b}
C {lab_pin.sym} 120 480 0 1 {name=l_M22_S lab=vdd}
C {lab_pin.sym} 120 510 0 1 {name=l_M22_B lab=vdd}
T {off the closing edge} 77.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 510 0 0 {name=M23
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 560 480 0 1 {name=l_M23_D lab=free}
C {lab_pin.sym} 520 510 0 0 {name=l_M23_G lab=eval_state}
C {lab_pin.sym} 560 540 0 1 {name=l_M23_S lab=vss}
C {lab_pin.sym} 560 510 0 1 {name=l_M23_B lab=vss}
T {one gate load} 517.5 550.5 0 0 0.25 0.25 {}
T {hold-off, free while neither eval nor mloff is high} 517.5 427.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 510 0 0 {name=M24
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1280 480 0 1 {name=l_M24_D lab=free}
C {lab_pin.sym} 1240 510 0 0 {name=l_M24_G lab=mloff}
C {lab_pin.sym} 1280 540 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 1280 510 0 1 {name=l_M24_B lab=vss}
T {one gate load} 1237.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 510 0 0 {name=M25
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1690 540 0 1 {name=l_M25_D lab=free_stack}
C {lab_pin.sym} 1650 510 0 0 {name=l_M25_G lab=mloff}
C {lab_pin.sym} 1690 480 0 1 {name=l_M25_S lab=vdd}
C {lab_pin.sym} 1690 510 0 1 {name=l_M25_B lab=vdd}
T {series pair, one gate load} 1647.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4090 510 0 0 {name=M26
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4110 540 0 1 {name=l_M26_D lab=free}
C {lab_pin.sym} 4070 510 0 0 {name=l_M26_G lab=eval_state}
C {lab_pin.sym} 4110 480 0 1 {name=l_M26_S lab=free_stack}
C {lab_pin.sym} 4110 510 0 1 {name=l_M26_B lab=vdd}
T {series pair, one gate load} 4067.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4490 510 0 0 {name=M27
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4510 480 0 1 {name=l_M27_D lab=lp_n}
C {lab_pin.sym} 4470 510 0 0 {name=l_M27_G lab=search_pending}
C {lab_pin.sym} 4510 540 0 1 {name=l_M27_S lab=lp_stack}
C {lab_pin.sym} 4510 510 0 1 {name=l_M27_B lab=vss}
T {series with the or pair} 4467.5 550.5 0 0 0.25 0.25 {}
T {latch pulse lp_n = !((free | lp_int) & search_pending), so eval rising does not cut a started pulse.} 4467.5 427.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5790 510 0 0 {name=M28
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5810 480 0 1 {name=l_M28_D lab=lp_stack}
C {lab_pin.sym} 5770 510 0 0 {name=l_M28_G lab=free}
C {lab_pin.sym} 5810 540 0 1 {name=l_M28_S lab=vss}
C {lab_pin.sym} 5810 510 0 1 {name=l_M28_B lab=vss}
T {series with the pending device} 5767.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 510 0 0 {name=M29
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6400 480 0 1 {name=l_M29_D lab=lp_stack}
C {lab_pin.sym} 6360 510 0 0 {name=l_M29_G lab=lp_int}
C {lab_pin.sym} 6400 540 0 1 {name=l_M29_S lab=vss}
C {lab_pin.sym} 6400 510 0 1 {name=l_M29_B lab=vss}
T {holding path, not timed} 6357.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7070 510 0 0 {name=M30
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 7090 540 0 1 {name=l_M30_D lab=lp_n}
C {lab_pin.sym} 7050 510 0 0 {name=l_M30_G lab=search_pending}
C {lab_pin.sym} 7090 480 0 1 {name=l_M30_S lab=vdd}
C {lab_pin.sym} 7090 510 0 1 {name=l_M30_B lab=vdd}
T {ends the pulse} 7047.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7360 510 0 0 {name=M31
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 7380 540 0 1 {name=l_M31_D lab=lp_n}
C {lab_pin.sym} 7340 510 0 0 {name=l_M31_G lab=free}
C {lab_pin.sym} 7380 480 0 1 {name=l_M31_S lab=lp_pull}
C {lab_pin.sym} 7380 510 0 1 {name=l_M31_B lab=vdd}
T {series pair, not timed} 7337.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8110 510 0 0 {name=M32
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 8130 540 0 1 {name=l_M32_D lab=lp_pull}
C {lab_pin.sym} 8090 510 0 0 {name=l_M32_G lab=lp_int}
C {lab_pin.sym} 8130 480 0 1 {name=l_M32_S lab=vdd}
C {lab_pin.sym} 8130 510 0 1 {name=l_M32_B lab=vdd}
T {series pair, not timed} 8087.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10600 510 0 0 {name=M33
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 10620 480 0 1 {name=l_M33_D lab=lp_int}
C {lab_pin.sym} 10580 510 0 0 {name=l_M33_G lab=lp_n}
C {lab_pin.sym} 10620 540 0 1 {name=l_M33_S lab=vss}
C {lab_pin.sym} 10620 510 0 1 {name=l_M33_B lab=vss}
T {fanout 3 into the lpb driver} 10577.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 720 0 0 {name=M34
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 750 0 1 {name=l_M34_D lab=lp_int}
C {lab_pin.sym} 60 720 0 0 {name=l_M34_G lab=lp_n}
C {lab_pin.sym} 100 690 0 1 {name=l_M34_S lab=vdd}
C {lab_pin.sym} 100 720 0 1 {name=l_M34_B lab=vdd}
T {fanout 3 into the lpb driver} 57.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 720 0 0 {name=M35
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 530 690 0 1 {name=l_M35_D lab=lp_pre}
C {lab_pin.sym} 490 720 0 0 {name=l_M35_G lab=lp_int}
C {lab_pin.sym} 530 750 0 1 {name=l_M35_S lab=vss}
C {lab_pin.sym} 530 720 0 1 {name=l_M35_B lab=vss}
T {fanout 3 into the lp driver} 487.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 720 0 0 {name=M36
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1290 750 0 1 {name=l_M36_D lab=lp_pre}
C {lab_pin.sym} 1250 720 0 0 {name=l_M36_G lab=lp_int}
C {lab_pin.sym} 1290 690 0 1 {name=l_M36_S lab=vdd}
C {lab_pin.sym} 1290 720 0 1 {name=l_M36_B lab=vdd}
T {fanout 3 into the lp driver} 1247.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=M37
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1700 690 0 1 {name=l_M37_D lab=lpb}
C {lab_pin.sym} 1660 720 0 0 {name=l_M37_G lab=lp_int}
C {lab_pin.sym} 1700 750 0 1 {name=l_M37_S lab=vss}
C {lab_pin.sym} 1700 720 0 1 {name=l_M37_B lab=vss}
T {32 pass gates, 32 keepers and wire} 1657.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 720 0 0 {name=M38
w=2.0u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4080 750 0 1 {name=l_M38_D lab=lpb}
C {lab_pin.sym} 4040 720 0 0 {name=l_M38_G lab=lp_int}
C {lab_pin.sym} 4080 690 0 1 {name=l_M38_S lab=vdd}
C {lab_pin.sym} 4080 720 0 1 {name=l_M38_B lab=vdd}
T {32 pass gates, 32 keepers and wire} 4037.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 720 0 0 {name=M39
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4440 690 0 1 {name=l_M39_D lab=lp}
C {lab_pin.sym} 4400 720 0 0 {name=l_M39_G lab=lp_pre}
C {lab_pin.sym} 4440 750 0 1 {name=l_M39_S lab=vss}
C {lab_pin.sym} 4440 720 0 1 {name=l_M39_B lab=vss}
T {32 pass gates, 32 keepers and wire} 4397.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 720 0 0 {name=M40
w=2.0u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5820 750 0 1 {name=l_M40_D lab=lp}
C {lab_pin.sym} 5780 720 0 0 {name=l_M40_G lab=lp_pre}
C {lab_pin.sym} 5820 690 0 1 {name=l_M40_S lab=vdd}
C {lab_pin.sym} 5820 720 0 1 {name=l_M40_B lab=vdd}
T {32 pass gates, 32 keepers and wire} 5777.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 720 0 0 {name=M41
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6400 690 0 1 {name=l_M41_D lab=search_clear_b}
C {lab_pin.sym} 6360 720 0 0 {name=l_M41_G lab=lp_int}
C {lab_pin.sym} 6400 750 0 1 {name=l_M41_S lab=vss}
C {lab_pin.sym} 6400 720 0 1 {name=l_M41_B lab=vss}
T {drives the flip-flop reset} 6357.5 760.5 0 0 0.25 0.25 {}
T {search pending clear, sets the pulse width} 6357.5 637.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 720 0 0 {name=M42
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 7020 750 0 1 {name=l_M42_D lab=search_clear_b}
C {lab_pin.sym} 6980 720 0 0 {name=l_M42_G lab=lp_int}
C {lab_pin.sym} 7020 690 0 1 {name=l_M42_S lab=vdd}
C {lab_pin.sym} 7020 720 0 1 {name=l_M42_B lab=vdd}
T {drives the flip-flop reset} 6977.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 720 0 0 {name=M43
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 7360 690 0 1 {name=l_M43_D lab=vdd}
C {lab_pin.sym} 7320 720 0 0 {name=l_M43_G lab=lp}
C {lab_pin.sym} 7360 750 0 1 {name=l_M43_S lab=replica_slave}
C {lab_pin.sym} 7360 720 0 1 {name=l_M43_B lab=vss}
T {copy of the slave pass gate} 7317.5 760.5 0 0 0.25 0.25 {}
T {search line replica at a quarter of the load, sets eval} 7317.5 637.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8090 720 0 0 {name=M44
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 8110 750 0 1 {name=l_M44_D lab=vdd}
C {lab_pin.sym} 8070 720 0 0 {name=l_M44_G lab=lpb}
C {lab_pin.sym} 8110 690 0 1 {name=l_M44_S lab=replica_slave}
C {lab_pin.sym} 8110 720 0 1 {name=l_M44_B lab=vdd}
T {copy of the slave pass gate} 8067.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10590 720 0 0 {name=M45
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 10610 690 0 1 {name=l_M45_D lab=replica_slave}
C {lab_pin.sym} 10570 720 0 0 {name=l_M45_G lab=lpb}
C {lab_pin.sym} 10610 750 0 1 {name=l_M45_S lab=vss}
C {lab_pin.sym} 10610 720 0 1 {name=l_M45_B lab=vss}
T {clears the copy while lp is low} 10567.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 930 0 0 {name=M46
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 180 900 0 1 {name=l_M46_D lab=replica_slave_b}
C {lab_pin.sym} 140 930 0 0 {name=l_M46_G lab=replica_slave}
C {lab_pin.sym} 180 960 0 1 {name=l_M46_S lab=vss}
C {lab_pin.sym} 180 930 0 1 {name=l_M46_B lab=vss}
T {copy of the first stage, quarter fanout} 137.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 930 0 0 {name=M47
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 590 960 0 1 {name=l_M47_D lab=replica_slave_b}
C {lab_pin.sym} 550 930 0 0 {name=l_M47_G lab=replica_slave}
C {lab_pin.sym} 590 900 0 1 {name=l_M47_S lab=vdd}
C {lab_pin.sym} 590 930 0 1 {name=l_M47_B lab=vdd}
T {copy of the first stage, quarter fanout} 547.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 930 0 0 {name=M48
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1370 900 0 1 {name=l_M48_D lab=set}
C {lab_pin.sym} 1330 930 0 0 {name=l_M48_G lab=replica_slave_b}
C {lab_pin.sym} 1370 960 0 1 {name=l_M48_S lab=vss}
C {lab_pin.sym} 1370 930 0 1 {name=l_M48_B lab=vss}
T {quarter of the line driver} 1327.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 930 0 0 {name=M49
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1780 960 0 1 {name=l_M49_D lab=set}
C {lab_pin.sym} 1740 930 0 0 {name=l_M49_G lab=replica_slave_b}
C {lab_pin.sym} 1780 900 0 1 {name=l_M49_S lab=vdd}
C {lab_pin.sym} 1780 930 0 1 {name=l_M49_B lab=vdd}
T {quarter of the line driver} 1737.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 930 0 0 {name=M52
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5800 900 0 1 {name=l_M52_D lab=eval_hold}
C {lab_pin.sym} 5760 930 0 0 {name=l_M52_G lab=set}
C {lab_pin.sym} 5800 960 0 1 {name=l_M52_S lab=vss}
C {lab_pin.sym} 5800 930 0 1 {name=l_M52_B lab=vss}
T {latch node, small load} 5757.5 970.5 0 0 0.25 0.25 {}
T {eval set-reset latch, reset by mloff wins} 5757.5 847.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 930 0 0 {name=M53
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6440 900 0 1 {name=l_M53_D lab=eval_hold}
C {lab_pin.sym} 6400 930 0 0 {name=l_M53_G lab=eval_state}
C {lab_pin.sym} 6440 960 0 1 {name=l_M53_S lab=vss}
C {lab_pin.sym} 6440 930 0 1 {name=l_M53_B lab=vss}
T {latch node, small load} 6397.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6970 930 0 0 {name=M54
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6990 960 0 1 {name=l_M54_D lab=eval_hold_stack}
C {lab_pin.sym} 6950 930 0 0 {name=l_M54_G lab=set}
C {lab_pin.sym} 6990 900 0 1 {name=l_M54_S lab=vdd}
C {lab_pin.sym} 6990 930 0 1 {name=l_M54_B lab=vdd}
T {series pair, small load} 6947.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7410 930 0 0 {name=M55
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 7430 960 0 1 {name=l_M55_D lab=eval_hold}
C {lab_pin.sym} 7390 930 0 0 {name=l_M55_G lab=eval_state}
C {lab_pin.sym} 7430 900 0 1 {name=l_M55_S lab=eval_hold_stack}
C {lab_pin.sym} 7430 930 0 1 {name=l_M55_B lab=vdd}
T {series pair, small load} 7387.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8140 930 0 0 {name=M56
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 8160 900 0 1 {name=l_M56_D lab=eval_state}
C {lab_pin.sym} 8120 930 0 0 {name=l_M56_G lab=eval_hold}
C {lab_pin.sym} 8160 960 0 1 {name=l_M56_S lab=vss}
C {lab_pin.sym} 8160 930 0 1 {name=l_M56_B lab=vss}
T {drives both output buffers} 8117.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10600 930 0 0 {name=M57
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 10620 900 0 1 {name=l_M57_D lab=eval_state}
C {lab_pin.sym} 10580 930 0 0 {name=l_M57_G lab=mloff}
C {lab_pin.sym} 10620 960 0 1 {name=l_M57_S lab=vss}
C {lab_pin.sym} 10620 930 0 1 {name=l_M57_B lab=vss}
T {reset by mloff; wide because its fall ends the cycle} 10577.5 970.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 1170 0 0 {name=M58
w=3.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 1200 0 1 {name=l_M58_D lab=eval_state_stack}
C {lab_pin.sym} 70 1170 0 0 {name=l_M58_G lab=mloff}
C {lab_pin.sym} 110 1140 0 1 {name=l_M58_S lab=vdd}
C {lab_pin.sym} 110 1170 0 1 {name=l_M58_B lab=vdd}
T {series pair, drives the 10.4 um evalb buffer} 67.5 1210.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 1170 0 0 {name=M59
w=3.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 550 1200 0 1 {name=l_M59_D lab=eval_state}
C {lab_pin.sym} 510 1170 0 0 {name=l_M59_G lab=eval_hold}
C {lab_pin.sym} 550 1140 0 1 {name=l_M59_S lab=eval_state_stack}
C {lab_pin.sym} 550 1170 0 1 {name=l_M59_B lab=vdd}
T {series pair, drives the 10.4 um evalb buffer} 507.5 1210.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1170 0 0 {name=M60
w=2.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1320 1140 0 1 {name=l_M60_D lab=evalb}
C {lab_pin.sym} 1280 1170 0 0 {name=l_M60_G lab=eval_state}
C {lab_pin.sym} 1320 1200 0 1 {name=l_M60_S lab=vss}
C {lab_pin.sym} 1320 1170 0 1 {name=l_M60_B lab=vss}
T {its fall opens every source switch} 1277.5 1210.5 0 0 0.25 0.25 {}
T {evalb driver} 1277.5 1087.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 1170 0 0 {name=M61
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1730 1200 0 1 {name=l_M61_D lab=evalb}
C {lab_pin.sym} 1690 1170 0 0 {name=l_M61_G lab=eval_state}
C {lab_pin.sym} 1730 1140 0 1 {name=l_M61_S lab=vdd}
C {lab_pin.sym} 1730 1170 0 1 {name=l_M61_B lab=vdd}
T {17 rows, ml_delay and wire, about 80 fF; its rise ends the cycle} 1687.5 1210.5 0 0 0.25 0.25 {}
C {sg13g2_or2_1.sym} 6930 1170 0 0 {name=XG1}
C {lab_pin.sym} 6980 1120 0 1 {name=l_XG1_X lab=access}
C {lab_pin.sym} 6980 1140 0 1 {name=l_XG1_A lab=write_pending}
C {lab_pin.sym} 6980 1160 0 1 {name=l_XG1_B lab=read_pending}
C {lab_pin.sym} 6980 1180 0 1 {name=l_XG1_VDD lab=vdd}
C {lab_pin.sym} 6980 1200 0 1 {name=l_XG1_VSS lab=vss}
T {write and read sequence} 6900 1050 0 0 0.4 0.4 {}
C {sg13g2_dlygate4sd3_1.sym} 10550 1170 0 0 {name=XG4}
C {lab_pin.sym} 10600 1140 0 1 {name=l_XG4_X lab=access_delay1}
C {lab_pin.sym} 10600 1160 0 1 {name=l_XG4_A lab=access}
C {lab_pin.sym} 10600 1180 0 1 {name=l_XG4_VDD lab=vdd}
C {lab_pin.sym} 10600 1200 0 1 {name=l_XG4_VSS lab=vss}
T {word-line pulse} 10520 1090 0 0 0.4 0.4 {}
C {sg13g2_dlygate4sd3_1.sym} 30 1420 0 0 {name=XG5}
T {second sd3 of the pulse delay} 0 1460 0 0 0.25 0.25 {}
C {lab_pin.sym} 80 1390 0 1 {name=l_XG5_X lab=access_delay2}
C {lab_pin.sym} 80 1410 0 1 {name=l_XG5_A lab=access_delay1}
C {lab_pin.sym} 80 1430 0 1 {name=l_XG5_VDD lab=vdd}
C {lab_pin.sym} 80 1450 0 1 {name=l_XG5_VSS lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 440 1420 0 0 {name=XG6
VDD=vdd
VSS=vss}
C {lab_pin.sym} 480 1420 0 1 {name=l_XG6_X lab=access_delay3}
C {lab_pin.sym} 400 1420 0 0 {name=l_XG6_A lab=access_delay2}
T {word line off 0.17 ns before clk fall at slow_cold} 410 1460 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1760 1420 0 0 {name=XG7
VDD=vdd
VSS=vss}
C {lab_pin.sym} 1820 1420 0 1 {name=l_XG7_Y lab=close_b}
C {lab_pin.sym} 1700 1400 0 0 {name=l_XG7_A lab=access}
C {lab_pin.sym} 1700 1440 0 0 {name=l_XG7_B lab=access_delay3}
T {local load} 1730 1470 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2600 1420 0 0 {name=XG11
VDD=vdd
VSS=vss}
C {lab_pin.sym} 2660 1420 0 1 {name=l_XG11_Y lab=word_enable_b}
C {lab_pin.sym} 2540 1400 0 0 {name=l_XG11_A lab=access}
C {lab_pin.sym} 2540 1440 0 0 {name=l_XG11_B lab=close_b}
T {drives the inv_8} 2570 1470 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 3100 1420 0 0 {name=XG12
VDD=vdd
VSS=vss}
C {lab_pin.sym} 3140 1420 0 1 {name=l_XG12_Y lab=wlen}
C {lab_pin.sym} 3060 1420 0 0 {name=l_XG12_A lab=word_enable_b}
T {16 word-line drivers, 80 um of gates} 3070 1460 0 0 0.25 0.25 {}
T {the read strobe ends at clk fall, because at the cold corners the read inverter settles well after the word line. wen ends with the word line, so that the write drivers do not follow data that changes at clk fall} 3900 1300 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3990 1420 0 0 {name=XG8
VDD=vdd
VSS=vss}
C {lab_pin.sym} 4050 1420 0 1 {name=l_XG8_Y lab=close_read}
C {lab_pin.sym} 3930 1400 0 0 {name=l_XG8_A lab=clk}
C {lab_pin.sym} 3930 1440 0 0 {name=l_XG8_B lab=close_b}
T {local load} 3960 1470 0 0 0.25 0.25 {}
C {sg13g2_dlygate4sd3_1.sym} 6320 1420 0 0 {name=XG8C}
C {lab_pin.sym} 6370 1390 0 1 {name=l_XG8C_X lab=close_delay}
C {lab_pin.sym} 6370 1410 0 1 {name=l_XG8C_A lab=close_read}
C {lab_pin.sym} 6370 1430 0 1 {name=l_XG8C_VDD lab=vdd}
C {lab_pin.sym} 6370 1450 0 1 {name=l_XG8C_VSS lab=vss}
T {precharge 0.3 ns after the strobe closes} 6290 1480 0 0 0.25 0.25 {}
C {sg13g2_nor2b_1.sym} 7080 1420 0 0 {name=XG9}
C {lab_pin.sym} 7130 1370 0 1 {name=l_XG9_Y lab=done}
C {lab_pin.sym} 7130 1390 0 1 {name=l_XG9_A lab=close_b}
C {lab_pin.sym} 7130 1410 0 1 {name=l_XG9_B_N lab=close_delay}
C {lab_pin.sym} 7130 1430 0 1 {name=l_XG9_VDD lab=vdd}
C {lab_pin.sym} 7130 1450 0 1 {name=l_XG9_VSS lab=vss}
T {local load} 7050 1480 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 7380 1420 0 0 {name=XG10
VDD=vdd
VSS=vss}
T {two flip-flop resets} 7350 1460 0 0 0.25 0.25 {}
C {lab_pin.sym} 7420 1420 0 1 {name=l_XG10_Y lab=access_clear_b}
C {lab_pin.sym} 7340 1420 0 0 {name=l_XG10_A lab=done}
C {sg13g2_nor2b_1.sym} 30 1630 0 0 {name=XG13}
T {local load} 0 1670 0 0 0.25 0.25 {}
C {lab_pin.sym} 80 1580 0 1 {name=l_XG13_Y lab=precharge_off}
C {lab_pin.sym} 80 1600 0 1 {name=l_XG13_A lab=close_delay}
C {lab_pin.sym} 80 1620 0 1 {name=l_XG13_B_N lab=access}
C {lab_pin.sym} 80 1640 0 1 {name=l_XG13_VDD lab=vdd}
C {lab_pin.sym} 80 1660 0 1 {name=l_XG13_VSS lab=vss}
C {sg13g2_buf_4.sym} 440 1630 0 0 {name=XG14}
T {16 columns, 112 um of precharge gates} 410 1670 0 0 0.25 0.25 {}
C {lab_pin.sym} 490 1600 0 1 {name=l_XG14_X lab=preb}
C {lab_pin.sym} 490 1620 0 1 {name=l_XG14_A lab=precharge_off}
C {lab_pin.sym} 490 1640 0 1 {name=l_XG14_VDD lab=vdd}
C {lab_pin.sym} 490 1660 0 1 {name=l_XG14_VSS lab=vss}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 1630 0 0 {name=XG15
VDD=vdd
VSS=vss}
C {lab_pin.sym} 1260 1630 0 1 {name=l_XG15_X lab=write_enable}
C {lab_pin.sym} 1140 1610 0 0 {name=l_XG15_A lab=write_pending}
C {lab_pin.sym} 1140 1650 0 0 {name=l_XG15_B lab=close_b}
T {local load} 1170 1680 0 0 0.25 0.25 {}
C {sg13g2_buf_4.sym} 1610 1630 0 0 {name=XG16}
T {16 columns, 58 um of write-driver gates} 1580 1670 0 0 0.25 0.25 {}
C {lab_pin.sym} 1660 1600 0 1 {name=l_XG16_X lab=wen}
C {lab_pin.sym} 1660 1620 0 1 {name=l_XG16_A lab=write_enable}
C {lab_pin.sym} 1660 1640 0 1 {name=l_XG16_VDD lab=vdd}
C {lab_pin.sym} 1660 1660 0 1 {name=l_XG16_VSS lab=vss}
C {sg13g2_nor2b_1.sym} 3990 1630 0 0 {name=XG17}
T {drives the buf_8 and inv_8} 3960 1670 0 0 0.25 0.25 {}
C {lab_pin.sym} 4040 1580 0 1 {name=l_XG17_Y lab=read_enable}
C {lab_pin.sym} 4040 1600 0 1 {name=l_XG17_A lab=close_read}
C {lab_pin.sym} 4040 1620 0 1 {name=l_XG17_B_N lab=read_pending}
C {lab_pin.sym} 4040 1640 0 1 {name=l_XG17_VDD lab=vdd}
C {lab_pin.sym} 4040 1660 0 1 {name=l_XG17_VSS lab=vss}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 4400 1630 0 0 {name=XG18
VDD=vdd
VSS=vss}
C {lab_pin.sym} 4440 1630 0 1 {name=l_XG18_X lab=ren}
C {lab_pin.sym} 4360 1630 0 0 {name=l_XG18_A lab=read_enable}
T {16 columns, 77 um of foot gates} 4370 1670 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 5740 1630 0 0 {name=XG19
VDD=vdd
VSS=vss}
C {lab_pin.sym} 5780 1630 0 1 {name=l_XG19_Y lab=renb}
C {lab_pin.sym} 5700 1630 0 0 {name=l_XG19_A lab=read_enable}
T {16 columns, 64 um of header gates} 5710 1670 0 0 0.25 0.25 {}
C {sg13g2_buf_2.sym} 6320 1630 0 0 {name=XA0}
C {lab_pin.sym} 6370 1600 0 1 {name=l_XA0_X lab=at0}
C {lab_pin.sym} 6370 1620 0 1 {name=l_XA0_A lab=addr0}
C {lab_pin.sym} 6370 1640 0 1 {name=l_XA0_VDD lab=vdd}
C {lab_pin.sym} 6370 1660 0 1 {name=l_XA0_VSS lab=vss}
T {address buffers} 6290 1530 0 0 0.4 0.4 {}
C {sg13g2_buf_2.sym} 6930 1630 0 0 {name=XA1}
C {lab_pin.sym} 6980 1600 0 1 {name=l_XA1_X lab=at1}
C {lab_pin.sym} 6980 1620 0 1 {name=l_XA1_A lab=addr1}
C {lab_pin.sym} 6980 1640 0 1 {name=l_XA1_VDD lab=vdd}
C {lab_pin.sym} 6980 1660 0 1 {name=l_XA1_VSS lab=vss}
C {sg13g2_buf_2.sym} 7310 1630 0 0 {name=XA2}
C {lab_pin.sym} 7360 1600 0 1 {name=l_XA2_X lab=at2}
C {lab_pin.sym} 7360 1620 0 1 {name=l_XA2_A lab=addr2}
C {lab_pin.sym} 7360 1640 0 1 {name=l_XA2_VDD lab=vdd}
C {lab_pin.sym} 7360 1660 0 1 {name=l_XA2_VSS lab=vss}
C {sg13g2_buf_2.sym} 8050 1630 0 0 {name=XA3}
C {lab_pin.sym} 8100 1600 0 1 {name=l_XA3_X lab=at3}
C {lab_pin.sym} 8100 1620 0 1 {name=l_XA3_A lab=addr3}
C {lab_pin.sym} 8100 1640 0 1 {name=l_XA3_VDD lab=vdd}
C {lab_pin.sym} 8100 1660 0 1 {name=l_XA3_VSS lab=vss}
C {sg13g2_inv_2.sym} 10550 1630 0 0 {name=XB0}
C {lab_pin.sym} 10600 1600 0 1 {name=l_XB0_Y lab=ab0}
C {lab_pin.sym} 10600 1620 0 1 {name=l_XB0_A lab=addr0}
C {lab_pin.sym} 10600 1640 0 1 {name=l_XB0_VDD lab=vdd}
C {lab_pin.sym} 10600 1660 0 1 {name=l_XB0_VSS lab=vss}
C {sg13g2_inv_2.sym} 30 1790 0 0 {name=XB1}
C {lab_pin.sym} 80 1760 0 1 {name=l_XB1_Y lab=ab1}
C {lab_pin.sym} 80 1780 0 1 {name=l_XB1_A lab=addr1}
C {lab_pin.sym} 80 1800 0 1 {name=l_XB1_VDD lab=vdd}
C {lab_pin.sym} 80 1820 0 1 {name=l_XB1_VSS lab=vss}
C {sg13g2_inv_2.sym} 440 1790 0 0 {name=XB2}
C {lab_pin.sym} 490 1760 0 1 {name=l_XB2_Y lab=ab2}
C {lab_pin.sym} 490 1780 0 1 {name=l_XB2_A lab=addr2}
C {lab_pin.sym} 490 1800 0 1 {name=l_XB2_VDD lab=vdd}
C {lab_pin.sym} 490 1820 0 1 {name=l_XB2_VSS lab=vss}
C {sg13g2_inv_2.sym} 1200 1790 0 0 {name=XB3}
C {lab_pin.sym} 1250 1760 0 1 {name=l_XB3_Y lab=ab3}
C {lab_pin.sym} 1250 1780 0 1 {name=l_XB3_A lab=addr3}
C {lab_pin.sym} 1250 1800 0 1 {name=l_XB3_VDD lab=vdd}
C {lab_pin.sym} 1250 1820 0 1 {name=l_XB3_VSS lab=vss}
