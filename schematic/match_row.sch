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
C {ipin.sym} -130 300 0 0 {name=p73 lab=en}
C {ipin.sym} -130 330 0 0 {name=p74 lab=enb}
C {iopin.sym} -130 360 0 0 {name=p71 lab=vdd}
C {iopin.sym} -130 390 0 0 {name=p72 lab=vss}
C {tcam_cmp.sym} 110 110 0 0 {name=xcmp0}
C {lab_pin.sym} 160 80 0 1 {name=l_xcmp0_ml lab=ml}
C {lab_pin.sym} 60 80 0 0 {name=l_xcmp0_sl lab=sl0}
C {lab_pin.sym} 60 100 0 0 {name=l_xcmp0_slb lab=slb0}
C {lab_pin.sym} 60 120 0 0 {name=l_xcmp0_s1 lab=s1_0}
C {lab_pin.sym} 60 140 0 0 {name=l_xcmp0_s0 lab=s0_0}
C {lab_pin.sym} 160 100 0 1 {name=l_xcmp0_vss lab=vss}
T {compare stacks} 57.5 10 0 0 0.4 0.4 {}
C {tcam_cmp.sym} 480 110 0 0 {name=xcmp1}
C {lab_pin.sym} 530 80 0 1 {name=l_xcmp1_ml lab=ml}
C {lab_pin.sym} 430 80 0 0 {name=l_xcmp1_sl lab=sl1}
C {lab_pin.sym} 430 100 0 0 {name=l_xcmp1_slb lab=slb1}
C {lab_pin.sym} 430 120 0 0 {name=l_xcmp1_s1 lab=s1_1}
C {lab_pin.sym} 430 140 0 0 {name=l_xcmp1_s0 lab=s0_1}
C {lab_pin.sym} 530 100 0 1 {name=l_xcmp1_vss lab=vss}
C {tcam_cmp.sym} 1110 110 0 0 {name=xcmp2}
C {lab_pin.sym} 1160 80 0 1 {name=l_xcmp2_ml lab=ml}
C {lab_pin.sym} 1060 80 0 0 {name=l_xcmp2_sl lab=sl2}
C {lab_pin.sym} 1060 100 0 0 {name=l_xcmp2_slb lab=slb2}
C {lab_pin.sym} 1060 120 0 0 {name=l_xcmp2_s1 lab=s1_2}
C {lab_pin.sym} 1060 140 0 0 {name=l_xcmp2_s0 lab=s0_2}
C {lab_pin.sym} 1160 100 0 1 {name=l_xcmp2_vss lab=vss}
C {tcam_cmp.sym} 1450 110 0 0 {name=xcmp3}
C {lab_pin.sym} 1500 80 0 1 {name=l_xcmp3_ml lab=ml}
C {lab_pin.sym} 1400 80 0 0 {name=l_xcmp3_sl lab=sl3}
C {lab_pin.sym} 1400 100 0 0 {name=l_xcmp3_slb lab=slb3}
C {lab_pin.sym} 1400 120 0 0 {name=l_xcmp3_s1 lab=s1_3}
C {lab_pin.sym} 1400 140 0 0 {name=l_xcmp3_s0 lab=s0_3}
C {lab_pin.sym} 1500 100 0 1 {name=l_xcmp3_vss lab=vss}
C {tcam_cmp.sym} 1810 110 0 0 {name=xcmp4}
C {lab_pin.sym} 1860 80 0 1 {name=l_xcmp4_ml lab=ml}
C {lab_pin.sym} 1760 80 0 0 {name=l_xcmp4_sl lab=sl4}
C {lab_pin.sym} 1760 100 0 0 {name=l_xcmp4_slb lab=slb4}
C {lab_pin.sym} 1760 120 0 0 {name=l_xcmp4_s1 lab=s1_4}
C {lab_pin.sym} 1760 140 0 0 {name=l_xcmp4_s0 lab=s0_4}
C {lab_pin.sym} 1860 100 0 1 {name=l_xcmp4_vss lab=vss}
C {tcam_cmp.sym} 2180 110 0 0 {name=xcmp5}
C {lab_pin.sym} 2230 80 0 1 {name=l_xcmp5_ml lab=ml}
C {lab_pin.sym} 2130 80 0 0 {name=l_xcmp5_sl lab=sl5}
C {lab_pin.sym} 2130 100 0 0 {name=l_xcmp5_slb lab=slb5}
C {lab_pin.sym} 2130 120 0 0 {name=l_xcmp5_s1 lab=s1_5}
C {lab_pin.sym} 2130 140 0 0 {name=l_xcmp5_s0 lab=s0_5}
C {lab_pin.sym} 2230 100 0 1 {name=l_xcmp5_vss lab=vss}
C {tcam_cmp.sym} 2580 110 0 0 {name=xcmp6}
C {lab_pin.sym} 2630 80 0 1 {name=l_xcmp6_ml lab=ml}
C {lab_pin.sym} 2530 80 0 0 {name=l_xcmp6_sl lab=sl6}
C {lab_pin.sym} 2530 100 0 0 {name=l_xcmp6_slb lab=slb6}
C {lab_pin.sym} 2530 120 0 0 {name=l_xcmp6_s1 lab=s1_6}
C {lab_pin.sym} 2530 140 0 0 {name=l_xcmp6_s0 lab=s0_6}
C {lab_pin.sym} 2630 100 0 1 {name=l_xcmp6_vss lab=vss}
C {tcam_cmp.sym} 2880 110 0 0 {name=xcmp7}
C {lab_pin.sym} 2930 80 0 1 {name=l_xcmp7_ml lab=ml}
C {lab_pin.sym} 2830 80 0 0 {name=l_xcmp7_sl lab=sl7}
C {lab_pin.sym} 2830 100 0 0 {name=l_xcmp7_slb lab=slb7}
C {lab_pin.sym} 2830 120 0 0 {name=l_xcmp7_s1 lab=s1_7}
C {lab_pin.sym} 2830 140 0 0 {name=l_xcmp7_s0 lab=s0_7}
C {lab_pin.sym} 2930 100 0 1 {name=l_xcmp7_vss lab=vss}
C {tcam_cmp.sym} 110 270 0 0 {name=xcmp8}
C {lab_pin.sym} 160 240 0 1 {name=l_xcmp8_ml lab=ml}
C {lab_pin.sym} 60 240 0 0 {name=l_xcmp8_sl lab=sl8}
C {lab_pin.sym} 60 260 0 0 {name=l_xcmp8_slb lab=slb8}
C {lab_pin.sym} 60 280 0 0 {name=l_xcmp8_s1 lab=s1_8}
C {lab_pin.sym} 60 300 0 0 {name=l_xcmp8_s0 lab=s0_8}
C {lab_pin.sym} 160 260 0 1 {name=l_xcmp8_vss lab=vss}
C {tcam_cmp.sym} 480 270 0 0 {name=xcmp9}
C {lab_pin.sym} 530 240 0 1 {name=l_xcmp9_ml lab=ml}
C {lab_pin.sym} 430 240 0 0 {name=l_xcmp9_sl lab=sl9}
C {lab_pin.sym} 430 260 0 0 {name=l_xcmp9_slb lab=slb9}
C {lab_pin.sym} 430 280 0 0 {name=l_xcmp9_s1 lab=s1_9}
C {lab_pin.sym} 430 300 0 0 {name=l_xcmp9_s0 lab=s0_9}
C {lab_pin.sym} 530 260 0 1 {name=l_xcmp9_vss lab=vss}
C {tcam_cmp.sym} 1120 270 0 0 {name=xcmp10}
C {lab_pin.sym} 1170 240 0 1 {name=l_xcmp10_ml lab=ml}
C {lab_pin.sym} 1070 240 0 0 {name=l_xcmp10_sl lab=sl10}
C {lab_pin.sym} 1070 260 0 0 {name=l_xcmp10_slb lab=slb10}
C {lab_pin.sym} 1070 280 0 0 {name=l_xcmp10_s1 lab=s1_10}
C {lab_pin.sym} 1070 300 0 0 {name=l_xcmp10_s0 lab=s0_10}
C {lab_pin.sym} 1170 260 0 1 {name=l_xcmp10_vss lab=vss}
C {tcam_cmp.sym} 1460 270 0 0 {name=xcmp11}
C {lab_pin.sym} 1510 240 0 1 {name=l_xcmp11_ml lab=ml}
C {lab_pin.sym} 1410 240 0 0 {name=l_xcmp11_sl lab=sl11}
C {lab_pin.sym} 1410 260 0 0 {name=l_xcmp11_slb lab=slb11}
C {lab_pin.sym} 1410 280 0 0 {name=l_xcmp11_s1 lab=s1_11}
C {lab_pin.sym} 1410 300 0 0 {name=l_xcmp11_s0 lab=s0_11}
C {lab_pin.sym} 1510 260 0 1 {name=l_xcmp11_vss lab=vss}
C {tcam_cmp.sym} 1820 270 0 0 {name=xcmp12}
C {lab_pin.sym} 1870 240 0 1 {name=l_xcmp12_ml lab=ml}
C {lab_pin.sym} 1770 240 0 0 {name=l_xcmp12_sl lab=sl12}
C {lab_pin.sym} 1770 260 0 0 {name=l_xcmp12_slb lab=slb12}
C {lab_pin.sym} 1770 280 0 0 {name=l_xcmp12_s1 lab=s1_12}
C {lab_pin.sym} 1770 300 0 0 {name=l_xcmp12_s0 lab=s0_12}
C {lab_pin.sym} 1870 260 0 1 {name=l_xcmp12_vss lab=vss}
C {tcam_cmp.sym} 2190 270 0 0 {name=xcmp13}
C {lab_pin.sym} 2240 240 0 1 {name=l_xcmp13_ml lab=ml}
C {lab_pin.sym} 2140 240 0 0 {name=l_xcmp13_sl lab=sl13}
C {lab_pin.sym} 2140 260 0 0 {name=l_xcmp13_slb lab=slb13}
C {lab_pin.sym} 2140 280 0 0 {name=l_xcmp13_s1 lab=s1_13}
C {lab_pin.sym} 2140 300 0 0 {name=l_xcmp13_s0 lab=s0_13}
C {lab_pin.sym} 2240 260 0 1 {name=l_xcmp13_vss lab=vss}
C {tcam_cmp.sym} 2590 270 0 0 {name=xcmp14}
C {lab_pin.sym} 2640 240 0 1 {name=l_xcmp14_ml lab=ml}
C {lab_pin.sym} 2540 240 0 0 {name=l_xcmp14_sl lab=sl14}
C {lab_pin.sym} 2540 260 0 0 {name=l_xcmp14_slb lab=slb14}
C {lab_pin.sym} 2540 280 0 0 {name=l_xcmp14_s1 lab=s1_14}
C {lab_pin.sym} 2540 300 0 0 {name=l_xcmp14_s0 lab=s0_14}
C {lab_pin.sym} 2640 260 0 1 {name=l_xcmp14_vss lab=vss}
C {tcam_cmp.sym} 2890 270 0 0 {name=xcmp15}
C {lab_pin.sym} 2940 240 0 1 {name=l_xcmp15_ml lab=ml}
C {lab_pin.sym} 2840 240 0 0 {name=l_xcmp15_sl lab=sl15}
C {lab_pin.sym} 2840 260 0 0 {name=l_xcmp15_slb lab=slb15}
C {lab_pin.sym} 2840 280 0 0 {name=l_xcmp15_s1 lab=s1_15}
C {lab_pin.sym} 2840 300 0 0 {name=l_xcmp15_s0 lab=s0_15}
C {lab_pin.sym} 2940 260 0 1 {name=l_xcmp15_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 470 0 0 {name=switch
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 500 0 1 {name=l_switch_D lab=gated}
C {lab_pin.sym} 50 470 0 0 {name=l_switch_G lab=evalb}
C {lab_pin.sym} 90 440 0 1 {name=l_switch_S lab=vdd}
C {lab_pin.sym} 90 470 0 1 {name=l_switch_B lab=vdd}
T {opens at the evalb edge with no gate between; 1.5u keeps the series pair's drop near 0.1 V at 30 uA} 47.5 510.5 0 0 0.25 0.25 {}
T {race source} 47.5 387.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 470 0 0 {name=source
w=3u
l=0.5u
ng=3
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 460 500 0 1 {name=l_source_D lab=ml}
C {lab_pin.sym} 420 470 0 0 {name=l_source_G lab=vbp}
C {lab_pin.sym} 460 440 0 1 {name=l_source_S lab=top}
C {lab_pin.sym} 460 470 0 1 {name=l_source_B lab=vdd}
T {3 fingers of 1u/0.5u against 1.2u in the bias diode; small gate area limits the kick into vbp} 417.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 470 0 0 {name=stop
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2880 500 0 1 {name=l_stop_D lab=top}
C {lab_pin.sym} 2840 470 0 0 {name=l_stop_G lab=mloff}
C {lab_pin.sym} 2880 440 0 1 {name=l_stop_S lab=gated}
C {lab_pin.sym} 2880 470 0 1 {name=l_stop_B lab=vdd}
T {same size as switch, so the pair drops evenly; stops the source at the mloff edge, before the latch closes} 2837.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 470 0 0 {name=reset
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1110 440 0 1 {name=l_reset_D lab=ml}
C {lab_pin.sym} 1070 470 0 0 {name=l_reset_G lab=evalb}
C {lab_pin.sym} 1110 500 0 1 {name=l_reset_S lab=vss}
C {lab_pin.sym} 1110 470 0 1 {name=l_reset_B lab=vss}
T {clears ml in about 0.2 ns after the race} 1067.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 470 0 0 {name=sensep
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1420 500 0 1 {name=l_sensep_D lab=sense}
C {lab_pin.sym} 1380 470 0 0 {name=l_sensep_G lab=ml}
C {lab_pin.sym} 1420 440 0 1 {name=l_sensep_S lab=vdd}
C {lab_pin.sym} 1420 470 0 1 {name=l_sensep_B lab=vdd}
T {weak long pull-up puts the threshold near 0.48 V at typ; longer would slow the dummy's reset} 1377.5 510.5 0 0 0.25 0.25 {}
T {sense amplifier} 1377.5 387.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1770 470 0 0 {name=sensen
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1790 440 0 1 {name=l_sensen_D lab=sense}
C {lab_pin.sym} 1750 470 0 0 {name=l_sensen_G lab=ml}
C {lab_pin.sym} 1790 500 0 1 {name=l_sensen_S lab=vss}
C {lab_pin.sym} 1790 470 0 1 {name=l_sensen_B lab=vss}
T {wide input device lowers the threshold; 0.13 um2, about 11 mV sigma} 1747.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 470 0 0 {name=hitp
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2180 500 0 1 {name=l_hitp_D lab=hit}
C {lab_pin.sym} 2140 470 0 0 {name=l_hitp_G lab=sense}
C {lab_pin.sym} 2180 440 0 1 {name=l_hitp_S lab=vdd}
C {lab_pin.sym} 2180 470 0 1 {name=l_hitp_B lab=vdd}
T {buffer keeps the latch charge off the sense node; in the dummy it drives ml_delay} 2137.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 470 0 0 {name=hitn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2580 440 0 1 {name=l_hitn_D lab=hit}
C {lab_pin.sym} 2540 470 0 0 {name=l_hitn_G lab=sense}
C {lab_pin.sym} 2580 500 0 1 {name=l_hitn_S lab=vss}
C {lab_pin.sym} 2580 470 0 1 {name=l_hitn_B lab=vss}
T {half the pull-up} 2537.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 680 0 0 {name=passn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2160 650 0 1 {name=l_passn_D lab=hit}
C {lab_pin.sym} 2120 680 0 0 {name=l_passn_G lab=en}
C {lab_pin.sym} 2160 710 0 1 {name=l_passn_S lab=hold}
C {lab_pin.sym} 2160 680 0 1 {name=l_passn_B lab=vss}
T {minimum} 2117.5 720.5 0 0 0.25 0.25 {}
T {output latch, open while en} 2117.5 597.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 680 0 0 {name=passp
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2560 710 0 1 {name=l_passp_D lab=hit}
C {lab_pin.sym} 2520 680 0 0 {name=l_passp_G lab=enb}
C {lab_pin.sym} 2560 650 0 1 {name=l_passp_S lab=hold}
C {lab_pin.sym} 2560 680 0 1 {name=l_passp_B lab=vdd}
T {minimum} 2517.5 720.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 680 0 0 {name=keepip
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2870 710 0 1 {name=l_keepip_D lab=holdb}
C {lab_pin.sym} 2830 680 0 0 {name=l_keepip_G lab=hold}
C {lab_pin.sym} 2870 650 0 1 {name=l_keepip_S lab=vdd}
C {lab_pin.sym} 2870 680 0 1 {name=l_keepip_B lab=vdd}
T {minimum} 2827.5 720.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 840 0 0 {name=keepin
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 810 0 1 {name=l_keepin_D lab=holdb}
C {lab_pin.sym} 60 840 0 0 {name=l_keepin_G lab=hold}
C {lab_pin.sym} 100 870 0 1 {name=l_keepin_S lab=vss}
C {lab_pin.sym} 100 840 0 1 {name=l_keepin_B lab=vss}
T {minimum} 57.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 840 0 0 {name=fbp1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 480 870 0 1 {name=l_fbp1_D lab=fbp}
C {lab_pin.sym} 440 840 0 0 {name=l_fbp1_G lab=holdb}
C {lab_pin.sym} 480 810 0 1 {name=l_fbp1_S lab=vdd}
C {lab_pin.sym} 480 840 0 1 {name=l_fbp1_B lab=vdd}
T {minimum} 437.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 840 0 0 {name=fbp2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1080 870 0 1 {name=l_fbp2_D lab=hold}
C {lab_pin.sym} 1040 840 0 0 {name=l_fbp2_G lab=en}
C {lab_pin.sym} 1080 810 0 1 {name=l_fbp2_S lab=fbp}
C {lab_pin.sym} 1080 840 0 1 {name=l_fbp2_B lab=vdd}
T {minimum} 1037.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 840 0 0 {name=fbn2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1430 810 0 1 {name=l_fbn2_D lab=hold}
C {lab_pin.sym} 1390 840 0 0 {name=l_fbn2_G lab=enb}
C {lab_pin.sym} 1430 870 0 1 {name=l_fbn2_S lab=fbn}
C {lab_pin.sym} 1430 840 0 1 {name=l_fbn2_B lab=vss}
T {minimum} 1387.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 840 0 0 {name=fbn1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1810 810 0 1 {name=l_fbn1_D lab=fbn}
C {lab_pin.sym} 1770 840 0 0 {name=l_fbn1_G lab=holdb}
C {lab_pin.sym} 1810 870 0 1 {name=l_fbn1_S lab=vss}
C {lab_pin.sym} 1810 840 0 1 {name=l_fbn1_B lab=vss}
T {minimum} 1767.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 840 0 0 {name=outp
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2180 870 0 1 {name=l_outp_D lab=match}
C {lab_pin.sym} 2140 840 0 0 {name=l_outp_G lab=holdb}
C {lab_pin.sym} 2180 810 0 1 {name=l_outp_S lab=vdd}
C {lab_pin.sym} 2180 840 0 1 {name=l_outp_B lab=vdd}
T {drives the output pin and encoder} 2137.5 880.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 840 0 0 {name=outn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 2580 810 0 1 {name=l_outn_D lab=match}
C {lab_pin.sym} 2540 840 0 0 {name=l_outn_G lab=holdb}
C {lab_pin.sym} 2580 870 0 1 {name=l_outn_S lab=vss}
C {lab_pin.sym} 2580 840 0 1 {name=l_outn_B lab=vss}
T {drives the output pin and encoder} 2537.5 880.5 0 0 0.25 0.25 {}
