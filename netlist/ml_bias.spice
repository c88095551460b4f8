* generated from schematic/ml_bias.sch by make netlists (xschem); do not edit
.subckt ml_bias vbp vdd vddc vss
Xreptop vbp vdd rmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xrepbot rmid vddc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xswcopy top vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xdiode vbp vbp top vdd sg13_lv_pmos w=5u l=0.5u ng=5 m=1
Xdecap1 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap2 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap3 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap4 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap5 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Xdecap6 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
.ends
