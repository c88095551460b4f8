v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -130 0 0 0 {name=p1 lab=dhit}
C {iopin.sym} -130 30 0 0 {name=p2 lab=mloff}
C {iopin.sym} -130 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -130 90 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 50 0 0 {name=d1p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 80 0 1 {name=l_d1p_D lab=d1}
C {lab_pin.sym} 60 50 0 0 {name=l_d1p_G lab=dhit}
C {lab_pin.sym} 100 20 0 1 {name=l_d1p_S lab=vdd}
C {lab_pin.sym} 100 50 0 1 {name=l_d1p_B lab=vdd}
T {small load on the dummy sense node} 57.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 50 0 0 {name=d1n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 20 0 1 {name=l_d1n_D lab=d1}
C {lab_pin.sym} 360 50 0 0 {name=l_d1n_G lab=dhit}
C {lab_pin.sym} 400 80 0 1 {name=l_d1n_S lab=vss}
C {lab_pin.sym} 400 50 0 1 {name=l_d1n_B lab=vss}
T {small load on the dummy sense node} 357.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 50 0 0 {name=d3p
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 680 80 0 1 {name=l_d3p_D lab=d3}
C {lab_pin.sym} 640 50 0 0 {name=l_d3p_G lab=d1}
C {lab_pin.sym} 680 20 0 1 {name=l_d3p_S lab=vdd}
C {lab_pin.sym} 680 50 0 1 {name=l_d3p_B lab=vdd}
T {taper 3} 637.5 90.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 210 0 0 {name=d3n
w=0.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 80 180 0 1 {name=l_d3n_D lab=d3}
C {lab_pin.sym} 40 210 0 0 {name=l_d3n_G lab=d1}
C {lab_pin.sym} 80 240 0 1 {name=l_d3n_S lab=vss}
C {lab_pin.sym} 80 210 0 1 {name=l_d3n_B lab=vss}
T {taper 3} 37.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 210 0 0 {name=d4p
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 380 240 0 1 {name=l_d4p_D lab=d4}
C {lab_pin.sym} 340 210 0 0 {name=l_d4p_G lab=d3}
C {lab_pin.sym} 380 180 0 1 {name=l_d4p_S lab=vdd}
C {lab_pin.sym} 380 210 0 1 {name=l_d4p_B lab=vdd}
T {taper 3} 337.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 210 0 0 {name=d4n
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 680 180 0 1 {name=l_d4n_D lab=d4}
C {lab_pin.sym} 640 210 0 0 {name=l_d4n_G lab=d3}
C {lab_pin.sym} 680 240 0 1 {name=l_d4n_S lab=vss}
C {lab_pin.sym} 680 210 0 1 {name=l_d4n_B lab=vss}
T {taper 3} 637.5 250.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 370 0 0 {name=d5p
w=6u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 80 400 0 1 {name=l_d5p_D lab=mloff}
C {lab_pin.sym} 40 370 0 0 {name=l_d5p_G lab=d4}
C {lab_pin.sym} 80 340 0 1 {name=l_d5p_S lab=vdd}
C {lab_pin.sym} 80 370 0 1 {name=l_d5p_B lab=vdd}
T {drives 17 rows and ctrl, about 60 fF} 37.5 410.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 370 0 0 {name=d5n
w=3u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 380 340 0 1 {name=l_d5n_D lab=mloff}
C {lab_pin.sym} 340 370 0 0 {name=l_d5n_G lab=d4}
C {lab_pin.sym} 380 400 0 1 {name=l_d5n_S lab=vss}
C {lab_pin.sym} 380 370 0 1 {name=l_d5n_B lab=vss}
T {drives 17 rows and ctrl, about 60 fF} 337.5 410.5 0 0 0.25 0.25 {}
