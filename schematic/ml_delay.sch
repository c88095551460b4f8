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
C {opin.sym} -130 90 0 0 {name=p6 lab=en}
C {opin.sym} -130 120 0 0 {name=p7 lab=enb}
C {iopin.sym} -130 150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -130 180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 60 0 0 {name=d1p
w=1.6u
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
w=0.8u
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
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 250 0 1 {name=l_mlpa_D lab=mls}
C {lab_pin.sym} 60 220 0 0 {name=l_mlpa_G lab=evalb}
C {lab_pin.sym} 100 190 0 1 {name=l_mlpa_S lab=vdd}
C {lab_pin.sym} 100 220 0 1 {name=l_mlpa_B lab=vdd}
T {series pair, each twice a 4u inverter pull-up} 57.5 260.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 220 0 0 {name=mlpb
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 400 250 0 1 {name=l_mlpb_D lab=mloff}
C {lab_pin.sym} 360 220 0 0 {name=l_mlpb_G lab=d1}
C {lab_pin.sym} 400 190 0 1 {name=l_mlpb_S lab=mls}
C {lab_pin.sym} 400 220 0 1 {name=l_mlpb_B lab=vdd}
T {drives 17 stop switches, ctrl, the latch enable and the wire, about 70 fF} 357.5 260.5 0 0 0.25 0.25 {}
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
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 190 0 1 {name=l_mlnb_D lab=mloff}
C {lab_pin.sym} 960 220 0 0 {name=l_mlnb_G lab=evalb}
C {lab_pin.sym} 1000 250 0 1 {name=l_mlnb_S lab=vss}
C {lab_pin.sym} 1000 220 0 1 {name=l_mlnb_B lab=vss}
T {clears mloff as eval falls; twice mlna because it ends the cycle} 957.5 260.5 0 0 0.25 0.25 {}

T {the row latches are open while en, which is high from eval until mloff} 40 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 380 0 0 {name=enpa
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 410 0 1 {name=l_enpa_D lab=enm}
C {lab_pin.sym} 60 380 0 0 {name=l_enpa_G lab=evalb}
C {lab_pin.sym} 100 350 0 1 {name=l_enpa_S lab=vdd}
C {lab_pin.sym} 100 380 0 1 {name=l_enpa_B lab=vdd}
T {series pair; en rises long before the race ends} 57.5 420.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 380 0 0 {name=enpb
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 400 410 0 1 {name=l_enpb_D lab=en}
C {lab_pin.sym} 360 380 0 0 {name=l_enpb_G lab=mloff}
C {lab_pin.sym} 400 350 0 1 {name=l_enpb_S lab=enm}
C {lab_pin.sym} 400 380 0 1 {name=l_enpb_B lab=vdd}
T {same as enpa} 357.5 420.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 380 0 0 {name=enna
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 350 0 1 {name=l_enna_D lab=en}
C {lab_pin.sym} 660 380 0 0 {name=l_enna_G lab=evalb}
C {lab_pin.sym} 700 410 0 1 {name=l_enna_S lab=vss}
C {lab_pin.sym} 700 380 0 1 {name=l_enna_B lab=vss}
T {half of ennb} 657.5 420.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 380 0 0 {name=ennb
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 350 0 1 {name=l_ennb_D lab=en}
C {lab_pin.sym} 960 380 0 0 {name=l_ennb_G lab=mloff}
C {lab_pin.sym} 1000 410 0 1 {name=l_ennb_S lab=vss}
C {lab_pin.sym} 1000 380 0 1 {name=l_ennb_B lab=vss}
T {closes the latches one stage after mloff, 17 rows and the wire} 957.5 420.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 380 0 0 {name=enbp
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 1300 410 0 1 {name=l_enbp_D lab=enb}
C {lab_pin.sym} 1260 380 0 0 {name=l_enbp_G lab=en}
C {lab_pin.sym} 1300 350 0 1 {name=l_enbp_S lab=vdd}
C {lab_pin.sym} 1300 380 0 1 {name=l_enbp_B lab=vdd}
T {closes the latches with en, about 25 fF; two fingers as drawn} 1257.5 420.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 380 0 0 {name=enbn
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1600 350 0 1 {name=l_enbn_D lab=enb}
C {lab_pin.sym} 1560 380 0 0 {name=l_enbn_G lab=en}
C {lab_pin.sym} 1600 410 0 1 {name=l_enbn_S lab=vss}
C {lab_pin.sym} 1600 380 0 1 {name=l_enbn_B lab=vss}
T {half the pull-up} 1557.5 420.5 0 0 0.25 0.25 {}
