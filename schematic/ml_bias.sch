v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 0 {name=p1 lab=vbp}
C {iopin.sym} -120 30 0 0 {name=p2 lab=vdd}
C {ipin.sym} -120 60 0 0 {name=p3 lab=vddc}
C {iopin.sym} -120 90 0 0 {name=p4 lab=vss}
T {replica of a one-bit mismatch stack, two strings of six in series} 47.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 100 0 0 {name=reptop1
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 90 70 0 1 {name=l_reptop1_D lab=vbp}
C {lab_pin.sym} 50 100 0 0 {name=l_reptop1_G lab=vdd}
C {lab_pin.sym} 90 130 0 1 {name=l_reptop1_S lab=t1}
C {lab_pin.sym} 90 100 0 1 {name=l_reptop1_B lab=vss}
T {each a copy of the search-line device, gate at vdd, m=2 for two strings} 47.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 100 0 0 {name=reptop2
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 350 70 0 1 {name=l_reptop2_D lab=t1}
C {lab_pin.sym} 310 100 0 0 {name=l_reptop2_G lab=vdd}
C {lab_pin.sym} 350 130 0 1 {name=l_reptop2_S lab=t2}
C {lab_pin.sym} 350 100 0 1 {name=l_reptop2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 100 0 0 {name=reptop3
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 610 70 0 1 {name=l_reptop3_D lab=t2}
C {lab_pin.sym} 570 100 0 0 {name=l_reptop3_G lab=vdd}
C {lab_pin.sym} 610 130 0 1 {name=l_reptop3_S lab=t3}
C {lab_pin.sym} 610 100 0 1 {name=l_reptop3_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 100 0 0 {name=reptop4
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 870 70 0 1 {name=l_reptop4_D lab=t3}
C {lab_pin.sym} 830 100 0 0 {name=l_reptop4_G lab=vdd}
C {lab_pin.sym} 870 130 0 1 {name=l_reptop4_S lab=t4}
C {lab_pin.sym} 870 100 0 1 {name=l_reptop4_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 100 0 0 {name=reptop5
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 1130 70 0 1 {name=l_reptop5_D lab=t4}
C {lab_pin.sym} 1090 100 0 0 {name=l_reptop5_G lab=vdd}
C {lab_pin.sym} 1130 130 0 1 {name=l_reptop5_S lab=t5}
C {lab_pin.sym} 1130 100 0 1 {name=l_reptop5_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1370 100 0 0 {name=reptop6
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 1390 70 0 1 {name=l_reptop6_D lab=t5}
C {lab_pin.sym} 1350 100 0 0 {name=l_reptop6_G lab=vdd}
C {lab_pin.sym} 1390 130 0 1 {name=l_reptop6_S lab=rmid}
C {lab_pin.sym} 1390 100 0 1 {name=l_reptop6_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 260 0 0 {name=repbot1
w=1u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 90 230 0 1 {name=l_repbot1_D lab=rmid}
C {lab_pin.sym} 50 260 0 0 {name=l_repbot1_G lab=vddc}
C {lab_pin.sym} 90 290 0 1 {name=l_repbot1_S lab=b1}
C {lab_pin.sym} 90 260 0 1 {name=l_repbot1_B lab=vss}
T {each a copy of the storage-gated device, gate at vddc} 47.5 300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 260 0 0 {name=repbot2
w=1u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 350 230 0 1 {name=l_repbot2_D lab=b1}
C {lab_pin.sym} 310 260 0 0 {name=l_repbot2_G lab=vddc}
C {lab_pin.sym} 350 290 0 1 {name=l_repbot2_S lab=b2}
C {lab_pin.sym} 350 260 0 1 {name=l_repbot2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 260 0 0 {name=repbot3
w=1u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 610 230 0 1 {name=l_repbot3_D lab=b2}
C {lab_pin.sym} 570 260 0 0 {name=l_repbot3_G lab=vddc}
C {lab_pin.sym} 610 290 0 1 {name=l_repbot3_S lab=b3}
C {lab_pin.sym} 610 260 0 1 {name=l_repbot3_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 260 0 0 {name=repbot4
w=1u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 870 230 0 1 {name=l_repbot4_D lab=b3}
C {lab_pin.sym} 830 260 0 0 {name=l_repbot4_G lab=vddc}
C {lab_pin.sym} 870 290 0 1 {name=l_repbot4_S lab=b4}
C {lab_pin.sym} 870 260 0 1 {name=l_repbot4_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 260 0 0 {name=repbot5
w=1u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 1130 230 0 1 {name=l_repbot5_D lab=b4}
C {lab_pin.sym} 1090 260 0 0 {name=l_repbot5_G lab=vddc}
C {lab_pin.sym} 1130 290 0 1 {name=l_repbot5_S lab=b5}
C {lab_pin.sym} 1130 260 0 1 {name=l_repbot5_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1370 260 0 0 {name=repbot6
w=1u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos}
C {lab_pin.sym} 1390 230 0 1 {name=l_repbot6_D lab=b5}
C {lab_pin.sym} 1350 260 0 0 {name=l_repbot6_G lab=vddc}
C {lab_pin.sym} 1390 290 0 1 {name=l_repbot6_S lab=vss}
C {lab_pin.sym} 1390 260 0 1 {name=l_repbot6_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=swcopy
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1720 130 0 1 {name=l_swcopy_D lab=gated}
C {lab_pin.sym} 1680 100 0 0 {name=l_swcopy_G lab=vss}
C {lab_pin.sym} 1720 70 0 1 {name=l_swcopy_S lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l_swcopy_B lab=vdd}
T {copy of the row switch pair, always on} 1677.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=stopcopy
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 2020 130 0 1 {name=l_stopcopy_D lab=top}
C {lab_pin.sym} 1980 100 0 0 {name=l_stopcopy_G lab=vss}
C {lab_pin.sym} 2020 70 0 1 {name=l_stopcopy_S lab=gated}
C {lab_pin.sym} 2020 100 0 1 {name=l_stopcopy_B lab=vdd}
T {same as swcopy} 1977.5 140.5 0 0 0.25 0.25 {}
T {mirror diode, 1.2 um against 3 um in each row} 1700 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=diode
w=1.2u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1720 290 0 1 {name=l_diode_D lab=vbp}
C {lab_pin.sym} 1680 260 0 0 {name=l_diode_G lab=vbp}
C {lab_pin.sym} 1720 230 0 1 {name=l_diode_S lab=top}
C {lab_pin.sym} 1720 260 0 1 {name=l_diode_B lab=vdd}
T {2 fingers of 0.6u/0.5u; the strings carry 0.37 to 0.51 of a compare stack over the corners, so each source runs at 0.9 to 1.3 of it at 0.3 V} 1677.5 300.5 0 0 0.25 0.25 {}
T {vbp decoupling} 47.5 387.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 470 0 0 {name=decap1
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 500 0 1 {name=l_decap1_D lab=vdd}
C {lab_pin.sym} 50 470 0 0 {name=l_decap1_G lab=vbp}
C {lab_pin.sym} 90 440 0 1 {name=l_decap1_S lab=vdd}
C {lab_pin.sym} 90 470 0 1 {name=l_decap1_B lab=vdd}
T {pmos capacitor, inverted at vbp} 47.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 470 0 0 {name=decap2
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 600 500 0 1 {name=l_decap2_D lab=vdd}
C {lab_pin.sym} 560 470 0 0 {name=l_decap2_G lab=vbp}
C {lab_pin.sym} 600 440 0 1 {name=l_decap2_S lab=vdd}
C {lab_pin.sym} 600 470 0 1 {name=l_decap2_B lab=vdd}
T {pmos capacitor, inverted at vbp} 557.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 470 0 0 {name=decap3
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1110 500 0 1 {name=l_decap3_D lab=vdd}
C {lab_pin.sym} 1070 470 0 0 {name=l_decap3_G lab=vbp}
C {lab_pin.sym} 1110 440 0 1 {name=l_decap3_S lab=vdd}
C {lab_pin.sym} 1110 470 0 1 {name=l_decap3_B lab=vdd}
T {pmos capacitor, inverted at vbp} 1067.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 630 0 0 {name=decap4
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 660 0 1 {name=l_decap4_D lab=vdd}
C {lab_pin.sym} 50 630 0 0 {name=l_decap4_G lab=vbp}
C {lab_pin.sym} 90 600 0 1 {name=l_decap4_S lab=vdd}
C {lab_pin.sym} 90 630 0 1 {name=l_decap4_B lab=vdd}
T {pmos capacitor, inverted at vbp} 47.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 630 0 0 {name=decap5
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 600 660 0 1 {name=l_decap5_D lab=vdd}
C {lab_pin.sym} 560 630 0 0 {name=l_decap5_G lab=vbp}
C {lab_pin.sym} 600 600 0 1 {name=l_decap5_S lab=vdd}
C {lab_pin.sym} 600 630 0 1 {name=l_decap5_B lab=vdd}
T {pmos capacitor, inverted at vbp} 557.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 630 0 0 {name=decap6
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1110 660 0 1 {name=l_decap6_D lab=vdd}
C {lab_pin.sym} 1070 630 0 0 {name=l_decap6_G lab=vbp}
C {lab_pin.sym} 1110 600 0 1 {name=l_decap6_S lab=vdd}
C {lab_pin.sym} 1110 630 0 1 {name=l_decap6_B lab=vdd}
T {pmos capacitor, inverted at vbp} 1067.5 670.5 0 0 0.25 0.25 {}
