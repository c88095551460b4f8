* generated from schematic/ml_bias.sch by make netlists (xschem); do not edit
.subckt ml_bias vbp vdd vddc vss
Xreptop1 vbp vdd t1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xreptop2 t1 vdd t2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xreptop3 t2 vdd t3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xreptop4 t3 vdd t4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xreptop5 t4 vdd t5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xreptop6 t5 vdd rmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xrepbot1 rmid vddc b1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrepbot2 b1 vddc b2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrepbot3 b2 vddc b3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrepbot4 b3 vddc b4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrepbot5 b4 vddc b5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrepbot6 b5 vddc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdiode vbp vbp vdd vdd sg13_lv_pmos w=0.7u l=0.5u ng=1 m=1
Xdecap1 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap2 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap3 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap4 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap5 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap6 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
.ends
