v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -520 30 0 0 {name=p2 lab=search}
C {ipin.sym} -520 60 0 0 {name=p3 lab=write}
C {ipin.sym} -520 90 0 0 {name=p4 lab=read}
C {ipin.sym} -520 120 0 0 {name=p5 lab=done}
C {ipin.sym} -520 150 0 0 {name=p6 lab=addr0}
C {ipin.sym} -520 180 0 0 {name=p7 lab=addr1}
C {ipin.sym} -520 210 0 0 {name=p8 lab=addr2}
C {ipin.sym} -520 240 0 0 {name=p9 lab=addr3}
C {opin.sym} -520 270 0 0 {name=p10 lab=men}
C {opin.sym} -520 300 0 0 {name=p11 lab=menb}
C {opin.sym} -520 330 0 0 {name=p12 lab=evalb}
C {opin.sym} -520 360 0 0 {name=p13 lab=wlen}
C {opin.sym} -520 390 0 0 {name=p14 lab=preb}
C {opin.sym} -520 420 0 0 {name=p15 lab=wen}
C {opin.sym} -520 450 0 0 {name=p16 lab=ren}
C {opin.sym} -520 480 0 0 {name=p17 lab=renb}
C {opin.sym} -520 510 0 0 {name=p18 lab=at0}
C {opin.sym} -520 540 0 0 {name=p19 lab=at1}
C {opin.sym} -520 570 0 0 {name=p20 lab=at2}
C {opin.sym} -520 600 0 0 {name=p21 lab=at3}
C {opin.sym} -520 630 0 0 {name=p22 lab=ab0}
C {opin.sym} -520 660 0 0 {name=p23 lab=ab1}
C {opin.sym} -520 690 0 0 {name=p24 lab=ab2}
C {opin.sym} -520 720 0 0 {name=p25 lab=ab3}
C {iopin.sym} -520 750 0 0 {name=p26 lab=vddn}
C {iopin.sym} -520 780 0 0 {name=p27 lab=vdd}
C {iopin.sym} -520 810 0 0 {name=p28 lab=vss}
T {clock and the eval pulse, set = clk & search latched & clk not yet through three stages} 0 -2680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -2510 0 0 {name=MC1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -2540 0 1 {name=l_MC1_D lab=clkb}
C {lab_pin.sym} 60 -2510 0 0 {name=l_MC1_G lab=clk}
C {lab_pin.sym} 100 -2480 0 1 {name=l_MC1_S lab=vss}
C {lab_pin.sym} 100 -2510 0 1 {name=l_MC1_B lab=vss}
T {men nand, set gate, two latches, aclk} 57.5 -2469.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -2510 0 0 {name=MC2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 -2540 0 1 {name=l_MC2_S lab=vdd}
C {lab_pin.sym} 440 -2510 0 0 {name=l_MC2_G lab=clk}
C {lab_pin.sym} 480 -2480 0 1 {name=l_MC2_D lab=clkb}
C {lab_pin.sym} 480 -2510 0 1 {name=l_MC2_B lab=vdd}
T {men nand, set gate, two latches, aclk} 437.5 -2469.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -2510 0 0 {name=MC3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 -2540 0 1 {name=l_MC3_D lab=clk_d1}
C {lab_pin.sym} 820 -2510 0 0 {name=l_MC3_G lab=clkb}
C {lab_pin.sym} 860 -2480 0 1 {name=l_MC3_S lab=vss}
C {lab_pin.sym} 860 -2510 0 1 {name=l_MC3_B lab=vss}
T {one gate load} 817.5 -2469.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -2510 0 0 {name=MC4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 -2540 0 1 {name=l_MC4_S lab=vdd}
C {lab_pin.sym} 1200 -2510 0 0 {name=l_MC4_G lab=clkb}
C {lab_pin.sym} 1240 -2480 0 1 {name=l_MC4_D lab=clk_d1}
C {lab_pin.sym} 1240 -2510 0 1 {name=l_MC4_B lab=vdd}
T {one gate load} 1197.5 -2469.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -2510 0 0 {name=MC5
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 -2540 0 1 {name=l_MC5_D lab=clk_d2}
C {lab_pin.sym} 1580 -2510 0 0 {name=l_MC5_G lab=clk_d1}
C {lab_pin.sym} 1620 -2480 0 1 {name=l_MC5_S lab=vss}
C {lab_pin.sym} 1620 -2510 0 1 {name=l_MC5_B lab=vss}
T {long, sets the pulse width} 1577.5 -2469.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -2510 0 0 {name=MC6
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 -2540 0 1 {name=l_MC6_S lab=vdd}
C {lab_pin.sym} 1960 -2510 0 0 {name=l_MC6_G lab=clk_d1}
C {lab_pin.sym} 2000 -2480 0 1 {name=l_MC6_D lab=clk_d2}
C {lab_pin.sym} 2000 -2510 0 1 {name=l_MC6_B lab=vdd}
T {long, sets the pulse width} 1957.5 -2469.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -2510 0 0 {name=MC7
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2380 -2540 0 1 {name=l_MC7_D lab=clk_late}
C {lab_pin.sym} 2340 -2510 0 0 {name=l_MC7_G lab=clk_d2}
C {lab_pin.sym} 2380 -2480 0 1 {name=l_MC7_S lab=vss}
C {lab_pin.sym} 2380 -2510 0 1 {name=l_MC7_B lab=vss}
T {one gate load} 2337.5 -2469.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -2510 0 0 {name=MC8
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2760 -2540 0 1 {name=l_MC8_S lab=vdd}
C {lab_pin.sym} 2720 -2510 0 0 {name=l_MC8_G lab=clk_d2}
C {lab_pin.sym} 2760 -2480 0 1 {name=l_MC8_D lab=clk_late}
C {lab_pin.sym} 2760 -2510 0 1 {name=l_MC8_B lab=vdd}
T {one gate load} 2717.5 -2469.5 0 0 0.25 0.25 {}
T {search latch, open while clk is low} 0 -2470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -2300 0 0 {name=MS1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -2330 0 1 {name=l_MS1_D lab=search}
C {lab_pin.sym} 60 -2300 0 0 {name=l_MS1_G lab=clkb}
C {lab_pin.sym} 100 -2270 0 1 {name=l_MS1_S lab=search_m}
C {lab_pin.sym} 100 -2300 0 1 {name=l_MS1_B lab=vss}
T {minimum pass} 57.5 -2259.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -2300 0 0 {name=MS2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 -2330 0 1 {name=l_MS2_S lab=search_m}
C {lab_pin.sym} 440 -2300 0 0 {name=l_MS2_G lab=clk}
C {lab_pin.sym} 480 -2270 0 1 {name=l_MS2_D lab=search}
C {lab_pin.sym} 480 -2300 0 1 {name=l_MS2_B lab=vdd}
T {minimum pass} 437.5 -2259.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -2300 0 0 {name=MS3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 -2330 0 1 {name=l_MS3_D lab=search_mb}
C {lab_pin.sym} 820 -2300 0 0 {name=l_MS3_G lab=search_m}
C {lab_pin.sym} 860 -2270 0 1 {name=l_MS3_S lab=vss}
C {lab_pin.sym} 860 -2300 0 1 {name=l_MS3_B lab=vss}
T {keeper and the set gate} 817.5 -2259.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -2300 0 0 {name=MS4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 -2330 0 1 {name=l_MS4_S lab=vdd}
C {lab_pin.sym} 1200 -2300 0 0 {name=l_MS4_G lab=search_m}
C {lab_pin.sym} 1240 -2270 0 1 {name=l_MS4_D lab=search_mb}
C {lab_pin.sym} 1240 -2300 0 1 {name=l_MS4_B lab=vdd}
T {keeper and the set gate} 1197.5 -2259.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -2300 0 0 {name=MS5
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 -2330 0 1 {name=l_MS5_D lab=search_m}
C {lab_pin.sym} 1580 -2300 0 0 {name=l_MS5_G lab=search_mb}
C {lab_pin.sym} 1620 -2270 0 1 {name=l_MS5_S lab=vss}
C {lab_pin.sym} 1620 -2300 0 1 {name=l_MS5_B lab=vss}
T {weak keeper, pass gate overrides} 1577.5 -2259.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -2300 0 0 {name=MS6
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 -2330 0 1 {name=l_MS6_S lab=vdd}
C {lab_pin.sym} 1960 -2300 0 0 {name=l_MS6_G lab=search_mb}
C {lab_pin.sym} 2000 -2270 0 1 {name=l_MS6_D lab=search_m}
C {lab_pin.sym} 2000 -2300 0 1 {name=l_MS6_B lab=vdd}
T {weak keeper, pass gate overrides} 1957.5 -2259.5 0 0 0.25 0.25 {}
T {set = !(clkb | clk_late | search_mb), a pulse of about three stages after clk rise; every race is longer} 0 -2260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -2090 0 0 {name=MP1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -2120 0 1 {name=l_MP1_D lab=set}
C {lab_pin.sym} 60 -2090 0 0 {name=l_MP1_G lab=clkb}
C {lab_pin.sym} 100 -2060 0 1 {name=l_MP1_S lab=vss}
C {lab_pin.sym} 100 -2090 0 1 {name=l_MP1_B lab=vss}
T {one gate load} 57.5 -2049.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -2090 0 0 {name=MP2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 480 -2120 0 1 {name=l_MP2_D lab=set}
C {lab_pin.sym} 440 -2090 0 0 {name=l_MP2_G lab=clk_late}
C {lab_pin.sym} 480 -2060 0 1 {name=l_MP2_S lab=vss}
C {lab_pin.sym} 480 -2090 0 1 {name=l_MP2_B lab=vss}
T {ends the pulse} 437.5 -2049.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -2090 0 0 {name=MP3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 -2120 0 1 {name=l_MP3_D lab=set}
C {lab_pin.sym} 820 -2090 0 0 {name=l_MP3_G lab=search_mb}
C {lab_pin.sym} 860 -2060 0 1 {name=l_MP3_S lab=vss}
C {lab_pin.sym} 860 -2090 0 1 {name=l_MP3_B lab=vss}
T {one gate load} 817.5 -2049.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -2090 0 0 {name=MP4
w=0.9u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 -2120 0 1 {name=l_MP4_S lab=vdd}
C {lab_pin.sym} 1200 -2090 0 0 {name=l_MP4_G lab=search_mb}
C {lab_pin.sym} 1240 -2060 0 1 {name=l_MP4_D lab=set_stack1}
C {lab_pin.sym} 1240 -2090 0 1 {name=l_MP4_B lab=vdd}
T {series three, starts eval} 1197.5 -2049.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -2090 0 0 {name=MP5
w=0.9u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1620 -2120 0 1 {name=l_MP5_S lab=set_stack1}
C {lab_pin.sym} 1580 -2090 0 0 {name=l_MP5_G lab=clk_late}
C {lab_pin.sym} 1620 -2060 0 1 {name=l_MP5_D lab=set_stack2}
C {lab_pin.sym} 1620 -2090 0 1 {name=l_MP5_B lab=vdd}
T {series three, starts eval} 1577.5 -2049.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -2090 0 0 {name=MP6
w=0.9u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 -2120 0 1 {name=l_MP6_S lab=set_stack2}
C {lab_pin.sym} 1960 -2090 0 0 {name=l_MP6_G lab=clkb}
C {lab_pin.sym} 2000 -2060 0 1 {name=l_MP6_D lab=set}
C {lab_pin.sym} 2000 -2090 0 1 {name=l_MP6_B lab=vdd}
T {series three, starts eval} 1957.5 -2049.5 0 0 0.25 0.25 {}
T {eval set-reset latch, eval_state = !(eval_hold | done), eval_hold = !(set | eval_state); done resets it in one stage} 0 -2050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -1880 0 0 {name=ML1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -1910 0 1 {name=l_ML1_D lab=eval_hold}
C {lab_pin.sym} 60 -1880 0 0 {name=l_ML1_G lab=set}
C {lab_pin.sym} 100 -1850 0 1 {name=l_ML1_S lab=vss}
C {lab_pin.sym} 100 -1880 0 1 {name=l_ML1_B lab=vss}
T {set wins over the eval_state pull-up} 57.5 -1839.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -1880 0 0 {name=ML2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 480 -1910 0 1 {name=l_ML2_D lab=eval_hold}
C {lab_pin.sym} 440 -1880 0 0 {name=l_ML2_G lab=eval_state}
C {lab_pin.sym} 480 -1850 0 1 {name=l_ML2_S lab=vss}
C {lab_pin.sym} 480 -1880 0 1 {name=l_ML2_B lab=vss}
T {holding path} 437.5 -1839.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -1880 0 0 {name=ML3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 860 -1910 0 1 {name=l_ML3_S lab=vdd}
C {lab_pin.sym} 820 -1880 0 0 {name=l_ML3_G lab=eval_state}
C {lab_pin.sym} 860 -1850 0 1 {name=l_ML3_D lab=hold_stack}
C {lab_pin.sym} 860 -1880 0 1 {name=l_ML3_B lab=vdd}
T {series pair, small load} 817.5 -1839.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -1880 0 0 {name=ML4
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 -1910 0 1 {name=l_ML4_S lab=hold_stack}
C {lab_pin.sym} 1200 -1880 0 0 {name=l_ML4_G lab=set}
C {lab_pin.sym} 1240 -1850 0 1 {name=l_ML4_D lab=eval_hold}
C {lab_pin.sym} 1240 -1880 0 1 {name=l_ML4_B lab=vdd}
T {series pair, small load} 1197.5 -1839.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1880 0 0 {name=ML5
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 -1910 0 1 {name=l_ML5_D lab=eval_state}
C {lab_pin.sym} 1580 -1880 0 0 {name=l_ML5_G lab=eval_hold}
C {lab_pin.sym} 1620 -1850 0 1 {name=l_ML5_S lab=vss}
C {lab_pin.sym} 1620 -1880 0 1 {name=l_ML5_B lab=vss}
T {holding path} 1577.5 -1839.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -1880 0 0 {name=ML6
w=2.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2000 -1910 0 1 {name=l_ML6_D lab=eval_state}
C {lab_pin.sym} 1960 -1880 0 0 {name=l_ML6_G lab=done}
C {lab_pin.sym} 2000 -1850 0 1 {name=l_ML6_S lab=vss}
C {lab_pin.sym} 2000 -1880 0 1 {name=l_ML6_B lab=vss}
T {wide, its fall ends the cycle and closes the row latches} 1957.5 -1839.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -1880 0 0 {name=ML7
w=2.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2380 -1910 0 1 {name=l_ML7_S lab=vdd}
C {lab_pin.sym} 2340 -1880 0 0 {name=l_ML7_G lab=done}
C {lab_pin.sym} 2380 -1850 0 1 {name=l_ML7_D lab=state_stack}
C {lab_pin.sym} 2380 -1880 0 1 {name=l_ML7_B lab=vdd}
T {series pair into the evalb buffer and men} 2337.5 -1839.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -1880 0 0 {name=ML8
w=2.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2760 -1910 0 1 {name=l_ML8_S lab=state_stack}
C {lab_pin.sym} 2720 -1880 0 0 {name=l_ML8_G lab=eval_hold}
C {lab_pin.sym} 2760 -1850 0 1 {name=l_ML8_D lab=eval_state}
C {lab_pin.sym} 2760 -1880 0 1 {name=l_ML8_B lab=vdd}
T {series pair into the evalb buffer and men} 2717.5 -1839.5 0 0 0.25 0.25 {}
T {evalb driver on the nets supply} 0 -1840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -1670 0 0 {name=MV1
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -1700 0 1 {name=l_MV1_D lab=evalb}
C {lab_pin.sym} 60 -1670 0 0 {name=l_MV1_G lab=eval_state}
C {lab_pin.sym} 100 -1640 0 1 {name=l_MV1_S lab=vss}
C {lab_pin.sym} 100 -1670 0 1 {name=l_MV1_B lab=vss}
T {its fall starts the race} 57.5 -1629.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -1670 0 0 {name=MV2
w=2.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 -1700 0 1 {name=l_MV2_S lab=vddn}
C {lab_pin.sym} 440 -1670 0 0 {name=l_MV2_G lab=eval_state}
C {lab_pin.sym} 480 -1640 0 1 {name=l_MV2_D lab=evalb}
C {lab_pin.sym} 480 -1670 0 1 {name=l_MV2_B lab=vdd}
T {ml_delay and wire, about 20 fF} 437.5 -1629.5 0 0 0.25 0.25 {}
T {master enable men = !clk & search & !eval_state; a race past clk fall keeps the masters closed} 0 -1630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -1460 0 0 {name=MB1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -1490 0 1 {name=l_MB1_D lab=search_b}
C {lab_pin.sym} 60 -1460 0 0 {name=l_MB1_G lab=search}
C {lab_pin.sym} 100 -1430 0 1 {name=l_MB1_S lab=vss}
C {lab_pin.sym} 100 -1460 0 1 {name=l_MB1_B lab=vss}
T {one gate input} 57.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -1460 0 0 {name=MB2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 -1490 0 1 {name=l_MB2_S lab=vdd}
C {lab_pin.sym} 440 -1460 0 0 {name=l_MB2_G lab=search}
C {lab_pin.sym} 480 -1430 0 1 {name=l_MB2_D lab=search_b}
C {lab_pin.sym} 480 -1460 0 1 {name=l_MB2_B lab=vdd}
T {one gate input} 437.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -1460 0 0 {name=MM1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 -1490 0 1 {name=l_MM1_D lab=men}
C {lab_pin.sym} 820 -1460 0 0 {name=l_MM1_G lab=clk}
C {lab_pin.sym} 860 -1430 0 1 {name=l_MM1_S lab=vss}
C {lab_pin.sym} 860 -1460 0 1 {name=l_MM1_B lab=vss}
T {closes 32 master pass gates fast after clk rise} 817.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -1460 0 0 {name=MM2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1240 -1490 0 1 {name=l_MM2_D lab=men}
C {lab_pin.sym} 1200 -1460 0 0 {name=l_MM2_G lab=search_b}
C {lab_pin.sym} 1240 -1430 0 1 {name=l_MM2_S lab=vss}
C {lab_pin.sym} 1240 -1460 0 1 {name=l_MM2_B lab=vss}
T {off the closing edge} 1197.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1460 0 0 {name=MM3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 -1490 0 1 {name=l_MM3_D lab=men}
C {lab_pin.sym} 1580 -1460 0 0 {name=l_MM3_G lab=eval_state}
C {lab_pin.sym} 1620 -1430 0 1 {name=l_MM3_S lab=vss}
C {lab_pin.sym} 1620 -1460 0 1 {name=l_MM3_B lab=vss}
T {off the closing edge} 1577.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -1460 0 0 {name=MM4
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 -1490 0 1 {name=l_MM4_S lab=vddn}
C {lab_pin.sym} 1960 -1460 0 0 {name=l_MM4_G lab=eval_state}
C {lab_pin.sym} 2000 -1430 0 1 {name=l_MM4_D lab=men_stack1}
C {lab_pin.sym} 2000 -1460 0 1 {name=l_MM4_B lab=vdd}
T {series three into 32 gates, opening not timed} 1957.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -1460 0 0 {name=MM5
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2380 -1490 0 1 {name=l_MM5_S lab=men_stack1}
C {lab_pin.sym} 2340 -1460 0 0 {name=l_MM5_G lab=search_b}
C {lab_pin.sym} 2380 -1430 0 1 {name=l_MM5_D lab=men_stack2}
C {lab_pin.sym} 2380 -1460 0 1 {name=l_MM5_B lab=vdd}
T {series three into 32 gates, opening not timed} 2337.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -1460 0 0 {name=MM6
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2760 -1490 0 1 {name=l_MM6_S lab=men_stack2}
C {lab_pin.sym} 2720 -1460 0 0 {name=l_MM6_G lab=clk}
C {lab_pin.sym} 2760 -1430 0 1 {name=l_MM6_D lab=men}
C {lab_pin.sym} 2760 -1460 0 1 {name=l_MM6_B lab=vdd}
T {series three into 32 gates, opening not timed} 2717.5 -1419.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -1250 0 0 {name=MM7
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -1280 0 1 {name=l_MM7_D lab=menb}
C {lab_pin.sym} 60 -1250 0 0 {name=l_MM7_G lab=clkb}
C {lab_pin.sym} 100 -1220 0 1 {name=l_MM7_S lab=menb_stack1}
C {lab_pin.sym} 100 -1250 0 1 {name=l_MM7_B lab=vss}
T {series three into 32 gates, opening not timed} 57.5 -1209.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -1250 0 0 {name=MM8
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 480 -1280 0 1 {name=l_MM8_D lab=menb_stack1}
C {lab_pin.sym} 440 -1250 0 0 {name=l_MM8_G lab=search}
C {lab_pin.sym} 480 -1220 0 1 {name=l_MM8_S lab=menb_stack2}
C {lab_pin.sym} 480 -1250 0 1 {name=l_MM8_B lab=vss}
T {series three into 32 gates, opening not timed} 437.5 -1209.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -1250 0 0 {name=MM9
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 -1280 0 1 {name=l_MM9_D lab=menb_stack2}
C {lab_pin.sym} 820 -1250 0 0 {name=l_MM9_G lab=evalb}
C {lab_pin.sym} 860 -1220 0 1 {name=l_MM9_S lab=vss}
C {lab_pin.sym} 860 -1250 0 1 {name=l_MM9_B lab=vss}
T {series three into 32 gates, opening not timed} 817.5 -1209.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -1250 0 0 {name=MM10
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 -1280 0 1 {name=l_MM10_S lab=vddn}
C {lab_pin.sym} 1200 -1250 0 0 {name=l_MM10_G lab=clkb}
C {lab_pin.sym} 1240 -1220 0 1 {name=l_MM10_D lab=menb}
C {lab_pin.sym} 1240 -1250 0 1 {name=l_MM10_B lab=vdd}
T {closes 32 master pass gates fast after clk rise} 1197.5 -1209.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1250 0 0 {name=MM11
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1620 -1280 0 1 {name=l_MM11_S lab=vddn}
C {lab_pin.sym} 1580 -1250 0 0 {name=l_MM11_G lab=search}
C {lab_pin.sym} 1620 -1220 0 1 {name=l_MM11_D lab=menb}
C {lab_pin.sym} 1620 -1250 0 1 {name=l_MM11_B lab=vdd}
T {off the closing edge} 1577.5 -1209.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -1250 0 0 {name=MM12
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 -1280 0 1 {name=l_MM12_S lab=vddn}
C {lab_pin.sym} 1960 -1250 0 0 {name=l_MM12_G lab=evalb}
C {lab_pin.sym} 2000 -1220 0 1 {name=l_MM12_D lab=menb}
C {lab_pin.sym} 2000 -1250 0 1 {name=l_MM12_B lab=vdd}
T {off the closing edge} 1957.5 -1209.5 0 0 0.25 0.25 {}
T {access clock, clk passed to the flip-flops while a write or read is latched; the enable changes only while clk is low, so aclk cannot glitch, and the flip-flops idle through searches} 0 -1210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -1040 0 0 {name=MA1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -1070 0 1 {name=l_MA1_D lab=access_requestb}
C {lab_pin.sym} 60 -1040 0 0 {name=l_MA1_G lab=write}
C {lab_pin.sym} 100 -1010 0 1 {name=l_MA1_S lab=vss}
C {lab_pin.sym} 100 -1040 0 1 {name=l_MA1_B lab=vss}
T {one pass gate load} 57.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -1040 0 0 {name=MA2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 480 -1070 0 1 {name=l_MA2_D lab=access_requestb}
C {lab_pin.sym} 440 -1040 0 0 {name=l_MA2_G lab=read}
C {lab_pin.sym} 480 -1010 0 1 {name=l_MA2_S lab=vss}
C {lab_pin.sym} 480 -1040 0 1 {name=l_MA2_B lab=vss}
T {one pass gate load} 437.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -1040 0 0 {name=MA3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 860 -1070 0 1 {name=l_MA3_S lab=vdd}
C {lab_pin.sym} 820 -1040 0 0 {name=l_MA3_G lab=write}
C {lab_pin.sym} 860 -1010 0 1 {name=l_MA3_D lab=request_stack}
C {lab_pin.sym} 860 -1040 0 1 {name=l_MA3_B lab=vdd}
T {series pair, not timed} 817.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -1040 0 0 {name=MA4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 -1070 0 1 {name=l_MA4_S lab=request_stack}
C {lab_pin.sym} 1200 -1040 0 0 {name=l_MA4_G lab=read}
C {lab_pin.sym} 1240 -1010 0 1 {name=l_MA4_D lab=access_requestb}
C {lab_pin.sym} 1240 -1040 0 1 {name=l_MA4_B lab=vdd}
T {series pair, not timed} 1197.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1040 0 0 {name=MA5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 -1070 0 1 {name=l_MA5_D lab=access_requestb}
C {lab_pin.sym} 1580 -1040 0 0 {name=l_MA5_G lab=clkb}
C {lab_pin.sym} 1620 -1010 0 1 {name=l_MA5_S lab=access_idle}
C {lab_pin.sym} 1620 -1040 0 1 {name=l_MA5_B lab=vss}
T {minimum pass} 1577.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -1040 0 0 {name=MA6
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2000 -1070 0 1 {name=l_MA6_S lab=access_idle}
C {lab_pin.sym} 1960 -1040 0 0 {name=l_MA6_G lab=clk}
C {lab_pin.sym} 2000 -1010 0 1 {name=l_MA6_D lab=access_requestb}
C {lab_pin.sym} 2000 -1040 0 1 {name=l_MA6_B lab=vdd}
T {minimum pass} 1957.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -1040 0 0 {name=MA7
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2380 -1070 0 1 {name=l_MA7_D lab=access_idle_b}
C {lab_pin.sym} 2340 -1040 0 0 {name=l_MA7_G lab=access_idle}
C {lab_pin.sym} 2380 -1010 0 1 {name=l_MA7_S lab=vss}
C {lab_pin.sym} 2380 -1040 0 1 {name=l_MA7_B lab=vss}
T {keeper and the clock pass gate} 2337.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -1040 0 0 {name=MA8
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2760 -1070 0 1 {name=l_MA8_S lab=vdd}
C {lab_pin.sym} 2720 -1040 0 0 {name=l_MA8_G lab=access_idle}
C {lab_pin.sym} 2760 -1010 0 1 {name=l_MA8_D lab=access_idle_b}
C {lab_pin.sym} 2760 -1040 0 1 {name=l_MA8_B lab=vdd}
T {keeper and the clock pass gate} 2717.5 -999.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -830 0 0 {name=MA9
w=0.15u
l=1.0u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 -860 0 1 {name=l_MA9_D lab=access_idle}
C {lab_pin.sym} 60 -830 0 0 {name=l_MA9_G lab=access_idle_b}
C {lab_pin.sym} 100 -800 0 1 {name=l_MA9_S lab=vss}
C {lab_pin.sym} 100 -830 0 1 {name=l_MA9_B lab=vss}
T {weak keeper, pass gate overrides} 57.5 -789.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -830 0 0 {name=MA10
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 -860 0 1 {name=l_MA10_S lab=vdd}
C {lab_pin.sym} 440 -830 0 0 {name=l_MA10_G lab=access_idle_b}
C {lab_pin.sym} 480 -800 0 1 {name=l_MA10_D lab=access_idle}
C {lab_pin.sym} 480 -830 0 1 {name=l_MA10_B lab=vdd}
T {weak keeper, pass gate overrides} 437.5 -789.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -830 0 0 {name=MA11
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 860 -860 0 1 {name=l_MA11_D lab=clk}
C {lab_pin.sym} 820 -830 0 0 {name=l_MA11_G lab=access_idle_b}
C {lab_pin.sym} 860 -800 0 1 {name=l_MA11_S lab=aclk}
C {lab_pin.sym} 860 -830 0 1 {name=l_MA11_B lab=vss}
T {passes clk with no gate delay, so the word line keeps its timing} 817.5 -789.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -830 0 0 {name=MA12
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1240 -860 0 1 {name=l_MA12_S lab=aclk}
C {lab_pin.sym} 1200 -830 0 0 {name=l_MA12_G lab=access_idle}
C {lab_pin.sym} 1240 -800 0 1 {name=l_MA12_D lab=clk}
C {lab_pin.sym} 1240 -830 0 1 {name=l_MA12_B lab=vdd}
T {passes clk with no gate delay, so the word line keeps its timing} 1197.5 -789.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -830 0 0 {name=MA13
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1620 -860 0 1 {name=l_MA13_D lab=aclk}
C {lab_pin.sym} 1580 -830 0 0 {name=l_MA13_G lab=access_idle}
C {lab_pin.sym} 1620 -800 0 1 {name=l_MA13_S lab=vss}
C {lab_pin.sym} 1620 -830 0 1 {name=l_MA13_B lab=vss}
T {holds aclk low in searches} 1577.5 -789.5 0 0 0.25 0.25 {}
C {sg13g2_dfrbpq_1.sym} 450 130 0 0 {name=XFW}
C {lab_pin.sym} 510 80 0 1 {name=l_XFW_Q lab=write_pending}
C {lab_pin.sym} 510 100 0 1 {name=l_XFW_CLK lab=aclk}
C {lab_pin.sym} 510 120 0 1 {name=l_XFW_D lab=write}
C {lab_pin.sym} 510 140 0 1 {name=l_XFW_RESET_B lab=access_clear_b}
C {lab_pin.sym} 510 160 0 1 {name=l_XFW_VDD lab=vdd}
C {lab_pin.sym} 510 180 0 1 {name=l_XFW_VSS lab=vss}
C {sg13g2_dfrbpq_1.sym} 1210 130 0 0 {name=XFR}
C {lab_pin.sym} 1270 80 0 1 {name=l_XFR_Q lab=read_pending}
C {lab_pin.sym} 1270 100 0 1 {name=l_XFR_CLK lab=aclk}
C {lab_pin.sym} 1270 120 0 1 {name=l_XFR_D lab=read}
C {lab_pin.sym} 1270 140 0 1 {name=l_XFR_RESET_B lab=access_clear_b}
C {lab_pin.sym} 1270 160 0 1 {name=l_XFR_VDD lab=vdd}
C {lab_pin.sym} 1270 180 0 1 {name=l_XFR_VSS lab=vss}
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
C {lab_pin.sym} 7130 1370 0 1 {name=l_XG9_Y lab=access_done}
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
C {lab_pin.sym} 7340 1420 0 0 {name=l_XG10_A lab=access_done}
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
