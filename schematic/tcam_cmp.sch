v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -110 0 0 0 {name=p1 lab=ml}
C {ipin.sym} -110 30 0 0 {name=p2 lab=sl}
C {ipin.sym} -110 60 0 0 {name=p3 lab=slb}
C {ipin.sym} -110 90 0 0 {name=p4 lab=s1}
C {ipin.sym} -110 120 0 0 {name=p5 lab=s0}
C {iopin.sym} -110 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=top0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 80 70 0 1 {name=l_top0_D lab=ml}
C {lab_pin.sym} 40 100 0 0 {name=l_top0_G lab=sl}
C {lab_pin.sym} 80 130 0 1 {name=l_top0_S lab=mid0}
C {lab_pin.sym} 80 100 0 1 {name=l_top0_B lab=vss}
T {minimum width: little channel charge rides on ml} 37.5 140.5 0 0 0.25 0.25 {}
T {key 1 against stored 0} 37.5 17.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=bot0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 460 70 0 1 {name=l_bot0_D lab=mid0}
C {lab_pin.sym} 420 100 0 0 {name=l_bot0_G lab=s0}
C {lab_pin.sym} 460 130 0 1 {name=l_bot0_S lab=vss}
C {lab_pin.sym} 460 100 0 1 {name=l_bot0_B lab=vss}
T {sets the race current at 0.76 V drive, vt sigma near 11 mV} 417.5 140.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 310 0 0 {name=top1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 90 280 0 1 {name=l_top1_D lab=ml}
C {lab_pin.sym} 50 310 0 0 {name=l_top1_G lab=slb}
C {lab_pin.sym} 90 340 0 1 {name=l_top1_S lab=mid1}
C {lab_pin.sym} 90 310 0 1 {name=l_top1_B lab=vss}
T {minimum width: little channel charge rides on ml} 47.5 350.5 0 0 0.25 0.25 {}
T {key 0 against stored 1} 47.5 227.5 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 310 0 0 {name=bot1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 460 280 0 1 {name=l_bot1_D lab=mid1}
C {lab_pin.sym} 420 310 0 0 {name=l_bot1_G lab=s1}
C {lab_pin.sym} 460 340 0 1 {name=l_bot1_S lab=vss}
C {lab_pin.sym} 460 310 0 1 {name=l_bot1_B lab=vss}
T {sets the race current at 0.76 V drive, vt sigma near 11 mV} 417.5 350.5 0 0 0.25 0.25 {}
