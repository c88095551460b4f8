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
C {iopin.sym} -280 390 0 0 {name=p14 lab=eval}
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
C {sg13g2_dfrbpq_1.sym} 40 80 0 0 {name=XFS}
C {lab_pin.sym} 100 30 0 1 {name=l_XFS_Q lab=search_pending}
C {lab_pin.sym} 100 50 0 1 {name=l_XFS_CLK lab=clk}
C {lab_pin.sym} 100 70 0 1 {name=l_XFS_D lab=search}
C {lab_pin.sym} 100 90 0 1 {name=l_XFS_RESET_B lab=search_clear_b}
C {lab_pin.sym} 100 110 0 1 {name=l_XFS_VDD lab=vdd}
C {lab_pin.sym} 100 130 0 1 {name=l_XFS_VSS lab=vss}
T {operation sampling} 0 158 0 0 0.25 0.25 {}
C {sg13g2_dfrbpq_1.sym} 450 80 0 0 {name=XFW}
C {lab_pin.sym} 510 30 0 1 {name=l_XFW_Q lab=write_pending}
C {lab_pin.sym} 510 50 0 1 {name=l_XFW_CLK lab=clk}
C {lab_pin.sym} 510 70 0 1 {name=l_XFW_D lab=write}
C {lab_pin.sym} 510 90 0 1 {name=l_XFW_RESET_B lab=access_clear_b}
C {lab_pin.sym} 510 110 0 1 {name=l_XFW_VDD lab=vdd}
C {lab_pin.sym} 510 130 0 1 {name=l_XFW_VSS lab=vss}
C {sg13g2_dfrbpq_1.sym} 990 80 0 0 {name=XFR}
C {lab_pin.sym} 1050 30 0 1 {name=l_XFR_Q lab=read_pending}
C {lab_pin.sym} 1050 50 0 1 {name=l_XFR_CLK lab=clk}
C {lab_pin.sym} 1050 70 0 1 {name=l_XFR_D lab=read}
C {lab_pin.sym} 1050 90 0 1 {name=l_XFR_RESET_B lab=access_clear_b}
C {lab_pin.sym} 1050 110 0 1 {name=l_XFR_VDD lab=vdd}
C {lab_pin.sym} 1050 130 0 1 {name=l_XFR_VSS lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 80 0 0 {name=M1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1480 50 0 1 {name=l_M1_D lab=search_b}
C {lab_pin.sym} 1440 80 0 0 {name=l_M1_G lab=search}
C {lab_pin.sym} 1480 110 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 1480 80 0 1 {name=l_M1_B lab=vss}
T {master enable men = !clk & search, held low while a search is pending or lp is high. A search held off past clk fall would otherwise open the masters while its slaves are still transparent. one gate input} 1437.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2790 80 0 0 {name=M2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2810 110 0 1 {name=l_M2_D lab=search_b}
C {lab_pin.sym} 2770 80 0 0 {name=l_M2_G lab=search}
C {lab_pin.sym} 2810 50 0 1 {name=l_M2_S lab=vdd}
C {lab_pin.sym} 2810 80 0 1 {name=l_M2_B lab=vdd}
T {one gate input} 2767.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 80 0 0 {name=M3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3150 50 0 1 {name=l_M3_D lab=clk_b}
C {lab_pin.sym} 3110 80 0 0 {name=l_M3_G lab=clk}
C {lab_pin.sym} 3150 110 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 3150 80 0 1 {name=l_M3_B lab=vss}
T {one nand input} 3107.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 80 0 0 {name=M4
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4080 110 0 1 {name=l_M4_D lab=clk_b}
C {lab_pin.sym} 4040 80 0 0 {name=l_M4_G lab=clk}
C {lab_pin.sym} 4080 50 0 1 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 4080 80 0 1 {name=l_M4_B lab=vdd}
T {one nand input} 4037.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 80 0 0 {name=M5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4640 50 0 1 {name=l_M5_D lab=busy_b}
C {lab_pin.sym} 4600 80 0 0 {name=l_M5_G lab=search_pending}
C {lab_pin.sym} 4640 110 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 4640 80 0 1 {name=l_M5_B lab=vss}
T {two gate loads} 4597.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 80 0 0 {name=M6
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5100 50 0 1 {name=l_M6_D lab=busy_b}
C {lab_pin.sym} 5060 80 0 0 {name=l_M6_G lab=lp_int}
C {lab_pin.sym} 5100 110 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 5100 80 0 1 {name=l_M6_B lab=vss}
T {two gate loads} 5057.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5530 80 0 0 {name=M7
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5550 110 0 1 {name=l_M7_D lab=busy_stack}
C {lab_pin.sym} 5510 80 0 0 {name=l_M7_G lab=search_pending}
C {lab_pin.sym} 5550 50 0 1 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 5550 80 0 1 {name=l_M7_B lab=vdd}
T {series pair, two gate loads} 5507.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6030 80 0 0 {name=M8
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6050 110 0 1 {name=l_M8_D lab=busy_b}
C {lab_pin.sym} 6010 80 0 0 {name=l_M8_G lab=lp_int}
C {lab_pin.sym} 6050 50 0 1 {name=l_M8_S lab=busy_stack}
C {lab_pin.sym} 6050 80 0 1 {name=l_M8_B lab=vdd}
T {series pair, two gate loads} 6007.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 80 0 0 {name=M9
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6440 50 0 1 {name=l_M9_D lab=busy}
C {lab_pin.sym} 6400 80 0 0 {name=l_M9_G lab=busy_b}
C {lab_pin.sym} 6440 110 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 6440 80 0 1 {name=l_M9_B lab=vss}
T {one gate load} 6397.5 120.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=M10
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 120 310 0 1 {name=l_M10_D lab=busy}
C {lab_pin.sym} 80 280 0 0 {name=l_M10_G lab=busy_b}
C {lab_pin.sym} 120 250 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 120 280 0 1 {name=l_M10_B lab=vdd}
T {one gate load} 77.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=M11
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 500 250 0 1 {name=l_M11_D lab=men}
C {lab_pin.sym} 460 280 0 0 {name=l_M11_G lab=clk}
C {lab_pin.sym} 500 310 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 500 280 0 1 {name=l_M11_B lab=vss}
T {closes 32 master pass gates fast after clk rise} 457.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 280 0 0 {name=M12
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1080 250 0 1 {name=l_M12_D lab=men}
C {lab_pin.sym} 1040 280 0 0 {name=l_M12_G lab=search_b}
C {lab_pin.sym} 1080 310 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 1080 280 0 1 {name=l_M12_B lab=vss}
T {off the closing edge} 1037.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 280 0 0 {name=M13
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1460 250 0 1 {name=l_M13_D lab=men}
C {lab_pin.sym} 1420 280 0 0 {name=l_M13_G lab=busy}
C {lab_pin.sym} 1460 310 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 1460 280 0 1 {name=l_M13_B lab=vss}
T {off the closing edge} 1417.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2770 280 0 0 {name=M14
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2790 310 0 1 {name=l_M14_D lab=men_stack1}
C {lab_pin.sym} 2750 280 0 0 {name=l_M14_G lab=busy}
C {lab_pin.sym} 2790 250 0 1 {name=l_M14_S lab=vdd}
C {lab_pin.sym} 2790 280 0 1 {name=l_M14_B lab=vdd}
T {series three into 32 gates, opening not timed} 2747.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3170 280 0 0 {name=M15
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3190 310 0 1 {name=l_M15_D lab=men_stack2}
C {lab_pin.sym} 3150 280 0 0 {name=l_M15_G lab=search_b}
C {lab_pin.sym} 3190 250 0 1 {name=l_M15_S lab=men_stack1}
C {lab_pin.sym} 3190 280 0 1 {name=l_M15_B lab=vdd}
T {series three into 32 gates, opening not timed} 3147.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 280 0 0 {name=M16
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4080 310 0 1 {name=l_M16_D lab=men}
C {lab_pin.sym} 4040 280 0 0 {name=l_M16_G lab=clk}
C {lab_pin.sym} 4080 250 0 1 {name=l_M16_S lab=men_stack2}
C {lab_pin.sym} 4080 280 0 1 {name=l_M16_B lab=vdd}
T {series three into 32 gates, opening not timed} 4037.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 280 0 0 {name=M17
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4560 250 0 1 {name=l_M17_D lab=menb}
C {lab_pin.sym} 4520 280 0 0 {name=l_M17_G lab=clk_b}
C {lab_pin.sym} 4560 310 0 1 {name=l_M17_S lab=menb_stack1}
C {lab_pin.sym} 4560 280 0 1 {name=l_M17_B lab=vss}
T {series three into 32 gates, opening not timed} 4517.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 280 0 0 {name=M18
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5100 250 0 1 {name=l_M18_D lab=menb_stack1}
C {lab_pin.sym} 5060 280 0 0 {name=l_M18_G lab=search}
C {lab_pin.sym} 5100 310 0 1 {name=l_M18_S lab=menb_stack2}
C {lab_pin.sym} 5100 280 0 1 {name=l_M18_B lab=vss}
T {series three into 32 gates, opening not timed} 5057.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 280 0 0 {name=M19
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5480 250 0 1 {name=l_M19_D lab=menb_stack2}
C {lab_pin.sym} 5440 280 0 0 {name=l_M19_G lab=busy_b}
C {lab_pin.sym} 5480 310 0 1 {name=l_M19_S lab=vss}
C {lab_pin.sym} 5480 280 0 1 {name=l_M19_B lab=vss}
T {series three into 32 gates, opening not timed} 5437.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6020 280 0 0 {name=M20
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6040 310 0 1 {name=l_M20_D lab=menb}
C {lab_pin.sym} 6000 280 0 0 {name=l_M20_G lab=clk_b}
C {lab_pin.sym} 6040 250 0 1 {name=l_M20_S lab=vdd}
C {lab_pin.sym} 6040 280 0 1 {name=l_M20_B lab=vdd}
T {closes 32 master pass gates fast after clk rise} 5997.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 280 0 0 {name=M21
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6440 310 0 1 {name=l_M21_D lab=menb}
C {lab_pin.sym} 6400 280 0 0 {name=l_M21_G lab=search}
C {lab_pin.sym} 6440 250 0 1 {name=l_M21_S lab=vdd}
C {lab_pin.sym} 6440 280 0 1 {name=l_M21_B lab=vdd}
T {off the closing edge} 6397.5 320.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=M22
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 120 470 0 1 {name=l_M22_D lab=menb}
C {lab_pin.sym} 80 440 0 0 {name=l_M22_G lab=busy_b}
C {lab_pin.sym} 120 410 0 1 {name=l_M22_S lab=vdd}
C {lab_pin.sym} 120 440 0 1 {name=l_M22_B lab=vdd}
T {off the closing edge} 77.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 440 0 0 {name=M23
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 560 410 0 1 {name=l_M23_D lab=free}
C {lab_pin.sym} 520 440 0 0 {name=l_M23_G lab=eval_state}
C {lab_pin.sym} 560 470 0 1 {name=l_M23_S lab=vss}
C {lab_pin.sym} 560 440 0 1 {name=l_M23_B lab=vss}
T {hold-off, free while neither eval nor mloff is high one gate load} 517.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M24
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1060 410 0 1 {name=l_M24_D lab=free}
C {lab_pin.sym} 1020 440 0 0 {name=l_M24_G lab=mloff}
C {lab_pin.sym} 1060 470 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l_M24_B lab=vss}
T {one gate load} 1017.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 440 0 0 {name=M25
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1470 470 0 1 {name=l_M25_D lab=free_stack}
C {lab_pin.sym} 1430 440 0 0 {name=l_M25_G lab=mloff}
C {lab_pin.sym} 1470 410 0 1 {name=l_M25_S lab=vdd}
C {lab_pin.sym} 1470 440 0 1 {name=l_M25_B lab=vdd}
T {series pair, one gate load} 1427.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2830 440 0 0 {name=M26
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2850 470 0 1 {name=l_M26_D lab=free}
C {lab_pin.sym} 2810 440 0 0 {name=l_M26_G lab=eval_state}
C {lab_pin.sym} 2850 410 0 1 {name=l_M26_S lab=free_stack}
C {lab_pin.sym} 2850 440 0 1 {name=l_M26_B lab=vdd}
T {series pair, one gate load} 2807.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 440 0 0 {name=M27
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3250 410 0 1 {name=l_M27_D lab=lp_n}
C {lab_pin.sym} 3210 440 0 0 {name=l_M27_G lab=search_pending}
C {lab_pin.sym} 3250 470 0 1 {name=l_M27_S lab=lp_stack}
C {lab_pin.sym} 3250 440 0 1 {name=l_M27_B lab=vss}
T {latch pulse lp_n = !((free | lp_int) & search_pending), so eval rising does not cut a started pulse. series with the or pair} 3207.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 440 0 0 {name=M28
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4080 410 0 1 {name=l_M28_D lab=lp_stack}
C {lab_pin.sym} 4040 440 0 0 {name=l_M28_G lab=free}
C {lab_pin.sym} 4080 470 0 1 {name=l_M28_S lab=vss}
C {lab_pin.sym} 4080 440 0 1 {name=l_M28_B lab=vss}
T {series with the pending device} 4037.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 440 0 0 {name=M29
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4570 410 0 1 {name=l_M29_D lab=lp_stack}
C {lab_pin.sym} 4530 440 0 0 {name=l_M29_G lab=lp_int}
C {lab_pin.sym} 4570 470 0 1 {name=l_M29_S lab=vss}
C {lab_pin.sym} 4570 440 0 1 {name=l_M29_B lab=vss}
T {holding path, not timed} 4527.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 440 0 0 {name=M30
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5170 470 0 1 {name=l_M30_D lab=lp_n}
C {lab_pin.sym} 5130 440 0 0 {name=l_M30_G lab=search_pending}
C {lab_pin.sym} 5170 410 0 1 {name=l_M30_S lab=vdd}
C {lab_pin.sym} 5170 440 0 1 {name=l_M30_B lab=vdd}
T {ends the pulse} 5127.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 440 0 0 {name=M31
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5460 470 0 1 {name=l_M31_D lab=lp_n}
C {lab_pin.sym} 5420 440 0 0 {name=l_M31_G lab=free}
C {lab_pin.sym} 5460 410 0 1 {name=l_M31_S lab=lp_pull}
C {lab_pin.sym} 5460 440 0 1 {name=l_M31_B lab=vdd}
T {series pair, not timed} 5417.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6030 440 0 0 {name=M32
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6050 470 0 1 {name=l_M32_D lab=lp_pull}
C {lab_pin.sym} 6010 440 0 0 {name=l_M32_G lab=lp_int}
C {lab_pin.sym} 6050 410 0 1 {name=l_M32_S lab=vdd}
C {lab_pin.sym} 6050 440 0 1 {name=l_M32_B lab=vdd}
T {series pair, not timed} 6007.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 440 0 0 {name=M33
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6420 410 0 1 {name=l_M33_D lab=lp_int}
C {lab_pin.sym} 6380 440 0 0 {name=l_M33_G lab=lp_n}
C {lab_pin.sym} 6420 470 0 1 {name=l_M33_S lab=vss}
C {lab_pin.sym} 6420 440 0 1 {name=l_M33_B lab=vss}
T {fanout 3 into the lpb driver} 6377.5 480.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 600 0 0 {name=M34
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 630 0 1 {name=l_M34_D lab=lp_int}
C {lab_pin.sym} 60 600 0 0 {name=l_M34_G lab=lp_n}
C {lab_pin.sym} 100 570 0 1 {name=l_M34_S lab=vdd}
C {lab_pin.sym} 100 600 0 1 {name=l_M34_B lab=vdd}
T {fanout 3 into the lpb driver} 57.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 600 0 0 {name=M35
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 530 570 0 1 {name=l_M35_D lab=lp_pre}
C {lab_pin.sym} 490 600 0 0 {name=l_M35_G lab=lp_int}
C {lab_pin.sym} 530 630 0 1 {name=l_M35_S lab=vss}
C {lab_pin.sym} 530 600 0 1 {name=l_M35_B lab=vss}
T {fanout 3 into the lp driver} 487.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M36
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1060 630 0 1 {name=l_M36_D lab=lp_pre}
C {lab_pin.sym} 1020 600 0 0 {name=l_M36_G lab=lp_int}
C {lab_pin.sym} 1060 570 0 1 {name=l_M36_S lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l_M36_B lab=vdd}
T {fanout 3 into the lp driver} 1017.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=M37
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1480 570 0 1 {name=l_M37_D lab=lpb}
C {lab_pin.sym} 1440 600 0 0 {name=l_M37_G lab=lp_int}
C {lab_pin.sym} 1480 630 0 1 {name=l_M37_S lab=vss}
C {lab_pin.sym} 1480 600 0 1 {name=l_M37_B lab=vss}
T {32 pass gates, 32 keepers and wire} 1437.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2790 600 0 0 {name=M38
w=2.0u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2810 630 0 1 {name=l_M38_D lab=lpb}
C {lab_pin.sym} 2770 600 0 0 {name=l_M38_G lab=lp_int}
C {lab_pin.sym} 2810 570 0 1 {name=l_M38_S lab=vdd}
C {lab_pin.sym} 2810 600 0 1 {name=l_M38_B lab=vdd}
T {32 pass gates, 32 keepers and wire} 2767.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 600 0 0 {name=M39
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 3180 570 0 1 {name=l_M39_D lab=lp}
C {lab_pin.sym} 3140 600 0 0 {name=l_M39_G lab=lp_pre}
C {lab_pin.sym} 3180 630 0 1 {name=l_M39_S lab=vss}
C {lab_pin.sym} 3180 600 0 1 {name=l_M39_B lab=vss}
T {32 pass gates, 32 keepers and wire} 3137.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 600 0 0 {name=M40
w=2.0u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4100 630 0 1 {name=l_M40_D lab=lp}
C {lab_pin.sym} 4060 600 0 0 {name=l_M40_G lab=lp_pre}
C {lab_pin.sym} 4100 570 0 1 {name=l_M40_S lab=vdd}
C {lab_pin.sym} 4100 600 0 1 {name=l_M40_B lab=vdd}
T {32 pass gates, 32 keepers and wire} 4057.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 600 0 0 {name=M41
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4570 570 0 1 {name=l_M41_D lab=search_clear_b}
C {lab_pin.sym} 4530 600 0 0 {name=l_M41_G lab=lp_int}
C {lab_pin.sym} 4570 630 0 1 {name=l_M41_S lab=vss}
C {lab_pin.sym} 4570 600 0 1 {name=l_M41_B lab=vss}
T {search pending clear, sets the pulse width drives the flip-flop reset} 4527.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 600 0 0 {name=M42
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5100 630 0 1 {name=l_M42_D lab=search_clear_b}
C {lab_pin.sym} 5060 600 0 0 {name=l_M42_G lab=lp_int}
C {lab_pin.sym} 5100 570 0 1 {name=l_M42_S lab=vdd}
C {lab_pin.sym} 5100 600 0 1 {name=l_M42_B lab=vdd}
T {drives the flip-flop reset} 5057.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 600 0 0 {name=M43
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 5440 570 0 1 {name=l_M43_D lab=vdd}
C {lab_pin.sym} 5400 600 0 0 {name=l_M43_G lab=lp}
C {lab_pin.sym} 5440 630 0 1 {name=l_M43_S lab=replica_slave}
C {lab_pin.sym} 5440 600 0 1 {name=l_M43_B lab=vss}
T {search line replica at a quarter of the load, sets eval copy of the slave pass gate} 5397.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 600 0 0 {name=M44
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 6020 630 0 1 {name=l_M44_D lab=vdd}
C {lab_pin.sym} 5980 600 0 0 {name=l_M44_G lab=lpb}
C {lab_pin.sym} 6020 570 0 1 {name=l_M44_S lab=replica_slave}
C {lab_pin.sym} 6020 600 0 1 {name=l_M44_B lab=vdd}
T {copy of the slave pass gate} 5977.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6390 600 0 0 {name=M45
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6410 570 0 1 {name=l_M45_D lab=replica_slave}
C {lab_pin.sym} 6370 600 0 0 {name=l_M45_G lab=lpb}
C {lab_pin.sym} 6410 630 0 1 {name=l_M45_S lab=vss}
C {lab_pin.sym} 6410 600 0 1 {name=l_M45_B lab=vss}
T {clears the copy while lp is low} 6367.5 640.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 760 0 0 {name=M46
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 180 730 0 1 {name=l_M46_D lab=replica_slave_b}
C {lab_pin.sym} 140 760 0 0 {name=l_M46_G lab=replica_slave}
C {lab_pin.sym} 180 790 0 1 {name=l_M46_S lab=vss}
C {lab_pin.sym} 180 760 0 1 {name=l_M46_B lab=vss}
T {copy of the first stage, quarter fanout} 137.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 760 0 0 {name=M47
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 590 790 0 1 {name=l_M47_D lab=replica_slave_b}
C {lab_pin.sym} 550 760 0 0 {name=l_M47_G lab=replica_slave}
C {lab_pin.sym} 590 730 0 1 {name=l_M47_S lab=vdd}
C {lab_pin.sym} 590 760 0 1 {name=l_M47_B lab=vdd}
T {copy of the first stage, quarter fanout} 547.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 760 0 0 {name=M48
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1150 730 0 1 {name=l_M48_D lab=set}
C {lab_pin.sym} 1110 760 0 0 {name=l_M48_G lab=replica_slave_b}
C {lab_pin.sym} 1150 790 0 1 {name=l_M48_S lab=vss}
C {lab_pin.sym} 1150 760 0 1 {name=l_M48_B lab=vss}
T {quarter of the line driver} 1107.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 760 0 0 {name=M49
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1560 790 0 1 {name=l_M49_D lab=set}
C {lab_pin.sym} 1520 760 0 0 {name=l_M49_G lab=replica_slave_b}
C {lab_pin.sym} 1560 730 0 1 {name=l_M49_S lab=vdd}
C {lab_pin.sym} 1560 760 0 1 {name=l_M49_B lab=vdd}
T {quarter of the line driver} 1517.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 760 0 0 {name=M50
w=0.3u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2780 730 0 1 {name=l_M50_D lab=vss}
C {lab_pin.sym} 2740 760 0 0 {name=l_M50_G lab=set}
C {lab_pin.sym} 2780 790 0 1 {name=l_M50_S lab=vss}
C {lab_pin.sym} 2780 760 0 1 {name=l_M50_B lab=vss}
T {quarter of the line load, gate capacitance} 2737.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3130 760 0 0 {name=M51
w=0.3u
l=1.0u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3150 790 0 1 {name=l_M51_D lab=vdd}
C {lab_pin.sym} 3110 760 0 0 {name=l_M51_G lab=set}
C {lab_pin.sym} 3150 730 0 1 {name=l_M51_S lab=vdd}
C {lab_pin.sym} 3150 760 0 1 {name=l_M51_B lab=vdd}
T {quarter of the line load, gate capacitance} 3107.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 760 0 0 {name=M52
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4080 730 0 1 {name=l_M52_D lab=eval_hold}
C {lab_pin.sym} 4040 760 0 0 {name=l_M52_G lab=set}
C {lab_pin.sym} 4080 790 0 1 {name=l_M52_S lab=vss}
C {lab_pin.sym} 4080 760 0 1 {name=l_M52_B lab=vss}
T {eval set-reset latch, reset by mloff wins latch node, small load} 4037.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4590 760 0 0 {name=M53
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4610 730 0 1 {name=l_M53_D lab=eval_hold}
C {lab_pin.sym} 4570 760 0 0 {name=l_M53_G lab=eval_state}
C {lab_pin.sym} 4610 790 0 1 {name=l_M53_S lab=vss}
C {lab_pin.sym} 4610 760 0 1 {name=l_M53_B lab=vss}
T {latch node, small load} 4567.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 760 0 0 {name=M54
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5070 790 0 1 {name=l_M54_D lab=eval_hold_stack}
C {lab_pin.sym} 5030 760 0 0 {name=l_M54_G lab=set}
C {lab_pin.sym} 5070 730 0 1 {name=l_M54_S lab=vdd}
C {lab_pin.sym} 5070 760 0 1 {name=l_M54_B lab=vdd}
T {series pair, small load} 5027.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5490 760 0 0 {name=M55
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 5510 790 0 1 {name=l_M55_D lab=eval_hold}
C {lab_pin.sym} 5470 760 0 0 {name=l_M55_G lab=eval_state}
C {lab_pin.sym} 5510 730 0 1 {name=l_M55_S lab=eval_hold_stack}
C {lab_pin.sym} 5510 760 0 1 {name=l_M55_B lab=vdd}
T {series pair, small load} 5467.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6060 760 0 0 {name=M56
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6080 730 0 1 {name=l_M56_D lab=eval_state}
C {lab_pin.sym} 6040 760 0 0 {name=l_M56_G lab=eval_hold}
C {lab_pin.sym} 6080 790 0 1 {name=l_M56_S lab=vss}
C {lab_pin.sym} 6080 760 0 1 {name=l_M56_B lab=vss}
T {drives both output buffers} 6037.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6410 760 0 0 {name=M57
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 6430 730 0 1 {name=l_M57_D lab=eval_state}
C {lab_pin.sym} 6390 760 0 0 {name=l_M57_G lab=mloff}
C {lab_pin.sym} 6430 790 0 1 {name=l_M57_S lab=vss}
C {lab_pin.sym} 6430 760 0 1 {name=l_M57_B lab=vss}
T {reset, drives both output buffers} 6387.5 800.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 950 0 0 {name=M58
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 980 0 1 {name=l_M58_D lab=eval_state_stack}
C {lab_pin.sym} 70 950 0 0 {name=l_M58_G lab=mloff}
C {lab_pin.sym} 110 920 0 1 {name=l_M58_S lab=vdd}
C {lab_pin.sym} 110 950 0 1 {name=l_M58_B lab=vdd}
T {series pair, drives both output buffers} 67.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 950 0 0 {name=M59
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 550 980 0 1 {name=l_M59_D lab=eval_state}
C {lab_pin.sym} 510 950 0 0 {name=l_M59_G lab=eval_hold}
C {lab_pin.sym} 550 920 0 1 {name=l_M59_S lab=eval_state_stack}
C {lab_pin.sym} 550 950 0 1 {name=l_M59_B lab=vdd}
T {series pair, drives both output buffers} 507.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 950 0 0 {name=M60
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1100 920 0 1 {name=l_M60_D lab=evalb}
C {lab_pin.sym} 1060 950 0 0 {name=l_M60_G lab=eval_state}
C {lab_pin.sym} 1100 980 0 1 {name=l_M60_S lab=vss}
C {lab_pin.sym} 1100 950 0 1 {name=l_M60_B lab=vss}
T {eval and evalb drivers 17 row loads and wire} 1057.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 950 0 0 {name=M61
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1510 980 0 1 {name=l_M61_D lab=evalb}
C {lab_pin.sym} 1470 950 0 0 {name=l_M61_G lab=eval_state}
C {lab_pin.sym} 1510 920 0 1 {name=l_M61_S lab=vdd}
C {lab_pin.sym} 1510 950 0 1 {name=l_M61_B lab=vdd}
T {17 row loads and wire} 1467.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 950 0 0 {name=M62
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2850 920 0 1 {name=l_M62_D lab=eval_mid}
C {lab_pin.sym} 2810 950 0 0 {name=l_M62_G lab=eval_state}
C {lab_pin.sym} 2850 980 0 1 {name=l_M62_S lab=vss}
C {lab_pin.sym} 2850 950 0 1 {name=l_M62_B lab=vss}
T {fanout 4 into the eval driver} 2807.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3190 950 0 0 {name=M63
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3210 980 0 1 {name=l_M63_D lab=eval_mid}
C {lab_pin.sym} 3170 950 0 0 {name=l_M63_G lab=eval_state}
C {lab_pin.sym} 3210 920 0 1 {name=l_M63_S lab=vdd}
C {lab_pin.sym} 3210 950 0 1 {name=l_M63_B lab=vdd}
T {fanout 4 into the eval driver} 3167.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 950 0 0 {name=M64
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 4120 920 0 1 {name=l_M64_D lab=eval}
C {lab_pin.sym} 4080 950 0 0 {name=l_M64_G lab=eval_mid}
C {lab_pin.sym} 4120 980 0 1 {name=l_M64_S lab=vss}
C {lab_pin.sym} 4120 950 0 1 {name=l_M64_B lab=vss}
T {17 row loads and wire} 4077.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4570 950 0 0 {name=M65
w=1.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 4590 980 0 1 {name=l_M65_D lab=eval}
C {lab_pin.sym} 4550 950 0 0 {name=l_M65_G lab=eval_mid}
C {lab_pin.sym} 4590 920 0 1 {name=l_M65_S lab=vdd}
C {lab_pin.sym} 4590 950 0 1 {name=l_M65_B lab=vdd}
T {17 row loads and wire} 4547.5 990.5 0 0 0.25 0.25 {}
C {sg13g2_or2_1.sym} 5010 950 0 0 {name=XG1}
C {lab_pin.sym} 5060 900 0 1 {name=l_XG1_X lab=access}
C {lab_pin.sym} 5060 920 0 1 {name=l_XG1_A lab=write_pending}
C {lab_pin.sym} 5060 940 0 1 {name=l_XG1_B lab=read_pending}
C {lab_pin.sym} 5060 960 0 1 {name=l_XG1_VDD lab=vdd}
C {lab_pin.sym} 5060 980 0 1 {name=l_XG1_VSS lab=vss}
T {write and read sequence} 4980 1008 0 0 0.25 0.25 {}
C {sg13g2_buf_1.sym} 5390 950 0 0 {name=XG2}
C {lab_pin.sym} 5440 920 0 1 {name=l_XG2_X lab=access_delay}
C {lab_pin.sym} 5440 940 0 1 {name=l_XG2_A lab=access}
C {lab_pin.sym} 5440 960 0 1 {name=l_XG2_VDD lab=vdd}
C {lab_pin.sym} 5440 980 0 1 {name=l_XG2_VSS lab=vss}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 6130 950 0 0 {name=XG3
VDD=vdd
VSS=vss}
C {lab_pin.sym} 6190 950 0 1 {name=l_XG3_X lab=open}
C {lab_pin.sym} 6070 930 0 0 {name=l_XG3_A lab=access}
C {lab_pin.sym} 6070 970 0 0 {name=l_XG3_B lab=access_delay}
C {sg13g2_dlygate4sd3_1.sym} 6350 950 0 0 {name=XG4}
C {lab_pin.sym} 6400 920 0 1 {name=l_XG4_X lab=open_delay1}
C {lab_pin.sym} 6400 940 0 1 {name=l_XG4_A lab=open}
C {lab_pin.sym} 6400 960 0 1 {name=l_XG4_VDD lab=vdd}
C {lab_pin.sym} 6400 980 0 1 {name=l_XG4_VSS lab=vss}
C {sg13g2_dlygate4sd3_1.sym} 30 1160 0 0 {name=XG5}
C {lab_pin.sym} 80 1130 0 1 {name=l_XG5_X lab=open_delay2}
C {lab_pin.sym} 80 1150 0 1 {name=l_XG5_A lab=open_delay1}
C {lab_pin.sym} 80 1170 0 1 {name=l_XG5_VDD lab=vdd}
C {lab_pin.sym} 80 1190 0 1 {name=l_XG5_VSS lab=vss}
C {sg13g2_dlygate4sd1_1.sym} 440 1160 0 0 {name=XG6}
C {lab_pin.sym} 490 1130 0 1 {name=l_XG6_X lab=open_delay3}
C {lab_pin.sym} 490 1150 0 1 {name=l_XG6_A lab=open_delay2}
C {lab_pin.sym} 490 1170 0 1 {name=l_XG6_VDD lab=vdd}
C {lab_pin.sym} 490 1190 0 1 {name=l_XG6_VSS lab=vss}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1130 1160 0 0 {name=XG7
VDD=vdd
VSS=vss}
C {lab_pin.sym} 1190 1160 0 1 {name=l_XG7_X lab=close}
C {lab_pin.sym} 1070 1140 0 0 {name=l_XG7_A lab=open}
C {lab_pin.sym} 1070 1180 0 0 {name=l_XG7_B lab=open_delay3}
C {sg13g2_buf_1.sym} 1390 1160 0 0 {name=XG8}
C {lab_pin.sym} 1440 1130 0 1 {name=l_XG8_X lab=close_delay}
C {lab_pin.sym} 1440 1150 0 1 {name=l_XG8_A lab=close}
C {lab_pin.sym} 1440 1170 0 1 {name=l_XG8_VDD lab=vdd}
C {lab_pin.sym} 1440 1190 0 1 {name=l_XG8_VSS lab=vss}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2880 1160 0 0 {name=XG9
VDD=vdd
VSS=vss}
C {lab_pin.sym} 2940 1160 0 1 {name=l_XG9_X lab=done}
C {lab_pin.sym} 2820 1140 0 0 {name=l_XG9_A lab=close}
C {lab_pin.sym} 2820 1180 0 0 {name=l_XG9_B lab=close_delay}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3160 1160 0 0 {name=XG10
VDD=vdd
VSS=vss}
C {lab_pin.sym} 3200 1160 0 1 {name=l_XG10_Y lab=access_clear_b}
C {lab_pin.sym} 3120 1160 0 0 {name=l_XG10_A lab=done}
C {sg13g2_nor2b_1.sym} 4020 1160 0 0 {name=XG11}
C {lab_pin.sym} 4070 1110 0 1 {name=l_XG11_Y lab=word_enable}
C {lab_pin.sym} 4070 1130 0 1 {name=l_XG11_A lab=close}
C {lab_pin.sym} 4070 1150 0 1 {name=l_XG11_B_N lab=open}
C {lab_pin.sym} 4070 1170 0 1 {name=l_XG11_VDD lab=vdd}
C {lab_pin.sym} 4070 1190 0 1 {name=l_XG11_VSS lab=vss}
T {strobes end on close_delay, ahead of the flip-flop clear} 3990 1218 0 0 0.25 0.25 {}
C {sg13g2_buf_4.sym} 4490 1160 0 0 {name=XG12}
C {lab_pin.sym} 4540 1130 0 1 {name=l_XG12_X lab=wlen}
C {lab_pin.sym} 4540 1150 0 1 {name=l_XG12_A lab=word_enable}
C {lab_pin.sym} 4540 1170 0 1 {name=l_XG12_VDD lab=vdd}
C {lab_pin.sym} 4540 1190 0 1 {name=l_XG12_VSS lab=vss}
C {sg13g2_nor2b_1.sym} 5010 1160 0 0 {name=XG13}
C {lab_pin.sym} 5060 1110 0 1 {name=l_XG13_Y lab=precharge_off}
C {lab_pin.sym} 5060 1130 0 1 {name=l_XG13_A lab=close_delay}
C {lab_pin.sym} 5060 1150 0 1 {name=l_XG13_B_N lab=access}
C {lab_pin.sym} 5060 1170 0 1 {name=l_XG13_VDD lab=vdd}
C {lab_pin.sym} 5060 1190 0 1 {name=l_XG13_VSS lab=vss}
C {sg13g2_buf_4.sym} 5390 1160 0 0 {name=XG14}
C {lab_pin.sym} 5440 1130 0 1 {name=l_XG14_X lab=preb}
C {lab_pin.sym} 5440 1150 0 1 {name=l_XG14_A lab=precharge_off}
C {lab_pin.sym} 5440 1170 0 1 {name=l_XG14_VDD lab=vdd}
C {lab_pin.sym} 5440 1190 0 1 {name=l_XG14_VSS lab=vss}
C {sg13g2_nor2b_1.sym} 5970 1160 0 0 {name=XG15}
C {lab_pin.sym} 6020 1110 0 1 {name=l_XG15_Y lab=write_enable}
C {lab_pin.sym} 6020 1130 0 1 {name=l_XG15_A lab=close_delay}
C {lab_pin.sym} 6020 1150 0 1 {name=l_XG15_B_N lab=write_pending}
C {lab_pin.sym} 6020 1170 0 1 {name=l_XG15_VDD lab=vdd}
C {lab_pin.sym} 6020 1190 0 1 {name=l_XG15_VSS lab=vss}
C {sg13g2_buf_4.sym} 6350 1160 0 0 {name=XG16}
C {lab_pin.sym} 6400 1130 0 1 {name=l_XG16_X lab=wen}
C {lab_pin.sym} 6400 1150 0 1 {name=l_XG16_A lab=write_enable}
C {lab_pin.sym} 6400 1170 0 1 {name=l_XG16_VDD lab=vdd}
C {lab_pin.sym} 6400 1190 0 1 {name=l_XG16_VSS lab=vss}
C {sg13g2_nor2b_1.sym} 30 1370 0 0 {name=XG17}
C {lab_pin.sym} 80 1320 0 1 {name=l_XG17_Y lab=read_enable}
C {lab_pin.sym} 80 1340 0 1 {name=l_XG17_A lab=close_delay}
C {lab_pin.sym} 80 1360 0 1 {name=l_XG17_B_N lab=read_pending}
C {lab_pin.sym} 80 1380 0 1 {name=l_XG17_VDD lab=vdd}
C {lab_pin.sym} 80 1400 0 1 {name=l_XG17_VSS lab=vss}
C {sg13g2_buf_4.sym} 440 1370 0 0 {name=XG18}
C {lab_pin.sym} 490 1340 0 1 {name=l_XG18_X lab=ren}
C {lab_pin.sym} 490 1360 0 1 {name=l_XG18_A lab=read_enable}
C {lab_pin.sym} 490 1380 0 1 {name=l_XG18_VDD lab=vdd}
C {lab_pin.sym} 490 1400 0 1 {name=l_XG18_VSS lab=vss}
C {sg13g2_inv_4.sym} 980 1370 0 0 {name=XG19}
C {lab_pin.sym} 1030 1340 0 1 {name=l_XG19_Y lab=renb}
C {lab_pin.sym} 1030 1360 0 1 {name=l_XG19_A lab=read_enable}
C {lab_pin.sym} 1030 1380 0 1 {name=l_XG19_VDD lab=vdd}
C {lab_pin.sym} 1030 1400 0 1 {name=l_XG19_VSS lab=vss}
C {sg13g2_buf_2.sym} 1390 1370 0 0 {name=XA0}
C {lab_pin.sym} 1440 1340 0 1 {name=l_XA0_X lab=at0}
C {lab_pin.sym} 1440 1360 0 1 {name=l_XA0_A lab=addr0}
C {lab_pin.sym} 1440 1380 0 1 {name=l_XA0_VDD lab=vdd}
C {lab_pin.sym} 1440 1400 0 1 {name=l_XA0_VSS lab=vss}
T {address buffers} 1360 1428 0 0 0.25 0.25 {}
C {sg13g2_buf_2.sym} 2730 1370 0 0 {name=XA1}
C {lab_pin.sym} 2780 1340 0 1 {name=l_XA1_X lab=at1}
C {lab_pin.sym} 2780 1360 0 1 {name=l_XA1_A lab=addr1}
C {lab_pin.sym} 2780 1380 0 1 {name=l_XA1_VDD lab=vdd}
C {lab_pin.sym} 2780 1400 0 1 {name=l_XA1_VSS lab=vss}
C {sg13g2_buf_2.sym} 3090 1370 0 0 {name=XA2}
C {lab_pin.sym} 3140 1340 0 1 {name=l_XA2_X lab=at2}
C {lab_pin.sym} 3140 1360 0 1 {name=l_XA2_A lab=addr2}
C {lab_pin.sym} 3140 1380 0 1 {name=l_XA2_VDD lab=vdd}
C {lab_pin.sym} 3140 1400 0 1 {name=l_XA2_VSS lab=vss}
C {sg13g2_buf_2.sym} 4020 1370 0 0 {name=XA3}
C {lab_pin.sym} 4070 1340 0 1 {name=l_XA3_X lab=at3}
C {lab_pin.sym} 4070 1360 0 1 {name=l_XA3_A lab=addr3}
C {lab_pin.sym} 4070 1380 0 1 {name=l_XA3_VDD lab=vdd}
C {lab_pin.sym} 4070 1400 0 1 {name=l_XA3_VSS lab=vss}
C {sg13g2_inv_2.sym} 4490 1370 0 0 {name=XB0}
C {lab_pin.sym} 4540 1340 0 1 {name=l_XB0_Y lab=ab0}
C {lab_pin.sym} 4540 1360 0 1 {name=l_XB0_A lab=addr0}
C {lab_pin.sym} 4540 1380 0 1 {name=l_XB0_VDD lab=vdd}
C {lab_pin.sym} 4540 1400 0 1 {name=l_XB0_VSS lab=vss}
C {sg13g2_inv_2.sym} 5010 1370 0 0 {name=XB1}
C {lab_pin.sym} 5060 1340 0 1 {name=l_XB1_Y lab=ab1}
C {lab_pin.sym} 5060 1360 0 1 {name=l_XB1_A lab=addr1}
C {lab_pin.sym} 5060 1380 0 1 {name=l_XB1_VDD lab=vdd}
C {lab_pin.sym} 5060 1400 0 1 {name=l_XB1_VSS lab=vss}
C {sg13g2_inv_2.sym} 5390 1370 0 0 {name=XB2}
C {lab_pin.sym} 5440 1340 0 1 {name=l_XB2_Y lab=ab2}
C {lab_pin.sym} 5440 1360 0 1 {name=l_XB2_A lab=addr2}
C {lab_pin.sym} 5440 1380 0 1 {name=l_XB2_VDD lab=vdd}
C {lab_pin.sym} 5440 1400 0 1 {name=l_XB2_VSS lab=vss}
C {sg13g2_inv_2.sym} 5970 1370 0 0 {name=XB3}
C {lab_pin.sym} 6020 1340 0 1 {name=l_XB3_Y lab=ab3}
C {lab_pin.sym} 6020 1360 0 1 {name=l_XB3_A lab=addr3}
C {lab_pin.sym} 6020 1380 0 1 {name=l_XB3_VDD lab=vdd}
C {lab_pin.sym} 6020 1400 0 1 {name=l_XB3_VSS lab=vss}
