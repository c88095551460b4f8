* generated from schematic/ml_delay.sch by make netlists (xschem); do not edit
.subckt ml_delay dhit evalb mloff en enb vdd vss
Xd1p d1 dhit vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
Xd1n d1 dhit vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
Xmlpa mls evalb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
Xmlpb mloff d1 mls vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
Xmlna mloff d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
Xmlnb mloff evalb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
Xenpa enm evalb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xenpb en mloff enm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xenna en evalb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xennb en mloff vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xenbp enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
Xenbn enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
