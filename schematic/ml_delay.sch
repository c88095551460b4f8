v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -130 0 0 0 {name=p1 lab=dhit}
C {ipin.sym} -130 30 0 0 {name=p2 lab=evalb}
C {iopin.sym} -130 60 0 0 {name=p3 lab=mloff}
C {iopin.sym} -130 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -130 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 60 0 0 {name=d1p
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 90 0 1 {name=l_d1p_D lab=d1}
C {lab_pin.sym} 60 60 0 0 {name=l_d1p_G lab=dhit}
C {lab_pin.sym} 100 30 0 1 {name=l_d1p_S lab=vdd}
C {lab_pin.sym} 100 60 0 1 {name=l_d1p_B lab=vdd}
T {dummy hit drives only this gate} 57.5 100.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=d1n
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 30 0 1 {name=l_d1n_D lab=d1}
C {lab_pin.sym} 360 60 0 0 {name=l_d1n_G lab=dhit}
C {lab_pin.sym} 400 90 0 1 {name=l_d1n_S lab=vss}
C {lab_pin.sym} 400 60 0 1 {name=l_d1n_B lab=vss}
T {fast fall starts mloff} 357.5 100.5 0 0 0.25 0.25 {}
T {mloff is high while the dummy has crossed and eval is still high, so it falls one stage after eval} 40 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 220 0 0 {name=mlpa
w=6u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 250 0 1 {name=l_mlpa_D lab=mls}
C {lab_pin.sym} 60 220 0 0 {name=l_mlpa_G lab=evalb}
C {lab_pin.sym} 100 190 0 1 {name=l_mlpa_S lab=vdd}
C {lab_pin.sym} 100 220 0 1 {name=l_mlpa_B lab=vdd}
T {series pair, each twice a 3u inverter pull-up} 57.5 260.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 220 0 0 {name=mlpb
w=6u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 400 250 0 1 {name=l_mlpb_D lab=mloff}
C {lab_pin.sym} 360 220 0 0 {name=l_mlpb_G lab=d1}
C {lab_pin.sym} 400 190 0 1 {name=l_mlpb_S lab=mls}
C {lab_pin.sym} 400 220 0 1 {name=l_mlpb_B lab=vdd}
T {drives 17 rows, ctrl and the wire, about 35 fF} 357.5 260.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 220 0 0 {name=mlna
w=2u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 190 0 1 {name=l_mlna_D lab=mloff}
C {lab_pin.sym} 660 220 0 0 {name=l_mlna_G lab=d1}
C {lab_pin.sym} 700 250 0 1 {name=l_mlna_S lab=vss}
C {lab_pin.sym} 700 220 0 1 {name=l_mlna_B lab=vss}
T {clears mloff once the dummy has reset} 657.5 260.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=mlnb
w=2u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 190 0 1 {name=l_mlnb_D lab=mloff}
C {lab_pin.sym} 960 220 0 0 {name=l_mlnb_G lab=evalb}
C {lab_pin.sym} 1000 250 0 1 {name=l_mlnb_S lab=vss}
C {lab_pin.sym} 1000 220 0 1 {name=l_mlnb_B lab=vss}
T {clears mloff as eval falls} 957.5 260.5 0 0 0.25 0.25 {}
