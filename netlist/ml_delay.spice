* generated from schematic/ml_delay.sch by make netlists (xschem); do not edit
.subckt ml_delay dhit evalb mloff done en vddn vdd vss
Xenp en evalb vddn vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
Xenn en evalb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
Xrcpa rcm evalb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xrcpb race dhit rcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xrcna race evalb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrcnb race dhit vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmlp mloff race vddn vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
Xmln mloff race vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
Xdnpa dnm evalb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xdnpb done race dnm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xdnna done evalb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xdnnb done race vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
