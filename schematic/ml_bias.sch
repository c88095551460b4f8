v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 0 0 0 {name=p1 lab=vbp}
C {iopin.sym} -520 30 0 0 {name=p2 lab=vdd}
C {ipin.sym} -520 60 0 0 {name=p3 lab=vddc}
C {iopin.sym} -520 90 0 0 {name=p4 lab=vss}
T {replica of a one-bit mismatch stack, six in series} 40 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=reptop1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 70 0 1 {name=l_reptop1_D lab=vbp}
C {lab_pin.sym} 60 100 0 0 {name=l_reptop1_G lab=vdd}
C {lab_pin.sym} 100 130 0 1 {name=l_reptop1_S lab=t1}
C {lab_pin.sym} 100 100 0 1 {name=l_reptop1_B lab=vss}
T {each a copy of the search-line device, gate at vdd} 57.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=reptop2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 70 0 1 {name=l_reptop2_D lab=t1}
C {lab_pin.sym} 360 100 0 0 {name=l_reptop2_G lab=vdd}
C {lab_pin.sym} 400 130 0 1 {name=l_reptop2_S lab=t2}
C {lab_pin.sym} 400 100 0 1 {name=l_reptop2_B lab=vss}
T {same as reptop1} 357.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 100 0 0 {name=reptop3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 70 0 1 {name=l_reptop3_D lab=t2}
C {lab_pin.sym} 660 100 0 0 {name=l_reptop3_G lab=vdd}
C {lab_pin.sym} 700 130 0 1 {name=l_reptop3_S lab=t3}
C {lab_pin.sym} 700 100 0 1 {name=l_reptop3_B lab=vss}
T {same as reptop1} 657.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=reptop4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 70 0 1 {name=l_reptop4_D lab=t3}
C {lab_pin.sym} 960 100 0 0 {name=l_reptop4_G lab=vdd}
C {lab_pin.sym} 1000 130 0 1 {name=l_reptop4_S lab=t4}
C {lab_pin.sym} 1000 100 0 1 {name=l_reptop4_B lab=vss}
T {same as reptop1} 957.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=reptop5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1300 70 0 1 {name=l_reptop5_D lab=t4}
C {lab_pin.sym} 1260 100 0 0 {name=l_reptop5_G lab=vdd}
C {lab_pin.sym} 1300 130 0 1 {name=l_reptop5_S lab=t5}
C {lab_pin.sym} 1300 100 0 1 {name=l_reptop5_B lab=vss}
T {same as reptop1} 1257.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 100 0 0 {name=reptop6
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1600 70 0 1 {name=l_reptop6_D lab=t5}
C {lab_pin.sym} 1560 100 0 0 {name=l_reptop6_G lab=vdd}
C {lab_pin.sym} 1600 130 0 1 {name=l_reptop6_S lab=rmid}
C {lab_pin.sym} 1600 100 0 1 {name=l_reptop6_B lab=vss}
T {same as reptop1} 1557.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 260 0 0 {name=repbot1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 100 230 0 1 {name=l_repbot1_D lab=rmid}
C {lab_pin.sym} 60 260 0 0 {name=l_repbot1_G lab=vddc}
C {lab_pin.sym} 100 290 0 1 {name=l_repbot1_S lab=b1}
C {lab_pin.sym} 100 260 0 1 {name=l_repbot1_B lab=vss}
T {each a copy of the storage-gated device, gate at vddc} 57.5 300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=repbot2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 230 0 1 {name=l_repbot2_D lab=b1}
C {lab_pin.sym} 360 260 0 0 {name=l_repbot2_G lab=vddc}
C {lab_pin.sym} 400 290 0 1 {name=l_repbot2_S lab=b2}
C {lab_pin.sym} 400 260 0 1 {name=l_repbot2_B lab=vss}
T {same as repbot1} 357.5 300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=repbot3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 230 0 1 {name=l_repbot3_D lab=b2}
C {lab_pin.sym} 660 260 0 0 {name=l_repbot3_G lab=vddc}
C {lab_pin.sym} 700 290 0 1 {name=l_repbot3_S lab=b3}
C {lab_pin.sym} 700 260 0 1 {name=l_repbot3_B lab=vss}
T {same as repbot1} 657.5 300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 260 0 0 {name=repbot4
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 230 0 1 {name=l_repbot4_D lab=b3}
C {lab_pin.sym} 960 260 0 0 {name=l_repbot4_G lab=vddc}
C {lab_pin.sym} 1000 290 0 1 {name=l_repbot4_S lab=b4}
C {lab_pin.sym} 1000 260 0 1 {name=l_repbot4_B lab=vss}
T {same as repbot1} 957.5 300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=repbot5
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1300 230 0 1 {name=l_repbot5_D lab=b4}
C {lab_pin.sym} 1260 260 0 0 {name=l_repbot5_G lab=vddc}
C {lab_pin.sym} 1300 290 0 1 {name=l_repbot5_S lab=b5}
C {lab_pin.sym} 1300 260 0 1 {name=l_repbot5_B lab=vss}
T {same as repbot1} 1257.5 300.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 260 0 0 {name=repbot6
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1600 230 0 1 {name=l_repbot6_D lab=b5}
C {lab_pin.sym} 1560 260 0 0 {name=l_repbot6_G lab=vddc}
C {lab_pin.sym} 1600 290 0 1 {name=l_repbot6_S lab=vss}
C {lab_pin.sym} 1600 260 0 1 {name=l_repbot6_B lab=vss}
T {same as repbot1} 1557.5 300.5 0 0 0.25 0.25 {}
T {mirror diode} 1900 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 260 0 0 {name=diode
w=0.7u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1960 290 0 1 {name=l_diode_D lab=vbp}
C {lab_pin.sym} 1920 260 0 0 {name=l_diode_G lab=vbp}
C {lab_pin.sym} 1960 230 0 1 {name=l_diode_S lab=vdd}
C {lab_pin.sym} 1960 260 0 1 {name=l_diode_B lab=vdd}
T {one 0.7u/0.5u finger against three 1u fingers in each row; the row switch sits under the source, out of the mirror, so the ratio is 4.3 rather than 5} 1917.5 300.5 0 0 0.25 0.25 {}
T {vbp decoupling} 40 390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 470 0 0 {name=decap1
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 500 0 1 {name=l_decap1_D lab=vdd}
C {lab_pin.sym} 60 470 0 0 {name=l_decap1_G lab=vbp}
C {lab_pin.sym} 100 440 0 1 {name=l_decap1_S lab=vdd}
C {lab_pin.sym} 100 470 0 1 {name=l_decap1_B lab=vdd}
T {pmos capacitor, inverted at vbp} 57.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 470 0 0 {name=decap2
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 610 500 0 1 {name=l_decap2_D lab=vdd}
C {lab_pin.sym} 570 470 0 0 {name=l_decap2_G lab=vbp}
C {lab_pin.sym} 610 440 0 1 {name=l_decap2_S lab=vdd}
C {lab_pin.sym} 610 470 0 1 {name=l_decap2_B lab=vdd}
T {pmos capacitor, inverted at vbp} 567.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 470 0 0 {name=decap3
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1120 500 0 1 {name=l_decap3_D lab=vdd}
C {lab_pin.sym} 1080 470 0 0 {name=l_decap3_G lab=vbp}
C {lab_pin.sym} 1120 440 0 1 {name=l_decap3_S lab=vdd}
C {lab_pin.sym} 1120 470 0 1 {name=l_decap3_B lab=vdd}
T {pmos capacitor, inverted at vbp} 1077.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 630 0 0 {name=decap4
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 660 0 1 {name=l_decap4_D lab=vdd}
C {lab_pin.sym} 60 630 0 0 {name=l_decap4_G lab=vbp}
C {lab_pin.sym} 100 600 0 1 {name=l_decap4_S lab=vdd}
C {lab_pin.sym} 100 630 0 1 {name=l_decap4_B lab=vdd}
T {pmos capacitor, inverted at vbp} 57.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 630 0 0 {name=decap5
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 610 660 0 1 {name=l_decap5_D lab=vdd}
C {lab_pin.sym} 570 630 0 0 {name=l_decap5_G lab=vbp}
C {lab_pin.sym} 610 600 0 1 {name=l_decap5_S lab=vdd}
C {lab_pin.sym} 610 630 0 1 {name=l_decap5_B lab=vdd}
T {pmos capacitor, inverted at vbp} 567.5 670.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 630 0 0 {name=decap6
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1120 660 0 1 {name=l_decap6_D lab=vdd}
C {lab_pin.sym} 1080 630 0 0 {name=l_decap6_G lab=vbp}
C {lab_pin.sym} 1120 600 0 1 {name=l_decap6_S lab=vdd}
C {lab_pin.sym} 1120 630 0 1 {name=l_decap6_B lab=vdd}
T {pmos capacitor, inverted at vbp} 1077.5 670.5 0 0 0.25 0.25 {}
