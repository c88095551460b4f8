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
C {sg13g2_pr/sg13_lv_nmos.sym} 70 100 0 0 {name=reptop
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 70 0 1 {name=l_reptop_D lab=vbp}
C {lab_pin.sym} 50 100 0 0 {name=l_reptop_G lab=vdd}
C {lab_pin.sym} 90 130 0 1 {name=l_reptop_S lab=rmid}
C {lab_pin.sym} 90 100 0 1 {name=l_reptop_B lab=vss}
T {exact copy of the search-line device, gate at vdd} 47.5 140.5 0 0 0.25 0.25 {}
T {replica of a one-bit mismatch stack} 47.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 100 0 0 {name=repbot
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 610 70 0 1 {name=l_repbot_D lab=rmid}
C {lab_pin.sym} 570 100 0 0 {name=l_repbot_G lab=vddc}
C {lab_pin.sym} 610 130 0 1 {name=l_repbot_S lab=vss}
C {lab_pin.sym} 610 100 0 1 {name=l_repbot_B lab=vss}
T {exact copy of the storage-gated device, gate at vddc} 567.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=swcopy
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1000 130 0 1 {name=l_swcopy_D lab=top}
C {lab_pin.sym} 960 100 0 0 {name=l_swcopy_G lab=vss}
C {lab_pin.sym} 1000 70 0 1 {name=l_swcopy_S lab=vdd}
C {lab_pin.sym} 1000 100 0 1 {name=l_swcopy_B lab=vdd}
T {copy of the row switch, always on} 957.5 140.5 0 0 0.25 0.25 {}
T {mirror diode, 5 units against 3 in each row} 957.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=diode
w=5u
l=0.5u
ng=5
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1600 130 0 1 {name=l_diode_D lab=vbp}
C {lab_pin.sym} 1560 100 0 0 {name=l_diode_G lab=vbp}
C {lab_pin.sym} 1600 70 0 1 {name=l_diode_S lab=top}
C {lab_pin.sym} 1600 100 0 1 {name=l_diode_B lab=vdd}
T {5 fingers of 1u/0.5u, so each source runs at 0.6 of the replica} 1557.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 310 0 0 {name=decap1
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 340 0 1 {name=l_decap1_D lab=vdd}
C {lab_pin.sym} 50 310 0 0 {name=l_decap1_G lab=vbp}
C {lab_pin.sym} 90 280 0 1 {name=l_decap1_S lab=vdd}
C {lab_pin.sym} 90 310 0 1 {name=l_decap1_B lab=vdd}
T {pmos capacitor, inverted at vbp} 47.5 350.5 0 0 0.25 0.25 {}
T {vbp decoupling} 47.5 227.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 310 0 0 {name=decap2
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 600 340 0 1 {name=l_decap2_D lab=vdd}
C {lab_pin.sym} 560 310 0 0 {name=l_decap2_G lab=vbp}
C {lab_pin.sym} 600 280 0 1 {name=l_decap2_S lab=vdd}
C {lab_pin.sym} 600 310 0 1 {name=l_decap2_B lab=vdd}
T {pmos capacitor, inverted at vbp} 557.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 310 0 0 {name=decap3
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1000 340 0 1 {name=l_decap3_D lab=vdd}
C {lab_pin.sym} 960 310 0 0 {name=l_decap3_G lab=vbp}
C {lab_pin.sym} 1000 280 0 1 {name=l_decap3_S lab=vdd}
C {lab_pin.sym} 1000 310 0 1 {name=l_decap3_B lab=vdd}
T {pmos capacitor, inverted at vbp} 957.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 310 0 0 {name=decap4
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1600 340 0 1 {name=l_decap4_D lab=vdd}
C {lab_pin.sym} 1560 310 0 0 {name=l_decap4_G lab=vbp}
C {lab_pin.sym} 1600 280 0 1 {name=l_decap4_S lab=vdd}
C {lab_pin.sym} 1600 310 0 1 {name=l_decap4_B lab=vdd}
T {pmos capacitor, inverted at vbp} 1557.5 350.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 470 0 0 {name=decap5
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 90 500 0 1 {name=l_decap5_D lab=vdd}
C {lab_pin.sym} 50 470 0 0 {name=l_decap5_G lab=vbp}
C {lab_pin.sym} 90 440 0 1 {name=l_decap5_S lab=vdd}
C {lab_pin.sym} 90 470 0 1 {name=l_decap5_B lab=vdd}
T {pmos capacitor, inverted at vbp} 47.5 510.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 470 0 0 {name=decap6
w=10u
l=10u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 600 500 0 1 {name=l_decap6_D lab=vdd}
C {lab_pin.sym} 560 470 0 0 {name=l_decap6_G lab=vbp}
C {lab_pin.sym} 600 440 0 1 {name=l_decap6_S lab=vdd}
C {lab_pin.sym} 600 470 0 1 {name=l_decap6_B lab=vdd}
T {pmos capacitor, inverted at vbp} 557.5 510.5 0 0 0.25 0.25 {}
