v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 0 0 0 {name=p1 lab=dhit}
C {ipin.sym} -520 30 0 0 {name=p2 lab=evalb}
C {opin.sym} -520 60 0 0 {name=p3 lab=mloff}
C {opin.sym} -520 90 0 0 {name=p4 lab=done}
C {opin.sym} -520 120 0 0 {name=p5 lab=en}
C {iopin.sym} -520 150 0 0 {name=p6 lab=vddn}
C {iopin.sym} -520 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -520 210 0 0 {name=p8 lab=vss}
T {the row latches are written while en, which is eval itself, so they close one ctrl stage after done} 40 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 90 0 0 {name=enp
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 120 0 1 {name=l_enp_D lab=en}
C {lab_pin.sym} 60 90 0 0 {name=l_enp_G lab=evalb}
C {lab_pin.sym} 100 60 0 1 {name=l_enp_S lab=vddn}
C {lab_pin.sym} 100 90 0 1 {name=l_enp_B lab=vdd}
T {17 latch write devices and the wire, about 30 fF} 57.5 130.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 90 0 0 {name=enn
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 60 0 1 {name=l_enn_D lab=en}
C {lab_pin.sym} 360 90 0 0 {name=l_enn_G lab=evalb}
C {lab_pin.sym} 400 120 0 1 {name=l_enn_S lab=vss}
C {lab_pin.sym} 400 90 0 1 {name=l_enn_B lab=vss}
T {half the pull-up} 357.5 130.5 0 0 0.25 0.25 {}
T {race = !(evalb | dhit) runs the sources from eval until the dummy hits} 40 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 300 0 0 {name=rcpa
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 330 0 1 {name=l_rcpa_D lab=rcm}
C {lab_pin.sym} 60 300 0 0 {name=l_rcpa_G lab=evalb}
C {lab_pin.sym} 100 270 0 1 {name=l_rcpa_S lab=vdd}
C {lab_pin.sym} 100 300 0 1 {name=l_rcpa_B lab=vdd}
T {series pair into the mloff driver and done} 57.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 300 0 0 {name=rcpb
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 400 330 0 1 {name=l_rcpb_D lab=race}
C {lab_pin.sym} 360 300 0 0 {name=l_rcpb_G lab=dhit}
C {lab_pin.sym} 400 270 0 1 {name=l_rcpb_S lab=rcm}
C {lab_pin.sym} 400 300 0 1 {name=l_rcpb_B lab=vdd}
T {series pair into the mloff driver and done} 357.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=rcna
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 270 0 1 {name=l_rcna_D lab=race}
C {lab_pin.sym} 660 300 0 0 {name=l_rcna_G lab=evalb}
C {lab_pin.sym} 700 330 0 1 {name=l_rcna_S lab=vss}
C {lab_pin.sym} 700 300 0 1 {name=l_rcna_B lab=vss}
T {ends the race as eval falls} 657.5 340.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=rcnb
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 270 0 1 {name=l_rcnb_D lab=race}
C {lab_pin.sym} 960 300 0 0 {name=l_rcnb_G lab=dhit}
C {lab_pin.sym} 1000 330 0 1 {name=l_rcnb_S lab=vss}
C {lab_pin.sym} 1000 300 0 1 {name=l_rcnb_B lab=vss}
T {the stopping edge; one gate load on the dummy hit} 957.5 340.5 0 0 0.25 0.25 {}
T {mloff switches every source off and resets the match lines} 40 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 510 0 0 {name=mlp
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 540 0 1 {name=l_mlp_D lab=mloff}
C {lab_pin.sym} 60 510 0 0 {name=l_mlp_G lab=race}
C {lab_pin.sym} 100 480 0 1 {name=l_mlp_S lab=vddn}
C {lab_pin.sym} 100 510 0 1 {name=l_mlp_B lab=vdd}
T {17 switches and resets and the wire, about 60 fF} 57.5 550.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 510 0 0 {name=mln
w=2.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 400 480 0 1 {name=l_mln_D lab=mloff}
C {lab_pin.sym} 360 510 0 0 {name=l_mln_G lab=race}
C {lab_pin.sym} 400 540 0 1 {name=l_mln_S lab=vss}
C {lab_pin.sym} 400 510 0 1 {name=l_mln_B lab=vss}
T {half the pull-up; the race start} 357.5 550.5 0 0 0.25 0.25 {}
T {done = !(evalb | race) resets the eval latch in ctrl} 40 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 720 0 0 {name=dnpa
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 100 750 0 1 {name=l_dnpa_D lab=dnm}
C {lab_pin.sym} 60 720 0 0 {name=l_dnpa_G lab=evalb}
C {lab_pin.sym} 100 690 0 1 {name=l_dnpa_S lab=vdd}
C {lab_pin.sym} 100 720 0 1 {name=l_dnpa_B lab=vdd}
T {series pair into two ctrl gates} 57.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 720 0 0 {name=dnpb
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos}
C {lab_pin.sym} 400 750 0 1 {name=l_dnpb_D lab=done}
C {lab_pin.sym} 360 720 0 0 {name=l_dnpb_G lab=race}
C {lab_pin.sym} 400 690 0 1 {name=l_dnpb_S lab=dnm}
C {lab_pin.sym} 400 720 0 1 {name=l_dnpb_B lab=vdd}
T {series pair into two ctrl gates} 357.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 720 0 0 {name=dnna
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 700 690 0 1 {name=l_dnna_D lab=done}
C {lab_pin.sym} 660 720 0 0 {name=l_dnna_G lab=evalb}
C {lab_pin.sym} 700 750 0 1 {name=l_dnna_S lab=vss}
C {lab_pin.sym} 700 720 0 1 {name=l_dnna_B lab=vss}
T {clears done as eval falls} 657.5 760.5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 720 0 0 {name=dnnb
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos}
C {lab_pin.sym} 1000 690 0 1 {name=l_dnnb_D lab=done}
C {lab_pin.sym} 960 720 0 0 {name=l_dnnb_G lab=race}
C {lab_pin.sym} 1000 750 0 1 {name=l_dnnb_S lab=vss}
C {lab_pin.sym} 1000 720 0 1 {name=l_dnnb_B lab=vss}
T {clears done when the next race starts} 957.5 760.5 0 0 0.25 0.25 {}
