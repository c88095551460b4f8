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
C {sg13g2_pr/sg13_lv_nmos.sym} 70 50 0 0 {name=reptop
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 20 0 1 {name=l_reptop_D lab=vbp}
C {lab_pin.sym} 50 50 0 0 {name=l_reptop_G lab=vdd}
C {lab_pin.sym} 90 80 0 1 {name=l_reptop_S lab=rmid}
C {lab_pin.sym} 90 50 0 1 {name=l_reptop_B lab=vss}
T {replica of a one-bit mismatch stack exact copy of the search-line device, gate at vdd} 47.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 50 0 0 {name=repbot
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 20 0 1 {name=l_repbot_D lab=rmid}
C {lab_pin.sym} 660 50 0 0 {name=l_repbot_G lab=vddc}
C {lab_pin.sym} 700 80 0 1 {name=l_repbot_S lab=vss}
C {lab_pin.sym} 700 50 0 1 {name=l_repbot_B lab=vss}
T {exact copy of the storage-gated device, gate at vddc} 657.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1070 50 0 0 {name=swcopy
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1090 80 0 1 {name=l_swcopy_D lab=top}
C {lab_pin.sym} 1050 50 0 0 {name=l_swcopy_G lab=vss}
C {lab_pin.sym} 1090 20 0 1 {name=l_swcopy_S lab=vdd}
C {lab_pin.sym} 1090 50 0 1 {name=l_swcopy_B lab=vdd}
T {mirror diode, 5 units against 3 in each row copy of the row switch, always on} 1047.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 50 0 0 {name=diode
w=5u
l=0.5u
ng=5
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1640 80 0 1 {name=l_diode_D lab=vbp}
C {lab_pin.sym} 1600 50 0 0 {name=l_diode_G lab=vbp}
C {lab_pin.sym} 1640 20 0 1 {name=l_diode_S lab=top}
C {lab_pin.sym} 1640 50 0 1 {name=l_diode_B lab=vdd}
T {5 fingers of 1u/0.5u, so each source runs at 0.6 of the replica} 1597.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 210 0 0 {name=decap1
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 240 0 1 {name=l_decap1_D lab=vdd}
C {lab_pin.sym} 50 210 0 0 {name=l_decap1_G lab=vbp}
C {lab_pin.sym} 90 180 0 1 {name=l_decap1_S lab=vdd}
C {lab_pin.sym} 90 210 0 1 {name=l_decap1_B lab=vdd}
T {vbp decoupling pmos capacitor, inverted at vbp} 47.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 210 0 0 {name=decap2
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 690 240 0 1 {name=l_decap2_D lab=vdd}
C {lab_pin.sym} 650 210 0 0 {name=l_decap2_G lab=vbp}
C {lab_pin.sym} 690 180 0 1 {name=l_decap2_S lab=vdd}
C {lab_pin.sym} 690 210 0 1 {name=l_decap2_B lab=vdd}
T {pmos capacitor, inverted at vbp} 647.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1070 210 0 0 {name=decap3
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1090 240 0 1 {name=l_decap3_D lab=vdd}
C {lab_pin.sym} 1050 210 0 0 {name=l_decap3_G lab=vbp}
C {lab_pin.sym} 1090 180 0 1 {name=l_decap3_S lab=vdd}
C {lab_pin.sym} 1090 210 0 1 {name=l_decap3_B lab=vdd}
T {pmos capacitor, inverted at vbp} 1047.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 210 0 0 {name=decap4
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1640 240 0 1 {name=l_decap4_D lab=vdd}
C {lab_pin.sym} 1600 210 0 0 {name=l_decap4_G lab=vbp}
C {lab_pin.sym} 1640 180 0 1 {name=l_decap4_S lab=vdd}
C {lab_pin.sym} 1640 210 0 1 {name=l_decap4_B lab=vdd}
T {pmos capacitor, inverted at vbp} 1597.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 370 0 0 {name=decap5
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 400 0 1 {name=l_decap5_D lab=vdd}
C {lab_pin.sym} 50 370 0 0 {name=l_decap5_G lab=vbp}
C {lab_pin.sym} 90 340 0 1 {name=l_decap5_S lab=vdd}
C {lab_pin.sym} 90 370 0 1 {name=l_decap5_B lab=vdd}
T {pmos capacitor, inverted at vbp} 47.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 370 0 0 {name=decap6
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 690 400 0 1 {name=l_decap6_D lab=vdd}
C {lab_pin.sym} 650 370 0 0 {name=l_decap6_G lab=vbp}
C {lab_pin.sym} 690 340 0 1 {name=l_decap6_S lab=vdd}
C {lab_pin.sym} 690 370 0 1 {name=l_decap6_B lab=vdd}
T {pmos capacitor, inverted at vbp} 647.5 410.5 0 0 0.25 0.25 {}
