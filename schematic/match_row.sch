v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 0 0 0 {name=p1 lab=ml}
C {iopin.sym} -520 30 0 0 {name=p2 lab=match}
C {iopin.sym} -520 60 0 0 {name=p3 lab=hit}
C {ipin.sym} -520 90 0 0 {name=p4 lab=sl0}
C {ipin.sym} -520 120 0 0 {name=p5 lab=sl1}
C {ipin.sym} -520 150 0 0 {name=p6 lab=sl2}
C {ipin.sym} -520 180 0 0 {name=p7 lab=sl3}
C {ipin.sym} -520 210 0 0 {name=p8 lab=sl4}
C {ipin.sym} -520 240 0 0 {name=p9 lab=sl5}
C {ipin.sym} -520 270 0 0 {name=p10 lab=sl6}
C {ipin.sym} -520 300 0 0 {name=p11 lab=sl7}
C {ipin.sym} -520 330 0 0 {name=p12 lab=sl8}
C {ipin.sym} -520 360 0 0 {name=p13 lab=sl9}
C {ipin.sym} -520 390 0 0 {name=p14 lab=sl10}
C {ipin.sym} -520 420 0 0 {name=p15 lab=sl11}
C {ipin.sym} -520 450 0 0 {name=p16 lab=sl12}
C {ipin.sym} -520 480 0 0 {name=p17 lab=sl13}
C {ipin.sym} -520 510 0 0 {name=p18 lab=sl14}
C {ipin.sym} -520 540 0 0 {name=p19 lab=sl15}
C {ipin.sym} -520 570 0 0 {name=p20 lab=slb0}
C {ipin.sym} -390 0 0 0 {name=p21 lab=slb1}
C {ipin.sym} -390 30 0 0 {name=p22 lab=slb2}
C {ipin.sym} -390 60 0 0 {name=p23 lab=slb3}
C {ipin.sym} -390 90 0 0 {name=p24 lab=slb4}
C {ipin.sym} -390 120 0 0 {name=p25 lab=slb5}
C {ipin.sym} -390 150 0 0 {name=p26 lab=slb6}
C {ipin.sym} -390 180 0 0 {name=p27 lab=slb7}
C {ipin.sym} -390 210 0 0 {name=p28 lab=slb8}
C {ipin.sym} -390 240 0 0 {name=p29 lab=slb9}
C {ipin.sym} -390 270 0 0 {name=p30 lab=slb10}
C {ipin.sym} -390 300 0 0 {name=p31 lab=slb11}
C {ipin.sym} -390 330 0 0 {name=p32 lab=slb12}
C {ipin.sym} -390 360 0 0 {name=p33 lab=slb13}
C {ipin.sym} -390 390 0 0 {name=p34 lab=slb14}
C {ipin.sym} -390 420 0 0 {name=p35 lab=slb15}
C {ipin.sym} -390 450 0 0 {name=p36 lab=s1_0}
C {ipin.sym} -390 480 0 0 {name=p37 lab=s1_1}
C {ipin.sym} -390 510 0 0 {name=p38 lab=s1_2}
C {ipin.sym} -390 540 0 0 {name=p39 lab=s1_3}
C {ipin.sym} -390 570 0 0 {name=p40 lab=s1_4}
C {ipin.sym} -260 0 0 0 {name=p41 lab=s1_5}
C {ipin.sym} -260 30 0 0 {name=p42 lab=s1_6}
C {ipin.sym} -260 60 0 0 {name=p43 lab=s1_7}
C {ipin.sym} -260 90 0 0 {name=p44 lab=s1_8}
C {ipin.sym} -260 120 0 0 {name=p45 lab=s1_9}
C {ipin.sym} -260 150 0 0 {name=p46 lab=s1_10}
C {ipin.sym} -260 180 0 0 {name=p47 lab=s1_11}
C {ipin.sym} -260 210 0 0 {name=p48 lab=s1_12}
C {ipin.sym} -260 240 0 0 {name=p49 lab=s1_13}
C {ipin.sym} -260 270 0 0 {name=p50 lab=s1_14}
C {ipin.sym} -260 300 0 0 {name=p51 lab=s1_15}
C {ipin.sym} -260 330 0 0 {name=p52 lab=s0_0}
C {ipin.sym} -260 360 0 0 {name=p53 lab=s0_1}
C {ipin.sym} -260 390 0 0 {name=p54 lab=s0_2}
C {ipin.sym} -260 420 0 0 {name=p55 lab=s0_3}
C {ipin.sym} -260 450 0 0 {name=p56 lab=s0_4}
C {ipin.sym} -260 480 0 0 {name=p57 lab=s0_5}
C {ipin.sym} -260 510 0 0 {name=p58 lab=s0_6}
C {ipin.sym} -260 540 0 0 {name=p59 lab=s0_7}
C {ipin.sym} -260 570 0 0 {name=p60 lab=s0_8}
C {ipin.sym} -130 0 0 0 {name=p61 lab=s0_9}
C {ipin.sym} -130 30 0 0 {name=p62 lab=s0_10}
C {ipin.sym} -130 60 0 0 {name=p63 lab=s0_11}
C {ipin.sym} -130 90 0 0 {name=p64 lab=s0_12}
C {ipin.sym} -130 120 0 0 {name=p65 lab=s0_13}
C {ipin.sym} -130 150 0 0 {name=p66 lab=s0_14}
C {ipin.sym} -130 180 0 0 {name=p67 lab=s0_15}
C {ipin.sym} -130 210 0 0 {name=p68 lab=vbp}
C {ipin.sym} -130 240 0 0 {name=p69 lab=evalb}
C {ipin.sym} -130 270 0 0 {name=p70 lab=mloff}
C {iopin.sym} -130 300 0 0 {name=p71 lab=vdd}
C {iopin.sym} -130 330 0 0 {name=p72 lab=vss}
C {tcam_cmp.sym} 110 60 0 0 {name=xcmp0}
C {lab_pin.sym} 160 30 0 1 {name=l_xcmp0_ml lab=ml}
C {lab_pin.sym} 60 30 0 0 {name=l_xcmp0_sl lab=sl0}
C {lab_pin.sym} 60 50 0 0 {name=l_xcmp0_slb lab=slb0}
C {lab_pin.sym} 60 70 0 0 {name=l_xcmp0_s1 lab=s1_0}
C {lab_pin.sym} 60 90 0 0 {name=l_xcmp0_s0 lab=s0_0}
C {lab_pin.sym} 160 50 0 1 {name=l_xcmp0_vss lab=vss}
T {compare stacks} 57.5 118 0 0 0.25 0.25 {}
C {tcam_cmp.sym} 560 60 0 0 {name=xcmp1}
C {lab_pin.sym} 610 30 0 1 {name=l_xcmp1_ml lab=ml}
C {lab_pin.sym} 510 30 0 0 {name=l_xcmp1_sl lab=sl1}
C {lab_pin.sym} 510 50 0 0 {name=l_xcmp1_slb lab=slb1}
C {lab_pin.sym} 510 70 0 0 {name=l_xcmp1_s1 lab=s1_1}
C {lab_pin.sym} 510 90 0 0 {name=l_xcmp1_s0 lab=s0_1}
C {lab_pin.sym} 610 50 0 1 {name=l_xcmp1_vss lab=vss}
C {tcam_cmp.sym} 1180 60 0 0 {name=xcmp2}
C {lab_pin.sym} 1230 30 0 1 {name=l_xcmp2_ml lab=ml}
C {lab_pin.sym} 1130 30 0 0 {name=l_xcmp2_sl lab=sl2}
C {lab_pin.sym} 1130 50 0 0 {name=l_xcmp2_slb lab=slb2}
C {lab_pin.sym} 1130 70 0 0 {name=l_xcmp2_s1 lab=s1_2}
C {lab_pin.sym} 1130 90 0 0 {name=l_xcmp2_s0 lab=s0_2}
C {lab_pin.sym} 1230 50 0 1 {name=l_xcmp2_vss lab=vss}
C {tcam_cmp.sym} 1520 60 0 0 {name=xcmp3}
C {lab_pin.sym} 1570 30 0 1 {name=l_xcmp3_ml lab=ml}
C {lab_pin.sym} 1470 30 0 0 {name=l_xcmp3_sl lab=sl3}
C {lab_pin.sym} 1470 50 0 0 {name=l_xcmp3_slb lab=slb3}
C {lab_pin.sym} 1470 70 0 0 {name=l_xcmp3_s1 lab=s1_3}
C {lab_pin.sym} 1470 90 0 0 {name=l_xcmp3_s0 lab=s0_3}
C {lab_pin.sym} 1570 50 0 1 {name=l_xcmp3_vss lab=vss}
C {tcam_cmp.sym} 1980 60 0 0 {name=xcmp4}
C {lab_pin.sym} 2030 30 0 1 {name=l_xcmp4_ml lab=ml}
C {lab_pin.sym} 1930 30 0 0 {name=l_xcmp4_sl lab=sl4}
C {lab_pin.sym} 1930 50 0 0 {name=l_xcmp4_slb lab=slb4}
C {lab_pin.sym} 1930 70 0 0 {name=l_xcmp4_s1 lab=s1_4}
C {lab_pin.sym} 1930 90 0 0 {name=l_xcmp4_s0 lab=s0_4}
C {lab_pin.sym} 2030 50 0 1 {name=l_xcmp4_vss lab=vss}
C {tcam_cmp.sym} 2350 60 0 0 {name=xcmp5}
C {lab_pin.sym} 2400 30 0 1 {name=l_xcmp5_ml lab=ml}
C {lab_pin.sym} 2300 30 0 0 {name=l_xcmp5_sl lab=sl5}
C {lab_pin.sym} 2300 50 0 0 {name=l_xcmp5_slb lab=slb5}
C {lab_pin.sym} 2300 70 0 0 {name=l_xcmp5_s1 lab=s1_5}
C {lab_pin.sym} 2300 90 0 0 {name=l_xcmp5_s0 lab=s0_5}
C {lab_pin.sym} 2400 50 0 1 {name=l_xcmp5_vss lab=vss}
C {tcam_cmp.sym} 2740 60 0 0 {name=xcmp6}
C {lab_pin.sym} 2790 30 0 1 {name=l_xcmp6_ml lab=ml}
C {lab_pin.sym} 2690 30 0 0 {name=l_xcmp6_sl lab=sl6}
C {lab_pin.sym} 2690 50 0 0 {name=l_xcmp6_slb lab=slb6}
C {lab_pin.sym} 2690 70 0 0 {name=l_xcmp6_s1 lab=s1_6}
C {lab_pin.sym} 2690 90 0 0 {name=l_xcmp6_s0 lab=s0_6}
C {lab_pin.sym} 2790 50 0 1 {name=l_xcmp6_vss lab=vss}
C {tcam_cmp.sym} 3040 60 0 0 {name=xcmp7}
C {lab_pin.sym} 3090 30 0 1 {name=l_xcmp7_ml lab=ml}
C {lab_pin.sym} 2990 30 0 0 {name=l_xcmp7_sl lab=sl7}
C {lab_pin.sym} 2990 50 0 0 {name=l_xcmp7_slb lab=slb7}
C {lab_pin.sym} 2990 70 0 0 {name=l_xcmp7_s1 lab=s1_7}
C {lab_pin.sym} 2990 90 0 0 {name=l_xcmp7_s0 lab=s0_7}
C {lab_pin.sym} 3090 50 0 1 {name=l_xcmp7_vss lab=vss}
C {tcam_cmp.sym} 110 250 0 0 {name=xcmp8}
C {lab_pin.sym} 160 220 0 1 {name=l_xcmp8_ml lab=ml}
C {lab_pin.sym} 60 220 0 0 {name=l_xcmp8_sl lab=sl8}
C {lab_pin.sym} 60 240 0 0 {name=l_xcmp8_slb lab=slb8}
C {lab_pin.sym} 60 260 0 0 {name=l_xcmp8_s1 lab=s1_8}
C {lab_pin.sym} 60 280 0 0 {name=l_xcmp8_s0 lab=s0_8}
C {lab_pin.sym} 160 240 0 1 {name=l_xcmp8_vss lab=vss}
C {tcam_cmp.sym} 560 250 0 0 {name=xcmp9}
C {lab_pin.sym} 610 220 0 1 {name=l_xcmp9_ml lab=ml}
C {lab_pin.sym} 510 220 0 0 {name=l_xcmp9_sl lab=sl9}
C {lab_pin.sym} 510 240 0 0 {name=l_xcmp9_slb lab=slb9}
C {lab_pin.sym} 510 260 0 0 {name=l_xcmp9_s1 lab=s1_9}
C {lab_pin.sym} 510 280 0 0 {name=l_xcmp9_s0 lab=s0_9}
C {lab_pin.sym} 610 240 0 1 {name=l_xcmp9_vss lab=vss}
C {tcam_cmp.sym} 1190 250 0 0 {name=xcmp10}
C {lab_pin.sym} 1240 220 0 1 {name=l_xcmp10_ml lab=ml}
C {lab_pin.sym} 1140 220 0 0 {name=l_xcmp10_sl lab=sl10}
C {lab_pin.sym} 1140 240 0 0 {name=l_xcmp10_slb lab=slb10}
C {lab_pin.sym} 1140 260 0 0 {name=l_xcmp10_s1 lab=s1_10}
C {lab_pin.sym} 1140 280 0 0 {name=l_xcmp10_s0 lab=s0_10}
C {lab_pin.sym} 1240 240 0 1 {name=l_xcmp10_vss lab=vss}
C {tcam_cmp.sym} 1530 250 0 0 {name=xcmp11}
C {lab_pin.sym} 1580 220 0 1 {name=l_xcmp11_ml lab=ml}
C {lab_pin.sym} 1480 220 0 0 {name=l_xcmp11_sl lab=sl11}
C {lab_pin.sym} 1480 240 0 0 {name=l_xcmp11_slb lab=slb11}
C {lab_pin.sym} 1480 260 0 0 {name=l_xcmp11_s1 lab=s1_11}
C {lab_pin.sym} 1480 280 0 0 {name=l_xcmp11_s0 lab=s0_11}
C {lab_pin.sym} 1580 240 0 1 {name=l_xcmp11_vss lab=vss}
C {tcam_cmp.sym} 1990 250 0 0 {name=xcmp12}
C {lab_pin.sym} 2040 220 0 1 {name=l_xcmp12_ml lab=ml}
C {lab_pin.sym} 1940 220 0 0 {name=l_xcmp12_sl lab=sl12}
C {lab_pin.sym} 1940 240 0 0 {name=l_xcmp12_slb lab=slb12}
C {lab_pin.sym} 1940 260 0 0 {name=l_xcmp12_s1 lab=s1_12}
C {lab_pin.sym} 1940 280 0 0 {name=l_xcmp12_s0 lab=s0_12}
C {lab_pin.sym} 2040 240 0 1 {name=l_xcmp12_vss lab=vss}
C {tcam_cmp.sym} 2360 250 0 0 {name=xcmp13}
C {lab_pin.sym} 2410 220 0 1 {name=l_xcmp13_ml lab=ml}
C {lab_pin.sym} 2310 220 0 0 {name=l_xcmp13_sl lab=sl13}
C {lab_pin.sym} 2310 240 0 0 {name=l_xcmp13_slb lab=slb13}
C {lab_pin.sym} 2310 260 0 0 {name=l_xcmp13_s1 lab=s1_13}
C {lab_pin.sym} 2310 280 0 0 {name=l_xcmp13_s0 lab=s0_13}
C {lab_pin.sym} 2410 240 0 1 {name=l_xcmp13_vss lab=vss}
C {tcam_cmp.sym} 2750 250 0 0 {name=xcmp14}
C {lab_pin.sym} 2800 220 0 1 {name=l_xcmp14_ml lab=ml}
C {lab_pin.sym} 2700 220 0 0 {name=l_xcmp14_sl lab=sl14}
C {lab_pin.sym} 2700 240 0 0 {name=l_xcmp14_slb lab=slb14}
C {lab_pin.sym} 2700 260 0 0 {name=l_xcmp14_s1 lab=s1_14}
C {lab_pin.sym} 2700 280 0 0 {name=l_xcmp14_s0 lab=s0_14}
C {lab_pin.sym} 2800 240 0 1 {name=l_xcmp14_vss lab=vss}
C {tcam_cmp.sym} 3050 250 0 0 {name=xcmp15}
C {lab_pin.sym} 3100 220 0 1 {name=l_xcmp15_ml lab=ml}
C {lab_pin.sym} 3000 220 0 0 {name=l_xcmp15_sl lab=sl15}
C {lab_pin.sym} 3000 240 0 0 {name=l_xcmp15_slb lab=slb15}
C {lab_pin.sym} 3000 260 0 0 {name=l_xcmp15_s1 lab=s1_15}
C {lab_pin.sym} 3000 280 0 0 {name=l_xcmp15_s0 lab=s0_15}
C {lab_pin.sym} 3100 240 0 1 {name=l_xcmp15_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 400 0 0 {name=switch
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 430 0 1 {name=l_switch_D lab=top}
C {lab_pin.sym} 50 400 0 0 {name=l_switch_G lab=enb}
C {lab_pin.sym} 90 370 0 1 {name=l_switch_S lab=vdd}
C {lab_pin.sym} 90 400 0 1 {name=l_switch_B lab=vdd}
T {race source on the supply side, where it has full gate drive} 47.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=source
w=3u
l=0.5u
ng=3
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 540 430 0 1 {name=l_source_D lab=ml}
C {lab_pin.sym} 500 400 0 0 {name=l_source_G lab=vbp}
C {lab_pin.sym} 540 370 0 1 {name=l_source_S lab=top}
C {lab_pin.sym} 540 400 0 1 {name=l_source_B lab=vdd}
T {3 fingers of 1u/0.5u against 5 in the bias diode; small gate area limits the kick into vbp} 497.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=reset
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1180 370 0 1 {name=l_reset_D lab=ml}
C {lab_pin.sym} 1140 400 0 0 {name=l_reset_G lab=evalb}
C {lab_pin.sym} 1180 430 0 1 {name=l_reset_S lab=vss}
C {lab_pin.sym} 1180 400 0 1 {name=l_reset_B lab=vss}
T {clears ml in about 0.2 ns after the race} 1137.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 400 0 0 {name=sensep
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1490 430 0 1 {name=l_sensep_D lab=sense}
C {lab_pin.sym} 1450 400 0 0 {name=l_sensep_G lab=ml}
C {lab_pin.sym} 1490 370 0 1 {name=l_sensep_S lab=vdd}
C {lab_pin.sym} 1490 400 0 1 {name=l_sensep_B lab=vdd}
T {sense amplifier weak long pull-up puts the threshold near 0.45 V} 1447.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 400 0 0 {name=sensen
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1950 370 0 1 {name=l_sensen_D lab=sense}
C {lab_pin.sym} 1910 400 0 0 {name=l_sensen_G lab=ml}
C {lab_pin.sym} 1950 430 0 1 {name=l_sensen_S lab=vss}
C {lab_pin.sym} 1950 400 0 1 {name=l_sensen_B lab=vss}
T {strong input device, 0.078 um2 for a small offset} 1907.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 400 0 0 {name=hitp
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2350 430 0 1 {name=l_hitp_D lab=hit}
C {lab_pin.sym} 2310 400 0 0 {name=l_hitp_G lab=sense}
C {lab_pin.sym} 2350 370 0 1 {name=l_hitp_S lab=vdd}
C {lab_pin.sym} 2350 400 0 1 {name=l_hitp_B lab=vdd}
T {buffer keeps the latch charge off the sense node} 2307.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 400 0 0 {name=hitn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2740 370 0 1 {name=l_hitn_D lab=hit}
C {lab_pin.sym} 2700 400 0 0 {name=l_hitn_G lab=sense}
C {lab_pin.sym} 2740 430 0 1 {name=l_hitn_S lab=vss}
C {lab_pin.sym} 2740 400 0 1 {name=l_hitn_B lab=vss}
T {minimum} 2697.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 400 0 0 {name=norpa
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3040 430 0 1 {name=l_norpa_D lab=norm}
C {lab_pin.sym} 3000 400 0 0 {name=l_norpa_G lab=evalb}
C {lab_pin.sym} 3040 370 0 1 {name=l_norpa_S lab=vdd}
C {lab_pin.sym} 3040 400 0 1 {name=l_norpa_B lab=vdd}
T {race enable series pair sized up 2x} 2997.5 440.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 560 0 0 {name=norpb
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 110 590 0 1 {name=l_norpb_D lab=en}
C {lab_pin.sym} 70 560 0 0 {name=l_norpb_G lab=mloff}
C {lab_pin.sym} 110 530 0 1 {name=l_norpb_S lab=norm}
C {lab_pin.sym} 110 560 0 1 {name=l_norpb_B lab=vdd}
T {series pair sized up 2x} 67.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 560 0 0 {name=norna
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 550 530 0 1 {name=l_norna_D lab=en}
C {lab_pin.sym} 510 560 0 0 {name=l_norna_G lab=evalb}
C {lab_pin.sym} 550 590 0 1 {name=l_norna_S lab=vss}
C {lab_pin.sym} 550 560 0 1 {name=l_norna_B lab=vss}
T {minimum} 507.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 560 0 0 {name=nornb
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1180 530 0 1 {name=l_nornb_D lab=en}
C {lab_pin.sym} 1140 560 0 0 {name=l_nornb_G lab=mloff}
C {lab_pin.sym} 1180 590 0 1 {name=l_nornb_S lab=vss}
C {lab_pin.sym} 1180 560 0 1 {name=l_nornb_B lab=vss}
T {minimum} 1137.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 560 0 0 {name=enbp
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1490 590 0 1 {name=l_enbp_D lab=enb}
C {lab_pin.sym} 1450 560 0 0 {name=l_enbp_G lab=en}
C {lab_pin.sym} 1490 530 0 1 {name=l_enbp_S lab=vdd}
C {lab_pin.sym} 1490 560 0 1 {name=l_enbp_B lab=vdd}
T {drives the source switch gate} 1447.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 560 0 0 {name=enbn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1950 530 0 1 {name=l_enbn_D lab=enb}
C {lab_pin.sym} 1910 560 0 0 {name=l_enbn_G lab=en}
C {lab_pin.sym} 1950 590 0 1 {name=l_enbn_S lab=vss}
C {lab_pin.sym} 1950 560 0 1 {name=l_enbn_B lab=vss}
T {fast fall opens the source} 1907.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 560 0 0 {name=passn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2320 530 0 1 {name=l_passn_D lab=hit}
C {lab_pin.sym} 2280 560 0 0 {name=l_passn_G lab=en}
C {lab_pin.sym} 2320 590 0 1 {name=l_passn_S lab=hold}
C {lab_pin.sym} 2320 560 0 1 {name=l_passn_B lab=vss}
T {output latch, open while en minimum} 2277.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 560 0 0 {name=passp
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2720 590 0 1 {name=l_passp_D lab=hit}
C {lab_pin.sym} 2680 560 0 0 {name=l_passp_G lab=enb}
C {lab_pin.sym} 2720 530 0 1 {name=l_passp_S lab=hold}
C {lab_pin.sym} 2720 560 0 1 {name=l_passp_B lab=vdd}
T {minimum} 2677.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 560 0 0 {name=keepip
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 3030 590 0 1 {name=l_keepip_D lab=holdb}
C {lab_pin.sym} 2990 560 0 0 {name=l_keepip_G lab=hold}
C {lab_pin.sym} 3030 530 0 1 {name=l_keepip_S lab=vdd}
C {lab_pin.sym} 3030 560 0 1 {name=l_keepip_B lab=vdd}
T {minimum} 2987.5 600.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 720 0 0 {name=keepin
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 690 0 1 {name=l_keepin_D lab=holdb}
C {lab_pin.sym} 60 720 0 0 {name=l_keepin_G lab=hold}
C {lab_pin.sym} 100 750 0 1 {name=l_keepin_S lab=vss}
C {lab_pin.sym} 100 720 0 1 {name=l_keepin_B lab=vss}
T {minimum} 57.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 720 0 0 {name=fbp1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 550 750 0 1 {name=l_fbp1_D lab=fbp}
C {lab_pin.sym} 510 720 0 0 {name=l_fbp1_G lab=holdb}
C {lab_pin.sym} 550 690 0 1 {name=l_fbp1_S lab=vdd}
C {lab_pin.sym} 550 720 0 1 {name=l_fbp1_B lab=vdd}
T {minimum} 507.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 720 0 0 {name=fbp2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1150 750 0 1 {name=l_fbp2_D lab=hold}
C {lab_pin.sym} 1110 720 0 0 {name=l_fbp2_G lab=en}
C {lab_pin.sym} 1150 690 0 1 {name=l_fbp2_S lab=fbp}
C {lab_pin.sym} 1150 720 0 1 {name=l_fbp2_B lab=vdd}
T {minimum} 1107.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 720 0 0 {name=fbn2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1500 690 0 1 {name=l_fbn2_D lab=hold}
C {lab_pin.sym} 1460 720 0 0 {name=l_fbn2_G lab=enb}
C {lab_pin.sym} 1500 750 0 1 {name=l_fbn2_S lab=fbn}
C {lab_pin.sym} 1500 720 0 1 {name=l_fbn2_B lab=vss}
T {minimum} 1457.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 720 0 0 {name=fbn1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1980 690 0 1 {name=l_fbn1_D lab=fbn}
C {lab_pin.sym} 1940 720 0 0 {name=l_fbn1_G lab=holdb}
C {lab_pin.sym} 1980 750 0 1 {name=l_fbn1_S lab=vss}
C {lab_pin.sym} 1980 720 0 1 {name=l_fbn1_B lab=vss}
T {minimum} 1937.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 720 0 0 {name=outp
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2350 750 0 1 {name=l_outp_D lab=match}
C {lab_pin.sym} 2310 720 0 0 {name=l_outp_G lab=holdb}
C {lab_pin.sym} 2350 690 0 1 {name=l_outp_S lab=vdd}
C {lab_pin.sym} 2350 720 0 1 {name=l_outp_B lab=vdd}
T {drives the output pin and encoder} 2307.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 720 0 0 {name=outn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2740 690 0 1 {name=l_outn_D lab=match}
C {lab_pin.sym} 2700 720 0 0 {name=l_outn_G lab=holdb}
C {lab_pin.sym} 2740 750 0 1 {name=l_outn_S lab=vss}
C {lab_pin.sym} 2740 720 0 1 {name=l_outn_B lab=vss}
T {drives the output pin and encoder} 2697.5 760.5 0 0 0.25 0.25 {}
