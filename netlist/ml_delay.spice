* generated from schematic/ml_delay.sch by make netlists (xschem); do not edit
.subckt ml_delay dhit mloff vdd vss
Xd1p d1 dhit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Xd1n d1 dhit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xd3p d3 d1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
Xd3n d3 d1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
Xd4p d4 d3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xd4n d4 d3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xd5p mloff d4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
Xd5n mloff d4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
.ends
