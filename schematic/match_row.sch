v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 0 0 0 {name=p1 lab=ml}
C {opin.sym} -520 30 0 0 {name=p2 lab=match}
C {opin.sym} -520 60 0 0 {name=p3 lab=hit}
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
C {ipin.sym} -130 240 0 0 {name=p69 lab=mloff}
C {ipin.sym} -130 270 0 0 {name=p70 lab=en}
C {iopin.sym} -130 300 0 0 {name=p71 lab=vdds}
C {iopin.sym} -130 330 0 0 {name=p72 lab=vdd}
C {iopin.sym} -130 360 0 0 {name=p73 lab=vss}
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
T {race source, on while mloff is low} 40 410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 490 0 0 {name=switch
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 520 0 1 {name=l_switch_D lab=ml}
C {lab_pin.sym} 60 490 0 0 {name=l_switch_G lab=mloff}
C {lab_pin.sym} 100 460 0 1 {name=l_switch_S lab=feed}
C {lab_pin.sym} 100 490 0 1 {name=l_switch_B lab=vdd}
T {one switch on one net, under the source so that the source's gate charge stays put between searches; its drop costs only source headroom, as the bias holds no copy of it} 57.5 530.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 490 0 0 {name=source
w=3u
l=0.5u
ng=3
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 400 520 0 1 {name=l_source_D lab=feed}
C {lab_pin.sym} 360 490 0 0 {name=l_source_G lab=vbp}
C {lab_pin.sym} 400 460 0 1 {name=l_source_S lab=vdds}
C {lab_pin.sym} 400 490 0 1 {name=l_source_B lab=vdd}
T {3 fingers of 1u/0.5u against the bias diode; small gate area limits the kick into vbp} 357.5 530.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 490 0 0 {name=reset
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 460 0 1 {name=l_reset_D lab=ml}
C {lab_pin.sym} 660 490 0 0 {name=l_reset_G lab=mloff}
C {lab_pin.sym} 700 520 0 1 {name=l_reset_S lab=vss}
C {lab_pin.sym} 700 490 0 1 {name=l_reset_B lab=vss}
T {clears ml within the cycle; slow enough that the latch closes first} 657.5 530.5 0 0 0.25 0.25 {}
T {sense amplifier} 40 620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 700 0 0 {name=sensep
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 730 0 1 {name=l_sensep_D lab=sense}
C {lab_pin.sym} 60 700 0 0 {name=l_sensep_G lab=ml}
C {lab_pin.sym} 100 670 0 1 {name=l_sensep_S lab=vdd}
C {lab_pin.sym} 100 700 0 1 {name=l_sensep_B lab=vdd}
T {weak long pull-up puts the threshold near 0.5 V at typ; longer would slow the dummy reset} 57.5 740.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 700 0 0 {name=sensen
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 670 0 1 {name=l_sensen_D lab=sense}
C {lab_pin.sym} 360 700 0 0 {name=l_sensen_G lab=ml}
C {lab_pin.sym} 400 730 0 1 {name=l_sensen_S lab=vss}
C {lab_pin.sym} 400 700 0 1 {name=l_sensen_B lab=vss}
T {wide input device lowers the threshold; 0.13 um2, about 11 mV sigma} 357.5 740.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 700 0 0 {name=hitp
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 700 730 0 1 {name=l_hitp_D lab=hit}
C {lab_pin.sym} 660 700 0 0 {name=l_hitp_G lab=sense}
C {lab_pin.sym} 700 670 0 1 {name=l_hitp_S lab=vdd}
C {lab_pin.sym} 700 700 0 1 {name=l_hitp_B lab=vdd}
T {buffer keeps the latch charge off the sense node} 657.5 740.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 700 0 0 {name=hitn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 670 0 1 {name=l_hitn_D lab=hit}
C {lab_pin.sym} 960 700 0 0 {name=l_hitn_G lab=sense}
C {lab_pin.sym} 1000 730 0 1 {name=l_hitn_S lab=vss}
C {lab_pin.sym} 1000 700 0 1 {name=l_hitn_B lab=vss}
T {half the pull-up} 957.5 740.5 0 0 0.25 0.25 {}
T {output latch, written while en through the pull-down of the side that hit or sense selects} 40 830 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 910 0 0 {name=write
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 880 0 1 {name=l_write_D lab=wr}
C {lab_pin.sym} 60 910 0 0 {name=l_write_G lab=en}
C {lab_pin.sym} 100 940 0 1 {name=l_write_S lab=vss}
C {lab_pin.sym} 100 910 0 1 {name=l_write_B lab=vss}
T {the one device on en, shared by both sides} 57.5 950.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 910 0 0 {name=setn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 880 0 1 {name=l_setn_D lab=holdb}
C {lab_pin.sym} 360 910 0 0 {name=l_setn_G lab=hit}
C {lab_pin.sym} 400 940 0 1 {name=l_setn_S lab=wr}
C {lab_pin.sym} 400 910 0 1 {name=l_setn_B lab=vss}
T {with write, overrides the minimum keeper} 357.5 950.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 910 0 0 {name=clrn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 880 0 1 {name=l_clrn_D lab=hold}
C {lab_pin.sym} 660 910 0 0 {name=l_clrn_G lab=sense}
C {lab_pin.sym} 700 940 0 1 {name=l_clrn_S lab=wr}
C {lab_pin.sym} 700 910 0 1 {name=l_clrn_B lab=vss}
T {same as setn} 657.5 950.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 910 0 0 {name=keepp
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1000 940 0 1 {name=l_keepp_D lab=holdb}
C {lab_pin.sym} 960 910 0 0 {name=l_keepp_G lab=hold}
C {lab_pin.sym} 1000 880 0 1 {name=l_keepp_S lab=vdd}
C {lab_pin.sym} 1000 910 0 1 {name=l_keepp_B lab=vdd}
T {minimum} 957.5 950.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 910 0 0 {name=keepn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1300 880 0 1 {name=l_keepn_D lab=holdb}
C {lab_pin.sym} 1260 910 0 0 {name=l_keepn_G lab=hold}
C {lab_pin.sym} 1300 940 0 1 {name=l_keepn_S lab=vss}
C {lab_pin.sym} 1300 910 0 1 {name=l_keepn_B lab=vss}
T {minimum} 1257.5 950.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 910 0 0 {name=keepbp
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1600 940 0 1 {name=l_keepbp_D lab=hold}
C {lab_pin.sym} 1560 910 0 0 {name=l_keepbp_G lab=holdb}
C {lab_pin.sym} 1600 880 0 1 {name=l_keepbp_S lab=vdd}
C {lab_pin.sym} 1600 910 0 1 {name=l_keepbp_B lab=vdd}
T {minimum} 1557.5 950.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 910 0 0 {name=keepbn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1900 880 0 1 {name=l_keepbn_D lab=hold}
C {lab_pin.sym} 1860 910 0 0 {name=l_keepbn_G lab=holdb}
C {lab_pin.sym} 1900 940 0 1 {name=l_keepbn_S lab=vss}
C {lab_pin.sym} 1900 910 0 1 {name=l_keepbn_B lab=vss}
T {minimum} 1857.5 950.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1120 0 0 {name=outp
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 1150 0 1 {name=l_outp_D lab=match}
C {lab_pin.sym} 60 1120 0 0 {name=l_outp_G lab=holdb}
C {lab_pin.sym} 100 1090 0 1 {name=l_outp_S lab=vdd}
C {lab_pin.sym} 100 1120 0 1 {name=l_outp_B lab=vdd}
T {drives the output pin and encoder} 57.5 1160.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1120 0 0 {name=outn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 1090 0 1 {name=l_outn_D lab=match}
C {lab_pin.sym} 360 1120 0 0 {name=l_outn_G lab=holdb}
C {lab_pin.sym} 400 1150 0 1 {name=l_outn_S lab=vss}
C {lab_pin.sym} 400 1120 0 1 {name=l_outn_B lab=vss}
T {drives the output pin and encoder} 357.5 1160.5 0 0 0.25 0.25 {}
