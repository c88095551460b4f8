* generated from schematic/tcam_cmp.sch by make netlists (xschem); do not edit
.subckt tcam_cmp ml sl slb s1 s0 vss
Xtop0 ml sl mid0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xbot0 mid0 s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xtop1 ml slb mid1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xbot1 mid1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
